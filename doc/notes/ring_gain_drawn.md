# Gain of the drawn ring

## Failure

With the ring and the level shifter simulated from their layouts, the cco bench gave a swing of 598 MHz at tt and 606 MHz at ff, 27 % above the schematic's, and the trim landed on code 60 of 63 at ff, with three codes to spare. At ff and -40 C the ring's current at the bridge current's trough fell near zero and vcco reached 0.21 V in the buffer_signal bench.

## Cause

The schematic carried 1 fF wire estimates on each ring node. The drawn ring's wiring is lighter, so the ring needs less charge a cycle, which raises its frequency per microampere and lowers the current that 500 MHz takes. A larger swing also costs counter excursion, which the plan budgets at 430 to 510 MHz of F0.

## Fix

Every ring device is a quarter wider (nmos 0.5 um, pmos 1.0 um), drawn and in the schematic. The extracted ring then gives a swing of 508 to 528 MHz over the corners and trims on codes 26, 39 and 51 (ss, tt, ff) in CI. Raising the buffer's bleed instead would have freed trim codes at ff but left the gain and the trough as they were.
