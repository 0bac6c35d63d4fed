`timescale 1ns/1ps
module counter_reversal_tb;
  logic clk = 0;
  logic reset_n = 1;
  logic up = 1;
  logic [1:0] fine;
  logic carry, borrow;
  logic [4:0] coarse;
  logic [6:0] expected;
  logic [1:0] gray_before;
  int errors = 0;
  int boundary_reversals = 0;

  gray_counter fine_counter (.clk, .reset_n, .up, .count(fine), .carry, .borrow);
  coarse_counter coarse_counter (.clk, .reset_n, .carry, .borrow, .count(coarse));

  initial begin
    #1 reset_n = 0;
    #1 reset_n = 1;
    expected = 64;
    if ({coarse, fine} !== expected) errors++;

    for (int step = 0; step < 100000; step++) begin
      // reverse at random, and always right after a carry or borrow edge every few steps
      if ((step % 5 == 0) && (fine == 2'd0 || fine == 2'd3)) begin
        up = ~up;
        boundary_reversals++;
      end else if ($urandom % 4 == 0) begin
        up = ~up;
      end
      gray_before = fine_counter.gray;
      #1 clk = 1;
      expected = up ? expected + 7'd1 : expected - 7'd1;
      #1 clk = 0;
      if ({coarse, fine} !== expected) begin
        errors++;
        if (errors < 5) $display("step %0d: state %0d, expected %0d", step, {coarse, fine}, expected);
      end
      if ((gray_before ^ fine_counter.gray) != 2'b01 && (gray_before ^ fine_counter.gray) != 2'b10) errors++;
    end
    $display("boundary reversals %0d", boundary_reversals);
    $display("counter errors %0d", errors);
    $finish;
  end
endmodule
