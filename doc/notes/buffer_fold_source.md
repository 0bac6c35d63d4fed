# Fold source of the folded-cascode buffer

## Failure

The first folded cascode used a fold source in deep weak inversion (380 um by 2 um at 24 uA, mirrored 9.5 to 1 from a 2.5 uA diode). In the buffer_signal bench at tt and -40 C the cascode current lagged the bridge current by 3.5 degrees at 2 MHz and reached only 0.92 to 0.94 of it. The first cut's buffer, with the common-gate drain on vcco, lags by 0.5 degrees in the same bench.

## Cause

The fold node had about 1 pF on it. The fold source's drain carried 0.4 pF of its own, and its gate-drain capacitance was multiplied by the mirror ratio, since the gate node vbf is held only by the 2.5 uA diode. With about 160 mV across it, the fold source also sat at the knee of its output curve, where its output conductance (20 uS at 100 mV) is a tenth of the cascode's transconductance at the bridge trough. Both scale with the fold source's width, so a wider device in deeper weak inversion made the lag worse.

## Fix

The fold source is 50 um by 1 um (25 uA), its replica carries 10 uA so the mirror ratio is 2.5, and the cascode gate diode is narrow so the fold source keeps about 140 mV at ss, -40 C and the top of the bridge range, which leaves the cascode about 65 mV there. The lag is now 0.65 to 0.81 degrees at tt, 0.84 to 1.18 degrees at ss and 0.74 to 0.85 degrees at ff, and the gain 0.93 to 0.95. With an ideal fold source the same bench gives 0.3 degrees, which is what the cascode and the common gate cost on their own.
