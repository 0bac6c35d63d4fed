# Drive phase against supply

## Failure

The phase of the fundamental at the driver's output (node d) against the drive pin moved by 4.9 °C-equivalent at tt and -40 °C from 1.08 to 1.32 V, by 17.6 at ss and -40 °C and by 1.8 at ff and -40 °C (0.5 to 0.7 at 125 °C). The budget is 0.2 °C at both temperature ends of every corner. At each rising drive edge the rail fell by 60 to 75 mV and rang for 80 to 110 ns.

## Cause

Four paths carried the supply into the drive's timing:

- The NMOS half of the pull-up had its gate at vdd and its source at the rail, so its resistance followed vdd less the rail. At ss and -40 °C it was almost off at 1.08 V.
- The n-well of the PMOS pull-up sat at vdd, so the body bias (vdd less the rail) raised its threshold as vdd rose. With the NMOS half removed and the well still at vdd, the phase moved by 4.5° at tt and -40 °C.
- The gates that switch the driver run from vdd, and their delays fall by 25 to 45 ps an edge from 1.08 to 1.32 V at -40 °C. With the rail replaced by an ideal source this alone moved the phase by 0.29 °C at tt and 0.37 °C at ss.
- The replica current source (16 µm by 2 µm) raised the rail by 5 mV over the supply range. At -40 °C the pull-up has only about 0.1 V of overdrive, so its resistance follows the rail.

## Fix

| device | first cut | now | reason |
|---|---|---|---|
| M5, NMOS half of the pull-up | 10 µm | removed | its gate drive was vdd less the rail |
| M4, pull-up | 40 µm by 0.13 µm, well at vdd | 160 µm by 0.18 µm, well on the rail | no body bias from vdd; 1.6 to 2.1 % of R_s |
| M1, drive inverter pull-down | 2 µm, drain on the driver gates | 12 µm, through RSLOW | see below |
| RSLOW | none | rppd 2 µm by 12 µm, about 1.6 kΩ | delay that grows with vdd |
| M2, drive inverter pull-up | 4 µm | 48 µm | fast turn-on of M3 |
| M3, pull-down | 10 µm | 40 µm | its gate is at vdd, so its edge must be short |
| M6, replica current | 16 µm by 2 µm | 32 µm by 4 µm, the master's size | flatter rail over vdd |
| M8 and M9, amplifier pair | 8 µm by 0.5 µm | 16 µm by 1 µm | rail offset from mismatch |
| M10 and M11, mirror load | 2 µm by 1 µm | 6 µm by 3 µm | rail offset from mismatch |
| M12 and M13, output stage | 4 µm, 40 µA | 8 µm, 80 µA | the rail settles sooner |
| CR, reservoir | 3.0 pF | 6.2 pF | dip of 35 to 55 mV |
| CC, Miller capacitor | 0.49 pF | 0.73 pF | phase margin with the larger pair |
| RD1 and RD2, rail tap | 80 kΩ each | 40 kΩ each | the pair's gates add no pole near unity gain |
| C_s and C_p | 5.25 and 2.63 pF | 5.12 and 2.56 pF | re-centres the window for the new drive phase |

The gates of M3 and M4 can only be driven from vdd, so some delay that falls with vdd is left. RSLOW puts a delay that rises with vdd against it. The gate of M4 now discharges through RSLOW from vdd towards a fixed turn-on level (the rail less the PMOS threshold), which takes about RC·ln(vdd/V_on), so the rising edge of d comes later at a higher supply. A ratio near 1.6 kΩ to the 160 µm gate leaves every corner and temperature end at 0.16 °C or less. Both values set the compensation, so the resistor and the gate of M4 must keep their sizes in the layout, and the extracted driver must be run through the `bridge` bench again.

The compensation makes the turn-on time depend on the pull-up's threshold and on the rail, both of which follow mismatch. With the first amplifier pair and mirror, whose offset doubles at the rail, the phase at 27 °C less a straight line through -40 and 125 °C spread by 0.40 to 0.77 °C (3σ over 10 samples of transistor mismatch). With the larger pair and mirror and a longer M4 it spreads by 0.15 °C at every corner (3σ over 10 samples of the `bridge` bench). The larger pair loads the rail tap, and with the first tap of 80 kΩ a side the regulator's phase margin fell from 59 to 47 degrees and the rail rang for more than 150 ns. The tap is now 40 kΩ a side and the Miller capacitor 0.73 pF, which restores 59 degrees.

## What did not help

| attempt | result at -40 °C |
|---|---|
| larger single inverter (36/72 µm and 48/96 µm) | worse, the pin's 500 Ω source and the larger input slow the inverter's input edge |
| three tapered inverter stages | worse, each stage adds 20 ps of delay change at ss |
| an inverter on the rail to drive M4 | its PMOS is too weak to turn M4 off at ss, the rail collapsed |
| reservoir of 9 pF instead of 6 pF | smaller dip, no gain over supply, less phase margin |
| a self-cascoded replica source | flatter rail, but a lower current moved the rail 50 mV down |

## Measurement

The phase of d is taken by integrating the simulator's points exactly (`measure.exact_harmonics`). Resampling onto a grid of the median time step, as `measure.harmonics` does, misplaced the 100 ps edges of d by up to a quarter of a nanosecond and gave a phase 0.08° too small at tt and 125 °C. The bridge current has no such edges, so its harmonics agree within 0.003° by either method.

## The drawn bridge

Failure: on the drawn and extracted bridge the drive phase moves by 0.198 °C at tt, 0.398 °C at ss
(125 °C; 0.261 at -40 °C) and 0.159 °C at ff from 1.08 to 1.32 V, against 0.088, 0.154 and 0.154 on
the schematic (`bridge` bench at the three corners, C_s and C_p in units of 19.76 µm). Most of the
move at ss is between 1.08 and 1.20 V. At ss and 125 °C the full extraction, run without
the reduction for transients, gives the same move within 0.0003° (0.003 °C) and a phase 0.004°
apart.

Cause: with the rail held by an ideal source at its own level, the move at ss and 125 °C is
0.124 °C, so the rail's response to each rising edge carries the rest. The headroom of the
regulator at 1.08 V (the tail source M7 keeps 0.24 V across it and the output stage's source M13
0.28 V) was the first suspect, but most of the move came from the routing: the tracks of driven and
pulled, which swing with vdd, ran beside s1, the gate of the output stage, and d ran beside reft
(design note Drive regulator on the drawn bridge).

Fix: the regulator's nets are shielded from the driver's in the layout, M13's gate is filtered from
vbp, and RSLOW is 7 µm long (design note Drive regulator on the drawn bridge). The move is now
0.069, 0.155 and 0.065 °C at -40 °C and 0.064, 0.095 and 0.149 °C at 125 °C at tt, ss and ff.

| attempt before the shielding (drawn bridge, ss, 125 °C unless named) | move, °C |
|---|---|
| RSLOW 4, 8, 16, 20, 24 and 28 µm long (12 µm then) | 0.68, 0.53, 0.27, 0.20, 0.13, 0.20; at 24 µm tt and ff reach 0.27 and 0.31 at 125 °C |
| M2 three times as wide | 0.37; with RSLOW 6 µm 0.59 |
| M3 twice as wide | 0.32 (ff 0.02); with RSLOW 16 µm 0.22 (ff 0.15) |
| M2's source and well on the rail instead of vdd | 0.16, but 0.32 at ss and -40 °C and 0.27 at ff and 125 °C |
| Miller capacitor doubled | 0.27, and 0.27 at -40 °C |
| rail tap resistors halved | 0.50 |
