# Trim with the drive stopped

## Failure

The first trim runs held the drive low and found no edge on the bitstream pin.

## Cause

The counter's reset release is taken through two drive edges, so with the drive stopped the counter never left reset.

## Fix

In trim mode the release goes straight into the cco_clk synchroniser. The trim then runs with the drive stopped and no bridge current in the ring, which makes the bitstream frequency the ring's centre exactly. `tests/test_cosim.py` checks trim mode with the drive stopped.
