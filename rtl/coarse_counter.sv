module coarse_counter (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       carry,
  input  logic       borrow,
  output logic [4:0] count
);

  // reset to mid-scale, so that {count, fine} starts at 64
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      count <= 5'b10000;
    else if (carry)
      count <= count + 5'd1;
    else if (borrow)
      count <= count - 5'd1;

endmodule
