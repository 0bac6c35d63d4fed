# Datasheet figures of earlier cells

## Failure

The datasheet's Figures table was the record of the CI job of commit 36f94e8, with a few rows from CI c9fe607, while the buffer, the trim DAC and the drive regulator changed in commit fbe8073. It gave trim codes of 39, 26 and 51. On the shipped cells at tt the pin reads 440.7 MHz at code 39, 12 % below 500 MHz (a development probe of the channel bench's trim deck on commit 6ec0317). The table also gave two-point inaccuracies of 0.89 and 0.87 C at tt and ss in plain type, as if met, where the shipped cells read 1.145, 1.120 and 1.222 C. The supply sensitivity, drive phase and power rows were also those of the earlier cells. The Trim section still said that each trim unit sources current into vcco.

## Cause

The table had no run column, so a row kept its figure when the README's tables moved on with the cells, and the sentence below the table that gave the new figures read as a footnote to it.

## Fix

Every row now names its run. The channel, cco, model (10 samples a corner), buffer_signal, supply, power, loop, reduction, logic and flow benches and the four drawn cells' own configurations were run by hand on commit 6ec0317 at tt, ss and ff, and the table takes their figures. Where a CI run gave the same figure it is named beside them. The pin trim on the shipped cells lands on codes 27, 12 and 41 at tt, ss and ff at each corner's own supply (500.9, 501.1 and 500.7 MHz). The Trim and Operation sections say that the DAC sources into the buffer's input, with the bleed of 5 uA, and the model plots were drawn again from the same model runs.
