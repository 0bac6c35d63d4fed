module gray_counter (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       up,
  input  logic       up_n,
  output logic [1:0] count,
  output logic       carry,
  output logic       carry_n,
  output logic       borrow,
  output logic       borrow_n,
  output logic       step,
  output logic       step_n
);

  logic [1:0] gray;
  logic [1:0] gray_n;
  logic       held_n;
  logic       held;

  assign count = {gray[1], gray[1] ^ gray[0]};

  // gray count, up 00 01 11 10, one and-or-invert of the direction and the other bit each; a
  // bit that leaves reset high is held as its complement, whose next state is the other pairing
  localparam logic [1:0] START = {counter_pkg::START[1], counter_pkg::START[1] ^ counter_pkg::START[0]};

  logic [1:0] next_gray;
  logic [1:0] next_gray_n;

  assign next_gray[0]   = !((up && gray[1]) || (up_n && gray_n[1]));
  assign next_gray_n[0] = !((up && gray_n[1]) || (up_n && gray[1]));
  assign next_gray[1]   = !((up && gray_n[0]) || (up_n && gray[0]));
  assign next_gray_n[1] = !((up && gray[0]) || (up_n && gray_n[0]));

  for (genvar b = 0; b < 2; b++) begin : g_gray
    if (START[b]) begin : g_high
      counter_flop u_bit (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (next_gray_n[b]),
        .q       (gray_n[b]),
        .q_n     (gray[b])
      );
    end else begin : g_low
      counter_flop u_bit (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (next_gray[b]),
        .q       (gray[b]),
        .q_n     (gray_n[b])
      );
    end
  end

  // the count moves on every edge, so it wraps (3 to 0 or 0 to 3) exactly when gray[0] stays low
  // for two edges; held is gray[0] one edge late, reset high as gray[0] is, so that the release
  // reads no wrap
  counter_flop u_held (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (gray_n[0]),
    .q       (held_n),
    .q_n     (held)
  );

  // tokens for the first coarse stage, a cycle after the wrap: a carry lands on 0 (gray 00), a
  // borrow on 3 (gray 10)
  counter_flop u_step (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (!(gray[0] || held)),
    .q       (step),
    .q_n     (step_n)
  );

  counter_flop u_carry (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (!(gray[0] || held || gray[1])),
    .q       (carry),
    .q_n     (carry_n)
  );

  counter_flop u_borrow (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (!(gray[0] || held || gray_n[1])),
    .q       (borrow),
    .q_n     (borrow_n)
  );

endmodule
