# Settling of the short ring probes

## Failure

The ring's trim search runs each code for 100 ns from the operating point and measures the clock from 30 to 100 ns. At tt and 27 C, code 37 read 577.1 MHz in such a probe, while the same circuit run for 1 us settled at 570.2 MHz, 1.2 % lower. In the cco bench, with the tap pulled low at the start, the probes read 0.3 to 1.4 % low instead (code 45 at tt: 497.5 MHz in the probe, 500.7 MHz settled). With a trim step of 0.8 to 1.1 % of the centre, either error can move the trim by a whole code.

## Cause

vbp moves by 1 to 3 mV within the first 100 ns, as the ring starts and the level shifter and the trim DAC leave their operating-point states. vbp carries several picofarads of gate and is held only by the 10 uA master, so it recovers with a time constant of about 0.17 us. Every PMOS source on vbp runs near 0.1 V of overdrive, so a millivolt on vbp moves the ring's current by about 0.5 %. The sign of the step depends on the state of the level shifter at the operating point. The settled vbp is the same at codes 20, 37 and 55 to 0.03 mV, and the probe error varies by only 0.02 % a code near the trim point.

## Fix

After the search, one run of 700 ns at the chosen code (frequency taken from 500 to 700 ns) gives the settled frequency. Its ratio to the probe at that code scales every probe, and the code nearest 500 MHz is chosen again among the scaled probes. Because the error changes by only 0.02 % a code, a neighbour chosen this way is known to about 0.03 of a step without a settled run of its own. The probe error is printed as `cco.probe_bias_pct`. The current steps of the curve start after 320 ns at the centre for the same reason.
