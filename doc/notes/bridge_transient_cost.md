# Cost of the drawn bridge in transients

## Failure

With the drawn Wien bridge in place of its schematic, a channel run of 1.4 us (the supply ramp,
the release and a few drive periods) took 114 CPU seconds against 43 on the schematic bridge, with
the same number of time points and iterations (36,076 against 36,304). At that ratio a run of 8
periods would take 14 to 19 CPU minutes (2.6 times the 321 to 434 s of the CI job of commit ff1345c)
against the limit of 10, and the bridge bench took 1,832 CPU
seconds at tt against 273.

## Cause

The cost is per time point, not more time points: the ring sets the step, and every device is
evaluated at every step. Magic writes the drawn bridge as 98 MOS fingers (the schematic has 12
multi-finger devices), 93 rsil units (the schematic has 4 resistors), 40 cap_cmim units and about
1,140 wiring capacitors, 115 of them on floating nets. Leaving out every wiring capacitor saved
only 5 of the 71 extra seconds; merging the fingers saved 47, and the rsil units, each an r3_cmc
instance through OSDI with its own thermal node, cost about 1.8 seconds each over that window.

## Fix

The transient benches (bridge, channel, cco, power, buffer_signal, the drive bench's transients and
the regulator loop's load current) simulate the bridge reduced by `gwatsense/reduce.py`: dummies dropped, floating nets
eliminated exactly, the fingers of each device merged with `m` and their mean junctions (exact), and each chain of rsil units merged
into one unit whose length keeps the units' contact ends, with the joints' capacitors and the units'
own body capacitance moved to the chain's ends to first order in omega R C. A 0.8 us channel run
with the extracted ring, buffer and level shifter then took 68 CPU seconds against 70 on the
schematic bridge, run side by side, and in the CI job of commit c1f829f a channel run of 8 periods
took 398 to 473 CPU seconds (321 to 434 on the schematic bridge in the CI job of commit ff1345c). The loop gains and the drive bench's .ac sweeps keep the netlist as extracted.
Over mismatch, the kit scales a MOS instance's threshold spread by 1/sqrt(m w l), so a merged group
spreads as the mean of its fingers would; the drive bench's transients took 230 to 280 CPU seconds
a sample on the netlist as extracted, against the 2 minutes a sample that the mismatch runs allow.

The reduction bench compares the two netlists in one .ac sweep at -40 and 125 C, the bridge with
the buffer as its load, and the row reduction_error holds the difference in phase at 2 MHz to at
most 0.15 C with the bridge's own slope.

## What did not work

| attempt | result |
|---|---|
| one device per finger group with ng and the summed junctions | PSP counts the gate-edge junctions of a multi-finger device otherwise; the bridge's phase moved by 0.004 degrees |
| identical fingers only merged with m (40 instances, edge fingers and each orientation apart) | exact, but a channel run cost 29 % more than on the schematic bridge (CI job on commit cd9c1bb: 476 to 508 CPU seconds a run at tt and ss, 33 minutes in all); with the fingers' mean junctions on each net, 12 instances, as exact, cost the schematic's |
| inner capacitors split to the chain's ends by position only | the coupling between the ends that a distributed line has (-C/6 for a uniform one) is lost: 1.2 degrees at 125 C |
| the same with each chain in 4, 8 or 12 merged pieces | 0.065, 0.011 and 0.0015 degrees, but 61 and 83 s for the 1.4 us run at 8 and 12 |
| the first-order coupling with each chain in two pieces | a negative capacitor at an inner joint, where the model's own capacitance sits behind the contact resistance: ngspice stopped with a time step too small at 13 ps |
