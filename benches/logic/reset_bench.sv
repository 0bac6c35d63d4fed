`timescale 1ns / 1ps

module reset_bench;

  logic        drive, ref_early, ref_late, cco_clk, reset_n, trim_mode;
  logic        bitstream, code_valid, fault;
  logic [10:0] code;
  logic [2:0]  dither;
  logic        clocks_on = 0;

  conversion_loop dut (.*);

  wire [16:0] outputs = {fault, dither, code_valid, code, bitstream};
  logic [16:0] unknown = '0;
  int looks = 0;

  task automatic look();
    looks++;
    for (int b = 0; b < 17; b++)
      if ($isunknown(outputs[b])) unknown[b] = 1'b1;
  endtask

  // drive and references at 2 MHz, cco_clk at 250 MHz, once released
  initial forever begin
    #2 if (clocks_on) cco_clk = !cco_clk;
  end

  initial forever begin
    #(500.0 * 70 / 360) if (clocks_on) ref_early = 1;
    #(500.0 * 40 / 360) if (clocks_on) ref_late = 1;
    #(500.0 * 70 / 360) if (clocks_on) drive = 0;
    #(500.0 * 70 / 360) if (clocks_on) ref_early = 0;
    #(500.0 * 40 / 360) if (clocks_on) ref_late = 0;
    #(500.0 * 70 / 360) if (clocks_on) drive = 1;
  end

  initial begin
    // reset with every other input at each legal level, both modes
    for (int levels = 0; levels < 32; levels++) begin
      {trim_mode, cco_clk, ref_late, ref_early, drive} = 5'(levels);
      reset_n = 0;
      #10 look();
    end

    // then released with the clocks running, in each mode
    for (int mode = 0; mode < 2; mode++) begin
      clocks_on = 0;
      reset_n = 0;
      {drive, ref_early, ref_late, cco_clk} = 4'b0000;
      trim_mode = mode[0];
      #10 look();
      clocks_on = 1;
      #100 reset_n = 1;
      repeat (40) #250 look();
    end

    $display("looks %0d", looks);
    for (int b = 0; b < 17; b++)
      if (unknown[b]) $display("unknown output bit %0d", b);
    $display("unknown_outputs %0d", $countones(unknown));
    $finish;
  end

endmodule
