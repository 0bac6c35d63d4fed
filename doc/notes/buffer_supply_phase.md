# Buffer phase over supply

## Failure

The budget of the current buffer is a move of its own phase (output current against input current, odd harmonics fitted over whole drive periods) of at most 0.0094 degrees from 1.08 to 1.32 V, which is 0.10 C of the bridge's slope. On the drawn second cut the `buffer_signal` bench, with the drive running and the bridge at its full current, gives 0.209 degrees (2.22 C) at ss and 125 C and 0.114 degrees (1.21 C) at ss and -40 C.

## Cause

The cascode's gate vcp is a diode referred to vdd, so the fold node tracks vdd and the cascode M10 takes the whole supply change across its drain (100 mV at 1.08 V at the top of vcco at ss, 320 mV at 1.32 V). Its triode region at the current's peak is only part of the move. An .ac transfer of the buffer alone at its operating point, with vcco behind the ring's 13 kOhm, already moves by 0.14 degrees at ss and 125 C, and three effects make it up:

- M10 is short (0.5 um), so its source voltage and its transconductance at a fixed current follow its drain voltage. Over the supply range gm10 rises by about 4 %, which shortens the fold node's lag by the same fraction.
- The same shift moves the fold node by about 9 mV against vdd. The fold source M9 sits near its knee (150 to 190 mV), so its output conductance, which takes 8 to 14 % of the signal, changes by 10 to 15 %, and the buffer's gain moves by 1 to 3 %.
- vcco carries about 70 mV of the 2 MHz signal. The cascode's output conductance and its drain junction to the n-well (at vdd) pass part of it back, and both follow vdd. With vcco held by a source the move halves.

## Fix

The fold node was made light: M9 is 30 um by 0.5 um instead of 50 um by 1 um, and M10 and its replica M16 are 0.35 um long. M10 got shorter rather than longer, because in the .ac sweeps its capacitance on the fold node weighed more than its drain's hold on its source. The cascode gate's diode M13 is wider (0.45 um), which gives M10 about 35 mV more at 1.08 V. The lag at 2 MHz fell from 0.90 to 0.70 degrees at ss and -40 C. The budget is still missed by about ten times, and the move at ss and -40 C is slightly worse than before (0.134 against 0.114 degrees).

| attempt | change | supply move, ss 125 C / ss -40 C (degrees) | view |
|---|---|---|---|
| second cut | | 0.209 / 0.114 | drawn, `buffer_signal` |
| 1 | M13 wider, so M10 keeps 150 mV at 1.08 V; the trim DAC on the input | 0.150 / 0.129 | schematic, transient of 4 periods |
| 2 | vcp referred to ground, so M9 takes the supply change | .ac: 0.107 / 0.117 at mid current, against 0.090 / 0.072 for attempt 1 | schematic, .ac |
| 2 | M10 or M9 wider or longer (40 um by 1 or 2 um, M9 100 um) | .ac: 1.6 to 6 times attempt 1 | schematic, .ac |
| 2 | an ideal gain boost on vcp | .ac: 0.041 / 0.033 at mid current | schematic, .ac |
| 3 | light fold node (M9 25 um by 0.5 um, M10 0.35 um long) | 0.112 / 0.109 | schematic, transient of 4 periods |
| 3 | as 3 with M9 at 30 um, the input sink at 20 uA and the bleed at 3.75 uA | 0.109 / 0.093 | drawn, `buffer_signal` |
| 3 | the same with the boost amplifier's load M5 at 4 uA | 0.073 / 0.125 | drawn, `buffer_signal` |
| 3, kept | M5 at 4 uA, bleed at 5 uA, vcn bias at 1.5 uA | 0.083 / 0.134 | drawn, `buffer_signal` |

The last three rows differ only in bias currents that do not touch the fold node, yet the move at -40 C went from 0.093 to 0.125 and 0.134 degrees when M5 fell from 5 to 4 uA. At 1.32 V the drive's edges push spikes of up to 73 uA into the input (45 uA at 1.08 V), and the boost amplifier must slew vcg through them with M5's current, so its slewing is likely a part of the large-signal move. M5 was lowered only to keep the supply current from rising, and it should go back to 5 uA or more once another microampere is found.

The lighter fold source also costs gain. Its output conductance takes 8 to 14 % of the signal, so the buffer's gain at 2 MHz fell from 0.94 to 0.89 at ss and -40 C. The ring's swing fell with it, to 443 MHz at ss and -40 C (500 MHz before) and to 329 MHz at ss and 125 C (362 MHz before, row cco_swing_slow_hot, already missed).

The diagnosis points at the headroom. Every element on the fold node must hold its value to about 1 % over supply, which needs M9 and M10 both saturated with several thermal voltages to spare at 1.08 V, and the top of vcco (0.83 V at ss and -40 C, 0.76 V at ss and 125 C) leaves too little for that. A ring that reaches 500 MHz at a lower vcco, or a regulated cascode with its own loop and stability row, is the next step. Even an ideal boost on the cascode leaves a third to a half of the move, so the input side (the common gate's drain at the fold node, which follows vdd) must then be examined as well.

The bench prints the move itself: `buffer_signal` trims at 1.2 V and runs the transient at 1.08 and 1.32 V at each temperature (`supply_move_deg_m40`, `supply_move_c_125` and so on). One period of such a run differs from the next by about 0.005 to 0.01 degrees, so the figure is good to about 0.01 degrees.
