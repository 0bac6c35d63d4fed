module gray_counter (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       up,
  output logic [1:0] count,
  output logic       carry,
  output logic       borrow
);

  logic [1:0] gray;
  logic [1:0] next_count;

  assign count  = {gray[1], gray[1] ^ gray[0]};
  assign carry  = up && count == 2'd3;
  assign borrow = !up && count == 2'd0;

  assign next_count = up ? count + 2'd1 : count - 2'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      gray <= 2'b00;
    else
      gray <= next_count ^ (next_count >> 1);

endmodule
