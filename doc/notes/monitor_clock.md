# First monitor on cco_clk

## Failure

The first activity monitor ran on cco_clk: a 12-bit LFSR restarted at every drive edge timed out a missing drive, and flags set by the direction's edges were read back by the drive. In the flow its paths missed 1.2 GHz at the slow corner by up to 0.37 ns (the LFSR's reload and feedback, and the recovery of its reset). A second version with one gate between flip-flops met timing, but it held 36 flip-flops on cco_clk: an 11-stage divider with registered carries, the direction's edges and the flags. At about 30 µW a flip-flop at 500 MHz it would have more than doubled the logic's power.

## Cause

A flip-flop on cco_clk draws its clock power in every cycle whether its data moves or not, and at the slow corner only one gate fits between two of them at 1.2 GHz.

## Fix

Nothing in the monitor runs on cco_clk (see Activity monitor). The drive samples the direction at both of its edges, which catches a stuck reference and a stopped cco_clk alike, and the two references time out a missing drive. The monitor's 23 flip-flops take 3 µW.
