module dither (
  input  logic       drive,
  input  logic       reset_n,
  output logic [2:0] dither
);

  // fibonacci lfsr for x^17 + x^14 + 1, advanced three steps a period;
  // 2^17 - 1 is prime, so the three-bit words repeat only after 131071 periods
  localparam logic [16:0] SEED = 17'h0ace4;

  logic [16:0] lfsr;

  always_ff @(posedge drive or negedge reset_n)
    if (!reset_n)
      lfsr <= SEED;
    else
      lfsr <= {lfsr[13:0], lfsr[16:14] ^ lfsr[13:11]};

  assign dither = lfsr[2:0];

endmodule
