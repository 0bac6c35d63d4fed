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

None yet. The reference path must see the delay that the ring's clock path sees: a replica of the level shifter in each reference's path, biased from the same vbp, or a shifter whose delay does not follow vdd (its output inverter runs from vdd). The ring's lag follows the supply through the trim DAC's and the buffer's output capacitance on vcco. The row stands in the pending list with its figures.
