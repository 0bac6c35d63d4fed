// one input and one output vector, because vlnggen reorders ports;
// d_cosim lists the nodes of each vector msb first
module conversion_loop_cosim (
  input  wire [5:0]  in,
  output wire [23:0] out
);

  localparam int LAG = counter_pkg::LAG;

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

  // counter state for testbenches only, each bit delayed to the msb's lag, so that the word is
  // the count LAG cco_clk edges earlier: the fine bits follow the count at once and state bit j
  // of the coarse count j edges late
  logic [6:0] delayed [1:LAG];
  logic [6:0] aligned;

  always_ff @(posedge in[3] or negedge loop.count_run)
    if (!loop.count_run)
      for (int n = 1; n <= LAG; n++)
        delayed[n] <= counter_pkg::START;
    else begin
      delayed[1] <= loop.state;
      for (int n = 2; n <= LAG; n++)
        delayed[n] <= delayed[n - 1];
    end

  for (genvar j = 0; j < 7; j++) begin : g_align
    localparam int SKEW = j < 2 ? 0 : j;
    if (SKEW == LAG) begin : g_now
      assign aligned[j] = loop.state[j];
    end else begin : g_late
      assign aligned[j] = delayed[LAG - SKEW][j];
    end
  end

  assign out[23:17] = aligned;

endmodule
