# RC cases at three temperatures

## Failure

The RC 0.6 and 1.4 cases took their drive transients at -40 and 125 C only and joined them by a line, which was thought to drop the drive's bow. With a third transient at 27 C (a quadratic through three) the model bench at ff, nominal sample, read RC 0.6 at +1.80 C and RC 1.4 at +1.07 C after the two-point trim, against -0.20 and -0.96 C with the line, while RC nominal read -0.24 C either way (runs by hand on the cells of commit fbe8073).

## Cause

Not found. RC nominal has always taken three temperatures and is not moved, so the quadratic itself is not at fault alone; the RC cases' transients run at the provisional re-centred frequency and, for RC 1.4, at the lowered bias, and one of these may not suit a 27 C point.

## Fix

None kept: the RC cases take the two ends, and the review's SC4 stands in `signoff/pending`.

## Shifter curve at a stalled ring

The first model bench run with the level shifter's delay following the current failed in 6 of 10 samples at ff: at -40 C the bottom current step stalls the ring, which leaves too few tap edges for a delay. The curve now runs straight through the other two steps there (`blocks.shifter_curve`, with a test of a stalled step).
