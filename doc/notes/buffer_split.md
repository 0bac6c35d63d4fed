# Fixed current against the ring centre

## Failure

The cascode carries D + i_b, so D must exceed the bridge current's deepest trough, which is 7.8 uA at ff and -40 C. The ring needs only about 9 uA at 500 MHz at ff and 27 C, so with D fed straight into vcco the trim DAC would have had almost nothing left to trim at ff.

## Cause

The ring's centre current and the bridge's trough are set by other blocks. At ff the trough is 86 % of the ring centre.

## Fix

An NMOS sink on vcco (M15, 6.25 uA) takes part of D back, so D can sit at 12.2 to 13.8 uA while the buffer's net current into vcco stays at 6 to 7.5 uA. The trim DAC's LSB was halved to about 0.11 uA (1.2 to 1.4 % of the ring centre), so the trim codes at 500 MHz land near mid-range at every corner.

## Later

With the trim DAC on the buffer's input, the DAC's current also passes the cascode, and the input sink carries the DAC's full scale on top of the bridge's peak. The sink is now 20 uA, the fold source 30 uA and the bleed 5 uA, which leaves the ring a fixed current of 5 uA (see the note on the trim DAC on the buffer's input).
