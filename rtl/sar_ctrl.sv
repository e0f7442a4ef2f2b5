// daecal SAR controller

`timescale 1ns/1ps

module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        comp_p,
  input  logic        comp_n,
  input  logic        test_mode,
  input  logic        test_in,
  output logic        cmp_clk,
  output logic        trk,
  output logic        pre,
  output logic [9:0]  up_p,
  output logic [9:0]  dn_p,
  output logic [9:0]  up_n,
  output logic [9:0]  dn_n,
  output logic [30:0] cd_p,
  output logic [30:0] cd_n,
  output logic [4:0]  ctu_p,
  output logic [4:0]  ctd_p,
  output logic [4:0]  ctu_n,
  output logic [4:0]  ctd_n,
  output logic [9:0]  dout,
  output logic        valid,
  output logic        cal_done,
  output logic        test_out
);

  typedef enum logic [2:0] {
    RELEASE,
    SEARCH,
    CHECK,
    CONVERT,
    TEST
  } state_t;

  localparam logic [6:0]  MIDDLE       = 7'd32;
  localparam logic [6:0]  WIDE_MIDDLE  = 7'd64;
  localparam logic [6:0]  NULL_BOTTOM  = 7'd32;
  localparam logic [6:0]  NULL_TOP     = 7'd95;
  localparam logic [30:0] ALL_MIDDLE   = {WIDE_MIDDLE, {4{MIDDLE[5:0]}}};
  localparam logic [3:0]  LAST_SLOT    = 4'd11;
  localparam logic [3:0]  LAST_STEP    = 4'd11;
  localparam logic [3:0]  LAST_ITEM    = 4'd4;
  localparam logic [3:0]  LAST_DECIDE  = 4'd10;
  localparam logic [3:0]  TRACK_START  = 4'd11;
  localparam logic [3:0]  LAST_PHASE   = 4'd13;

  // Find the CDAC level and termination of a moving capacitor
  function automatic logic [8:0] moved(input logic [6:0] code, input logic seven_bits, input logic rise);
    logic       below;
    logic       odd;
    logic       raise;
    logic [6:0] middle;
    logic [6:0] distance;
    logic [6:0] level;
    middle   = seven_bits ? WIDE_MIDDLE : MIDDLE;
    below    = (code < middle);
    distance = below ? middle - code : code - middle;
    raise    = (rise == below);
    level    = raise ? middle + (distance >> 1) : middle - (distance >> 1);
    odd      = (code & 7'd1) != 7'd0;
    return {level, odd & raise, odd & !raise};
  endfunction

  // Read and write one CDAC's field of a half
  // CDAC8, index 4, has seven bits and the others six, as on the cd buses and in the code chain.
  function automatic logic [6:0] field(input logic [30:0] half, input logic [2:0] index);
    return (index == 3'd4) ? 7'(half >> 24) : {1'b0, half[6*index +: 6]};
  endfunction

  function automatic logic [30:0] placed(input logic [30:0] half, input logic [2:0] index,
                                         input logic [6:0] value);
    logic [30:0] result;
    result = half;
    if (index == 3'd4) result[30:24] = value;
    else               result[6*index +: 6] = 6'(value);
    return result;
  endfunction

  // Synchronise reset release, which gives the two release cycles
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Sequence registers
  state_t     state, state_next;
  logic [3:0] step, step_next;
  logic [3:0] count, count_next;
  logic       pre_next;

  // Decode calibration step
  // Steps 0 and 6 are the null searches, 1 to 5 search C4 to C8 of the p half and 7 to 11 those
  // of the n half. C8's search takes one cycle more, so its slot runs one behind its count.
  logic       null_step;
  logic       calibrate_n;
  logic       search_n;
  logic [2:0] cdac_index;
  logic       wide;
  logic [3:0] slot;
  logic       search_up;
  logic [9:0] cap_bit;
  logic [9:0] lower_bits;

  assign null_step   = (step == 4'd0) || (step == 4'd6);
  assign calibrate_n = (step >= 4'd6);
  assign search_n    = null_step ? !calibrate_n : calibrate_n;
  assign cdac_index  = null_step ? 3'd4 : calibrate_n ? 3'(step - 4'd7) : 3'(step - 4'd1);
  assign wide        = !null_step && (cdac_index == 3'd4);
  assign slot        = count - {3'd0, wide};
  assign search_up   = search_n ? comp_p : comp_n;
  assign cap_bit     = 10'd1 << (4'(cdac_index) + 4'd5);
  assign lower_bits  = cap_bit - 10'd1;

  // Step through the sequence at the rising edge
  always_comb begin
    state_next = state;
    step_next  = step;
    count_next = count + 4'd1;

    case (state)
      RELEASE: begin
        state_next = SEARCH;
        step_next  = 4'd0;
        count_next = 4'd0;
      end

      SEARCH:
        if (slot == LAST_SLOT) begin
          count_next = 4'd0;
          step_next  = step + 4'd1;
          if (step == LAST_STEP) begin
            state_next = CHECK;
            step_next  = 4'd0;
          end
        end

      CHECK:
        if (count == 4'd1) begin
          count_next = 4'd0;
          step_next  = step + 4'd1;
          if (step == LAST_ITEM) begin
            state_next = CONVERT;
            count_next = TRACK_START;
          end
        end

      CONVERT:
        if (count == LAST_PHASE) count_next = 4'd0;

      TEST:
        if (!test_mode) begin
          state_next = CONVERT;
          count_next = TRACK_START;
        end

      default: begin
        state_next = RELEASE;
        count_next = 4'd0;
      end
    endcase

    if (cal_done && test_mode) state_next = TEST;

    case (state_next)
      SEARCH, CHECK: pre_next = (count_next == 4'd0);
      CONVERT:       pre_next = (count_next >= TRACK_START);
      default:       pre_next = 1'b1;
    endcase
  end

  // Register sequence and results
  logic [9:0] decisions;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state    <= RELEASE;
      step     <= 4'd0;
      count    <= 4'd0;
      pre      <= 1'b1;
      cal_done <= 1'b0;
      valid    <= 1'b0;
      dout     <= 10'd0;
    end else begin
      state <= state_next;
      step  <= step_next;
      count <= count_next;
      pre   <= pre_next;
      if (state == CHECK && state_next == CONVERT) cal_done <= 1'b1;
      valid <= (state == CONVERT && count == LAST_DECIDE);
      if (state == CONVERT && count == LAST_DECIDE) dout <= decisions;
    end

  // Drivers, search and codes at the falling edge
  logic        cmp_en, cmp_en_next;
  logic        trk_next;
  logic [9:0]  up_p_next, dn_p_next, up_n_next, dn_n_next;
  logic [30:0] level_p, level_n, level_p_next, level_n_next;
  logic [4:0]  ctu_p_next, ctd_p_next, ctu_n_next, ctd_n_next;
  logic [9:0]  decisions_next;
  logic [6:0]  trial, trial_next;
  logic [1:0]  votes, votes_next;
  // The codes of C8 to C4 sit in [61:31] for the p half and in [30:0] for the n half, each half
  // laid out as its cd bus. In test mode the chain shifts towards bit 61 at every falling edge,
  // so test_out gives bit 6 of the p half's C8 code first and test_in enters at bit 0.
  logic [61:0] codes, codes_next;
  logic [6:0]  null_p, null_n, null_p_next, null_n_next, null_up;
  logic [30:0] codes_p, codes_n, codes_own;
  logic [6:0]  search_level;
  logic [3:0]  bit_index;
  logic [3:0]  cap_index;
  logic [2:0]  move_index;
  logic        majority;
  logic        go_idle;
  logic [6:0]  move_level;

  assign level_p   = ~cd_p;
  assign level_n   = ~cd_n;
  assign codes_p   = codes[61:31];
  assign codes_n   = codes[30:0];
  assign codes_own = calibrate_n ? codes_n : codes_p;
  assign majority  = (votes[0] & votes[1]) | (votes[0] & search_up) | (votes[1] & search_up);

  always_comb begin
    trk_next       = trk;
    cmp_en_next    = cmp_en;
    up_p_next      = up_p;
    dn_p_next      = dn_p;
    up_n_next      = up_n;
    dn_n_next      = dn_n;
    level_p_next   = level_p;
    level_n_next   = level_n;
    ctu_p_next     = ctu_p;
    ctd_p_next     = ctd_p;
    ctu_n_next     = ctu_n;
    ctd_n_next     = ctd_n;
    decisions_next = decisions;
    trial_next     = trial;
    votes_next     = votes;
    codes_next     = codes;
    null_p_next    = null_p;
    null_n_next    = null_n;
    null_up        = WIDE_MIDDLE;
    search_level   = MIDDLE;
    bit_index      = 4'd0;
    cap_index      = 4'd0;
    move_index     = 3'd0;
    move_level     = MIDDLE;
    go_idle        = 1'b0;

    case (state)
      SEARCH:
        case (count)
          // Precharge, pattern loaded with the idle state
          4'd0: begin
            go_idle    = 1'b1;
            trial_next = wide ? WIDE_MIDDLE : MIDDLE;
            votes_next = 2'b00;
          end

          // Swap after release and hold the null on the other half
          4'd1: begin
            cmp_en_next = 1'b1;
            if (!null_step) begin
              if (calibrate_n) begin
                up_n_next = lower_bits;
                dn_n_next = cap_bit;
                level_n_next = ALL_MIDDLE;
                level_p_next[30:24] = null_p;
              end else begin
                up_p_next = lower_bits;
                dn_p_next = cap_bit;
                level_p_next = ALL_MIDDLE;
                level_n_next[30:24] = null_n;
              end
            end
          end

          // Search, with majorities of three on the last two bits
          default: begin
            case (slot)
              4'd6, 4'd9:  votes_next[0] = search_up;
              4'd7, 4'd10: votes_next[1] = search_up;
              4'd8: begin
                trial_next[1] = majority;
                trial_next[0] = 1'b1;
              end
              4'd11: trial_next[0] = majority;
              default: begin
                bit_index = 4'd7 - slot;
                trial_next[bit_index] = search_up;
                trial_next[bit_index - 4'd1] = 1'b1;
              end
            endcase

            // Place a null search's 6-bit trial on CDAC8's codes 32 to 95, about its middle
            search_level = null_step ? NULL_BOTTOM + trial_next : trial_next;
            if (search_n) level_n_next = placed(level_n_next, cdac_index, search_level);
            else          level_p_next = placed(level_p_next, cdac_index, search_level);

            if (slot == LAST_SLOT) begin
              cmp_en_next = 1'b0;
              // Hold the null one step above the search result, because a binary search
              // truncates and the null's truncation would otherwise add to every code's
              if (null_step) begin
                null_up = search_level + {6'd0, search_level != NULL_TOP};
                if (search_n) null_n_next = null_up;
                else          null_p_next = null_up;
              end else if (calibrate_n) begin
                codes_next[30:0] = placed(codes_n, cdac_index, trial_next);
              end else begin
                codes_next[61:31] = placed(codes_p, cdac_index, trial_next);
              end
            end
          end
        endcase

      // Replay C8 to C5 each against the capacitors below it, then C0 alone
      CHECK:
        if (count == 4'd0) go_idle = 1'b1;
        else if (step == LAST_ITEM) begin
          up_p_next[1] = 1'b1;
          dn_n_next[1] = 1'b1;
        end else begin
          cap_index = 4'd9 - step;
          up_p_next = 10'd1 << cap_index;
          dn_p_next = (10'd1 << cap_index) - 10'd1;
          up_n_next = dn_p_next;
          dn_n_next = up_p_next;
          for (int k = 0; k < 5; k++) begin
            if (k + 5 <= cap_index) begin
              {move_level, ctu_p_next[k], ctd_p_next[k]} =
                moved(field(codes_p, 3'(k)), k == 4, k + 5 == cap_index);
              level_p_next = placed(level_p_next, 3'(k), move_level);
              {move_level, ctu_n_next[k], ctd_n_next[k]} =
                moved(field(codes_n, 3'(k)), k == 4, k + 5 != cap_index);
              level_n_next = placed(level_n_next, 3'(k), move_level);
            end
          end
        end

      CONVERT:
        if (count == 4'd0) begin
          trk_next    = 1'b0;
          cmp_en_next = 1'b1;
        end else if (count < LAST_DECIDE) begin
          cap_index = 4'd10 - count;
          decisions_next[cap_index] = comp_n;
          up_p_next[cap_index] = comp_n;
          dn_p_next[cap_index] = !comp_n;
          up_n_next[cap_index] = !comp_n;
          dn_n_next[cap_index] = comp_n;
          if (cap_index >= 4'd5) begin
            move_index = 3'(cap_index - 4'd5);
            {move_level, ctu_p_next[move_index], ctd_p_next[move_index]} =
              moved(field(codes_p, move_index), move_index == 3'd4, comp_n);
            level_p_next = placed(level_p_next, move_index, move_level);
            {move_level, ctu_n_next[move_index], ctd_n_next[move_index]} =
              moved(field(codes_n, move_index), move_index == 3'd4, !comp_n);
            level_n_next = placed(level_n_next, move_index, move_level);
          end
        end else begin
          // Start tracking half a cycle after the top-plate switch closes, so that the
          // floating top plates never follow the bottom plates onto the input.
          if (count == LAST_DECIDE) decisions_next[0] = comp_n;
          go_idle     = 1'b1;
          trk_next    = (count >= TRACK_START);
          cmp_en_next = 1'b0;
        end

      // Track and shift the code chain
      // A conversion aborted in flight leaves lines at Vref or ground. They return to Vcm for
      // one cycle before tracking starts, because a line that catches up with the input from a
      // rail drags the held top plate below ground and overstresses the precharge switch.
      TEST: begin
        go_idle     = 1'b1;
        trk_next    = trk || !(|{up_p, dn_p, up_n, dn_n});
        cmp_en_next = 1'b0;
        codes_next  = (codes << 1) | {61'd0, test_in};
      end

      default: begin
        go_idle     = 1'b1;
        trk_next    = 1'b0;
        cmp_en_next = 1'b0;
      end
    endcase

    if (go_idle) begin
      up_p_next    = 10'd0;
      dn_p_next    = 10'd0;
      up_n_next    = 10'd0;
      dn_n_next    = 10'd0;
      level_p_next = ALL_MIDDLE;
      level_n_next = ALL_MIDDLE;
      ctu_p_next   = 5'd0;
      ctd_p_next   = 5'd0;
      ctu_n_next   = 5'd0;
      ctd_n_next   = 5'd0;

      // Load the precharge pattern of a capacitor search
      if (state == SEARCH && !null_step) begin
        if (calibrate_n) begin
          up_n_next = cap_bit;
          dn_n_next = lower_bits;
        end else begin
          up_p_next = cap_bit;
          dn_p_next = lower_bits;
        end
        for (int k = 0; k < 4; k++) begin
          if (k < cdac_index) begin
            if (calibrate_n) level_n_next[6*k +: 6] = codes_own[6*k +: 6];
            else             level_p_next[6*k +: 6] = codes_own[6*k +: 6];
          end
        end
      end
    end
  end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      trk       <= 1'b0;
      cmp_en    <= 1'b0;
      up_p      <= 10'd0;
      dn_p      <= 10'd0;
      up_n      <= 10'd0;
      dn_n      <= 10'd0;
      cd_p      <= ~ALL_MIDDLE;
      cd_n      <= ~ALL_MIDDLE;
      ctu_p     <= 5'd0;
      ctd_p     <= 5'd0;
      ctu_n     <= 5'd0;
      ctd_n     <= 5'd0;
      decisions <= 10'd0;
      trial     <= MIDDLE;
      votes     <= 2'b00;
      codes     <= {2{ALL_MIDDLE}};
      null_p    <= WIDE_MIDDLE;
      null_n    <= WIDE_MIDDLE;
    end else begin
      trk       <= trk_next;
      cmp_en    <= cmp_en_next;
      up_p      <= up_p_next;
      dn_p      <= dn_p_next;
      up_n      <= up_n_next;
      dn_n      <= dn_n_next;
      cd_p      <= ~level_p_next;
      cd_n      <= ~level_n_next;
      ctu_p     <= ctu_p_next;
      ctd_p     <= ctd_p_next;
      ctu_n     <= ctu_n_next;
      ctd_n     <= ctd_n_next;
      decisions <= decisions_next;
      trial     <= trial_next;
      votes     <= votes_next;
      codes     <= codes_next;
      null_p    <= null_p_next;
      null_n    <= null_n_next;
    end

  // Gate the comparator clock with an enable that changes only while clk is low
  assign cmp_clk  = clk & cmp_en;
  assign test_out = codes[61];

endmodule
