module sinc1_decimator #(
  parameter int PERIODS = 2000
) (
  input  logic        drive,
  input  logic        reset_n,
  input  logic        bit_in,
  output logic [10:0] code,
  output logic        code_valid
);

  logic [10:0] period;
  logic [10:0] ones;

  always_ff @(posedge drive or negedge reset_n)
    if (!reset_n) begin
      period     <= '0;
      ones       <= '0;
      code       <= '0;
      code_valid <= 1'b0;
    end else if (period == 11'(PERIODS - 1)) begin
      period     <= '0;
      ones       <= '0;
      code       <= ones + 11'(bit_in);
      code_valid <= 1'b1;
    end else begin
      period     <= period + 11'd1;
      ones       <= ones + 11'(bit_in);
      code_valid <= 1'b0;
    end

endmodule
