# Supply move stage by stage

The chain bench (`gwatsense/benches/chain.py`) runs the transistor channel, with its logic in d_cosim, at 1.08 and 1.32 V at one corner and temperature, with the trim code that the ring, DAC and buffer alone trim to at 1.2 V and 27 C in 100 ns probes. Two zero-volt sources in a copy of the channel sense the bridge's output current and the buffer's output current into vcco. Each stage's output is read over the 4 drive periods that the channel bench counts after the release:

| output | read as |
|---|---|
| bridge | the current into the buffer's input |
| buffer | the current out of the buffer into vcco |
| taps | the ring's phase, one cycle at each rising zero crossing of tap_a less tap_b, straight between crossings |
| clock | the same at each rising edge of cco_clk, the counter's clock |

Each output is counted under each reference as the counter counts its clock: integrated up while the reference (at the logic's input) is high and down while it is low, from one drive edge to the next, and averaged over the periods. The balance density, early / (early - late), does not depend on a stage's gain or on a constant a period (the dither), so the outputs of every stage give comparable densities. A stage's own move is the change of its output's density from 1.08 to 1.32 V less the change of its input's, turned into kelvin by the model's slope of the balance density at the bench temperature. The stages add up to the move at the clock, which is the move of the reading. A positive move reads hotter at 1.32 V.

The bench also prints the level shifter's mean delay from each crossing of the differential taps to the next clock edge, the ring's lag behind the buffer's current (fundamentals fitted with one constant a period), the buffer's phase against the bridge current, and vbp's 2 MHz content. Beside the transistors' move it prints the model's for the same chain: the model bench's block parameters at both supplies with the same trim code, the logic's routed paths left out as the transistor run leaves them out, 40,128 periods at one seed, and each source's share as the move less the move with that source's parameters at 1.32 V taken from 1.08 V. The row chain_agreement holds the two moves within 0.2 C at ss and 125 C.

`make -j3 chain` runs every corner at both temperature ends.

## The second cut on transistors

The chain bench was first run by hand (`signoff sim signoff/gwatsense.toml chain --corner NAME --at temp=T`) on the cells of commit 015c0df, the four drawn cells extracted and the trim DAC from its schematic. Each stage's move from 1.08 to 1.32 V, in C:

| stage | tt, -40 C | ss, 125 C |
|---|---|---|
| drive and bridge | +0.24 | +0.10 |
| current buffer | -0.34 | -2.62 |
| ring | +0.18 | -0.71 |
| level shifter | -0.23 | -0.44 |
| chain, at the clock | -0.15 | -3.67 |
| model of the same chain, shifter delay fixed | -0.96 | -2.47 |
| model of the same chain, shifter delay following the current | -0.55 | -2.21 |

The signs are the opposite of the plan's table, which gives the reading at 1.08 V less the reading at 1.32 V, and the sizes agree with it within its repeatability, except for the drive at tt and -40 C (+0.24 against 0.69). At ss and 125 C the level shifter's delay fell from 385 to 298 ps, the ring's lag behind the buffer's current from 684 to 594 ps, and vbp carried 0.19 mV at 1.08 V and 0.22 mV at 1.32 V at 2 MHz, its phase turning from 159 to 177 degrees.

## Model mends

The model's ring lag came from current steps in the staircases, good to a few tenths of a nanosecond. It is now read from a 2 MHz sine into the buffer's input (see the datasheet's Model section), the current taken as its mean over each ring cycle because the ring draws it in spikes. Over different windows of one run the read agrees within 2 ps. With it, the model's ring and lag together move -0.64 C at ss and 125 C, against -0.71 C on transistors.

The model's level shifter was one delay, read at the ring's centre. The shifter's delay grows as the ring slows, because the taps' edges slow with it: at tt, -40 C and 1.08 V it is 309 ps at the top of the bridge current's range, 362 ps at its centre and 598 ps at its bottom, and the swing shrinks at 1.32 V (241 to 409 ps). The swing moves the clock's edges against the references at the drive frequency, and it changes with the supply as the mean delay does. The model now takes the delay from each staircase's current steps, as a quadratic in the current, and moves each end of a counted segment by it. Its level shifter then moves -0.44 C at ss and 125 C (transistors -0.44) and -0.17 C at tt and -40 C (transistors -0.23), where the single delay gave -0.60 and -0.52.

Two sources still disagree. The model's buffer takes its transfer from an .ac sweep at its operating point, which does not see the cascode leave saturation at the current's peak at 1.08 V (-0.55 C in the model against -2.62 C on transistors at ss and 125 C). The model's drive and bridge move -0.74 C at ss and 125 C and -0.27 C at tt and -40 C, against +0.10 and +0.24 C on transistors. The model's drive transient has no ring and no trim DAC, so vbp carries no 2 MHz ripple there, while in the channel vbp also biases the drive regulator. That the ripple accounts for the difference is likely but not shown.

## The changed cells

With the trim DAC on the buffer's input, the lighter fold node and the shielded regulator (commit fbe8073), the same runs give:

| stage | tt, -40 C | ss, 125 C |
|---|---|---|
| drive and bridge | +0.12 | -0.35 |
| current buffer | +0.34 | -1.12 |
| ring | -0.22 | +0.03 |
| level shifter | -0.21 | -0.42 |
| chain, at the clock | +0.02 | -1.86 |
| model of the same chain | -0.41 | -0.71 |

The ring no longer moves at ss and 125 C (its lag 381 and 382 ps at 1.08 and 1.32 V), and vbp's 2 MHz content there fell to 0.074 and 0.070 mV. At tt and -40 C the ring's lag still moves by 21 ps (97 to 76 ps). The drive and bridge stage, which includes the buffer's input under the drive's edges, went the other way at ss and 125 C. The buffer's boost amplifier slews on current spikes of 45 to 73 uA at each drive edge, and its load M5 was lowered from 5 to 4 uA to keep the supply current flat, which is a likely part of both.
