// sar_ctrl testbench with a charge model of both arrays

`timescale 1ns/1ps

module tb_sar_ctrl;

  localparam real HALF_PERIOD = 714.3;
  localparam real VREF        = 1.2;
  localparam real VCM         = 0.6;
  localparam real BRIDGE      = 16.0;
  localparam real NODE_WIRE   = 0.3;   // CDAC node wiring, units
  localparam real TOP_WIRE    = 30.0;  // top-plate wiring, switches and comparator, units
  localparam real CDAC_WEIGHT = BRIDGE / (64.0 + BRIDGE + NODE_WIRE);

  // Clock and controller
  logic clk = 1'b0;
  logic rst_n;
  logic comp_p = 1'b0;
  logic comp_n = 1'b0;
  logic test_mode = 1'b0;
  logic loop_back = 1'b0;
  logic forced_in = 1'b0;
  wire  test_in;

  wire        cmp_clk, trk, pre, valid, cal_done, test_out;
  wire [9:0]  up_p, dn_p, up_n, dn_n, dout;
  wire [23:0] cd_p, cd_n;
  wire [3:0]  ctu_p, ctd_p, ctu_n, ctd_n;

  always #(HALF_PERIOD) clk = ~clk;

  assign test_in = loop_back ? test_out : forced_in;

  sar_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .comp_p    (comp_p),
    .comp_n    (comp_n),
    .test_mode (test_mode),
    .test_in   (test_in),
    .cmp_clk   (cmp_clk),
    .trk       (trk),
    .pre       (pre),
    .up_p      (up_p),
    .dn_p      (dn_p),
    .up_n      (up_n),
    .dn_n      (dn_n),
    .cd_p      (cd_p),
    .cd_n      (cd_n),
    .ctu_p     (ctu_p),
    .ctd_p     (ctd_p),
    .ctu_n     (ctu_n),
    .ctd_n     (ctd_n),
    .dout      (dout),
    .valid     (valid),
    .cal_done  (cal_done),
    .test_out  (test_out)
  );

  wire [119:0] outputs = {cmp_clk, trk, pre, up_p, dn_p, up_n, dn_n, cd_p, cd_n,
                          ctu_p, ctd_p, ctu_n, ctd_n, dout, valid, cal_done, test_out};
  wire [116:0] drivers = {trk, up_p, dn_p, up_n, dn_n, cd_p, cd_n, ctu_p, ctd_p, ctu_n, ctd_n};

  real test_points [0:6] = '{-0.9, -0.51, -0.1234, 0.0011, 0.2468, 0.6, 0.9};

  // Results
  int passed = 0;
  int failed = 0;
  int cal_cycles_worst = 0;
  int readout_errors = 0;
  int reset_unknowns = 0;

  function automatic int unknown_bits(input logic [119:0] value);
    int count = 0;
    for (int i = 0; i < 120; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  function automatic int differing_bits(input logic [47:0] first, input logic [47:0] second);
    int count = 0;
    for (int i = 0; i < 48; i++) if (first[i] !== second[i]) count++;
    return count;
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("[tb] FAIL %s", what);
    end
  endtask

  // Array model, capacitors in units with Cd at index 0 and C0..C8 at 1..9
  real cap_p [0:9];
  real cap_n [0:9];
  real offset;
  real vin_p = VCM;
  real vin_n = VCM;
  real total_p, total_n;
  real frozen_p, frozen_n;
  logic [47:0] expected_codes;

  task automatic set_model(input real c8_p, input real c8_n, input real offset_volts);
    for (int i = 0; i < 10; i++) begin
      cap_p[i] = (i == 0) ? 1.0 : real'(1 << (i - 1));
      cap_n[i] = cap_p[i];
    end
    cap_p[9] = 256.0 * (1.0 + c8_p);
    cap_n[9] = 256.0 * (1.0 + c8_n);
    offset = offset_volts;
    update_totals();
  endtask

  task automatic update_totals();
    total_p = TOP_WIRE + 4.0 * BRIDGE * (1.0 - CDAC_WEIGHT);
    total_n = total_p;
    for (int i = 0; i < 10; i++) begin
      total_p += cap_p[i];
      total_n += cap_n[i];
    end
  endtask

  function automatic real line(input logic up, input logic dn, input logic track, input real vin);
    if (track) return vin;
    if (up) return VREF;
    if (dn) return 0.0;
    return VCM;
  endfunction

  function automatic real cdac_charge(input logic [23:0] cd, input logic [3:0] ctu, input logic [3:0] ctd);
    real sum = 0.0;
    for (int b = 0; b < 24; b++)
      if (!cd[b]) sum += VREF * real'(1 << (b % 6));
    for (int k = 0; k < 4; k++)
      sum += ctu[k] ? VREF : ctd[k] ? 0.0 : VCM;
    return CDAC_WEIGHT * sum;
  endfunction

  function automatic real charge(input bit n_half);
    real sum = 0.0;
    for (int i = 0; i < 10; i++)
      if (n_half) sum += cap_n[i] * line(up_n[i], dn_n[i], trk, vin_n);
      else        sum += cap_p[i] * line(up_p[i], dn_p[i], trk, vin_p);
    return sum + (n_half ? cdac_charge(cd_n, ctu_n, ctd_n) : cdac_charge(cd_p, ctu_p, ctd_p));
  endfunction

  function automatic real top(input bit n_half);
    if (pre) return VCM;
    if (n_half) return VCM + (charge(1) - frozen_n) / total_n;
    return VCM + (charge(0) - frozen_p) / total_p;
  endfunction

  // Freeze the top-plate and CDAC node charges when the precharge switches open
  always @(negedge pre) begin
    frozen_p = charge(0);
    frozen_n = charge(1);
  end

  // Evaluate the comparator in the high half, the latch holds through the low half
  always @(posedge cmp_clk) begin
    #100;
    comp_n = (top(1) - top(0) + offset) > 0.0;
    comp_p = !comp_n;
  end

  // Expected results
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic [5:0] code_of(input logic [47:0] codes, input bit n_half, input int cap);
    return n_half ? codes[6*(cap - 5) +: 6] : codes[24 + 6*(cap - 5) +: 6];
  endfunction

  function automatic real capacitor(input bit n_half, input int index);
    return n_half ? cap_n[index] : cap_p[index];
  endfunction

  function automatic real ideal_level(input bit n_half, input int cap, input logic [47:0] codes);
    real lower = 0.0;
    for (int i = 0; i <= cap; i++) lower += capacitor(n_half, i);
    for (int j = 5; j < cap; j++) lower -= CDAC_WEIGHT * (real'(code_of(codes, n_half, j)) - 32.0);
    return 32.0 + (capacitor(n_half, cap + 1) - lower) / CDAC_WEIGHT;
  endfunction

  function automatic real ideal_null(input bit n_half);
    if (n_half) return 32.0 - offset * total_n / (CDAC_WEIGHT * VREF);
    return 32.0 + offset * total_p / (CDAC_WEIGHT * VREF);
  endfunction

  // Weight of a capacitor in conversion, with its CDAC moving half the code
  function automatic real weight(input bit n_half, input int index, input logic [47:0] codes);
    real value = capacitor(n_half, index);
    if (index >= 6) value -= CDAC_WEIGHT * (real'(code_of(codes, n_half, index - 1)) - 32.0);
    return value;
  endfunction

  // Code of a linear converter with the gain of the calibrated DAC
  function automatic int ideal_code(input real vd);
    real main_p = 0.0, main_n = 0.0, residue, lsb = 0.0;
    for (int i = 0; i < 10; i++) begin
      main_p += cap_p[i];
      main_n += cap_n[i];
    end
    for (int i = 1; i < 10; i++)
      lsb += VREF / 2.0 * (weight(0, i, expected_codes) / total_p + weight(1, i, expected_codes) / total_n);
    lsb = lsb / 511.0;
    residue = vd / 2.0 * (main_p / total_p + main_n / total_n) + offset;
    return $rtoi($floor(residue / lsb + 512.0));
  endfunction

  // CDAC level and termination expected for a moving capacitor
  function automatic logic [7:0] expected_move(input logic [5:0] code, input logic rise);
    real target, part;
    int  whole;
    target = rise ? 32.0 - (real'(code) - 32.0) / 2.0 : 32.0 + (real'(code) - 32.0) / 2.0;
    whole  = $rtoi(target - 32.0);
    part   = target - 32.0 - real'(whole);
    return {6'(32 + whole), part > 0.0, part < 0.0};
  endfunction

  // Edge and level rules
  realtime rise_time = -1.0, fall_time = -1.0, track_start = -1.0, pre_start = -1.0;
  int driver_edge_errors = 0, pre_edge_errors = 0, overlap_errors = 0, gate_errors = 0;
  int unknown_errors = 0, track_errors = 0;
  int cmp_pulses = 0;

  always @(posedge clk) rise_time = $realtime;
  always @(negedge clk) fall_time = $realtime;

  always @(drivers) if (rst_n === 1'b1) begin
    if ($realtime != fall_time) driver_edge_errors++;
    if ((up_p & dn_p) != 0 || (up_n & dn_n) != 0 || (ctu_p & ctd_p) != 0 || (ctu_n & ctd_n) != 0)
      overlap_errors++;
  end

  always @(pre) if (rst_n === 1'b1 && $realtime != rise_time) pre_edge_errors++;

  always @(posedge cmp_clk) begin
    cmp_pulses++;
    if ($realtime != rise_time) gate_errors++;
  end

  always @(outputs) if ($realtime > 0.0 && ^outputs === 1'bx) unknown_errors++;

  // Hold each conversion sample to 3 cycles of precharge and 2 of input tracking, with the
  // top plates held whenever tracking starts
  always @(posedge trk) begin
    track_start = $realtime;
    if (pre !== 1'b1) track_errors++;
  end
  always @(posedge pre) pre_start = $realtime;
  always @(negedge pre) if (cal_done) begin
    if (!trk || $realtime - track_start < 4.0 * HALF_PERIOD - 1.0) track_errors++;
    if ($realtime - pre_start < 6.0 * HALF_PERIOD - 1.0) track_errors++;
  end

  // Conversion monitor
  logic [9:0]  up_p_exp, dn_p_exp, up_n_exp, dn_n_exp, decisions_seen, last_word;
  logic [23:0] cd_p_exp, cd_n_exp;
  logic [3:0]  ctu_p_exp, ctd_p_exp, ctu_n_exp, ctd_n_exp;
  logic        pre_before, decision, aborted = 1'b0, word_ready = 1'b0;
  int          phase = 99, pulses_at_sample, move_errors = 0, word_errors = 0, conversions = 0;

  task automatic expect_idle(input logic track);
    up_p_exp = '0; dn_p_exp = '0; up_n_exp = '0; dn_n_exp = '0;
    cd_p_exp = ~{4{6'd32}}; cd_n_exp = ~{4{6'd32}};
    ctu_p_exp = '0; ctd_p_exp = '0; ctu_n_exp = '0; ctd_n_exp = '0;
    if (trk !== track) move_errors++;
  endtask

  always @(posedge clk) begin
    pre_before = pre;
    #1;
    if (pre_before && !pre) begin
      phase = cal_done ? 0 : 99;
      aborted = 1'b0;
      pulses_at_sample = cmp_pulses;
    end else if (phase < 99) phase++;
    if (valid) begin
      conversions++;
      if (dout !== decisions_seen && !aborted) word_errors++;
      last_word = dout;
      word_ready = 1'b1;
    end
  end

  always @(negedge clk) begin
    decision = comp_n;
    #1;
    if (cal_done && !aborted && phase <= 10) begin
      if (phase == 0) expect_idle(1'b0);
      else if (phase < 10) begin : move
        int bit_index, k;
        bit_index = 10 - phase;
        decisions_seen[bit_index] = decision;
        up_p_exp[bit_index] = decision;
        dn_p_exp[bit_index] = !decision;
        up_n_exp[bit_index] = !decision;
        dn_n_exp[bit_index] = decision;
        if (bit_index >= 6) begin
          k = bit_index - 6;
          {cd_p_exp[6*k +: 6], ctu_p_exp[k], ctd_p_exp[k]} = expected_move(code_of(expected_codes, 0, k + 5), decision);
          {cd_n_exp[6*k +: 6], ctu_n_exp[k], ctd_n_exp[k]} = expected_move(code_of(expected_codes, 1, k + 5), !decision);
          cd_p_exp[6*k +: 6] = ~cd_p_exp[6*k +: 6];
          cd_n_exp[6*k +: 6] = ~cd_n_exp[6*k +: 6];
        end
        if (trk !== 1'b0) move_errors++;
      end else begin
        decisions_seen[0] = decision;
        expect_idle(1'b0);
        if (cmp_pulses - pulses_at_sample != 10) move_errors++;
      end
      if ({up_p, dn_p, up_n, dn_n} !== {up_p_exp, dn_p_exp, up_n_exp, dn_n_exp} ||
          {cd_p, cd_n, ctu_p, ctd_p, ctu_n, ctd_n} !==
          {cd_p_exp, cd_n_exp, ctu_p_exp, ctd_p_exp, ctu_n_exp, ctd_n_exp}) begin
        move_errors++;
        if (move_errors < 5)
          $display("[tb] conversion move differs at %0t phase %0d: %h %h / %h %h / %h %h", $realtime, phase,
                   {up_p, dn_p, up_n, dn_n}, {up_p_exp, dn_p_exp, up_n_exp, dn_n_exp}, {cd_p, cd_n},
                   {cd_p_exp, cd_n_exp}, {ctu_p, ctd_p, ctu_n, ctd_n}, {ctu_p_exp, ctd_p_exp, ctu_n_exp, ctd_n_exp});
      end
    end
  end

  // Calibration cycle count and check-phase steps
  int  cycle = 0;
  real check_step [0:4];

  always @(posedge clk) cycle++;

  always @(negedge clk) begin
    #2;
    if (!cal_done && cycle >= 123 && cycle <= 132 && cycle % 2 == 0)
      check_step[(cycle - 124) / 2] = top(0) - top(1);
  end

  // Calibrate from reset and check the codes against the model
  logic [47:0] calibrated;

  task automatic calibrate(input string name, input int disturb_from, input int disturb_to);
    int pulses_before, pulses_in_check, cal_cycles;
    logic [47:0] stored;
    real level, error_steps, worst, residue;

    $display("[tb] %s: calibrating", name);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    reset_unknowns += unknown_bits(outputs);
    check(unknown_bits(outputs) == 0, {name, ": no unknown output in reset"});
    check(pre && !trk && !cmp_clk && !cal_done && !valid && up_p == 0 && dn_n == 0,
          {name, ": reset state"});
    #100 rst_n = 1'b1;
    cycle = 0;
    pulses_before = cmp_pulses;

    while (!cal_done) begin
      @(posedge clk);
      #1;
      if (cycle == disturb_from) test_mode = 1'b1;
      if (cycle == disturb_to) test_mode = 1'b0;
      if (cycle == 123) pulses_in_check = cmp_pulses;
    end
    cal_cycles = cycle - 1;
    if (cal_cycles > cal_cycles_worst) cal_cycles_worst = cal_cycles;
    $display("[tb] %s: cal_done at rising edge %0d after release, %0d cycles", name, cycle, cal_cycles);
    check(cal_cycles == 132, {name, ": calibration takes 132 cycles"});
    check(cal_cycles < 160, {name, ": calibration within 160 cycles"});
    check(cmp_pulses - pulses_before == 100, {name, ": 100 comparisons in calibration"});
    check(cmp_pulses == pulses_in_check, {name, ": comparator idle in the check phase"});

    stored = dut.codes;
    worst = 0.0;
    for (int h = 0; h < 2; h++)
      for (int cap = 5; cap <= 8; cap++) begin
        level = ideal_level(h, cap, stored);
        error_steps = real'(code_of(stored, h, cap)) - level;
        if (error_steps < 0.0) error_steps = -error_steps;
        if (error_steps > worst) worst = error_steps;
        $display("[tb] %s: C%0d %s code %0d, ideal %0.2f", name, cap, h ? "n" : "p",
                 code_of(stored, h, cap), level);
      end
    check(worst <= 1.0, $sformatf("%s: every code within one step of ideal (worst %0.2f)", name, worst));
    $display("[tb] %s: null p %0d (ideal %0.2f), null n %0d (ideal %0.2f)", name,
             dut.null_p, ideal_null(0), dut.null_n, ideal_null(1));
    check(magnitude(real'(dut.null_p) - ideal_null(0) - 0.5) <= 0.5 &&
          magnitude(real'(dut.null_n) - ideal_null(1) - 0.5) <= 0.5,
          {name, ": null codes held within one step above the null"});

    worst = 0.0;
    for (int i = 0; i < 4; i++) begin
      residue = check_step[i] / check_step[4];
      $display("[tb] %s: check step of C%0d = %0.3f LSB", name, 8 - i, residue);
      if (magnitude(residue) > worst) worst = magnitude(residue);
    end
    check(check_step[4] > 0.0, {name, ": C0 replay moves the top plates apart"});
    check(worst <= 0.5, $sformatf("%s: check-phase residual %0.3f LSB within 0.5", name, worst));
    calibrated = stored;
    expected_codes = stored;
  endtask

  // Convert a DC input and return the code of a sample taken after it settled
  task automatic convert(input real vd, output int code);
    vin_p = VCM + vd / 2.0;
    vin_n = VCM - vd / 2.0;
    repeat (2) begin
      word_ready = 1'b0;
      wait (word_ready);
      @(negedge clk);
    end
    code = last_word;
  endtask

  task automatic convert_and_check(input string name, input real vd);
    int code, ideal;
    convert(vd, code);
    ideal = ideal_code(vd);
    $display("[tb] %s: vd = %0.4f V, code %0d, ideal %0d", name, vd, code, ideal);
    check(code - ideal <= 1 && ideal - code <= 1, $sformatf("%s: code of %0.4f V within 1 LSB", name, vd));
  endtask

  // Shift the 48 code bits through test mode, reading test_out before each shift
  task automatic shift_chain(input bit loop, input logic [47:0] pattern, output logic [47:0] read,
                             input bit check_abort);
    int pulses_before, valid_seen;
    @(negedge clk);
    #10;
    loop_back = loop;
    test_mode = 1'b1;
    aborted = 1'b1;
    pulses_before = cmp_pulses;
    valid_seen = 0;
    for (int i = 0; i < 48; i++) begin
      forced_in = pattern[47 - i];
      @(posedge clk);
      read[47 - i] = test_out;
      @(negedge clk);
      #10;
      if (valid) valid_seen++;
      if (i == 0 && check_abort) begin
        check(trk && pre && up_p == 0 && dn_p == 0 && up_n == 0 && dn_n == 0 &&
              cd_p == ~{4{6'd32}} && cd_n == ~{4{6'd32}} &&
              ctu_p == 0 && ctd_p == 0 && ctu_n == 0 && ctd_n == 0,
              "abort: drivers back to tracking at the next falling edge");
      end
    end
    test_mode = 1'b0;
    loop_back = 1'b0;
    check(cmp_pulses - pulses_before <= 1, "test mode: comparator stopped");
    check(valid_seen == 0, "test mode: no valid strobe");
  endtask

  // Sequence
  initial begin
    int code;
    logic [47:0] read, pattern, nominal;
    real sample_time, exit_time;

    rst_n = 1'b0;
    set_model(0.015, 0.015, 3.0e-3);
    #1;
    reset_unknowns += unknown_bits(outputs);
    check(unknown_bits(outputs) == 0, "no unknown output at power-up reset");

    // Nominal array with C8 1.5% large
    calibrate("nominal", -1, -1);
    check(code_of(calibrated, 0, 8) >= 49 && code_of(calibrated, 0, 8) <= 53, "nominal: C8 p code about 51");
    check(code_of(calibrated, 1, 8) >= 49 && code_of(calibrated, 1, 8) <= 53, "nominal: C8 n code about 51");
    for (int i = 0; i < 7; i++) convert_and_check("nominal", test_points[i]);

    // Read the codes while a conversion is in flight, with test_out looped to test_in
    $display("[tb] test mode: abort at decision 5 and read the codes");
    vin_p = VCM + 0.2;
    vin_n = VCM - 0.2;
    @(negedge pre);
    repeat (5) @(negedge clk);
    shift_chain(1'b1, '0, read, 1'b1);
    @(posedge clk);
    exit_time = $realtime;
    readout_errors += differing_bits(read, calibrated);
    check(read === calibrated, "test mode: readout equals the stored codes");
    check(dut.codes === calibrated, "test mode: 48 looped shifts leave the codes unchanged");
    @(negedge pre);
    sample_time = $realtime;
    check(magnitude(sample_time - exit_time - 6.0 * HALF_PERIOD) < 1.0,
          "test mode: fresh track of 3 cycles after exit");
    word_ready = 1'b0;
    wait (word_ready);
    check(last_word - ideal_code(0.4) <= 1 && ideal_code(0.4) - last_word <= 1,
          $sformatf("test mode: first conversion after exit (code %0d, ideal %0d)", last_word, ideal_code(0.4)));

    // Force a pattern and see it applied in conversion
    pattern = {6'd40, 6'd20, 6'd33, 6'd31, 6'd63, 6'd0, 6'd45, 6'd17};
    $display("[tb] test mode: force pattern %h", pattern);
    shift_chain(1'b0, pattern, read, 1'b0);
    readout_errors += differing_bits(read, calibrated);
    check(read === calibrated, "test mode: shifting in a pattern reads out the old codes");
    check(dut.codes === pattern, "test mode: pattern stored");
    expected_codes = pattern;
    convert(0.3, code);
    convert(-0.6, code);
    shift_chain(1'b1, '0, read, 1'b0);
    readout_errors += differing_bits(read, pattern);
    check(read === pattern, "test mode: pattern reads back");

    // All codes at 32 give the uncalibrated converter
    shift_chain(1'b0, {8{6'd32}}, read, 1'b0);
    expected_codes = {8{6'd32}};
    convert(0.004, code);
    $display("[tb] uncalibrated: vd = 0.0040 V, code %0d, ideal %0d", code, ideal_code(0.004));
    check(code - ideal_code(0.004) <= -2, "uncalibrated: C8 error shows at midscale");

    // Restore the calibrated codes
    shift_chain(1'b0, calibrated, read, 1'b0);
    expected_codes = calibrated;
    check(dut.codes === calibrated, "test mode: calibrated codes restored");
    convert_and_check("restored", 0.004);

    // Test mode raised during a search is ignored
    nominal = calibrated;
    calibrate("test_mode in search", 40, 70);
    check(calibrated === nominal, "test_mode in search: codes as before");
    convert_and_check("test_mode in search", -0.25);

    // Large offsets and C8 errors of opposite sign on the two halves
    set_model(0.02, -0.02, 12.0e-3);
    calibrate("offset +12 mV, C8 +2%/-2%", -1, -1);
    convert_and_check("offset +12 mV, C8 +2%/-2%", 0.5);
    convert_and_check("offset +12 mV, C8 +2%/-2%", -0.7);

    set_model(-0.02, 0.02, -12.0e-3);
    calibrate("offset -12 mV, C8 -2%/+2%", -1, -1);
    convert_and_check("offset -12 mV, C8 -2%/+2%", 0.5);
    convert_and_check("offset -12 mV, C8 -2%/+2%", -0.7);

    // Errors on the lower capacitors as well
    set_model(0.015, 0.015, -3.0e-3);
    cap_p[8] = 128.0 * 0.995;
    cap_n[7] = 64.0 * 1.006;
    cap_p[6] = 32.0 * 1.01;
    cap_n[6] = 32.0 * 0.99;
    update_totals();
    calibrate("lower errors", -1, -1);
    for (int i = 0; i < 7; i++) convert_and_check("lower errors", test_points[i]);

    // Rules checked throughout
    $display("[tb] %0d conversions checked move by move", conversions);
    check(conversions > 40, "conversion monitor saw the conversions");
    check(driver_edge_errors == 0, $sformatf("drivers change only at falling edges (%0d)", driver_edge_errors));
    check(pre_edge_errors == 0, $sformatf("pre changes only at rising edges (%0d)", pre_edge_errors));
    check(overlap_errors == 0, $sformatf("up and dn never together (%0d)", overlap_errors));
    check(gate_errors == 0, $sformatf("cmp_clk rises only with clk (%0d)", gate_errors));
    check(unknown_errors == 0, $sformatf("no unknown output (%0d)", unknown_errors));
    check(track_errors == 0, $sformatf("3 cycles of precharge and 2 of tracking per sample, top plates held at each track start (%0d)", track_errors));
    check(move_errors == 0, $sformatf("conversion moves follow the stored codes (%0d)", move_errors));
    check(word_errors == 0, $sformatf("dout equals the decisions (%0d of %0d words)", word_errors, conversions));

    $display("cal_cycles = %0d", cal_cycles_worst);
    $display("readout_errors = %0d", readout_errors);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // Stop a hung run
  initial begin
    #60ms;
    $display("[tb] FAIL timeout");
    $display("failures = %0d", failed + 1);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
