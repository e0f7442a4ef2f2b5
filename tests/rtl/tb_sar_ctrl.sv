// sar_ctrl testbench around the real-number model

`timescale 1ns/1ps

module tb_sar_ctrl;

  localparam real HALF_PERIOD = 714.3;

  // Clock and model
  logic clk = 1'b0;
  logic rst_n;
  logic test_mode = 1'b0;
  logic loop_back = 1'b0;
  logic forced_in = 1'b0;
  wire  test_in;
  wire  [9:0] dout;
  wire  valid, cal_done, test_out;

  always #(HALF_PERIOD) clk = ~clk;

  assign test_in = loop_back ? test_out : forced_in;

  daecal_model model (.*);

  // Controller outputs inside the model
  wire        cmp_clk = model.cmp_clk;
  wire        trk     = model.trk;
  wire        pre     = model.pre;
  wire [9:0]  up_p    = model.up_p;
  wire [9:0]  dn_p    = model.dn_p;
  wire [9:0]  up_n    = model.up_n;
  wire [9:0]  dn_n    = model.dn_n;
  wire [30:0] cd_p    = model.cd_p;
  wire [30:0] cd_n    = model.cd_n;
  wire [4:0]  ctu_p   = model.ctu_p;
  wire [4:0]  ctd_p   = model.ctd_p;
  wire [4:0]  ctu_n   = model.ctu_n;
  wire [4:0]  ctd_n   = model.ctd_n;
  wire        comp_n  = model.comp_n;

  wire [137:0] outputs = {cmp_clk, trk, pre, up_p, dn_p, up_n, dn_n, cd_p, cd_n,
                          ctu_p, ctd_p, ctu_n, ctd_n, dout, valid, cal_done, test_out};
  wire [122:0] drivers = {trk, up_p, dn_p, up_n, dn_n, cd_p, cd_n, ctu_p, ctd_p, ctu_n, ctd_n};

  // Every CDAC at its middle code: 64 for CDAC8, 32 for CDAC7 to CDAC4
  localparam logic [30:0] HALF_MIDDLE = {7'd64, {4{6'd32}}};
  localparam logic [61:0] ALL_MIDDLE  = {2{HALF_MIDDLE}};

  real test_points [0:6] = '{-0.9, -0.51, -0.1234, 0.0011, 0.2468, 0.6, 0.9};

  // Results
  int passed = 0;
  int failed = 0;
  int cal_cycles_worst = 0;
  int readout_errors = 0;
  int reset_unknowns = 0;

  function automatic int unknown_bits(input logic [137:0] value);
    int count = 0;
    for (int i = 0; i < 138; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  function automatic int differing_bits(input logic [61:0] first, input logic [61:0] second);
    int count = 0;
    for (int i = 0; i < 62; i++) if (first[i] !== second[i]) count++;
    return count;
  endfunction

  // A listed miss is a case known to fail, which is printed and counted apart from the failures
  int listed_misses = 0;
  bit listed = 1'b0;

  task automatic check(input bit ok, input string what);
    if (listed && !ok) begin
      listed_misses++;
      $display("[tb] LISTED MISS %s", what);
      return;
    end
    if (ok) passed++;
    else begin
      failed++;
      $display("[tb] FAIL %s", what);
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Model set-up: nominal array, C8 of each half scaled, and a comparator offset
  logic [61:0] expected_codes;

  task automatic set_model(input real c8_p, input real c8_n, input real offset_volts);
    model.draw(0);
    model.scale_line(0, 9, 1.0 + c8_p);
    model.scale_line(1, 9, 1.0 + c8_n);
    model.offset = offset_volts;
  endtask

  function automatic real top(input bit n_half);
    return model.top(n_half);
  endfunction

  // Expected results, in fF and volts of the model
  // CDAC8 has seven bits and its middle at 64, CDAC7 to CDAC4 six bits and 32
  function automatic int bits_of(input int cap);
    return cap == 8 ? 7 : 6;
  endfunction

  function automatic int top_code(input int cap);
    return (1 << bits_of(cap)) - 1;
  endfunction

  function automatic int middle(input int cap);
    return 1 << (bits_of(cap) - 1);
  endfunction

  // Field of one CDAC in a half of the code chain or of a cd bus, both laid out alike
  function automatic int field_of(input logic [30:0] half, input int cap);
    if (cap == 8) return int'(half[30:24]);
    return int'(half[6*(cap - 4) +: 6]);
  endfunction

  function automatic logic [30:0] with_field(input logic [30:0] half, input int cap, input int value);
    if (cap == 8) half[30:24] = 7'(value);
    else          half[6*(cap - 4) +: 6] = 6'(value);
    return half;
  endfunction

  function automatic int code_of(input logic [61:0] codes, input bit n_half, input int cap);
    return field_of(n_half ? codes[30:0] : codes[61:31], cap);
  endfunction

  function automatic logic [61:0] with_code(input logic [61:0] codes, input bit n_half, input int cap,
                                            input int code);
    if (n_half) codes[30:0] = with_field(codes[30:0], cap, code);
    else        codes[61:31] = with_field(codes[61:31], cap, code);
    return codes;
  endfunction

  function automatic real capacitor(input bit n_half, input int index);
    return model.line_cap[n_half][index];
  endfunction

  // Charge of one CDAC step at the top plate, as a main capacitance
  function automatic real cdac_step(input bit n_half, input int cap);
    real bits = 0.0;
    for (int b = 0; b < bits_of(cap); b++) bits += model.cdac_cap[n_half][cap - 4][b];
    return model.bridge_cap[n_half][cap - 4] / model.node_total[n_half][cap - 4] * bits / real'(top_code(cap));
  endfunction

  // Level of a CDAC code from its bits' own capacitances, in mean steps
  function automatic real level_of(input bit n_half, input int cap, input int code);
    real sum = 0.0, bits = 0.0;
    for (int b = 0; b < bits_of(cap); b++) begin
      bits += model.cdac_cap[n_half][cap - 4][b];
      if ((code >> b) & 1) sum += model.cdac_cap[n_half][cap - 4][b];
    end
    return real'(top_code(cap)) * sum / bits;
  endfunction

  // Largest code from first to last whose level does not pass the target, else first: the code
  // that a search truncates to
  function automatic int floor_code(input bit n_half, input int cap, input real target,
                                    input int first = 0, input int last = -1);
    int found;
    if (last < 0) last = top_code(cap);
    found = first;
    for (int code = first; code <= last; code++) if (level_of(n_half, cap, code) <= target) found = code;
    return found;
  endfunction

  // The null search is a 6-bit search over CDAC8 codes 32 to 95
  localparam int NULL_BOTTOM = 32;
  localparam int NULL_TOP    = 95;

  // Top-plate move of a CDAC8 null code away from the middle
  function automatic real null_move(input bit n_half, input int code);
    return cdac_step(n_half, 8) * (level_of(n_half, 8, code) - level_of(n_half, 8, middle(8))) * model.vref
           / model.effective[n_half];
  endfunction

  // Comparator threshold left over by the other half's held null, as top-plate volts
  function automatic real leftover(input bit n_half, input int null_p, input int null_n);
    if (n_half) return null_move(0, null_p) - model.offset;
    return model.offset + null_move(1, null_n);
  endfunction

  // Level at which a capacitor's search nulls its residual, in mean steps of its CDAC
  function automatic real ideal_level(input bit n_half, input int cap, input logic [61:0] codes,
                                      input real threshold);
    real lower = 0.0;
    for (int i = 0; i <= cap; i++) lower += capacitor(n_half, i);
    for (int j = 4; j < cap; j++)
      lower -= cdac_step(n_half, j) *
               (level_of(n_half, j, code_of(codes, n_half, j)) - level_of(n_half, j, middle(j)));
    return level_of(n_half, cap, middle(cap)) + (capacitor(n_half, cap + 1) - lower) / cdac_step(n_half, cap)
           + threshold * model.effective[n_half] / (cdac_step(n_half, cap) * model.vref);
  endfunction

  // Level at which the null search stops, in mean steps of CDAC8
  function automatic real ideal_null(input bit n_half);
    real move;
    move = model.offset * model.effective[n_half] / (cdac_step(n_half, 8) * model.vref);
    return level_of(n_half, 8, middle(8)) + (n_half ? -move : move);
  endfunction

  // Null as the controller holds it: one above the search's result, and 95 at most
  function automatic int held_null(input bit n_half);
    int found;
    found = floor_code(n_half, 8, ideal_null(n_half), NULL_BOTTOM, NULL_TOP);
    return found == NULL_TOP ? NULL_TOP : found + 1;
  endfunction

  // Weight of a capacitor in conversion, with its CDAC moving half the code
  function automatic real weight(input bit n_half, input int index, input logic [61:0] codes);
    real value = capacitor(n_half, index);
    if (index >= 5)
      value -= cdac_step(n_half, index - 1) * real'(code_of(codes, n_half, index - 1) - middle(index - 1));
    return value;
  endfunction

  // Code of a linear converter with the gain of the calibrated DAC
  function automatic int ideal_code(input real vd);
    real main_p = 0.0, main_n = 0.0, residue, lsb = 0.0;
    for (int i = 0; i < 10; i++) begin
      main_p += capacitor(0, i);
      main_n += capacitor(1, i);
    end
    for (int i = 1; i < 10; i++)
      lsb += model.vref / 2.0 * (weight(0, i, expected_codes) / model.effective[0] +
                                 weight(1, i, expected_codes) / model.effective[1]);
    lsb = lsb / 511.0;
    residue = vd / 2.0 * (main_p / model.effective[0] + main_n / model.effective[1]) + model.offset;
    return $rtoi($floor(residue / lsb + 512.0));
  endfunction

  // C8 against C7 to C0 in CDAC steps, from the codes alone
  // Every CDAC step is 0.2 units, so each lower code's distance from its middle adds to C8's. The
  // searches truncate, and each truncation passes on to every capacitor above, so C8's own code
  // can sit well below what its error alone would give.
  function automatic int c8_excess(input logic [61:0] codes, input bit n_half);
    int excess;
    excess = code_of(codes, n_half, 8) - middle(8);
    for (int cap = 4; cap < 8; cap++) excess -= code_of(codes, n_half, cap) - middle(cap);
    return excess;
  endfunction

  // CDAC level and termination expected for a moving capacitor
  function automatic logic [8:0] expected_move(input int cap, input int code, input logic rise);
    real centre, target, part;
    int  whole;
    centre = real'(middle(cap));
    target = rise ? centre - (real'(code) - centre) / 2.0 : centre + (real'(code) - centre) / 2.0;
    whole  = $rtoi(target - centre);
    part   = target - centre - real'(whole);
    return {7'(middle(cap) + whole), part > 0.0, part < 0.0};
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
  logic [30:0] cd_p_exp, cd_n_exp;
  logic [4:0]  ctu_p_exp, ctd_p_exp, ctu_n_exp, ctd_n_exp;
  logic [6:0]  level_exp;
  logic        pre_before, decision, aborted = 1'b0, word_ready = 1'b0;
  int          phase = 99, pulses_at_sample, move_errors = 0, word_errors = 0, conversions = 0;

  task automatic expect_idle(input logic track);
    up_p_exp = '0; dn_p_exp = '0; up_n_exp = '0; dn_n_exp = '0;
    cd_p_exp = ~HALF_MIDDLE; cd_n_exp = ~HALF_MIDDLE;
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
        if (bit_index >= 5) begin
          k = bit_index - 5;
          {level_exp, ctu_p_exp[k], ctd_p_exp[k]} = expected_move(k + 4, code_of(expected_codes, 0, k + 4), decision);
          cd_p_exp = with_field(cd_p_exp, k + 4, ~level_exp);
          {level_exp, ctu_n_exp[k], ctd_n_exp[k]} = expected_move(k + 4, code_of(expected_codes, 1, k + 4), !decision);
          cd_n_exp = with_field(cd_n_exp, k + 4, ~level_exp);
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
  // Release takes 2 cycles, the null searches 12 each, C8's searches 13 each and the other eight
  // 12 each, so the check phase starts at rising edge 149 and ends at 158. Each search compares
  // in all but its first two cycles, 122 comparisons in all.
  localparam int CAL_CYCLES  = 158;
  localparam int CHECK_START = 149;
  localparam int CAL_PULSES  = 122;

  int  cycle = 0;
  real check_step [0:4];
  int  replay_errors = 0;

  always @(posedge clk) cycle++;

  // Drivers of one check-phase move: C8 to C5 each against the capacitors below it, with every
  // CDAC at or below it moving, then C0 alone
  function automatic bit replay_matches(input int item, input logic [61:0] codes);
    logic [9:0]  up_p_want, dn_p_want, up_n_want, dn_n_want;
    logic [30:0] level_p_want, level_n_want;
    logic [4:0]  ctu_p_want, ctd_p_want, ctu_n_want, ctd_n_want;
    logic [6:0]  level;
    int          cap;
    {up_p_want, dn_p_want, up_n_want, dn_n_want} = '0;
    {ctu_p_want, ctd_p_want, ctu_n_want, ctd_n_want} = '0;
    level_p_want = HALF_MIDDLE;
    level_n_want = HALF_MIDDLE;
    if (item == 4) begin
      up_p_want[1] = 1'b1;
      dn_n_want[1] = 1'b1;
    end else begin
      cap = 8 - item;
      up_p_want = 10'd1 << (cap + 1);
      dn_p_want = up_p_want - 10'd1;
      up_n_want = dn_p_want;
      dn_n_want = up_p_want;
      for (int k = 4; k <= cap; k++) begin
        {level, ctu_p_want[k - 4], ctd_p_want[k - 4]} = expected_move(k, code_of(codes, 0, k), k == cap);
        level_p_want = with_field(level_p_want, k, level);
        {level, ctu_n_want[k - 4], ctd_n_want[k - 4]} = expected_move(k, code_of(codes, 1, k), k != cap);
        level_n_want = with_field(level_n_want, k, level);
      end
    end
    return {up_p, dn_p, up_n, dn_n, cd_p, cd_n, ctu_p, ctd_p, ctu_n, ctd_n} ===
           {up_p_want, dn_p_want, up_n_want, dn_n_want, ~level_p_want, ~level_n_want,
            ctu_p_want, ctd_p_want, ctu_n_want, ctd_n_want};
  endfunction

  always @(negedge clk) begin
    #2;
    if (rst_n === 1'b1 && !cal_done && cycle > CHECK_START && cycle <= CAL_CYCLES && cycle % 2 == 0) begin
      check_step[(cycle - CHECK_START - 1) / 2] = top(0) - top(1);
      if (!replay_matches((cycle - CHECK_START - 1) / 2, model.ctrl.codes)) replay_errors++;
    end
  end

  // Calibrate from reset and check the codes against the model
  logic [61:0] calibrated;
  real         worst_residual;

  task automatic calibrate(input string name, input int disturb_from, input int disturb_to,
                           input int reset_at = -1);
    int pulses_before, pulses_in_check, cal_cycles, expected_null, expected_code;
    int null_p, null_n;
    logic [61:0] stored;
    real level, error_steps, worst, residue, threshold;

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

    // Reset again in mid-calibration, which must start it over
    if (reset_at >= 0) begin
      while (cycle < reset_at) @(posedge clk);
      #200 rst_n = 1'b0;
      #300;
      reset_unknowns += unknown_bits(outputs);
      check(unknown_bits(outputs) == 0, {name, ": no unknown output after a reset in mid-calibration"});
      check(pre && !trk && !cmp_clk && !cal_done && !valid, {name, ": reset state in mid-calibration"});
      @(negedge clk);
      #100 rst_n = 1'b1;
      cycle = 0;
      pulses_before = cmp_pulses;
    end

    while (!cal_done) begin
      @(posedge clk);
      #1;
      if (cycle == disturb_from) test_mode = 1'b1;
      if (cycle == disturb_to) test_mode = 1'b0;
      if (cycle == CHECK_START) pulses_in_check = cmp_pulses;
      if (cycle > 400) break;
    end
    cal_cycles = cycle - 1;
    if (cal_cycles > cal_cycles_worst) cal_cycles_worst = cal_cycles;
    $display("[tb] %s: cal_done at rising edge %0d after release, %0d cycles", name, cycle, cal_cycles);
    check(cal_cycles == CAL_CYCLES, $sformatf("%s: calibration takes %0d cycles", name, CAL_CYCLES));
    check(cal_cycles < 160, {name, ": calibration within 160 cycles"});
    check(cmp_pulses - pulses_before == CAL_PULSES,
          $sformatf("%s: %0d comparisons in calibration (%0d)", name, CAL_PULSES, cmp_pulses - pulses_before));
    check(cmp_pulses == pulses_in_check, {name, ": comparator idle in the check phase"});

    // Null codes, saturated where the offset lies beyond the null range
    null_p = model.ctrl.null_p;
    null_n = model.ctrl.null_n;
    for (int h = 0; h < 2; h++) begin
      level = ideal_null(h);
      expected_null = held_null(h);
      $display("[tb] %s: null %s %0d, expected %0d (null level %0.2f)", name, h ? "n" : "p",
               h ? null_n : null_p, expected_null, level);
      if (level < level_of(h, 8, NULL_BOTTOM) || level >= level_of(h, 8, NULL_TOP))
        check((h ? null_n : null_p) == expected_null,
              $sformatf("%s: null %s saturated at %0d", name, h ? "n" : "p", expected_null));
      else
        check(magnitude(real'((h ? null_n : null_p) - expected_null)) <= 1.0,
              $sformatf("%s: null %s within one step of one above the null", name, h ? "n" : "p"));
    end

    // Stored codes against the code that each search truncates to, with that null held
    stored = model.ctrl.codes;
    worst = 0.0;
    for (int h = 0; h < 2; h++) begin
      threshold = leftover(h, null_p, null_n);
      for (int cap = 4; cap <= 8; cap++) begin
        level = ideal_level(h, cap, stored, threshold);
        expected_code = floor_code(h, cap, level);
        error_steps = magnitude(real'(code_of(stored, h, cap) - expected_code));
        if (error_steps > worst) worst = error_steps;
        if (level < level_of(h, cap, 0) || level >= level_of(h, cap, top_code(cap)) + 1.0)
          $display("[tb] %s: C%0d %s code %0d, expected %0d (level %0.2f, beyond the range)", name, cap,
                   h ? "n" : "p", code_of(stored, h, cap), expected_code, level);
        else
          $display("[tb] %s: C%0d %s code %0d, expected %0d (level %0.2f)", name, cap, h ? "n" : "p",
                   code_of(stored, h, cap), expected_code, level);
      end
    end
    check(worst <= 1.0, $sformatf("%s: every code within one step of its expected code (worst %0.0f)", name, worst));

    worst = 0.0;
    for (int i = 0; i < 4; i++) begin
      residue = check_step[i] / check_step[4];
      $display("[tb] %s: check step of C%0d = %0.3f LSB", name, 8 - i, residue);
      if (magnitude(residue) > worst) worst = magnitude(residue);
    end
    check(check_step[4] > 0.0, {name, ": C0 replay moves the top plates apart"});
    check(worst <= 0.5, $sformatf("%s: check-phase residual %0.3f LSB within 0.5", name, worst));
    worst_residual = worst;
    calibrated = stored;
    expected_codes = stored;
  endtask

  // Convert a DC input and return the code of a sample taken after it settled
  task automatic convert(input real vd, output int code);
    model.vin_p = model.vcm + vd / 2.0;
    model.vin_n = model.vcm - vd / 2.0;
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

  // Shift the 62 code bits through test mode, reading test_out before each shift
  task automatic shift_chain(input bit loop, input logic [61:0] pattern, output logic [61:0] read,
                             input bit check_abort);
    int pulses_before, valid_seen;
    @(negedge clk);
    #10;
    loop_back = loop;
    test_mode = 1'b1;
    aborted = 1'b1;
    pulses_before = cmp_pulses;
    valid_seen = 0;
    for (int i = 0; i < 62; i++) begin
      forced_in = pattern[61 - i];
      @(posedge clk);
      read[61 - i] = test_out;
      @(negedge clk);
      #10;
      if (valid) valid_seen++;
      if (i == 0 && check_abort) begin
        check(!trk && pre && up_p == 0 && dn_p == 0 && up_n == 0 && dn_n == 0 &&
              cd_p == ~HALF_MIDDLE && cd_n == ~HALF_MIDDLE &&
              ctu_p == 0 && ctd_p == 0 && ctu_n == 0 && ctd_n == 0,
              "abort: drivers back to Vcm at the next falling edge");
      end
      if (i == 1 && check_abort) check(trk && pre, "abort: tracking one cycle after the lines return");
    end
    test_mode = 1'b0;
    loop_back = 1'b0;
    check(cmp_pulses - pulses_before <= 1, "test mode: comparator stopped");
    check(valid_seen == 0, "test mode: no valid strobe");
  endtask

  // Lower capacitors whose searches each leave almost a whole step below their ideal, which all
  // pushes C8's code down
  task automatic adverse_lower_errors(input bit n_half);
    real level, target;
    int  code;
    logic [61:0] predicted;
    predicted = ALL_MIDDLE;
    for (int cap = 4; cap <= 7; cap++) begin
      level = ideal_level(n_half, cap, predicted, 0.0);
      code = floor_code(n_half, cap, level);
      target = level_of(n_half, cap, code + 1) - 0.05 * (level_of(n_half, cap, code + 1) - level_of(n_half, cap, code));
      model.scale_line(n_half, cap + 1, 1.0 + (target - level) * cdac_step(n_half, cap) / capacitor(n_half, cap + 1));
      predicted = with_code(predicted, n_half, cap, code);
    end
  endtask

  // Sequence
  initial begin
    int code;
    logic [61:0] read, pattern, nominal;
    real sample_time, exit_time;
    string params;

    rst_n = 1'b0;
    if (!$value$plusargs("params=%s", params)) params = "tests/cases/model_typical.txt";
    model.load(params);
    set_model(0.015, 0.015, 3.0e-3);
    #1;
    reset_unknowns += unknown_bits(outputs);
    check(unknown_bits(outputs) == 0, "no unknown output at power-up reset");

    // Nominal array with C8 1.5% large
    calibrate("nominal", -1, -1);
    // 1.5% of C8 is 19 steps of CDAC8
    for (int h = 0; h < 2; h++) begin
      $display("[tb] nominal: C8 %s stands %0d steps above C7 to C0", h ? "n" : "p", c8_excess(calibrated, h));
      check(c8_excess(calibrated, h) >= 10, $sformatf("nominal: C8 %s code shows the 1.5%% error", h ? "n" : "p"));
    end
    for (int i = 0; i < 7; i++) convert_and_check("nominal", test_points[i]);

    // Inputs beyond full scale
    convert(1.5, code);
    check(code == 1023, $sformatf("overrange: +1.5 V gives 1023 (%0d)", code));
    convert(-1.5, code);
    check(code == 0, $sformatf("overrange: -1.5 V gives 0 (%0d)", code));

    // Read the codes while a conversion is in flight, with test_out looped to test_in
    $display("[tb] test mode: abort at decision 5 and read the codes");
    model.vin_p = model.vcm + 0.2;
    model.vin_n = model.vcm - 0.2;
    @(negedge pre);
    repeat (5) @(negedge clk);
    shift_chain(1'b1, '0, read, 1'b1);
    @(posedge clk);
    exit_time = $realtime;
    readout_errors += differing_bits(read, calibrated);
    check(read === calibrated, "test mode: readout equals the stored codes");
    check(model.ctrl.codes === calibrated, "test mode: 62 looped shifts leave the codes unchanged");
    @(negedge pre);
    sample_time = $realtime;
    check(magnitude(sample_time - exit_time - 6.0 * HALF_PERIOD) < 1.0,
          "test mode: fresh track of 3 cycles after exit");
    word_ready = 1'b0;
    wait (word_ready);
    check(last_word - ideal_code(0.4) <= 1 && ideal_code(0.4) - last_word <= 1,
          $sformatf("test mode: first conversion after exit (code %0d, ideal %0d)", last_word, ideal_code(0.4)));

    // Force a pattern and see it applied in conversion
    pattern = {7'd80, 6'd20, 6'd33, 6'd31, 6'd5, 7'd0, 6'd63, 6'd45, 6'd17, 6'd58};
    $display("[tb] test mode: force pattern %h", pattern);
    shift_chain(1'b0, pattern, read, 1'b0);
    readout_errors += differing_bits(read, calibrated);
    check(read === calibrated, "test mode: shifting in a pattern reads out the old codes");
    check(model.ctrl.codes === pattern, "test mode: pattern stored");
    expected_codes = pattern;
    convert(0.3, code);
    convert(-0.6, code);
    shift_chain(1'b1, '0, read, 1'b0);
    readout_errors += differing_bits(read, pattern);
    check(read === pattern, "test mode: pattern reads back");

    // All codes at their middle give the uncalibrated converter
    shift_chain(1'b0, ALL_MIDDLE, read, 1'b0);
    expected_codes = ALL_MIDDLE;
    convert(0.004, code);
    $display("[tb] uncalibrated: vd = 0.0040 V, code %0d, ideal %0d", code, ideal_code(0.004));
    check(code - ideal_code(0.004) <= -2, "uncalibrated: C8 error shows at midscale");

    // Restore the calibrated codes
    shift_chain(1'b0, calibrated, read, 1'b0);
    expected_codes = calibrated;
    check(model.ctrl.codes === calibrated, "test mode: calibrated codes restored");
    convert_and_check("restored", 0.004);

    // Test mode raised during a search is ignored
    nominal = calibrated;
    calibrate("test_mode in search", 40, 70);
    check(calibrated === nominal, "test_mode in search: codes as before");
    convert_and_check("test_mode in search", -0.25);

    // Reset in mid-calibration starts it over
    calibrate("reset in mid-calibration", -1, -1, 60);
    check(calibrated === nominal, "reset in mid-calibration: codes as before");
    convert_and_check("reset in mid-calibration", 0.35);

    // Large offsets and C8 errors of opposite sign on the two halves; at 12 mV the null can saturate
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
    model.scale_line(0, 8, 0.995);
    model.scale_line(1, 7, 1.006);
    model.scale_line(0, 6, 1.01);
    model.scale_line(1, 6, 0.99);
    calibrate("lower errors", -1, -1);
    for (int i = 0; i < 7; i++) convert_and_check("lower errors", test_points[i]);

    // C4 2% large on one half and 2% small on the other, with an offset and C8 1.5% large
    for (int sign = 1; sign >= -1; sign -= 2) begin
      string name;
      name = $sformatf("C4 %s2%%/%s2%%, offset %s5 mV", sign > 0 ? "+" : "-", sign > 0 ? "-" : "+",
                       sign > 0 ? "+" : "-");
      set_model(0.015, 0.015, sign * 5.0e-3);
      model.scale_line(0, 5, 1.0 + 0.02 * sign);
      model.scale_line(1, 5, 1.0 - 0.02 * sign);
      calibrate(name, -1, -1);
      // 4% of C4 between the halves is 3.2 steps of CDAC4
      check(sign * (code_of(calibrated, 0, 4) - code_of(calibrated, 1, 4)) >= 2,
            $sformatf("%s: C4 codes %0d and %0d show the errors", name, code_of(calibrated, 0, 4),
                      code_of(calibrated, 1, 4)));
      $display("[tb] %s: C4 codes %0d and %0d, C8 codes %0d and %0d, residual %0.3f LSB", name,
               code_of(calibrated, 0, 4), code_of(calibrated, 1, 4), code_of(calibrated, 0, 8),
               code_of(calibrated, 1, 8), worst_residual);
      for (int i = 0; i < 7; i++) convert_and_check(name, test_points[i]);
    end

    // C8 2% large and 2% small, with every lower search leaving almost a step: CDAC8's range
    for (int sign = 1; sign >= -1; sign -= 2) begin
      string name;
      name = $sformatf("C8 %s2%%, adverse lower searches", sign > 0 ? "+" : "-");
      set_model(0.02 * sign, 0.02 * sign, 0.0);
      adverse_lower_errors(0);
      adverse_lower_errors(1);
      calibrate(name, -1, -1);
      $display("[tb] %s: C8 codes %0d and %0d, residual %0.3f LSB", name, code_of(calibrated, 0, 8),
               code_of(calibrated, 1, 8), worst_residual);
      convert_and_check(name, -0.45);
    end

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
    check(replay_errors == 0, $sformatf("check-phase moves follow the stored codes (%0d)", replay_errors));
    check(word_errors == 0, $sformatf("dout equals the decisions (%0d of %0d words)", word_errors, conversions));

    $display("cal_cycles = %0d", cal_cycles_worst);
    $display("readout_errors = %0d", readout_errors);
    $display("reset_unknowns_in_bench = %0d", reset_unknowns);
    $display("listed_misses = %0d", listed_misses);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // Stop a hung run
  initial begin
    #80ms;
    $display("[tb] FAIL timeout");
    $display("failures = %0d", failed + 1);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
