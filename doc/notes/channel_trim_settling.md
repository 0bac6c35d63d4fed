# Trim through the bitstream pin during start-up

## Failure

The channel's trim search measures the ring from 0.5 to 1.2 us after a 0.2 us supply ramp. At tt and 27 C it settled on code 37, which read 507.3 MHz on the bitstream pin. The ring, trim DAC and buffer alone, started from their operating point and run at code 37 for 1 us, settle at 570.2 MHz, so the channel runs about 14 % above its 500 MHz centre. The trim on the ring alone lands on code 45 at tt (500.7 MHz), 39 at ss (502.9 MHz) and 51 at ff (496.9 MHz), against 37, 28 and 46 through the pin.

## Cause

The pin is read while the bias and the bridge arms are still settling. The same slice of ring, DAC and buffer, started from a supply ramp with no initial conditions, averages 510 MHz over the trim window, runs at 557 MHz at 1.1 us and 569.7 MHz at 2.3 us. vbp is 5 mV above its final value at 0.5 us, and the bridge's capacitors still draw current through R_p out of the buffer input (a time constant of about 0.25 us).

## Fix

The cco bench takes its trim from the ring, DAC and buffer started at their operating point (see the note on the settling of the short ring probes). The channel bench keeps the trim through the pin, as on silicon, and its trim window now starts 2 us after the supply ramp, once the slice has settled.
