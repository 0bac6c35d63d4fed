package counter_pkg;

  // cco_clk edges by which the state's msb, as the quantizer samples it, follows the true count:
  // two from a fine wrap to its token's arrival at the first coarse stage, then one a stage
  localparam int LAG = 6;

  // the count leaves reset LAG below mid-scale; both references are low for far more than LAG
  // edges before each drive edge, so the state that the quantizer samples is the count plus LAG
  // and the loop starts from 64
  localparam logic [6:0] START = 7'(64 - LAG);

endpackage
