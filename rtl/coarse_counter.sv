module coarse_counter (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       carry,
  input  logic       carry_n,
  input  logic       borrow,
  input  logic       borrow_n,
  input  logic       step,
  input  logic       step_n,
  output logic [4:0] count
);

  // one bit a stage; a stage takes a token from the stage below, toggles, and passes a carry on
  // from 1 or a borrow from 0 a cycle later, so stage k follows the count k + 2 edges late. A
  // borrow that follows a carry up the stages clears each bit that the carry set and stops
  // where the carry stopped, so the two cancel there
  logic [4:0] bit_q;
  logic [4:0] bit_n;
  logic [3:0] carry_q;
  logic [3:0] carry_qn;
  logic [3:0] borrow_q;
  logic [3:0] borrow_qn;
  logic [4:0] step_q;
  logic [4:0] step_qn;

  assign carry_q[0]   = carry;
  assign carry_qn[0]  = carry_n;
  assign borrow_q[0]  = borrow;
  assign borrow_qn[0] = borrow_n;
  assign step_q[0]    = step;
  assign step_qn[0]   = step_n;

  localparam logic [4:0] START = counter_pkg::START[6:2];

  for (genvar k = 0; k < 4; k++) begin : g_stage
    // a bit that leaves reset high is held as its complement, whose next state pairs the bit with
    // the other polarity of its step
    if (START[k]) begin : g_high
      counter_flop u_bit (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (!((bit_q[k] && step_qn[k]) || (bit_n[k] && step_q[k]))),
        .q       (bit_n[k]),
        .q_n     (bit_q[k])
      );
    end else begin : g_low
      counter_flop u_bit (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (!((bit_q[k] && step_q[k]) || (bit_n[k] && step_qn[k]))),
        .q       (bit_q[k]),
        .q_n     (bit_n[k])
      );
    end

    // a carry passes from 1 and a borrow from 0; with at most one of them, no step is
    // !carry && bit || !borrow && !bit
    counter_flop u_step (
      .clk     (clk),
      .reset_n (reset_n),
      .d       (!((carry_qn[k] && bit_q[k]) || (borrow_qn[k] && bit_n[k]))),
      .q       (step_q[k + 1]),
      .q_n     (step_qn[k + 1])
    );

    if (k < 3) begin : g_tokens
      counter_flop u_carry (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (!(carry_qn[k] || bit_n[k])),
        .q       (carry_q[k + 1]),
        .q_n     (carry_qn[k + 1])
      );

      counter_flop u_borrow (
        .clk     (clk),
        .reset_n (reset_n),
        .d       (!(borrow_qn[k] || bit_q[k])),
        .q       (borrow_q[k + 1]),
        .q_n     (borrow_qn[k + 1])
      );
    end
  end

  if (START[4]) begin : g_msb_high
    counter_flop u_msb (
      .clk     (clk),
      .reset_n (reset_n),
      .d       (!((bit_q[4] && step_qn[4]) || (bit_n[4] && step_q[4]))),
      .q       (bit_n[4]),
      .q_n     (bit_q[4])
    );
  end else begin : g_msb_low
    counter_flop u_msb (
      .clk     (clk),
      .reset_n (reset_n),
      .d       (!((bit_q[4] && step_q[4]) || (bit_n[4] && step_qn[4]))),
      .q       (bit_q[4]),
      .q_n     (bit_n[4])
    );
  end

  assign count = bit_q;

endmodule
