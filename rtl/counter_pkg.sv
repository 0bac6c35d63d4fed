package counter_pkg;

  // cco_clk edges by which the state's msb, as the quantizer samples it, follows the true count:
  // two from a fine wrap to its token's arrival at the first coarse stage, then one a stage
  localparam int LAG = 6;

endpackage
