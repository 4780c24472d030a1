// arnica_cosim: arnica_ctrl with one input vector and one output vector, for ngspice d_cosim
// through Verilator (its generated port list is sorted by width, so single vectors keep the
// order that the d_cosim instance line gives).
//
// d_cosim maps its FIRST listed node to the vector's MSB, in both directions.
//
// in[9:0]  : node order on the d_cosim line  [CLK RST_N DEC TRIM_OVR TI5 TI4 TI3 TI2 TI1 TI0]
//   in[9] clk   in[8] rst_n   in[7] dec   in[6] trim_ovr   in[5:0] trim_in[5:0]
//
// out[62:0]: node order on the d_cosim line
//   [SMP CALS SHRT BPA_P8..BPA_P0 BPB_P8..BPB_P0 BPA_N8..BPA_N0 BPB_N8..BPB_N0
//    T5..T0 DOUT9..DOUT0 DVALID READY TO5..TO0]
//   out[62] smp        out[61] cals       out[60] shrt
//   out[59:51] bpa_p[8:0]   out[50:42] bpb_p[8:0]   out[41:33] bpa_n[8:0]   out[32:24] bpb_n[8:0]
//   out[23:18] trim[5:0]    out[17:8] dout[9:0]     out[7] dvalid   out[6] ready
//   out[5:0] trim_out[5:0]
//
// The output vector is 63 bits wide: tools/build_cosim.sh builds it with 64-bit bit masks in
// the d_cosim shim.

module arnica_cosim (
  input  logic [9:0]  in,
  output logic [62:0] out
);

  arnica_ctrl u_ctrl (
    .clk      (in[9]),
    .rst_n    (in[8]),
    .dec      (in[7]),
    .trim_ovr (in[6]),
    .trim_in  (in[5:0]),
    .smp      (out[62]),
    .cals     (out[61]),
    .shrt     (out[60]),
    .bpa_p    (out[59:51]),
    .bpb_p    (out[50:42]),
    .bpa_n    (out[41:33]),
    .bpb_n    (out[32:24]),
    .trim     (out[23:18]),
    .dout     (out[17:8]),
    .dvalid   (out[7]),
    .ready    (out[6]),
    .trim_out (out[5:0])
  );

endmodule
