# Trim range at the slow corner

## Failure

In the channel the trim search at ss, 1.08 V and 27 C settled on code 1 of 63, with no codes to spare, while ff settled on code 51.

## Cause

At ss the ring needs about 13.4 uA for 500 MHz against 10 uA at ff, and the buffer's fixed current moves the other way (4.8 uA at ss, 7.0 uA at ff). The trim DAC also loses current at ss, where vcco sits near 0.85 V and its sources have little headroom.

## Fix

The trim LSB was raised to about 200 nA at tt (1.8 % of the centre current), the buffer's fixed current was set to 5.6 uA at tt, and the bias master was moved to low overdrive (see the note on CCO supply headroom at the slow corner).
