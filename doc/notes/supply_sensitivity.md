# Supply sensitivity

## Failure

After a two-point trim at 1.2 V the model reads the die 1.4 °C high at 1.08 V and 1.0 °C low at 1.32 V at tt, which is 10.2 °C/V against 3 °C/V (supply bench, 15.2 at ss and 7.7 at ff). The reading moves nearly alike at every temperature.

## Cause

The counter compares the edges of cco_clk with the references, so any delay between the ring's phase and the counter's clock that the references do not share is read as bridge phase, at 0.072 degree (0.8 °C of the bridge's slope) for each 100 ps. Three such delays follow the supply:

| delay | 1.08 V | 1.20 V | 1.32 V | source |
|---|---|---|---|---|
| level shifter, ring tap to cco_clk | 346 ps | 295 ps | 264 ps | the model bench's staircase at 27 °C, tt |
| the ring's lag behind its current (vcco's time constant) | 1.49 ns | 1.43 ns | 1.36 ns | current steps of the same staircase |
| routed cco_clk to the direction flip-flop, less the routed reference path | -20 ps | -13 ps | -2 ps | OpenSTA on the routed netlist, slow, typical and fast Liberty |

Taking the clock path's delays at their 1.2 V values at every supply in the model leaves 0.5 °C at 1.08 V and 0.3 °C at 1.32 V (tt), so the level shifter and the ring's lag make up about two thirds of the move. The bridge, the buffer, the ring's curve, the dither and the noise estimate each change the move by 0.3 °C or less. The Liberty files that stand for 1.08 and 1.32 V are also the slow and fast corners at 125 and -40 °C, so the routed paths' share is taken at its widest, and it is small because the clock and the references pass through alike logic.

## Fix

The attribution above came from the model alone and was wrong in its largest part. The transistor channel, fitted stage by stage (design note Supply move stage by stage), put the current buffer first, then the level shifter, the ring and the drive. The mends since then, each with its own note:

| stage | change | note |
|---|---|---|
| ring | the trim DAC drives the buffer's input node, so its sources keep 0.7 V and vcco carries no DAC capacitance; the ring's own move at ss and 125 C fell from -0.71 to +0.03 C and vbp's 2 MHz ripple from 0.19 to 0.07 mV | Trim DAC on the buffer's input |
| drive | the regulator's layout keeps the driver's nets away from s1 and reft, and M13's gate takes vbp through 100 kOhm; the drive node moves at most 0.164 C (supply bench at ss) | Drive regulator on the drawn bridge |
| buffer | a lighter fold node and more room for the cascode; 0.083 degrees at ss and 125 C (0.209 before), still ten times its budget | Buffer phase over supply |
| level shifter | nine designs tried, none within 15 ps | Level shifter delay over supply |

The model now reads the ring's lag from a 2 MHz modulation and lets the level shifter's delay follow the current, and the supply bench prints each source's share of the move. Two more model mends followed:

| model source | change | effect (supply bench by hand) |
|---|---|---|
| buffer | its transfer into the ring's own level and slope, with the trim DAC on its input and over the bridge current's swing (design note Supply move stage by stage) | its share at 125 C went from -0.34 to -0.76 C at tt and from -0.24 to -1.00 C at ss, near the transistors' -1.12 C at ss |
| routed logic | its paths at the corner's own process, carried between that process's two Liberty supplies by the alpha-power law, instead of the slow Liberty at 1.08 V and the fast one at 1.32 V | its share at 125 C went from -0.53 to -0.16 C at tt and -0.20 C at ss |

With both the model reads 5.11 C/V at tt, 7.17 at ss and 4.84 at ff (4.32 and 4.99 at tt and ss before), close to the transistors' 7.8 C/V at ss and 125 C. The row still stands in the pending list with its figures.
