# Level shifter duty cycle under mismatch

## Failure

With ten mismatch samples at ss, 1.08 V and -40 C, the level shifter's duty cycle spread from 47.7 to 59.0 % with the ring at 741 to 769 MHz, and reached 62.8 % at 907 to 938 MHz, above the 60 % limit (`level_shifter` bench). The spread was 3.3 to 3.7 % (one sigma).

## Cause

The NMOS mirror load (M4, M5) was of minimum length at 1 um by 0.13 um. Its threshold mismatch unbalances the currents that charge and discharge the amplifier node, so one clock edge lags the other by a few tens of picoseconds (the falling delay spread by 26 ps, one sigma), which is several percent of a 1.1 ns period.

## Fix

M4 and M5 are now 2 um by 0.26 um, four times the area at the same W/L. The ten samples at ss then give 45.9 to 55.6 % at 742 to 770 MHz and 48.0 to 58.8 % at 909 to 940 MHz, at tt 44.3 to 52.7 % and at ff 41.9 to 48.6 % (up to 1.26 GHz). The delay from the tap crossing to the clock rose by about 20 to 40 ps. The devices on the ring taps are unchanged, so the ring and its trim are not affected. The margin to 40 % at ff is now the smallest and should be watched when the core is drawn.
