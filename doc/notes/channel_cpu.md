# CPU time of the channel run

## Failure

The plan allowed 10 CPU minutes for one transistor channel run of 96 periods. A timed run of 10 periods after a 2.1 us start took 13.5 CPU minutes (reltol 1e-3), and 16 periods after a 1.2 us start took 14.3 to 15.3 CPU minutes (reltol 2e-3).

## Cause

The channel holds about 60 PSP transistors, and the ring and level shifter keep the time step near 50 ps. Each Newton iteration costs about 0.6 ms, and a microsecond of channel takes about 84 CPU seconds, against the plan's estimate of 10 to 27.

## Fix

The channel bench runs its temperatures side by side, starts the loop after 1.2 us, and runs the number of periods that fits in 10 CPU minutes, with the first periods discarded. The count and the measured CPU of every bench are in the README. A longer record belongs to the model.
