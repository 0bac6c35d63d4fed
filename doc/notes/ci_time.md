# CI time

## Failure

With the model, supply, logic, flow and power benches in place, the CI job took 31 minutes 41 seconds (commit 019a8b0) and 31 minutes 10 seconds (commit 5d047d2) on 8 cores against the 30 minutes that CI aims at. Both were green (every failure on the pending list, all four planted faults caught).

## Cause

The channel configuration's spec check is bound by CPU: about 190 CPU minutes run side by side in 25 to 26 minutes. The largest parts are the channel bench (73 CPU minutes, of which 7 transistor runs of 7 periods take 50), the model bench (60 CPU minutes for 3 nominal runs and 30 mismatch samples, almost all of it block benches), the cco bench (17), the supply bench (10) and the power bench (8.5). The planted faults run after the spec check and add 2 to 3 minutes, the capacitor fault rerunning the model bench at every corner. The build and tests take about 4 minutes.

## Fix so far

Before these jobs the first job with the new benches (commit 042d8d8) took 33 minutes 56 seconds. Trims now start from three coarse probes (a staircase of codes read the trim several codes off and cost up to five extra pin reads a corner), the channel reads its pin once, runs 7 periods and runs its block benches at the lowest priority, drive transients run 3 periods, and the build and the drawn cells' own configurations run side by side. The next steps are block benches that serve several mismatch samples' needs at less cost (the ring's staircases are half of a sample), and a cheaper trim in the cco bench.

## The pipelined counter

`.ci/run` on a clean clone of commit c9fe607, with an empty HOME, took 58 minutes 27 seconds and 387 CPU minutes on this project's machine (a 2.0 GHz Xeon, 8 cores): build 3 minutes, tests 1, spec check 49.8, faults 4.3. Every bench that the counter does not touch took about 2.1 times the CPU seconds of the job of commit 36f94e8 for the same figures (a model mismatch sample 205 to 227 s against 83 to 123 s, the cco bench 500 to 548 s against 245 to 263 s), and the load average reached 19 while signoff ran. The counter itself added about 2 minutes to the flow (detailed routing 69 s) and a minute to the logic bench. signoff started the model bench's 33 runs first and the channel bench 18 minutes into the spec check, so the channel's three corners finished last. The 30 minutes are not met on this machine; no bench was shortened for it.


## Supply rejection

The first run of `.ci/run` with the chain bench and the model's new block benches (commit fbe8073) was stopped after 59 minutes. Each of the model bench's 33 runs trimmed the ring in 100 ns probes with a settled run of 0.7 us and read the ring's lag from a modulated run of 0.81 us, which took a run from about 213 to about 665 CPU seconds, and the whole job would have taken close to two hours. The model bench now takes its trim and lag from the staircases as before (`measure_blocks(..., staircase=True)`), and the probes and the modulated run stay in the supply, chain and channel benches, which run a few times a job. The chain bench adds about 37 CPU minutes at one corner. Neither change has a CI time recorded yet.

## Time-outs under load

`.ci/run` on a clean clone of commit 050478e, with an empty HOME, took 82 minutes 16 seconds and 457 CPU minutes (user) on this project's machine: build and tests about 4 minutes, spec check 75 minutes (13:29 to 14:44), faults 4.3 minutes. It failed on three rows that had no figure, not on a figure: the supply and power benches were stopped at their 30-minute time-outs, and the channel bench at ff stopped on a ring phase of 1.028 (design note Ring phase at the release). signoff starts the rows' runs in the order of the rows, eight at a time, so the model bench's 33 runs and the cco bench went first, the supply and power benches at 13:57, the channel's three corners at 13:58 to 14:03 and the chain bench last, at 14:28. The supply and power benches run at the lowest priority so as not to hold up the channel, and while the channel's seven transistor runs held the cores they got almost none: at 14:27 the supply bench was still in the block benches of its second supply. Both now have 60 minutes. The chain bench took 15 minutes of wall time at the end, alone.

| bench (CI of commit 050478e) | runs | CPU s in all | CPU s a run |
|---|---|---|---|
| model | 33 | 7526 | 195 to 248 |
| channel | 2 of 3 finished | 6902 | 2858 (ss), 4045 (tt) |
| chain | 1 | 2076 | |
| cco | 4 | 2009 | 484 to 521 |
| regulator_loop, buffer_loop, reduction, logic, flow | 11 | 578 | |
| supply, power | 4 | stopped at 30 minutes | |

The CPU alone is more than 57 minutes of the 8 cores, so CI cannot come under 30 minutes on this machine without the benches themselves getting cheaper. A staircase at a 50 ps time step instead of 20 ps took half the CPU, but moved a dither step by 0.19 MHz of 0.94 MHz and the shifter's delay by 3 to 4 ps (a development run of one staircase at tt and 27 C, not kept), so the time step stays.
