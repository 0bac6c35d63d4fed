// one input and one output vector, because vlnggen reorders ports;
// d_cosim lists the nodes of each vector msb first
module conversion_loop_cosim (
  input  wire [5:0]  in,
  output wire [23:0] out
);

  conversion_loop loop (
    .drive      (in[0]),
    .ref_early  (in[1]),
    .ref_late   (in[2]),
    .cco_clk    (in[3]),
    .reset_n    (in[4]),
    .trim_mode  (in[5]),
    .fault      (out[0]),
    .bitstream  (out[1]),
    .code       (out[12:2]),
    .code_valid (out[13]),
    .dither     (out[16:14])
  );

  // counter state for testbenches only
  assign out[23:17] = loop.state;

endmodule
