// daecal real-number model

`timescale 1ns/1ps

module daecal_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_mode,
  input  logic       test_in,
  output logic [9:0] dout,
  output logic       valid,
  output logic       cal_done,
  output logic       test_out
);

  // Half 0 is p, half 1 is n. Main lines are indexed by controller bit (9 is C8, 1 is C0,
  // 0 is Cd), CDACs by cd field (4 is CDAC8, 0 is CDAC4) and their bits by cd bit. CDAC8 has
  // seven bits and a bridge of 32 units, the others six bits and 16 units.
  localparam int HALVES = 2;
  localparam int LINES  = 10;
  localparam int CDACS  = 5;
  localparam int BITS   = 7;

  function automatic int bits_of(input int k);
    return k == CDACS - 1 ? 7 : 6;
  endfunction

  function automatic real bridge_units(input int k);
    return k == CDACS - 1 ? 32.0 : 16.0;
  endfunction

  // Controller
  logic        comp_p = 1'b0;
  logic        comp_n = 1'b0;
  logic        cmp_clk, trk, pre;
  logic [9:0]  up_p, dn_p, up_n, dn_n;
  logic [30:0] cd_p, cd_n;
  logic [4:0]  ctu_p, ctd_p, ctu_n, ctd_n;

  sar_ctrl ctrl (.*);

  // Measured values
  real vref, vcm, unit, unit_sigma, offset_sigma, offset_mean, noise_sigma;
  real top_parasitic  [HALVES];
  real line_weight    [HALVES][LINES];
  real cdac_weight    [HALVES][CDACS][BITS];
  real term_weight    [HALVES][CDACS];
  real node_parasitic [HALVES][CDACS];

  // Parameters from the block simulations, read as name and value
  string param_names  [0:511];
  real   param_values [0:511];
  int    param_count = 0;

  function automatic real parameter_value(input string name);
    for (int i = 0; i < param_count; i++)
      if (param_names[i] == name) return param_values[i];
    $fatal(1, "daecal_model: parameter %s missing", name);
    return 0.0;
  endfunction

  task automatic load(input string path);
    int    file, fields, number;
    string line, name, half;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "daecal_model: cannot read %s", path);
    param_count = 0;
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      name = "";
      fields = $sscanf(line, "%s %f", name, value);
      if (name.len() == 0 || name[0] == "#") continue;
      if (fields != 2) $fatal(1, "daecal_model: %s:%0d is not a name and a value", path, number);
      param_names[param_count]  = name;
      param_values[param_count] = value;
      param_count++;
    end
    $fclose(file);
    if (param_count == 0) $fatal(1, "daecal_model: %s holds no parameters", path);

    vref         = parameter_value("vref");
    vcm          = parameter_value("vcm");
    unit         = parameter_value("unit_ff");
    unit_sigma   = parameter_value("unit_sigma");
    offset_sigma = parameter_value("offset_sigma_mv") * 1.0e-3;
    offset_mean  = parameter_value("offset_mean_mv") * 1.0e-3;
    noise_sigma  = parameter_value("noise_mv") * 1.0e-3;
    for (int h = 0; h < HALVES; h++) begin
      half = h ? "n" : "p";
      top_parasitic[h] = parameter_value($sformatf("top_%s_ff", half));
      line_weight[h][0] = parameter_value($sformatf("w_%s_d", half));
      for (int b = 1; b < LINES; b++) line_weight[h][b] = parameter_value($sformatf("w_%s_%0d", half, b - 1));
      for (int k = 0; k < CDACS; k++) begin
        node_parasitic[h][k] = parameter_value($sformatf("xpar_%s_%0d_ff", half, k + 4));
        term_weight[h][k]    = parameter_value($sformatf("c_%s_%0d_t", half, k + 4));
        for (int b = 0; b < BITS; b++)
          cdac_weight[h][k][b] = b < bits_of(k) ?
            parameter_value($sformatf("c_%s_%0d_%0d", half, k + 4, b)) : 0.0;
      end
    end
  endtask

  // Capacitances of this draw, in fF
  real line_cap   [HALVES][LINES];
  real cdac_cap   [HALVES][CDACS][BITS];
  real term_cap   [HALVES][CDACS];
  real bridge_cap [HALVES][CDACS];
  real node_total [HALVES][CDACS];
  real effective  [HALVES];
  real frozen     [HALVES];

  // CDACs left out of the converter, whose bridges are then open
  bit absent [CDACS];

  // Comparator of this draw
  real offset      = 0.0;
  real noise       = 0.0;
  bit  noisy       = 1'b0;
  int  noise_seed  = 1;
  int  decisions   = 0;

  // Input at the bottom plates while tracking
  real vin_p = 0.6;
  real vin_n = 0.6;

  // Add up drawn units for one capacitor of the measured weight
  int draw_state = 1;

  function automatic real units(input real weight, input bit spread);
    int  count;
    real sum = 0.0;
    count = (weight < 1.0) ? 1 : $rtoi(weight + 0.5);
    for (int u = 0; u < count; u++)
      sum += unit * (1.0 + (spread ? unit_sigma * $dist_normal(draw_state, 0, 1000000) / 1.0e6 : 0.0));
    return sum * weight / count;
  endfunction

  // Draw every unit and the comparator offset; seed 0 gives the nominal array and no offset
  task automatic draw(input int seed);
    bit spread;
    spread     = (seed != 0);
    draw_state = seed;
    for (int h = 0; h < HALVES; h++) begin
      for (int b = 0; b < LINES; b++) line_cap[h][b] = units(line_weight[h][b], spread);
      for (int k = 0; k < CDACS; k++) begin
        for (int b = 0; b < bits_of(k); b++) cdac_cap[h][k][b] = units(cdac_weight[h][k][b], spread);
        term_cap[h][k]   = units(term_weight[h][k], spread);
        bridge_cap[h][k] = units(bridge_units(k), spread);
        if (absent[k]) bridge_cap[h][k] = 0.0;
      end
    end
    offset     = spread ? offset_mean + offset_sigma * $dist_normal(draw_state, 0, 1000000) / 1.0e6 : 0.0;
    noisy      = spread;
    noise_seed = seed + 7919;
    settle();
  endtask

  // Total top-plate capacitance less what the bridges give back through the CDAC nodes
  task automatic settle();
    real total;
    for (int h = 0; h < HALVES; h++) begin
      total = top_parasitic[h];
      for (int b = 0; b < LINES; b++) total += line_cap[h][b];
      effective[h] = 0.0;
      for (int k = 0; k < CDACS; k++) begin
        node_total[h][k] = term_cap[h][k] + bridge_cap[h][k] + node_parasitic[h][k];
        for (int b = 0; b < bits_of(k); b++) node_total[h][k] += cdac_cap[h][k][b];
        total += bridge_cap[h][k];
        effective[h] -= bridge_cap[h][k] * bridge_cap[h][k] / node_total[h][k];
      end
      effective[h] += total;
    end
  endtask

  // Scale one main capacitor of one half, as a test case does
  task automatic scale_line(input int h, input int b, input real factor);
    line_cap[h][b] *= factor;
    settle();
  endtask

  // Leave out the CDAC of capacitor cap on both halves, as a converter that calibrates only the
  // capacitors above it. Its units are still drawn, so that every other capacitor of a seed is
  // the same with or without it.
  task automatic without_cdac(input int cap);
    absent[cap - 4] = 1'b1;
    for (int h = 0; h < HALVES; h++) bridge_cap[h][cap - 4] = 0.0;
    settle();
  endtask

  // Add capacitance to C8 of both halves, as the 1.5% MIM of the calibration rows does
  task automatic add_to_c8(input real added_units);
    for (int h = 0; h < HALVES; h++) line_cap[h][9] += added_units * unit;
    settle();
  endtask

  // Bottom-plate voltages set by the controller
  function automatic real main_level(input int h, input int b);
    logic up, dn;
    up = h ? up_n[b] : up_p[b];
    dn = h ? dn_n[b] : dn_p[b];
    if (trk) return h ? vin_n : vin_p;
    if (up)  return vref;
    if (dn)  return 0.0;
    return vcm;
  endfunction

  function automatic real cdac_level(input int h, input int k, input int b);
    return (h ? cd_n[6*k + b] : cd_p[6*k + b]) ? 0.0 : vref;
  endfunction

  function automatic real term_level(input int h, input int k);
    if (h ? ctu_n[k] : ctu_p[k]) return vref;
    if (h ? ctd_n[k] : ctd_p[k]) return 0.0;
    return vcm;
  endfunction

  // Charge-weighted sum of the bottom plates seen at the top plate; each CDAC node divides
  // its own bottom plates' charge by its total capacitance and couples it through the bridge
  function automatic real drive(input int h);
    real sum = 0.0;
    real node;
    for (int b = 0; b < LINES; b++) sum += line_cap[h][b] * main_level(h, b);
    for (int k = 0; k < CDACS; k++) begin
      node = term_cap[h][k] * term_level(h, k);
      for (int b = 0; b < bits_of(k); b++) node += cdac_cap[h][k][b] * cdac_level(h, k, b);
      sum += bridge_cap[h][k] * node / node_total[h][k];
    end
    return sum;
  endfunction

  // Top plate of one half: at vcm while precharged, else moved by the charge since release
  function automatic real top(input int h);
    if (pre) return vcm;
    return vcm + (drive(h) - frozen[h]) / effective[h];
  endfunction

  always @(negedge pre) begin
    frozen[0] = drive(0);
    frozen[1] = drive(1);
  end

  // Decide early in the high half; the latch holds through the low half
  always @(posedge cmp_clk) begin
    #10;
    noise = noisy ? noise_sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0;
    comp_n = (top(1) - top(0) + offset + noise) > 0.0;
    comp_p = !comp_n;
    decisions++;
  end

  // Top-plate step of one main unit and of one CDAC unit, in volts for a swing of vref
  function automatic real main_unit_step(input int h);
    return vref * unit / effective[h];
  endfunction

  function automatic real cdac_unit_step(input int h, input int k);
    return main_unit_step(h) * bridge_cap[h][k] / node_total[h][k];
  endfunction

endmodule
