# Drawn Wien bridge

## rppd units at a 1 um pitch

Failure: the kit's KLayout deck reported five EXTB.b errors (EXTBlock space 0.31 um) between the
rail-tap rppd units, although Magic's own rules passed.

Cause: EXTBlock is added to the GDS after Magic writes it, 0.18 um past each rppd body, so units
0.5 um wide at a 1 um pitch leave only 0.14 um between their blocks.

Fix: the rppd units stand 1.3 um apart. The rsil units, which get no EXTBlock, keep the 1 um pitch.

## Resistor ends that take no joint

Failure: KLayout reported M2.d (metal2 area below 0.144 um2) at the dummy units' ends and at the
replica rppd's upper end.

Cause: the generator's metal2 stub over each end is 0.36 by 0.29 um, which only meets the minimum
area once a track or a via joins it.

Fix: every end that takes no metal2 joint gets a 0.36 by 0.5 um metal2 pad.

## Bridge bench on the extracted netlist

Failure: `signoff sim ... bridge` and `... regulator_loop` on the drawn block stopped with "no single XRS in the wien_bridge
subcircuit".

Cause: the bench copies R_s from the netlist it simulates, and the extracted netlist is flat and
renumbered, with R_s in 23 units.

Fix: the bridge bench copies the chain of rsil units from d to xs, found by net
(`gwatsense.reduce.chain_between`), with every unit and joint; on the schematic that is the one
XRS. The ring's copy of the bridge arms finds R_s, C_s, C_p and R_p by the nets they join, on the
reduced bridge (see the note on the cost of the drawn bridge in transients). Tests: a three-unit,
renumbered R_s in `tests/test_benches.py`, and the arms' check in `tests/test_ring.py`.

## Window of the drawn bridge

Failure: the drawn bridge sat 0.07 to 0.12 higher in ln(RC) than its schematic, which left the
density window's margin at ss and 125 C at 0.007 (bridge bench on the drawn bridge with C_s and C_p
in units of 20.48 um).

Cause: 166 fF from x to ground (6.4 % of C_p, mostly the bottom plates of C_s and their straps),
48 fF across C_s, 47 fF on xs, and about 2.5 % more resistance from the unit segments' contacts.

Fix: units of 19.76 um (C_s 4.81 pF, C_p 2.40 pF in the schematic's own figures), in the
schematic and the layout. The drawn bridge's binding margins are then 0.075 (ss, 125 C) and 0.081
(ff, -40 C), and 0.28 at tt (bridge bench on the drawn bridge, `signoff sim signoff/gwatsense.toml
bridge --corner NAME` at the three corners).
