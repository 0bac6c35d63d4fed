# CI time

## Failure

With the model, supply, logic, flow and power benches in place, the CI job took 31 minutes 41 seconds (commit 019a8b0) and 31 minutes 10 seconds (commit 5d047d2) on 8 cores against the 30 minutes that CI aims at. Both were green (every failure on the pending list, all four planted faults caught).

## Cause

The channel configuration's spec check is bound by CPU: about 190 CPU minutes run side by side in 25 to 26 minutes. The largest parts are the channel bench (73 CPU minutes, of which 7 transistor runs of 7 periods take 50), the model bench (60 CPU minutes for 3 nominal runs and 30 mismatch samples, almost all of it block benches), the cco bench (17), the supply bench (10) and the power bench (8.5). The planted faults run after the spec check and add 2 to 3 minutes, the capacitor fault rerunning the model bench at every corner. The build and tests take about 4 minutes.

## Fix so far

Before these jobs the first job with the new benches (commit 042d8d8) took 33 minutes 56 seconds. Trims now start from three coarse probes (a staircase of codes read the trim several codes off and cost up to five extra pin reads a corner), the channel reads its pin once, runs 7 periods and runs its block benches at the lowest priority, drive transients run 3 periods, and the build and the drawn cells' own configurations run side by side. The next steps are block benches that serve several mismatch samples' needs at less cost (the ring's staircases are half of a sample), and a cheaper trim in the cco bench.
