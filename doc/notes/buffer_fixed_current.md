# Fixed vcco current of the current buffer

## Failure

The folded-cascode buffer delivered its fixed vcco current as the difference of a 50 uA PMOS source and a 45 uA NMOS sink. The difference came out at 1.6 to 18 uA over the corners and temperatures instead of 5 uA, which the trim DAC's 7.6 uA range could not absorb.

## Cause

The two currents came through different mirror chains with different drain voltages, so each corner moved them by a few percent in opposite ways, and a few percent of 50 uA is several microamperes. The PMOS cascode also needed 0.3 V that the ring's 0.875 V at ss and -40 C does not leave.

## Fix

The common-gate input is gain-boosted by one NMOS stage, so it runs at 15 uA instead of 45 uA, the sink and source use l = 4 um, and the PMOS cascode is gone. A development operating-point probe (not kept in the project, vcco held at 0.6 V) gave an input impedance of 130 to 230 ohm and a fixed current of 5.7 uA at tt, 4.8 uA at ss and -40 C and 7.0 uA at ff and 125 C. With the bias master later moved to low overdrive, the same probe gave 4.4 to 5.0 uA over every corner and temperature.

## Later

The folded-cascode output was built again once the review of the first cut showed that the common-gate drain on vcco moves with the bridge current. Its fixed current now comes from a fold source mirrored at a low ratio from a replica whose drain sits at the fold voltage, with a cascoded sink, so the two chains see the same drain voltages (see the notes on the fold source, the mirror drains and the split of the fixed current).
