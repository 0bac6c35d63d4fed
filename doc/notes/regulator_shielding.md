# Drive regulator on the drawn bridge

## Failure

On the drawn and extracted bridge the phase of the drive node's fundamental moved from 1.08 to
1.32 V by 0.277 °C at ss and -40 °C and by 0.400 °C at ss and 125 °C, against 0.150 and 0.040 on
the schematic. Design review row SC9 put the move down to the regulator's headroom at 1.08 V: the
tail source M7 keeps 0.238 V and the output source M13 0.276 V at ss and 125 °C.

## Cause

Each suspect was removed alone from the reduced extracted netlist at ss, with drive transients of 6
periods at 1.08, 1.20 and 1.32 V (the last 2 periods measured, as in the `bridge` bench):

| change (RSLOW 12 µm) | move at -40 °C, °C | move at 125 °C, °C |
|---|---|---|
| none, as drawn | 0.277 | 0.400 |
| coupling of driven, pulled and d into s1 (12 fF) put to ground | 0.052 | 0.150 |
| the same, and d into reft (13 fF) | 0.058 | 0.120 |
| coupling of drive, driven and pulled into railt (12 fF) put to ground | 0.492 | 0.594 |
| M13 on a fixed 1.2 V with its own gate-source voltage | 0.280 | 0.146 |
| M13's gate on an ideal copy of vbp | 0.309 | 0.283 |
| M7 on a fixed 1.2 V with its own gate-source voltage | 0.277 | 0.362 |
| the replica source M6 on a fixed 1.2 V | 0.160 | 0.445 |
| the input pair's well on a fixed 1.2 V | 0.266 | 0.401 |
| the rail an ideal source | 0.039 | 0.127 |

The largest cause is coupling in the routing, not headroom. The metal2 tracks of driven and pulled
ran beside s1, the gate of M12, in the nmos gate channel and on the bus, and the rise of d ran
0.6 µm from the rise of reft. driven and pulled swing from 0 V to vdd at every edge, so each edge
kicked the output stage by an amount that followed vdd. The kicks into railt happened to cancel part
of that. Second comes M13: at 1.08 V and 125 °C it sits in its knee, and its drain-gate capacitance
carries each rail step onto vbp, which also biases M6 and M7 (about a third of M13's share comes
that way). The tail
source and the pair's well matter little. The replica source moves the rail by 4 mV over supply,
which is what is left when cold.

## Fix

| item | before | now | reason |
|---|---|---|---|
| nmos gate tracks, from the bottom | drive driven s1 da | drive driven, a free track, da s1 | s1 away from driven |
| pmos gate tracks | drive railt reft vbp | drive, a free track, vbp railt reft | railt away from drive |
| metal3 trunks | vss vdd rail vbp drive driven pulled d da tail s1 reft railt | drive driven pulled d vss vdd vbp vbp_filtered rail da tail s1 reft railt | switching trunks together, apart from the amplifier's |
| bus lines | vss rail d reft railt s1 pulled driven xs x rr | pulled driven d vss reft railt s1 rail xs x rr vbp vbp_filtered | vss and rail between the switching lines and the regulator's; xs, x and rr keep their places |
| rise of reft at the rsil array | 0.6 µm from d | 3.0 µm from d | d into reft |
| RFILTER | none | rppd 0.5 by 192 µm (100 kΩ, 5 units of 38.4 µm) from vbp to the gate of M13 | with the 3 pF gate of M13, the rail's steps stay off the shared vbp |
| RSLOW | 12 µm (1.6 kΩ) | 7 µm (about 1 kΩ) | the shielded regulator no longer adds its own move, so the driver needs less compensation |

Extracted coupling capacitance, fF:

| pair | before | now |
|---|---|---|
| driven to s1 | 7.1 | 0.3 |
| pulled to s1 | 3.8 | 0.6 |
| drive to railt | 7.9 | 0.4 |
| d to reft | 12.9 | 4.5, inside the rsil array |
| driven to xs | 9.8 | below 0.1 |

The drive phase's move from 1.08 to 1.32 V on the drawn bridge, in °C of the bridge's own slope:

| corner | before, -40 / 125 °C | now, -40 / 125 °C |
|---|---|---|
| tt | 0.195 / 0.113 | 0.069 / 0.064 |
| ss | 0.277 / 0.400 | 0.155 / 0.095 |
| ff | 0.157 / 0.059 | 0.065 / 0.149 |
| ss transistors with bcs passives | 2.03 / 0.285 | 1.50 / 0.055 |
| ff transistors with wcs passives | not run / 0.227 | 0.095 / 0.103 |

The rail's level (0.619, 0.615 and 0.634 V in the `bridge_block` bench) and the cell's supply
current at tt, 1.2 V and 27 °C (99.9 µA) are as before. The regulator's phase margin, worst of -40
and 125 °C, is 52.2, 53.0 and 51.6 degrees at tt, ss and ff (51.2, 52.3 and 50.3 before). The drive phase at 27 °C moves by -0.17° (about -1.8 °C).
The `bridge` bench on the drawn bridge gives a window margin of 0.073 at ss and 125 °C and 0.082 at
ff and -40 °C (0.075 and 0.081 before), and the driver's high-side resistance is unchanged (1.14 %
of R_s at ss and 1.66 % at ff, -40 °C).

## What did not help

Headroom for the regulator, tried on the extracted netlist at ss:

| attempt | move at -40 / 125 °C, °C |
|---|---|
| rail taps at a third (RD1 twice RD2) and M6 at two thirds of the master, so the tail keeps 0.35 V at ss and 125 °C; coupling into s1 and reft grounded, RSLOW 12 µm | 0.084 / 0.152, against 0.058 / 0.120 with the taps at one half; the rail 17 mV higher |
| M13 at 256 µm by 1 µm on a gate of its own, a diode at a quarter of vbp's current density fed by a 2.5 µA branch from vbp | 0.458 / 0.404; the cell's current rose to 109 µA and followed vdd by 5.8 µA, through the branch's and M13's output conductance |
| the same with M7 on that gate | 0.946 / 0.932 |
| M13 at half its current, new routing, RSLOW 8 µm | 0.100 / 0.287 |
| M13 at 4 µm long, same W/L, new routing, RSLOW 8 µm | 0.174 / 0.158 |
| M6 at 8 µm long, same W/L, new routing, RFILTER, RSLOW 8 µm | 0.120 / 0.078, rail 15 mV lower |
| M6 as a self-cascode on vbp (36 by 4 µm over 72 by 1 µm), final routing and RSLOW | 0.107 / 0.073, but the rail 42 mV lower cold and 29 mV lower hot, so its temperature coefficient and the bridge current's change |

RSLOW on the new routing (extracted netlist with RSLOW changed, then the drawn value):

| RSLOW | RFILTER | ss | tt | ff |
|---|---|---|---|---|
| 12 µm | no | 0.049 / 0.082 | 0.083 / 0.207 | 0.188 / 0.292 |
| 8 µm | no | 0.134 / 0.142 | 0.043 / 0.076 | 0.088 / 0.173 |
| 6 µm | no | 0.194 / 0.193 | 0.072 / 0.034 | 0.045 / 0.109 |
| 8 µm | yes | 0.106 / 0.072 | 0.037 / 0.111 | 0.110 / 0.197 |
| 7 µm | yes | 0.130 / 0.092 | 0.052 / 0.077 | 0.087 / 0.165 |
| 7 µm, drawn | yes | 0.155 / 0.095 | 0.069 / 0.064 | 0.065 / 0.149 |

RSLOW's delay does not follow the transistor corner, while the gates' delay does, so ss wants more
of it and ff less. No single value holds 0.10 °C at every corner.

For the crossing of ss transistors with bcs passives, a wider pull-up M4 (more fingers, same length)
with RSLOW shortened to keep its time constant, on the new routing with RFILTER:

| M4 | RSLOW | ss/bcs | ss | tt | ff |
|---|---|---|---|---|---|
| 160 µm (now) | 7 µm | 1.50 / 0.055 | 0.155 / 0.095 | 0.069 / 0.064 | 0.065 / 0.149 |
| 240 µm | 5 µm | 0.524 / 0.076 | 0.195 / 0.133 | 0.074 / 0.045 | 0.080 / 0.132 |
| 320 µm | 3.5 µm | 0.262 / 0.109 | 0.238 / 0.189 | 0.088 / 0.036 | 0.104 / 0.114 |

The wider pull-up mends the crossing but moves ss towards too little compensation, and its gate
charge adds 0.2 to 0.25 µA (240 µm) and 0.4 to 0.5 µA (320 µm) to the cell's supply current at tt
and 1.2 V (-40 and 125 °C), so it is not taken.

## Still open

The stage budget of 0.10 °C is missed at ss and -40 °C (0.155) and at ff and 125 °C (0.149). At ss
and -40 °C the move is mostly a step from 1.08 to 1.20 V. With the replica source M6 held on a fixed
1.2 V at its own gate-source voltage it falls to 0.059 °C (0.084 at 125 °C), so what is left there
is the rail's 4 mV drift over supply through M6's output conductance. The headroom at 1.08 V is as before (0.238 V across M7 and 0.276 V across M13 at ss
and 125 °C).

At the crossing of ss transistors with bcs passives the move is 1.50 °C at -40 °C. The pull-up M4
sees only the rail (0.49 V) as its gate drive and sits in weak inversion, so its resistance follows
the rail's 3 mV rise over supply. There the drive residual at 27 °C spreads by 2.12 °C (one sigma of
10 samples of the `drive` bench, 1.82 before).

A compensation that follows the nmos corner, a replica source that does not see vdd, and a stronger
pull-up at the ss/bcs crossing are the next steps.
