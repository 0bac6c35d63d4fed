# Counter at 1.2 GHz on the slow corner

## Failure

The first counter closed every path at the fast corner but missed setup at the slow one. With the 5 % derate and the routed parasitics, the coarse counter's five flip-flops missed 1.2 GHz by 0.475 to 0.552 ns and the fine counter's two by 0.104 and 0.181 ns at the slow Liberty (1.08 V, 125 °C). The row flow_setup read -0.552 ns.

## Cause

A flip-flop at the slow corner takes 0.29 to 0.45 ns from clock to output, depending on its load, and needs 0.20 to 0.25 ns of setup, which leaves room for one gate in the 0.833 ns cycle. The coarse counter added or subtracted one in the cycle that took the carry or borrow, through about four gates (nor4, nand2b, o21ai and xor2, 0.83 ns). Its enable had to stay single-cycle, because at a reversal a borrow can follow a carry on the next edge. The fine counter's next state was one XOR of the direction, but the direction also drove the coarse counter's enable logic and was buffered on the way (0.15 ns).

## Fix

The counter is pipelined (`rtl/gray_counter.sv`, `rtl/coarse_counter.sv`, `rtl/direction.sv`). Every next state is one inverting gate of registered signals (a22oi, nor2 or nor3), which needs each register in both polarities. `rtl/counter_flop.sv` therefore places the kit's flip-flop with both outputs (sg13g2_dfrbp_1) under synthesis, since synthesis would take the inverted output through an inverter.

| part | flip-flops | next state |
|---|---|---|
| direction sampler, then its copy | 2 | the selected reference, then the sampler |
| gray count, up 00 01 11 10 | 2 | a22oi of the copy and the other bit |
| gray[0] one edge late, reset high | 1 | the inverted output of gray[0] |
| step, carry and borrow for the first coarse stage | 3 | nor2 and nor3 of gray[0], its late copy and gray[1] |
| coarse bit, stages 0 to 4 (the msb holds its complement) | 5 | a22oi: the bit XOR its step |
| carry and borrow into stages 1 to 3 | 6 | nor2: a carry passes from a 1, a borrow from a 0 |
| step into stages 1 to 4 | 4 | a22oi of the carry, the borrow and the bit |

The gray count moves on every edge, so it wraps (3 to 0 or 0 to 3) exactly where gray[0] stays low for two edges, and a wrap that lands on 0 is a carry. The tokens reach the first coarse stage one edge after the wrap and move up one stage an edge, so coarse bit k follows the count k + 2 edges late and the msb 6 edges late. This lag, `counter_pkg::LAG`, is the one constant that the cosimulation wrapper, the logic bench and the model use. Both references are low for at least 97 ns before each drive edge, so the state that the quantizer samples is exactly the count plus 6, and the density does not change. A carry and a borrow never stand in one stage together, since every token moves one stage an edge; a borrow that follows a carry clears each bit that the carry set and stops where the carry stopped, so the two cancel there. The step token of a stage is kept positive with an a22oi of the inverted carry and borrow (at most one is set), because a flip-flop that holds its complement would leave reset as a token.

The direction copy gives the sampler a whole cycle to settle before the fine counter reads it, and keeps every output of the two at two loads or fewer (the copy drives the two gray gates from each output, the sampler the copy and, through its inverted output, the monitor). The count therefore follows the reference sampled two edges earlier, which the model replays.

Two early forms of the counter in plain RTL were run alone through the stock flow (a block of 150 um with the counter's own constraints, outside the repository), then the final form with the whole logic. The final form alone (direction, fine and coarse counters, reset and reference from ports held to one cycle) closes at 0.014 ns setup at the slow corner and 0.504 ns at the fast, with 0.316 and 0.134 ns of hold (working tree of commit c9fe607, `make` of the flow with a configuration like `flow/config.mk`).

| attempt (whole logic, `make flow`, flow bench) | setup slow / fast (ns) | logic power at 500 MHz, ideal edges (mW) |
|---|---|---|
| plain RTL mapped by synthesis, counter alone (22 flip-flops, and2 and or2 in the step) | -0.010 / | |
| plain RTL with a step from the current bits alone (15 flip-flops, xor2 and and2) | -0.069 / | |
| both polarities, the platform's buf_8 clock tree | +0.048 / +0.505 | 1.068 |
| both polarities, a clock tree of buf_2 | +0.022 / +0.495 | 0.910 |
| as above without the direction copy | -0.051 / +0.464 | 0.910 |
| with the copy, the count leaving reset at 58 (now) | +0.005 / +0.490 | 0.907 |
| as above, the release's recovery taken over two cycles | -0.041 / +0.479 | 0.908 |

The form without the copy kept its fifth clock buffer and lost setup on the reset's release and on gray[0], whose placement moved, so the copy stays. The results move by several tens of picoseconds with any change to the netlist or the constraints, because the placement and the repair move with them; the flow itself is repeatable (the same inputs gave the same slack and power three times). The worst path now is the release's recovery (count_sync[1] through one buffer to the fine counter's resets). A release that reaches a flip-flop an edge late would change nothing, since at the first counted edge only gray[1] leaves its reset value, but the run that took the recovery over two cycles placed a buffer on gray[0] and missed by 0.041 ns, so the constraint was not kept.

## Start of the loop

With the count leaving reset at 64, the state that the quantizer samples started at 70 (the count plus the lag), and at ss and 125 C, where the loop balances at a density of 0.966, the channel bench's 7 periods all counted under the late reference, so the loop density was not defined and the bench failed (CI run of commit 16c7e25 on a clean clone). The count now leaves reset at 64 - LAG (`counter_pkg::START`, 58), so the sampled state starts at 64 as the first counter's did; the gray bits and coarse bits that leave reset high hold their complements.

## Power

The pipelined counter puts 25 flip-flops on cco_clk where the first counter had 10. Each takes about 30 uW at 500 MHz, and the platform's buf_8 clock tree took another 0.31 mW, which would have taken the channel to about 1.36 mW against the limit of 1.2 mW. The clock tree is now built from buf_2 (`CTS_ARGS` in `flow/config.mk`), which takes 0.15 mW for the same four clusters of eight. The power bench read 1.1997 mW at tt, 27 °C with the count leaving reset at 64 (working tree, 0.952 mW logic) and reads 1.1949 mW with it leaving at 58 (0.247 mW analog, 0.947 mW logic; run of `.ci/run` on a clean clone of commit c9fe607), inside the limit by 5 uW. That margin is too small to carry any further logic on cco_clk.

Holding the release synchroniser's clock high once the counter runs (an or gate of cco_clk and the release) would save its two flip-flops' 60 uW, but OpenSTA takes a clock pin's activity from the clock's definition, so the power bench would not see the saving; it was tried in the working tree and left out.

Three exact one-gate forms with fewer flip-flops were worked through and rejected. A stage that keeps its bit, a token and the token's type needs the type XOR the bit AND the token, and a stage that keeps its bit, carry and borrow needs the bit XOR (carry OR borrow); neither is one gate of the kit. Taking the token's type from the stage below (its bit, just toggled, is the complement of the type) leaves the same three-input function. Cancelling a carry and a borrow one edge apart at the first stage would let every stage precompute its decision, but the state would then miss the count for an edge after such a pair, so the logic bench's comparison at every edge would fail.
