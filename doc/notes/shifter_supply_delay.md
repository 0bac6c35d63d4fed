# Level shifter delay over supply

## Failure

With the ring fed at about 500 MHz and the drawn level shifter driving the clock pin's 10 fF, the delay from the tap crossing to the rising edge of cco_clk moves by 51 to 111 ps from 1.08 to 1.32 V, against 15 ps. Only the rising edge is timed by the logic (every cco_clk flip-flop is positive-edge triggered), so the tables give that edge. The delay is the mean of about 50 edges (one sigma of a single edge below 1 ps), with the same tap waveforms at every supply because the ring takes its own vcco from its current.

| corner | temperature | ring current | 1.08 V | 1.20 V | 1.32 V | move | tail headroom at 1.08 V |
|---|---|---|---|---|---|---|---|
| tt | -40 °C | 9.32 µA | 333 ps | 280 ps | 246 ps | 87 ps | not recorded |
| tt | 27 °C | 8.82 µA | 332 ps | 283 ps | 253 ps | 78 ps | 50 mV |
| tt | 125 °C | 7.96 µA | 334 ps | 296 ps | 274 ps | 59 ps | not recorded |
| ss | -40 °C | 10.17 µA | 383 ps | 318 ps | 272 ps | 111 ps | 31 mV |
| ss | 125 °C | 9.06 µA | 380 ps | 331 ps | 294 ps | 87 ps | 53 mV |
| ff | -40 °C | 8.38 µA | 283 ps | 244 ps | 232 ps | 51 ps | 48 mV |
| ff | 125 °C | 6.84 µA | 298 ps | 278 ps | 277 ps | 22 ps | 108 mV |

The ring and the shifter are the extracted cells. The headroom is the least drop across the tail device M1 over a ring period. The shifter draws 38.2 µA at tt, 1.2 V and 27 °C with the ring at 500 MHz.

## Cause

The PMOS pair cannot leave its tail room at the taps' levels. The timed crossing lies at 0.73 V at ss and -40 °C (see Tap crossing levels below), and a 0.5 µm pair device needs 0.80 V from source to gate at 15 µA there (0.71 V at tt and 27 °C), so the tail node would have to sit at 1.53 V, above the supply. It sits at the supply less a few tens of millivolts instead, M1 runs in deep triode at every supply, and the pair's current is set by vdd less the tap voltage. From 1.08 to 1.32 V at ss and -40 °C the amplifier node reaches 0.3 V 54 ps sooner for this reason alone.

The two inverters add the rest. The first sees the amplifier node's slow edge and trips at a fixed fraction of vdd, the second sees the first one's slow edge, and at ss and -40 °C they move by 38 and 27 ps. Any inverter that runs from vdd and takes an edge of the taps' speed moves by a large fraction of its own delay, so the output stage alone exceeds 15 ps at ss and cold.

A 1 µm pair with its bodies on the tail still leaves 43 mV at ss and -40 °C. Saturating the tail there needs a pair of about 8 µm at 5 µA a side (0.52 V from source to gate), which would load each tap with about 16 times the gate area that the ring is trimmed for.

## Fix

None yet. The cell is unchanged and every trial below missed. Each was simulated as a schematic netlist with the drawn ring, at the ring current of the first table.

| trial | change | move at ss, -40 °C | move at ff, 125 °C | other effects |
|---|---|---|---|---|
| 1 | pair bodies on the tail node (own well), sizes unchanged | 112 ps | 14 ps | headroom 33 mV at ss, -40 °C and 1.08 V |
| 2 | trial 1 with a 1 µm pair | 89 ps | 1 ps | headroom 43 mV; the ring slows by 6 % at the same current |
| 3 | NMOS inputs on the taps with a PMOS mirror, no tail, a skewed inverter sensing the mirror's output | 84 ps | 62 ps | delay 550 to 640 ps; 24.2 µA at tt |
| 4 | four tapered inverters after the amplifier node instead of two | 148 ps | | 36.3 µA at ss, 1.08 V |
| 5 | replica of the whole shifter on the same vbp, driven from the reference through two ring-sized inverters on vcco (reference every 10 ns) | residual 44 ps (ring path 114 ps, replica 158 ps) | | 17 to 22 µA more for each replica |

The replica differs from the ring's shifter because its nodes settle between isolated reference edges, while the ring's shifter runs at the ring rate. Its residual on the falling edge was 9 ps, so a replica whose state before each edge matches the ring's may close the gap, but it costs a second and third shifter's current, which the channel's power row cannot carry at the present tail current.

### Tap crossing levels

The two taps are one ring stage apart, and a stage delay (about 240 ps at 500 MHz) is longer than a tap's edge (172 ps from 20 to 80 %), so the taps do not cross near half of vcco. The crossing that times the rising clock edge (tap_a rising, tap_b falling) lies near the top of the swing, at 0.73 V at ss and -40 °C and 0.48 V at ff and 125 °C, and the other crossing lies at about 0.05 V. At the timed crossing an NMOS input has room, a PMOS pair has none, and at the other crossing every NMOS input is off until the rising tap passes its threshold, which delays the falling edge of the clock.

### NMOS input trials

Trials 6 to 9 replace the PMOS pair with NMOS inputs on the taps (0.5 µm by 0.13 µm, the same gate area as today's pair device). Each was run as a schematic netlist with the extracted ring at the ring current of the first table, 80 ns a supply, the delay being the mean over the last 50 ns. The baseline under the same conditions moves 114 ps at ss and -40 °C and 22 ps at ff and 125 °C.

| trial | change | move at ss, -40 °C | move at ff, 125 °C | other effects |
|---|---|---|---|---|
| 6 | NMOS inputs at ground, symmetric amplifier (two PMOS mirrors and an NMOS mirror), skewed inverter and clock inverter | 57 ps | 37 ps | duty 64 to 67 % at 500 MHz; 40 to 47 µA at ss |
| 7 | NMOS pair on a 15 µA NMOS tail, PMOS mirror, NMOS common-source stage on a switched current source, three inverters | 82 ps | 167 ps | the tail sits at 45 mV at ff and 125 °C, so the pair runs on a few microamperes |
| 8 | trial 7 without the tail, 2:1 mirror | 73 ps | | the common-source stage does not recover at ff and 125 °C, 1.32 V |
| 9 | the tap_a input's drain is the output node, pulled up by a 2:1 PMOS mirror of the tap_b input, sensed by a PMOS and three skewed inverters | 55 ps | 3 ps | delay 530 to 630 ps; 28.5 µA at tt, 1.2 V and 27 °C; the ring runs 0.8 % faster at the same current; clock_duty fails at ss |

In trials 7 and 8 the NMOS common-source stage that senses a node rising from ground moved by 0 ps, and the node itself moved 20 to 28 ps at ss and -40 °C and 43 ps at ff and 125 °C. The input device's drain follows vdd through the mirror diode while the taps keep it in moderate inversion (0.53 V peak at ff and 125 °C), so drain-induced barrier lowering sets its current. Trial 9 puts the vdd-dependent drain on the node that falls from vdd. The output of its first PMOS-sensed inverter, timed at half of vdd, moves by -24 to +17 ps over the corners (it is later at 1.32 V at ff and at 125 °C, earlier at ss and -40 °C). Its rising-edge delay over 1.08 / 1.20 / 1.32 V is given below.

| corner | temperature | 1.08 V | 1.20 V | 1.32 V | move |
|---|---|---|---|---|---|
| tt | -40 °C | 559 ps | 534 ps | 519 ps | 40 ps |
| tt | 27 °C | 566 ps | 546 ps | 535 ps | 32 ps |
| tt | 125 °C | 602 ps | 590 ps | 585 ps | 18 ps |
| ss | -40 °C | 566 ps | | 511 ps | 55 ps |
| ss | 125 °C | 599 ps | 575 ps | 562 ps | 37 ps |
| ff | -40 °C | 552 ps | 537 ps | 531 ps | 21 ps |
| ff | 125 °C | 627 ps | | 624 ps | 3 ps |

What is left of the move lies in the two inverters after the PMOS-sensed node, whose slow, weakly driven edges give 30 to 50 ps of delay each. At 1.2 GHz in the block testbench, trial 9 gives 53.8 % at tt and 58.4 % at ff, and at ss the duty cycle cannot be measured, because the return path (the node pulled back up by the mirrored tap_b current, then the weak devices of the skewed inverters) does not settle within a half period.

Two directions are left. Trial 9 is the better lead, since it improves on today's move at every corner. Its inverters need edges a few times faster. The return path needs a strong device driven from the tap_b side, so that the falling edge arrives within a half period at 1.2 GHz, and the tap_a input needs a cascode (or a longer channel) to remove the remaining drain dependence at ss and -40 °C. Failing that, the reference path needs a replica whose input edges and history match the taps', and the supply rows then judge the difference of the two paths.
