`timescale 1ns/1ps
module counter_reversal_tb;
  localparam int LAG = counter_pkg::LAG;

  logic clk = 0;
  logic reset_n = 1;
  logic reference = 0;
  logic force_up = 0;
  logic up, up_n, sampled_up;
  logic [1:0] fine;
  logic carry, carry_n, borrow, borrow_n, step, step_n;
  logic [4:0] coarse;
  logic [6:0] raw;
  logic [6:0] history [0:LAG];
  logic [6:0] ideal [0:LAG];
  logic [6:0] aligned;
  logic first_up;
  int errors = 0;
  int boundary_reversals = 0;
  int first_edge_reversals = 0;

  direction u_direction (.clk, .reset_n, .reference, .force_up, .up, .up_n, .sampled_up);
  gray_counter u_fine (.clk, .reset_n, .up, .up_n, .count(fine), .carry, .carry_n, .borrow,
                       .borrow_n, .step, .step_n);
  coarse_counter u_coarse (.clk, .reset_n, .carry, .carry_n, .borrow, .borrow_n, .step, .step_n,
                           .count(coarse));

  assign raw = {coarse, fine};

  task automatic restart(logic start_up);
    reset_n = 0;
    force_up = start_up;
    #1;
    for (int n = 0; n <= LAG; n++) begin
      ideal[n] = counter_pkg::START;
      history[n] = counter_pkg::START;
    end
    reset_n = 1;
  endtask

  // one cco_clk edge; the count moves on the direction that the copy held before it, and each
  // state bit is read at the msb's lag (fine bits LAG edges late, state bit j LAG - j edges late)
  task automatic clock_edge(int index);
    for (int n = LAG; n > 0; n--) begin
      ideal[n] = ideal[n - 1];
      history[n] = history[n - 1];
    end
    ideal[0] = up ? ideal[1] + 7'd1 : ideal[1] - 7'd1;
    // the sampler and its copy leave reset low, so the first counted edge that can turn is the third
    if (index == 0) first_up = up;
    if (index == 2 && up != first_up) first_edge_reversals++;
    #1 clk = 1;
    #1 clk = 0;
    history[0] = raw;
    for (int j = 0; j < 7; j++)
      aligned[j] = history[j < 2 ? LAG : LAG - j][j];
    if (aligned !== ideal[LAG]) begin
      errors++;
      if (errors < 5) $display("edge %0d: state %0d, count %0d edges earlier %0d", index, aligned, LAG,
                               ideal[LAG]);
    end
  endtask

  initial begin
    for (int run = 0; run < 200; run++) begin
      // trim mode's forced direction turns the count up on the first edge that can turn
      restart(run % 2);
      for (int index = 0; index < 500; index++) begin
        // reverse at random, and right at the fine counter's wrap every few edges
        if (index % 5 == 0 && (fine == 2'd0 || fine == 2'd3)) begin
          reference = !reference;
          boundary_reversals++;
        end else if ($urandom % 4 == 0)
          reference = !reference;
        clock_edge(index);
      end
    end
    $display("boundary reversals %0d", boundary_reversals);
    $display("first edge reversals %0d", first_edge_reversals);
    $display("counter errors %0d", errors);
    $finish;
  end
endmodule
