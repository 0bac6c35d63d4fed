# RC spread and the bank's bias

## Failure

With the drive re-centred for a die whose RC is 40 % high and the bias lowered by the frequency ratio (1/1.4), as the first plan of the bank had it, the model read the die 3.1 °C low at tt, 4.4 °C low at ss and 2.3 °C low at ff after a two-point trim (model bench, nominal samples, worst over -40 to 125 °C). The error sat at -40 °C at every corner. The same dies at RC nominal read within 0.3 °C.

## Cause

The bias current also sets the drive regulator's reference and its currents. At 71 % of its bias and -40 °C the rail falls to 0.40 V at tt, where the driver's PMOS pull-up has little overdrive, and the drive node's fundamental lags by 4.1° against 0.6° at nominal bias. At 125 °C the rail is 0.52 V and the lag is small. The lag therefore bends the reading against temperature, and a straight line through two trim points cannot remove a bend. Replacing the drive node's harmonics at RC 1.4 by those at nominal bias brought the error from -3.1 to +0.2 °C at tt.

## Fix

The bank lowers the bias only by the square root of the frequency ratio (85 % at RC 1.4), so the counts a period grow by 18 % instead of staying constant. A bias that stays at 100 % lets the counts grow by 40 %, and the counter's excursion at ss then reaches 56 counts, the limit itself.

| bias at RC 1.4 | error after two-point trim, tt / ss / ff | excursion, tt / ss / ff |
|---|---|---|
| 71 % (1/1.4) | -3.08 / -4.37 / -2.32 °C | 38 / 40 / 34 |
| 85 % (square root) | +0.67 / -0.70 / +0.67 °C | 44 / 48 / 40 |
| 92 % | +0.54 / -0.55 / +0.50 °C | 48 / 52 / 43 |
| 100 % | -0.48 / +0.41 / -0.35 °C | 51 / 56 / 46 |

The figures come from the model bench's block benches on the drawn, extracted core (nominal sample of each corner) and 20,000 periods a temperature. The model's own noise floor on this error at that length is about 0.15 °C, so the rows at 85 % and 92 % do not differ by more than that. The bias of the bank is later work, and the model carries the square-root law as its assumption.

With the square-root law and 40,000 periods a temperature, the worst error of a die over temperature and the three RC cases is 0.93 °C at tt, 1.03 °C at ss and 0.95 °C at ff as the mean plus three sigma of the ten mismatch samples (model bench, `signoff sim` with 10 samples at each corner). At ss the RC 1.4 case binds, at -0.77 to -0.96 °C in every sample, so the row inaccuracy_two_point stands in the pending list there.

## Figure of a die

The figure of a die is its error of largest magnitude, taken without its sign. With the sign kept, a die whose error peaks at +0.71 °C at one temperature and -0.70 °C at another enters the spread with either sign: at ss one such sample among nine near -0.75 °C gave a three-sigma of -2.04 °C, although no die read worse than 0.84 °C.
