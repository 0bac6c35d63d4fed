# Logic flow

The conversion loop goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in `FLOW_HOME`, platform ihp-sg13g2). `make flow` runs the flow's own Makefile with `flow/config.mk` into `build/flow` and leaves the repository untouched. The flow bench (`gwatsense/benches/flow.py`) then times the routed netlist in OpenSTA itself, one Liberty corner a session, with the 5 % derate and the parasitics that the flow extracted from the routed layout (`6_final.spef`). It takes the route violations from the detailed router's log and report, which must agree, and the fine clock from the constraints that the slack was computed with.

## Settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow, fast | the flow repairs both corners, from the kit's `sg13g2_stdcell` Liberty (1.08 V and 125 °C, 1.32 V and -40 °C) |
| LIB_FILES | the slow Liberty | synthesis maps for the corner that binds |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| NUM_CORES | 2 | on a block this small the placer's threads spin, and eight of them took four times the CPU of two for the same result |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | |
| CORE_MARGIN | 20 µm | see the note on the router at the die's edge |
| CTS_ARGS | clusters of 8, buffers every 100 µm, trees on cco_clk and drive only, buf_2 throughout | the kit's fanout limit of 8 holds on the tree; a tree on a reference would add its buffers to the reference phase; the platform's buf_8 took 0.31 mW on cco_clk |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns, 0.02 ns | |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | tracks on the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | fill_1 and fill_2 | no decap cells before detailed routing |

## Constraints

`flow/constraint.sdc` is read by the flow and by the flow bench alike.

| item | value | reason |
|---|---|---|
| cco_clk | 0.8333 ns (1200 MHz) | the highest ring frequency of any corner (the specification's limit on cco.fmax_mhz) |
| counter paths | single-cycle | a borrow can follow a carry on the next edge at a reversal |
| drive | 500 ns | |
| ref_early, ref_late | 500 ns, rising at 97.2 and 152.8 ns | the phase generator's 70 and 110 degrees; they clock the monitor's watchdogs |
| derate | 0.95 early, 1.05 late | cells and nets |
| inputs, outputs | driven by sg13g2_buf_4, 10 fF loads, 0 ns from the drive | |

Every crossing is bounded by a maximum delay that ignores clock latency, with its hold check removed:

| crossing | bound | reason |
|---|---|---|
| ref_early, ref_late and trim_mode to the direction's sampler | 0.833 ns | the reference is asynchronous to cco_clk and only this flip-flop samples it; its delay adds to the reference phase |
| drive_run and trim_mode to the first flip-flop of the counter's release | 0.833 ns | a two-stage synchroniser |
| reset_n to every flip-flop it releases | 0.833 ns | each is the first stage of a release synchroniser, or part of the monitor, whose first period may be lost |
| the state's msb to the quantizer | 0.833 ns | the quantizer's output is used only after the reference's 97 ns low |
| the direction to the monitor's samples | 5 ns | the direction holds for 97 ns either side of each drive edge |
| the msb to the bitstream pin | 2 ns | in trim mode the pin carries cco_clk / 128 to a frequency count |

The quantizer's output reaches the direction flip-flop through the reference mux, but it switches only at a drive edge while both references are low, so that path is declared false.

## Results

| figure (flow bench, working tree of the pipelined counter) | slow | fast |
|---|---|---|
| worst setup slack (ns) | 0.005 | 0.490 |
| worst hold slack (ns) | 0.247 | 0.100 |

The detailed router leaves no violation, and the fine clock is 1200.05 MHz. The worst setup path at the slow corner is the counter's release, from count_sync[1] through one buffer to the reset of the fine counter (a recovery check, 0.005 ns); the counter's own paths have 0.045 ns or more. The counter's registers are the kit's flip-flop with both outputs (sg13g2_dfrbp_1, 23 of them). The first counter missed setup at the slow corner by 0.552 ns (design note Counter at 1.2 GHz on the slow corner).

## Delays and power for the model

`gwatsense.logic.path_delays(liberty)` times the routed result at one Liberty, without the derate. The delays run from the cco_clk pin to the direction flip-flop's clock pin and from each reference pin to its data pin:

| delay (ps) | slow, 1.08 V | typical, 1.2 V | fast, 1.32 V |
|---|---|---|---|
| cco_clk, rising / falling | 297.5 / 246.0 | 186.9 / 158.4 | 127.4 / 107.5 |
| ref_early, rising / falling | 310.8 / 377.9 | 191.4 / 238.4 | 127.8 / 154.6 |
| ref_late, rising / falling | 317.2 / 383.3 | 199.6 / 241.7 | 129.7 / 156.7 |

The corners of the Liberty also differ in temperature (125, 25 and -40 °C), so only the typical column is a pure supply point.

`gwatsense.logic.logic_power(edges, stop)` replays a run's input edges into the routed netlist in Icarus with the kit's cell models and reports OpenSTA's power at the typical Liberty with the routed parasitics. OpenSTA takes a clock pin's activity from the clock's period rather than from the simulation, so each clock is defined again at its mean period over the window (see the note on clock activity). With ideal edges, a ring at a fixed frequency and 6 drive periods after the release, the logic takes 0.228 mW at 250 MHz, 0.443 mW at 500 MHz and 0.872 mW at 1000 MHz. The ten flip-flops on cco_clk take about 30 µW each at 500 MHz and its three tree buffers 97 µW, together 90 % of the total.

## Time

| step | wall | CPU |
|---|---|---|
| `make flow` from a clean build | 151 to 193 s | 177 to 213 s |
| flow bench, both corners | 0.4 s | 0.4 s |
| `path_delays`, one Liberty | 0.2 s | 0.2 s |
| `logic_power`, 4.2 µs of activity | 0.3 s | 0.3 s |
| logic bench, Verilator and Icarus, from source | 13 to 21 s | 15 to 28 s |

Detailed routing takes most of the flow's time (69 s with the pipelined counter, 27 to 38 s before it), then global routing with its timing repair (30 s, 9 to 10 s before). The times vary with the router's iterations. With eight threads the flow took 74 to 193 s of wall time and 155 to 520 s of CPU.
