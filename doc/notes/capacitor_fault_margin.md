# Capacitor slip no longer caught

## Failure

In the run of `.ci/run` on a clean clone of commit 169ad76 the planted fault `tests/faults/bridge_capacitor_unit.patch` (one unit of C_p given to C_s) was not caught: under it the model bench read a counter excursion of 55, 46 and 42 counts at ff, ss and tt, inside the row counter_excursion's 56.

## Cause

The row caught the slip only by a few counts (53 to 60 at ff in CI c9fe607). Since the model's buffer takes its transfer into the ring's own load (design note Supply move stage by stage), the excursion at ff is about 2 counts lower with or without the slip (49 without it), so the slip no longer crosses the limit. The rows that the slip moves most, the two-point inaccuracy and the density window's margin, are unmet or not a row.

## Fix

Not mended. The case stays in and is listed in `signoff/pending` (key gwatsense:faults:bridge_capacitor_unit) as a miss. A row that judges the bridge's own ratio at a fixed drive would catch it.
