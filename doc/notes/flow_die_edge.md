# Router at the die's edge

## Failure

One run of the flow spent 320 s in detailed routing, 15 iterations, on four Metal3 spacing violations between input pins (cco_clk, drive, ref_early) and VDD at about 1.1 µm from the die's left edge. Other runs of the same block routed in 20 to 30 s.

## Cause

With the platform's core margin of 17.5 µm, the outer ring (TopMetal1, 5 µm wide, 2 µm outside the inner ring, which sits 4.5 µm outside the core) starts 1.26 µm from the die's edge. Its via stacks down to the Metal1 rails put Metal3 shapes there, within a spacing of the pins that the placer puts on Metal3 at the left and right edges. Whether a pin lands beside a rail changes from run to run.

## Fix

CORE_MARGIN is 20 µm in `flow/config.mk`, which moves the ring 2.5 µm further in. The detailed router now ends after 4 iterations (27 to 38 s).
