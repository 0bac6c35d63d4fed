# Counter at 1.2 GHz on the slow corner

## Failure

The flow closes every path at the fast corner and every path but the counter's at the slow one. With the 5 % derate and the routed parasitics, the coarse counter's five flip-flops miss 1.2 GHz by 0.475 to 0.552 ns and the fine counter's two by 0.104 and 0.181 ns at the slow Liberty (1.08 V, 125 °C). The row flow_setup reads -0.552 ns.

## Cause

A flip-flop at the slow corner takes 0.31 to 0.40 ns from clock to output and needs 0.19 to 0.22 ns of setup, which leaves about 0.3 ns of the 0.833 ns cycle, one gate. The coarse counter adds or subtracts one in the cycle that takes the carry or borrow, through about four gates (nor4, nand2b, o21ai and xor2, 0.83 ns). Its enable stays single-cycle, because at a reversal a borrow can follow a carry on the next edge, so a multicycle exception would be false. The fine counter's next state is one XOR of the direction, but the direction also drives the coarse counter's enable logic and is buffered on the way (0.15 ns).

The flow's timing repair (after placement, the clock tree and global routing, at both corners) cannot shorten a path of four gates by half.

## Fix

Open, and not tried. The counter's RTL is unchanged, so the row stands missed at -0.552 ns. Every path of the counter would need to be about one gate deep at 1.08 V and 125 °C. One way is to register the fine counter's carry and borrow and build the coarse count from 2-bit Gray stages, each of which steps on a registered token from the stage below and passes on its own. The msb then follows the count three cycles late, a fixed lag that the model would replay, and the state read by the benches would need the same correction. The fine counter would also need its own copy of the direction.
