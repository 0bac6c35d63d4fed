# Ring frequency and the tap wires

## Failure

The first channel runs could not trim the ring to 500 MHz at tt: code 0 (all units on, 13.4 uA) gave 496 MHz, where the ring alone gave 500 MHz at 9.3 uA.

## Cause

The channel added an estimated 3 fF of wire on each of the two taps that run to the level shifter. The ring's nodes carry only a few femtofarads each, so the two wires slowed it by 19 % (611 MHz without them, 496 MHz with them, at the same current).

## Fix

The level shifter sits beside the ring, so the tap wires are now estimated at 0.5 fF each, on top of the 1 fF that the cell already carries on every ring node. The sensitivity stands: the drawn ring must keep its tap wires short, and the extracted wiring of the core must be checked against the trim range.
