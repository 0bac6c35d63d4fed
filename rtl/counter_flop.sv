module counter_flop (
  input  logic clk,
  input  logic reset_n,
  input  logic d,
  output logic q,
  output logic q_n
);

`ifdef SYNTHESIS
  // both outputs of the kit's flip-flop, so that each next state of the counter is one inverting
  // gate of registered signals; synthesis would take q_n through an inverter
  sg13g2_dfrbp_1 u_cell (.CLK(clk), .RESET_B(reset_n), .D(d), .Q(q), .Q_N(q_n));
`else
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      q <= 1'b0;
    else
      q <= d;

  assign q_n = !q;
`endif

endmodule
