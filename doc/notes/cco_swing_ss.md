# CCO swing at the slow corner

## Failure

With the first ring (nmos 0.45 µm, pmos 0.9 µm) the swing over ±5.5 µA was 465 MHz at tt but only about 390 MHz at ss and -40 °C after trim, below the 400 MHz floor.

## Cause

The gain of a current-fed ring is close to f/I at the centre, so it falls where the centre needs more current. At ss the ring runs at a higher vcco and needs 11.5 µA for 500 MHz against 8 µA at ff. The trim DAC also compresses at ss because its outputs have little headroom (see the note on CCO supply headroom), which costs about 3 % more.

## Fix

The ring was made narrower (nmos 0.4 µm, pmos 0.8 µm). The swing is now 430 MHz at ss and -40 °C and 499 MHz at tt and 27 °C, inside the 430 to 510 MHz window. The ratio of the ff swing to the ss swing stays about 1.3, so ff at 125 °C reaches 574 MHz.

The first curve runs also read the lowest current steps wrongly. The first step carried the ring's start-up, and at ff the step at I_c - 7 µA held fewer than three periods. The curve bench now starts with 120 ns at the centre current and holds each step for 60 ns.
