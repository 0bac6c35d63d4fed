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

Fix: not made yet. The bench must find R_s by its nets rather than by its name, as the loop benches
open their loops, and so must the ring trim's copy of the bridge arms. The figures of the drawn
block were taken with a copy of the bench that reads R_s from the schematic netlist.
