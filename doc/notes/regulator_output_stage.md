# Drive regulator output stage

## Failure

The first regulator had a five-transistor amplifier driving the gate of a PMOS pass device. At ff, 1.32 V, the pass gate had to sit near 0.87 V, above the amplifier's tail (0.74 V), and at ss, 1.08 V and 125 C it had to fall below the amplifier's lowest output. The rail collapsed to 0.46 V at ss and 125 C, and the loop gain fell to 15 dB at ff.

## Cause

The rail taps sit at 0.22 to 0.45 V, so the amplifier's output range is tied to ground, while the pass gate follows vdd less its own gate voltage. No single stage covers both over 1.08 to 1.32 V.

## Fix

The amplifier now drives an NMOS common-source stage on the rail, loaded by a 40 uA PMOS source from vbp (class A), with Miller compensation of 0.5 pF. The phase margin is 57 to 59 degrees at tt at -40 and 125 C (`regulator_loop` bench). The class-A stage costs 48 uW. The source's gate is fed from vbp through a 100 kOhm filter, so that the rail's steps do not reach the shared bias (design note Drive regulator on the drawn bridge).
