# Trim DAC settling after a code change

## Failure

The trim search steps through all 64 codes, 30 ns a code. At the major carries (codes 8, 16, 24, 32, 40 and 48) the frequency read 10 to 55 MHz off the line through its neighbours, and at code 32 it still read 9 % high 10 ns after the change.

## Cause

A unit that is switched off leaves its current source with no drain current, so the source falls into the triode region. Its inversion charge comes and goes on vbp, which carries several picofarads of DAC gate capacitance (about 375 µm² of gate) and is held only by the 10 µA master diode. vbp then settles over tens of nanoseconds, and every unit's current moves with it.

## Fix

The search measures each code after 10 ns of settling and takes the best code, which is then confirmed at a static code by the curve bench. The dither units switch the same way once a drive period, but they are small (at most 42 µm² of gate), and the charge they move comes back with the opposite sign at the next toggle. Their effect on the count of a period has not been simulated yet and should be measured in the channel run.
