# Ring phase at the release

## Failure

In the run of `.ci/run` on a clean clone of commit 050478e the channel bench at ff stopped after both transistor runs: the replay refused a ring phase of 1.028 at -40 C, where the model takes a phase in (0, 1]. Its rows at ff (function_corners, model_agreement) had no figure, and the job failed.

## Cause

The ring phase at the release is the part of a ring cycle still to run from the release drive edge to the next clock edge. `counter.ring_phase` divided that time by the length of the cycle after the next edge. At ff and -40 C the ring slows at the release edge (the bridge current falls there), so the cycle after the edge was shorter than the time still to run in the cycle that held it.

## Fix

The time still to run is divided by the length of the cycle that holds the drive edge, which lies in (0, 1] whatever the ring does next. `tests/test_counter.py` has a slowing ring. On that same job's channel runs the replay then reads 0.958 at ff and -40 C, and the model agrees with the transistors within 0.0065 at ff, 0.0100 at ss and 0.0146 at tt (a development probe that replays each run folder of that job with the block benches of the changed tree, the model's buffer into the ring's own load included; design note Supply move stage by stage). The phases at the other corners moved by 0.004 to 0.08 of a cycle.
