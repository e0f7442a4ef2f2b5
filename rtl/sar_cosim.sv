// d_cosim wrapper of sar_ctrl

`timescale 1ns/1ps

// Node order of the d_cosim vectors (node 0 first):
//
//   input    0 clk, 1 rst_n, 2 comp_p, 3 comp_n, 4 test_mode, 5 test_in
//   output   0 cmp_clk, 1 trk, 2 pre,
//            3-12 up_p[9:0], 13-22 dn_p[9:0], 23-32 up_n[9:0], 33-42 dn_n[9:0],
//            43-73 cd_p[30:0], 74-104 cd_n[30:0],
//            105-109 ctu_p[4:0], 110-114 ctd_p[4:0], 115-119 ctu_n[4:0], 120-124 ctd_n[4:0],
//            125-134 dout[9:0], 135 valid, 136 cal_done, 137 test_out
//
// Every field starts at its highest bit (node 3 is up_p[9], node 43 is cd_p[30]).
// The output vector is split into four 30-bit ports and one of 18, declared in node order,
// because the Icarus shim of d_cosim passes at most 32 bits per port.

module sar_cosim (
  input  logic [5:0]  in_bits,
  output logic [29:0] out_0,
  output logic [29:0] out_1,
  output logic [29:0] out_2,
  output logic [29:0] out_3,
  output logic [17:0] out_4
);

  logic        cmp_clk, trk, pre, valid, cal_done, test_out;
  logic [9:0]  up_p, dn_p, up_n, dn_n, dout;
  logic [30:0] cd_p, cd_n;
  logic [4:0]  ctu_p, ctd_p, ctu_n, ctd_n;

  sar_ctrl ctrl (
    .clk       (in_bits[5]),
    .rst_n     (in_bits[4]),
    .comp_p    (in_bits[3]),
    .comp_n    (in_bits[2]),
    .test_mode (in_bits[1]),
    .test_in   (in_bits[0]),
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

  assign {out_0, out_1, out_2, out_3, out_4} = {
    cmp_clk, trk, pre,
    up_p, dn_p, up_n, dn_n,
    cd_p, cd_n,
    ctu_p, ctd_p, ctu_n, ctd_n,
    dout, valid, cal_done, test_out
  };

endmodule
