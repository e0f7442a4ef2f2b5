// sar_ctrl reset test

`timescale 1ns/1ps

module tb_reset;

  localparam real HALF_PERIOD = 714.3;

  logic clk = 1'b0;
  logic rst_n;
  logic comp_p, comp_n, test_mode, test_in;

  wire        cmp_clk, trk, pre, valid, cal_done, test_out;
  wire [9:0]  up_p, dn_p, up_n, dn_n, dout;
  wire [30:0] cd_p, cd_n;
  wire [4:0]  ctu_p, ctd_p, ctu_n, ctd_n;

  always #(HALF_PERIOD) clk = ~clk;

  sar_ctrl dut (.*);

  wire [137:0] outputs = {cmp_clk, trk, pre, up_p, dn_p, up_n, dn_n, cd_p, cd_n,
                          ctu_p, ctd_p, ctu_n, ctd_n, dout, valid, cal_done, test_out};

  int reset_unknowns = 0;
  int checks = 0;

  function automatic int unknown_bits(input logic [137:0] value);
    int count = 0;
    for (int i = 0; i < 138; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(input string when);
    int found;
    found = unknown_bits(outputs);
    checks++;
    if (found != 0) $display("[reset] FAIL %0d unknown outputs %s", found, when);
    reset_unknowns += found;
  endtask

  // Comparator answers alternate once the inputs are driven
  always @(negedge clk) if (rst_n === 1'b1) begin
    comp_n = ~comp_n;
    comp_p = ~comp_n;
  end

  initial begin
    // Assert reset with every other input unknown
    $display("[reset] reset asserted with unknown inputs");
    comp_p = 1'bx;
    comp_n = 1'bx;
    test_mode = 1'bx;
    test_in = 1'bx;
    rst_n = 1'bx;
    #100 rst_n = 1'b0;
    #1 sample("right after reset");
    repeat (4) begin
      @(posedge clk);
      #1 sample("in reset, clock running");
      @(negedge clk);
      #1 sample("in reset, clock running");
    end

    // Release with the inputs driven and run through calibration and conversions
    $display("[reset] released, running 400 cycles");
    comp_p = 1'b0;
    comp_n = 1'b1;
    test_mode = 1'b0;
    test_in = 1'b0;
    #100 rst_n = 1'b1;
    repeat (400) begin
      @(posedge clk);
      #1 sample("after release, rising edge");
      @(negedge clk);
      #1 sample("after release, falling edge");
    end

    // Reset again in mid-conversion
    $display("[reset] reset again while converting");
    #200 rst_n = 1'b0;
    #1 sample("after a second reset");
    repeat (2) @(posedge clk);
    #1 sample("in the second reset");

    $display("[reset] %0d samples of all outputs", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
