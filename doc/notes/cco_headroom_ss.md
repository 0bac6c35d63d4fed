# CCO supply headroom at the slow corner

## Failure

At ss, 1.08 V and -40 °C, with the trim found at 27 °C, vcco reaches 0.875 V at the top of the bridge range (I_c + 7 µA). The budget is 0.75 V, so the cascode outputs that feed vcco keep about 0.2 V instead of 0.3 V. The trim DAC already loses about 0.4 µA of its 5 µA between vcco of 0.75 V and 0.86 V at this corner.

## Cause

A current-fed ring settles at the supply its inverters need for the frequency that the current buys. That voltage depends on the drive of a minimum-length inverter against its own load and hardly at all on the width, because the gate and junction capacitance scale with the drive. At ss and -40 °C the ring needs about 0.78 V at 500 MHz and 0.87 V at 750 MHz. A wider ring lowers it only by diluting the fixed loads (wire estimates, level shifter gates), which is worth about 20 mV, and it costs gain that the slow corner does not have.

## Fix

None in the ring. The swing at ss, 430 MHz over ±5.5 µA, is only 8 % above its 400 MHz floor, so the top frequency at this corner cannot come down. The current buffer and the trim DAC must work with 0.2 V across their outputs at ss and -40 °C, or the 0.75 V budget must be revisited with the buffer design.

## Outcome in the channel

With the trim DAC and the buffer's source on the first bias (master 4 um by 2 um, about 0.3 V of overdrive), the cco bench at ss and -40 C gave 273 MHz of swing and 26 % nonlinearity: as vcco rose with the bridge current, the sources left saturation and gave back current. The bias master is now 32 um by 4 um, so every PMOS source on vbp runs at about 0.1 V of overdrive and keeps its current with 0.2 V across it. Every device on vbp was rescaled by four in W/L to keep its current.
