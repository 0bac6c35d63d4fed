# Wiring of the buffer's fold node

## Failure

The first drawing of the current buffer put 70 fF of wiring on the fold node and 48 fF on vcg, against estimates of 5 and 3 fF in the schematic. The fold node's pole sets the buffer's phase lag at 2 MHz, so the drawn buffer lagged well behind the schematic.

## Cause

Every signal trunk stood at the right edge of the cell, so the fold and vcg wires ran the cell's whole height beside the supply straps.

## Fix

The signal trunks run over the middle of their tracks at a wider pitch, and the cascode row sits next to the row of the common gate and its boost amplifier. The extracted wiring is now 17.3 fF on fold, 14.5 fF on vcg and 19.2 fF on the input. The drawn buffer still lags 0.08 to 0.25 degrees more than the schematic at tt, mostly at 125 C, with the fold pole 6 to 13 % lower (`buffer_signal` bench, schematic against the drawn cell).
