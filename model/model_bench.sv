// daecal model runs: sine draws, ramps and DC inputs

`timescale 1ns/1ps

module model_bench;

  localparam real HALF_PERIOD = 714.3;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_mode = 1'b0;
  logic test_in = 1'b0;
  wire  [9:0] dout;
  wire  valid, cal_done, test_out;

  always #(HALF_PERIOD) clk = ~clk;

  daecal_model model (.*);

  // Run settings
  string params_path, out_path, inputs_path, mode;
  int    draws = 200, first_seed = 1, samples = 512, periods = 53, per_code = 8;
  real   amplitude = 1.07, extra_c8 = 0.0, noise_mv = -1.0, sigma_scale = 1.0;
  int    calibrated = 5;
  logic [61:0] forced;
  bit    force_codes = 1'b0;
  int    out;

  // Input of the next sample, applied while the bottom plates track
  real next_input = 0.0;

  always @(posedge model.trk) begin
    model.vin_p = model.vcm + next_input / 2.0;
    model.vin_n = model.vcm - next_input / 2.0;
  end

  // Release reset and wait for the calibration
  task automatic calibrate();
    int cycles = 0;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    while (!cal_done) begin
      @(posedge clk);
      cycles++;
      if (cycles > 1000) $fatal(1, "model_bench: no cal_done after 1000 cycles");
    end
  endtask

  // Shift 62 code bits in through test mode
  task automatic shift_in(input logic [61:0] pattern);
    @(negedge clk);
    #10;
    test_mode = 1'b1;
    for (int i = 0; i < 62; i++) begin
      test_in = pattern[61 - i];
      @(posedge clk);
      @(negedge clk);
      #10;
    end
    test_mode = 1'b0;
  endtask

  // Take the word of a conversion that sampled the current input
  task automatic convert(input real vd, output int code);
    next_input = vd;
    @(posedge model.trk);
    @(posedge valid);
    #1 code = dout;
  endtask

  // Count codes at either end of their range, among the capacitors calibrated
  function automatic int saturated(input logic [61:0] codes, input logic [6:0] null_p, input logic [6:0] null_n);
    int count = 0;
    logic [6:0] code;
    for (int h = 0; h < 2; h++) begin
      code = codes[31*h + 24 +: 7];
      if (code == 7'd0 || code == 7'd127) count++;
      for (int k = 5 - calibrated; k < 4; k++) begin
        code = {1'b0, codes[31*h + 6*k +: 6]};
        if (code == 7'd0 || code == 7'd63) count++;
      end
    end
    if (null_p == 7'd32 || null_p == 7'd95) count++;
    if (null_n == 7'd32 || null_n == 7'd95) count++;
    return count;
  endfunction

  task automatic prepare(input int seed);
    model.draw(seed);
    if (extra_c8 != 0.0) model.add_to_c8(extra_c8);
    if (noise_mv >= 0.0) model.noise_sigma = noise_mv * 1.0e-3;
  endtask

  task automatic report_calibration(input int seed);
    $fdisplay(out, "draw %0d saturated %0d codes %h null_p %0d null_n %0d offset_mv %0.4f", seed,
              saturated(model.ctrl.codes, model.ctrl.null_p, model.ctrl.null_n), model.ctrl.codes,
              model.ctrl.null_p, model.ctrl.null_n, 1.0e3 * model.offset);
  endtask

  // Calibrate each draw and convert a coherent sine
  task automatic run_sine();
    int code;
    for (int d = 0; d < draws; d++) begin
      prepare(first_seed + d);
      calibrate();
      report_calibration(first_seed + d);
      $fwrite(out, "codes");
      for (int n = 0; n < samples; n++) begin
        convert(amplitude * $sin(2.0 * PI * periods * n / samples), code);
        $fwrite(out, " %0d", code);
      end
      $fwrite(out, "\n");
      if ((d + 1) % 20 == 0) $display("model_bench: %0d of %0d draws", d + 1, draws);
    end
  endtask

  // Calibrate once, optionally force codes, and convert a slow ramp across full scale
  task automatic run_ramp();
    int code, steps;
    real span;
    prepare(first_seed);
    calibrate();
    report_calibration(first_seed);
    if (force_codes) shift_in(forced);
    span = 1.02 * model.vref;
    steps = 1024 * per_code;
    $fwrite(out, "codes");
    for (int n = 0; n < steps; n++) begin
      convert(-span + 2.0 * span * (n + 0.5) / steps, code);
      $fwrite(out, " %0d", code);
    end
    $fwrite(out, "\n");
  endtask

  // Calibrate once, force the codes, and convert the listed inputs
  task automatic run_inputs();
    int code, file, fields;
    real vd;
    prepare(first_seed);
    calibrate();
    report_calibration(first_seed);
    if (force_codes) shift_in(forced);
    file = $fopen(inputs_path, "r");
    if (file == 0) $fatal(1, "model_bench: cannot read %s", inputs_path);
    $fwrite(out, "codes");
    while (!$feof(file)) begin
      fields = $fscanf(file, "%f\n", vd);
      if (fields != 1) $fatal(1, "model_bench: unreadable input in %s", inputs_path);
      // The first conversion after a change may have sampled the old input
      convert(vd, code);
      convert(vd, code);
      $fwrite(out, " %0d", code);
    end
    $fwrite(out, "\n");
    $fclose(file);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model_bench: +params= missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_bench: +out= missing");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_bench: +mode= missing");
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("seed=%d", first_seed));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("per_code=%d", per_code));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("extra_c8=%f", extra_c8));
    void'($value$plusargs("noise_mv=%f", noise_mv));
    void'($value$plusargs("sigma_scale=%f", sigma_scale));
    void'($value$plusargs("calibrated=%d", calibrated));
    if (calibrated != 4 && calibrated != 5) $fatal(1, "model_bench: +calibrated=%0d, not 4 or 5", calibrated);
    void'($value$plusargs("inputs=%s", inputs_path));
    force_codes = $value$plusargs("force=%h", forced);

    model.load(params_path);
    model.unit_sigma *= sigma_scale;
    if (calibrated == 4) model.without_cdac(4);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model_bench: cannot write %s", out_path);
    $display("model_bench: %s run, parameters from %s, C%0d to C8 calibrated, unit spread %0.3g times the measured",
             mode, params_path, 9 - calibrated, sigma_scale);

    case (mode)
      "sine":   run_sine();
      "ramp":   run_ramp();
      "inputs": run_inputs();
      default:  $fatal(1, "model_bench: unknown mode %s", mode);
    endcase

    $fclose(out);
    $display("model_bench: done");
    $finish(0);
  end

endmodule
