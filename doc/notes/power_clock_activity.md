# Clock activity in the logic's power

## Failure

The first logic power from the routed netlist read 0.97 mW for a run with the ring at 500 MHz and 0.94 mW with the ring at 250 MHz, although the flip-flops on cco_clk take most of it.

## Cause

OpenSTA takes the activity of a clock pin from the clock's period in the constraints (0.833 ns for cco_clk), not from the simulated dump. It only warns that the dump's period differs. Every figure was therefore the power at 1.2 GHz.

## Fix

`logic_power` defines each clock again at its mean period over the window before it reads the dump, and deletes a clock that stands still. The logic then takes 0.443 mW at 500 MHz and 0.228 mW at 250 MHz. `tests/test_logic.py` holds the ratio of the two between 1.7 and 2.1.
