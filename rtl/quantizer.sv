module quantizer (
  input  logic drive,
  input  logic reset_n,
  input  logic msb,
  input  logic ref_early,
  input  logic ref_late,
  output logic bit_out,
  output logic reference
);

  // reset to the msb of the counter's reset state (64), so the first period
  // after release selects the late reference
  always_ff @(posedge drive or negedge reset_n)
    if (!reset_n)
      bit_out <= 1'b1;
    else
      bit_out <= msb;

  // both references are low when bit_out changes, so the mux cannot glitch
  assign reference = bit_out ? ref_late : ref_early;

endmodule
