module direction (
  input  logic clk,
  input  logic reset_n,
  input  logic reference,
  input  logic force_up,
  output logic up
);

  // the only flip-flop that samples the asynchronous reference
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      up <= 1'b0;
    else
      up <= reference || force_up;

endmodule
