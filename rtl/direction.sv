module direction (
  input  logic clk,
  input  logic reset_n,
  input  logic reference,
  input  logic force_up,
  output logic up,
  output logic up_n,
  output logic sampled_up
);

  logic sampled;
  logic sampled_n;

  // the only flip-flop that samples the asynchronous reference
  counter_flop u_sample (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (reference || force_up),
    .q       (sampled),
    .q_n     (sampled_n)
  );

  // the copy that the fine counter reads settles for a whole cycle behind the sampler and drives
  // two gates from each output; the monitor reads the sampler through its other output, so no
  // output drives more than two loads
  counter_flop u_copy (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (sampled),
    .q       (up),
    .q_n     (up_n)
  );

  assign sampled_up = !sampled_n;

endmodule
