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

## The model's buffer into the ring

The model's buffer took its transfer from an .ac deck with vcco held at 0.6 V and no trim DAC, at the operating point of no bridge current. In the channel the DAC feeds the buffer's input node, so the common gate, the fold node and the cascode sit at another operating point, vcco sits at the ring's own level (0.71 V at ss and 125 C) behind the ring's slope (about 13.5 kOhm there), and the bridge current swings the operating point by +-4.3 uA over each period. On that deck the model's buffer moved -0.18 C from 1.08 to 1.32 V at ss and 125 C, against -1.12 C on transistors.

Failure: chain_agreement 1.15 C at ss and 125 C (chain bench by hand on the cells of commit fbe8073).

Cause: the buffer's transfer at the wrong operating point and into the wrong load. A development probe (not kept in the project) took the buffer's .ac transfer at ss and 125 C with the DAC on its input and vcco behind the ring's level and slope, at the bridge current's values at eight phases of its fundamental. Its fundamental's phase moved by 0.079 degrees from 1.08 to 1.32 V at no bridge current and by 0.097 degrees weighted over the swing, against 0.021 degrees on the model's deck and about 0.105 degrees (1.12 C at the bridge's 0.094 degrees a kelvin) on transistors.

Fix: the block benches now take a third deck after the staircases (`blocks.loaded_deck`): the bridge into the buffer with the DAC at the trim code on its input (every dither pin low, as the ring's curve is taken) and vcco behind a source at the ring's level and a resistor of its slope. The level and slope are fitted to vcco's mean over whole clock cycles at each current step of the staircase at each bench temperature (`blocks.ring_load`). vcco is first held at the ring's level to find the buffer's output current there, and the source is then set so that the ring's line passes through that point. The transfer is swept at the bridge current's values at six phases of its fundamental, 45 degrees apart, and averaged with the weights sin^2 that a transfer following the current has in the output's fundamental (the two zero crossings weigh nothing). The model keeps the 13-temperature shape of the plain .ac deck and multiplies it by the ratio of the loaded transfer to the plain one at the three bench temperatures, carried over temperature; the bridge's admittance into the buffer takes the same ratio from the same deck. The high-bias case of RC 1.4 has its own loaded sweeps. The deck costs about 56 s of wall time a run under CI's load.

With it the chain bench's model part (block benches at 1.08 and 1.32 V with the code found at 1.2 V, run by hand through a development probe that calls the bench's own `model_chain`) moves:

| model source | ss, 125 C | tt, -40 C |
|---|---|---|
| drive | -0.08 | -0.05 |
| bridge | -0.14 | -0.08 |
| buffer | -0.99 | -0.38 |
| ring | +0.01 | -0.07 |
| ring's lag | 0.00 | -0.10 |
| level shifter | -0.33 | -0.18 |
| noise | -0.01 | -0.03 |
| model of the chain | -1.71 | -0.83 |
| transistors (commit fbe8073) | -1.86 | +0.02 |

At ss and 125 C the two moves now agree within 0.15 C, where the row asks for 0.2. At tt and -40 C they do not: the transistors' buffer moves +0.34 C and the model's -0.38 C, so the model's chain is 0.85 C off (0.44 C before, when the plain deck's errors partly cancelled). The quasi-static transfer sees the same phase advance at 1.32 V at both corners (0.058 degrees at tt and -40 C, 0.097 at ss and 125 C), so what turns the transistors' buffer the other way at tt and -40 C lies outside it: the boost amplifier's slewing on the bridge current's spikes at each drive edge (45 to 73 uA, beyond the model's ninth harmonic) is the likely cause, not shown yet. The next step is a buffer transient at the full current with the ring's load, its output fitted harmonic by harmonic against its input, at the three bench temperatures.
