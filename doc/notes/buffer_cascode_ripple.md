# Ring ripple in the cascode current

## Failure

The first buffer_signal run at ss and -40 C read a least cascode current of 0.53 uA, against a mean of 11.2 uA and a bridge trough of -6.4 uA, which looked like the cascode cutting off near the top of the bridge range.

## Cause

The ring draws its current from vcco in spikes at the ring frequency, and vcco carries only the wiring estimate, the trim DAC and the ring. At the top of the range at ss and -40 C the cascode has under 0.1 V across it, so it passes much of that ripple, and its current swings by about 8 uA within a ring cycle. Averaged over a ring cycle, the cascode current followed D plus the bridge current and never fell below 5.2 uA.

## Fix

The bench takes the cascode's least current as the least of its average over one ring period, which is what the bridge signal sees, and prints the least instant beside it (`icasc_instant_min_ua`).
