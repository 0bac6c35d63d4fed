# gwatsense

gwatsense is a resistor-based temperature-to-digital channel for IHP SG13G2 on sg13_lv devices at
1.2 V. A 2 MHz square wave drives a single-ended Wien bridge of rsil resistors and MIM capacitors,
whose output current shifts in phase with temperature. A common-gate current buffer passes that
current into the supply node of a five-stage ring CCO. A 7-bit up/down counter clocked by the CCO,
with the phase reference selecting the direction, forms a first-order phase-domain sigma-delta
modulator. Its MSB, sampled once a drive period, is the bitstream, and a sinc1 decimator over 2000
periods gives an 11-bit code at 1 kSa/s. The target is 0.3 C rms from -40 to 125 C on 1.08 to
1.32 V.

```
 drive ──► drive regulator ──► Wien bridge ──► current buffer ──► vcco ◄── trim DAC ◄── trim[5:0], dither[2:0]
 ibias ──► bias (in buffer) ───┘                                   │
                                                                   CCO ──► level shifter ──► cco_clk
 ref_early, ref_late ──► reference mux ◄── quantizer ◄── counter MSB ◄── 7-bit counter ◄───┘
 bitstream, code[10:0], code_valid ◄── sinc1 decimator ◄── quantizer          dither LFSR ──► trim DAC
```

The channel is built: every analog block as transistors, the conversion loop in SystemVerilog
(with an activity monitor) running inside the ngspice channel through d_cosim and Verilator, a
real-number model of the channel in SystemVerilog, the Python measurements, and the benches for
the ring, the whole channel, the model, the supply, both feedback loops, power, the logic and its
OpenROAD flow. The Wien bridge, the ring, the level shifter and the current buffer are drawn in
Magic Tcl, pass DRC and LVS in their own configurations, and are simulated from their extracted
layouts everywhere above them; only the trim DAC is simulated from its schematic. The transient
benches take the extracted bridge with its fingers and resistor units merged
(`gwatsense/reduce.py`), which the reduction bench checks against the extraction as it is. The
counter is pipelined so that the logic closes at 1.2 GHz on the slow corner. The trim DAC drives
the buffer's input rather than vcco, and the chain bench measures the supply's move stage by stage
on transistors beside the model's (see Supply rejection), whose buffer takes its transfer into the
ring's own load. Rows of the specification still missed are the two-point inaccuracy, the supply
sensitivity and the ring's swing at ss and 125 C. `signoff/pending` lists them with their reasons
and attempts, with the faults of the second review that are not mended.

## Results

The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C, resistors and capacitors wcs) and ff (1.32 V,
125 C, bcs). The channel, the model, the supply bench, the loops and the buffer's signal bench set
their own temperatures (-40 and 125 C, and 27 C where named) and take process and supply from the
corner, and the chain bench at ss runs at 125 C. The view of every transistor figure is the bridge, the ring, the level shifter and the
buffer extracted from their layouts, with the trim DAC from its schematic; the transient benches
take the extracted bridge reduced (see Drawn core). Figures marked model come from the real-number
model, whose block parameters the model and supply benches simulate on that view at the same
corner and sample. The cells are those of commit fbe8073 (buffer, trim DAC and drive regulator
changed). The run of `.ci/run` on a clean clone of commit 050478e finished in 82 minutes and
failed on three rows that got no figure (the supply and power benches stopped at their 30-minute
time-outs, the channel bench at ff on a ring phase of 1.028; design notes CI time and Ring phase
at the release). This change mends those and takes the model's buffer into the ring's own load, so
every model figure moved; they come from `signoff sim` runs by hand on this change ("by hand"),
the others from that run ("CI 050478e") or, where neither the cells nor the bench changed since,
from CI c9fe607. A figure from a development probe, a script not kept in the project that calls
the benches' own functions, says so. The run of `.ci/run` on a clean clone of commit 169ad76 (89
minutes) then gave the same model, supply and channel figures as those runs and probes, with
chain_agreement at 0.1445 (transistors -1.852 C, model -1.708 C); its spec check was OPEN, every
failure pending, and its faults check failed on the capacitor slip (see Drawn core).

For the datasheet's Figures table every bench with a row but the chain (channel, cco, model with
10 samples a corner, supply, power, both loops, reduction, logic and flow), the buffer's signal
bench and the four drawn cells' own configurations were run again with `signoff sim` and
`signoff run` by hand on commit 6ec0317, whose cells and benches differ from those of commit 169ad76
only in a faster search for the clock's crossings in the staircases. Every figure of the table
below that those benches give came out the same there. The channel and model tables further down
come from those runs.

| row | limit | tt | ss | ff | view, run | verdict |
|---|---|---|---|---|---|---|
| cco_swing, cco.swing_mhz | at least 400 MHz | 460.4 | 443.0 | 459.0 | extracted, CI 050478e | met |
| cco_nonlinearity, cco.nonlinearity_pct | at most 8 % | 1.83 | 1.71 | 2.14 | extracted, CI 050478e | met |
| cco_highest, cco.fmax_mhz | at most 1200 MHz | 733.5 | 699.4 | 863.9 | extracted, CI 050478e | met |
| counter_excursion, model.excursion_counts | at most 56 counts | 43 | 46 | 49 | model, by hand | met |
| density_monotonic, model.density_reversals | at most 0 steps | 0 | 0 | 0 | model, by hand | met |
| resolution, model.resolution_c (noise an estimate) | at most 0.3 C rms | 0.256 | 0.285 | 0.269 | model, by hand | met |
| inaccuracy_two_point, model.inaccuracy_2pt_c, mean + 3 sigma of 10 samples | within +-1.0 C | **1.145** | **1.120** | **1.222** | model, by hand (0.987, 1.085 and 1.21 with the model's old buffer, samples of the unfinished CI 1c2a75b) | missed; pending |
| supply_sensitivity, supply.sensitivity_c_per_v | at most 3 C/V | **5.11** | **7.17** | **4.84** | model, by hand | missed; pending (4.32 and 4.99 at tt and ss with the model's old buffer and the logic at the Liberty corners; 11.1, 17.3 and 9.6 in CI c9fe607) |
| channel_power, power.total_mw | at most 1.2 mW | 1.1966 | | | extracted and routed netlist, by hand | met, by 3.4 uW |
| function_typical, channel.density_room | 0.05 to 0.95 | 0.40 | | | extracted, CI 050478e and `channel` by hand on commit 6ec0317 | met |
| function_corners, channel.density_rise | at least 0.1 | 0.40 | 0.60 | 0.60 | extracted, `channel` by hand on commit 6ec0317 (CI 050478e gave the same at tt and ss, and its bench stopped at ff before printing) | met |
| model_agreement, channel.model_difference | at most 0.03 | 0.0146 | 0.0100 | 0.0065 | model against extracted, `channel` by hand on commit 6ec0317 (a development probe had replayed CI 050478e's transistor runs with the same figures; 0.0162 and 0.0097 at tt and ss in CI 050478e with the model's old buffer) | met |
| logic_bench, logic.failures | at most 0 | 0 of 75 checks | | | RTL, CI 050478e | met |
| logic_reset, logic.unknown_outputs | at most 0 | 0 | | | RTL, CI 050478e | met |
| flow_setup, flow.setup_slack_ns, slow / fast | at least 0 ns | 0.005 / 0.490 | | | routed, CI 050478e | met |
| flow_hold, flow.hold_slack_ns, slow / fast | at least 0 ns | 0.239 / 0.100 | | | routed, CI 050478e | met |
| flow_routing, flow.route_violations | at most 0 | 0 | | | routed, CI 050478e | met |
| flow_clock, flow.fine_clock_mhz | at least 1200 MHz | 1200.05 | | | constraints, CI 050478e | met |
| regulator_stability, regulator_loop.phase_margin_deg | at least 45 degrees | 52.2 | 52.9 | 51.5 | extracted, CI 050478e | met |
| buffer_stability, buffer_loop.phase_margin_deg, DAC at codes 0 and 63 | at least 45 degrees | 63.7 | 65.0 | 62.3 | extracted, CI 050478e | met |
| cco_swing_slow_hot (own row), cco.swing_mhz at ss and 125 C | at least 400 MHz | | **328.6** | | extracted, CI 050478e | missed; pending |
| chain_agreement (own row), chain.agreement_c at ss and 125 C | at most 0.2 C | | 0.154 | | model against extracted: transistors -1.861 C in CI 050478e, model -1.708 C from this change's block benches through the bench's own `model_chain` (development probe); 1.148 in CI 050478e with the model's old buffer | met |
| drive_supply (own row), supply.drive_supply_c | at most 0.2 C | 0.063 | 0.164 | 0.146 | extracted, `supply` bench by hand | met |
| drive_spread (own row), model.drive_residual_c_27, one sigma of 10 samples | at most 0.1 C | 0.042 | 0.042 | 0.047 | extracted, model bench's drive transients by hand | met |
| reduction_error (own row), reduction.error_c | at most 0.15 C | 0.068 | 0.090 | 0.051 | extracted against its reduction, CI 050478e | met |
| ring_frequency (cco), cco_ring.freq_mhz at 11 uA | 300 to 900 MHz | 635.6 | 566.3 | 761.7 | extracted ring, CI c9fe607; the cell did not change and its configuration passed again in CI fbe8073 | met |
| clock_duty (level_shifter), shifter_block.duty_pct at 1.2 GHz | 40 to 60 % | 49.2 | 55.0 | 45.3 | extracted, CI c9fe607; the cell did not change and its configuration passed again in CI fbe8073 | met |
| clock_duty_mismatch (level_shifter), the same in 10 samples at tt | 40 to 60 % | 45.7 to 52.6 | | | extracted, CI c9fe607 | met |
| input_impedance (current_buffer), buffer_block.zin_ohm at 2 MHz with 15 uA into the input | at most 1500 ohm | 312 | 198 | 777 | extracted, by hand (`signoff run`); its configuration passed again in CI fbe8073 | met |
| drive_rail (wien_bridge), bridge_block.rail_v | 0.5 to 0.85 V | 0.619 | 0.615 | 0.634 | extracted bridge, by hand (`signoff run`); its configuration passed again in CI fbe8073 | met |

The two-point inaccuracy is the mean plus three sigma of each die's worst error over -40 to 125 C
and the three RC cases, taken without its sign (design note RC spread and the bank's bias). The
lower bound of each row was met in CI c9fe607 (0.59 at tt, 0.66 at ss, 0.44 at ff). The view of signoff's table
reads "schematic" for every row, because the trim DAC stays a schematic; every other cell is
extracted.

Each channel density is a start-up figure: the bits of the 5 periods that follow the release and
2 discarded periods. The counts a period under each reference, read from the 7-bit counter state at
every sampling instant, give the density at which the loop balances, which is far steadier. The
model replays each run from the same counter state, ring phase and dither words, with block
parameters that the channel bench simulates at its own trim code, and its loop density is compared
with the run's (row model_agreement).

| channel figure (`channel` bench by hand on commit 6ec0317, the cells as they ship) | tt | ss | ff |
|---|---|---|---|
| trim code found from the bitstream pin, at the corner's supply | 27 | 12 | 41 |
| ring centre at that code (MHz) | 500.9 | 501.1 | 500.7 |
| counts a period, early / late reference, -40 C | +17.0 / -33.7 | +25.3 / -23.0 | +5.6 / -48.0 |
| counts a period, early / late reference, 125 C | +33.0 / -10.3 | +38.0 / -2.0 | +28.3 / -21.2 |
| loop density at -40 / 125 C (27 C at tt: 0.552) | 0.336 / 0.762 | 0.523 / 0.950 | 0.104 / 0.572 |
| model's loop density at -40 / 125 C, same periods (27 C at tt: 0.549) | 0.350 / 0.770 | 0.533 / 0.940 | 0.110 / 0.566 |
| start-up bit density (5 periods) at -40 / 125 C | 0.40 / 0.80 | 0.40 / 1.00 | 0.00 / 0.60 |
| bit averages of 7 periods, transistors / model, -40 C | 0.29 / 0.29 | 0.43 / 0.43 | 0.00 / 0.00 |
| bit averages of 7 periods, transistors / model, 125 C | 0.71 / 0.71 | 0.86 / 0.86 | 0.57 / 0.43 |
| largest count difference in a period, -40 / 125 C | 2 / 2 | 4 / 3 | 3 / 49 |
| peak excursion from 64 (counts), -40 / 125 C | 34 / 25 | 20 / 36 | 48 / 23 |
| CPU of one run of 7 periods (s), -40 / 125 C | 708 / 724 (707 at 27 C) | 639 / 646 | 697 / 770 |

The cells before commit fbe8073 trimmed to codes 39, 26 and 51 in CI c9fe607. The trim DAC then
moved onto the buffer's input and the ring's fixed current fell from 6.25 to 5 uA (design note Trim
DAC on the buffer's input), so more of the centre comes from the DAC and the codes are lower.

At 125 C at ff one period's bit differs between the model and the transistors, after which the two
count under different references for a period (hence the count difference of 49); the densities at
which the counts balance still agree within 0.006 there, and within 0.015 in every run. The state
read out of the channel is the count 6 ring cycles earlier (`counter_pkg::LAG`), which is what the
quantizer samples; the count leaves reset at 58, so that state starts at 64.

Two cases sit near the ends of the loop's range: ss at 125 C balances at a density of 0.950, and ff
at -40 C at 0.104, where the first period after the release takes the counter down by 48 counts,
8 short of the 56 at which it would wrap. The model judges both over temperature and RC spread
(rows counter_excursion and density_monotonic, see Model).

| bridge figure (`bridge` bench, drawn bridge, CI of commit c1f829f; the bench has no row since and runs outside CI) | tt | ss | ff |
|---|---|---|---|
| density window, ln(RC), at -40 / 125 C | 1.052 / 1.088 | 1.071 / 1.097 | 1.023 / 1.067 |
| margin to the nearer edge, ln(RC) | 0.277 | 0.075 | 0.081 |
| fundamental of the bridge current, uA peak-to-peak, -40 / 125 C | 13.2 / 10.4 | 12.9 / 9.9 | 13.2 / 10.7 |
| third harmonic, % of the fundamental, -40 / 125 C | 30.1 / 23.9 | 27.6 / 21.0 | 32.8 / 27.1 |
| drive rail, V, -40 / 125 C | 0.558 / 0.722 | 0.618 / 0.804 | 0.497 / 0.640 |
| rail dip at a rising edge, mV, -40 / 125 C | 35 / 48 | 34 / 45 | 37 / 52 |
| rail settling to 2 mV, ns, -40 / 125 C | 116 / 158 | 125 / 171 | 136 / 182 |
| driver high-side resistance, % of R_s, -40 / 125 C | 1.36 / 0.63 | 1.14 / 0.55 | 1.66 / 0.75 |
| drive phase's move from 1.08 to 1.32 V, C, -40 / 125 C | 0.195 / 0.113 | 0.277 / 0.399 | 0.157 / 0.060 |
| bridge slope, degrees of fundamental a kelvin | 0.0933 | 0.0947 | 0.0942 |

The window is measured by sweeping the drive frequency, so the driver's fixed delay reads as a
phase that grows with frequency and makes the window look 0.04 to 0.05 narrower than at a fixed
2 MHz. On the schematic bridge (CI of commit ff1345c, units of 20.48 um) the window was 1.07 to
1.14 with margins of 0.312, 0.118 and 0.068, the rail settled in 81 to 116 ns and the drive moved
by at most 0.154 C over supply.

| buffer figure (`buffer_signal` bench, schematic buffer and bridge, commit 7652d76 in a clean clone) | tt | ss | ff |
|---|---|---|---|
| fixed cascode current D, uA, -40 / 125 C | 12.6 / 13.2 | 12.3 / 12.7 | 12.8 / 13.8 |
| least cascode current over a period, uA, -40 C | 5.72 | 6.09 | 5.40 |
| output phase against the input, degrees, -40 / 125 C | -0.75 / -0.80 | -0.81 / -0.95 | -1.22 / -0.85 |
| headroom of the fold source, mV, -40 C | 152 | 147 | 146 |

### Model

The model bench (`model`) simulates the model's block parameters at each corner and mismatch
sample (see the datasheet's Model section) and runs the model over -40 to 125 C in steps of 5 C,
40,000 drive periods a temperature: the kit corner at a fixed 2 MHz, and each RC case (RC 40 % low,
nominal and 40 % high) with the drive re-centred so that the die reads the master curve's density
at 27 C, and the bank's bias lowered by the square root of the frequency ratio where RC is high.
The noise figure is an estimate from .noise (0.15 to 0.19 ring cycles rms a period).

| model figure (`model` bench by hand on commit 6ec0317, nominal sample, the cells as they ship) | tt | ss | ff |
|---|---|---|---|
| density at -40 / 125 C, fixed 2 MHz | 0.354 / 0.779 | 0.543 / 0.967 | 0.123 / 0.577 |
| drive frequency of the re-centred die, RC 0.6 / 1 / 1.4 (MHz) | 3.12 / 1.97 / 1.41 | 2.56 / 1.60 / 1.15 | 3.85 / 2.46 / 1.77 |
| peak excursion, fixed 2 MHz / re-centred RC 0.6, 1, 1.4 (counts) | 36 / 25, 36, 43 | 38 / 26, 39, 46 | 49 / 23, 33, 39 |
| resolution, fixed 2 MHz, worst temperature (C rms) | 0.256 (110 C) | 0.285 (85 C) | 0.269 (85 C) |
| resolution of the re-centred die over 2000 periods, RC 0.6 / 1 / 1.4 (C rms) | 0.376 / 0.328 / 0.224 | 0.397 / 0.266 / 0.218 | 0.368 / 0.286 / 0.273 |
| error after two-point trim, RC 0.6 / 1 / 1.4 (C) | +0.44 / -0.14 / -1.03 | -0.82 / -0.24 / -0.98 | +0.21 / -0.25 / -0.92 |
| density window in ln(RC) at -40 / 125 C, margin, fixed drive | 1.080 / 1.092, 0.271 | 1.090 / 1.103, 0.063 | 1.066 / 1.076, 0.090 |
| noise estimate (ring cycles rms a period) | 0.167 | 0.152 | 0.186 |

The kit corners at a fixed 2 MHz read 5.8 C low (ff) and 1.2 C low (ss) after a two-point trim
through the master curve, because the density window sits elsewhere there and the density's
curvature against temperature follows it; a re-centred die of every corner reads within 0.25 C at
RC nominal, and the RC cases within 1.03 C (nominal samples).

The decimator keeps 2000 periods, so a re-centred die's samples come at its drive frequency over
2000 (1.56 kSa/s for RC 0.6 at tt, 0.70 kSa/s for RC 1.4). The row resolution judges the kit
corners at a fixed 2 MHz. A die re-centred at RC nominal, 1.7 % below 2 MHz, resolves 0.328 C rms
at tt against 0.256 C at 2 MHz, so the figure depends on the drive's ratio to the ring, and this
stands in the pending list (resolution_recentred).

The model replays every transistor channel run from its release (row model_agreement); the channel
table above gives the two densities.

### Supply rejection

The chain bench (`chain`) runs the transistor channel with its logic at 1.08 and 1.32 V at one
corner and temperature, with the code that the ring, DAC and buffer trim to at 1.2 V, and reads
each stage's output over 4 counted periods: the bridge's current into the buffer, the buffer's
current into vcco, the ring's taps and cco_clk. Each is counted under both references as the
counter counts its clock, and a stage's move is the change of its balance density over supply less
its input's, in kelvin of the model's slope (design note Supply move stage by stage). Beside it the
bench runs the model of the same chain. In CI it runs at ss and 125 C, where the move is largest,
and the row chain_agreement holds the two moves within 0.2 C. A positive move reads hotter at
1.32 V.

| stage's move from 1.08 to 1.32 V (C, `chain`) | tt, -40 C, second cut | tt, -40 C | ss, 125 C, second cut | ss, 125 C |
|---|---|---|---|---|
| drive and bridge | +0.24 | +0.12 | +0.10 | -0.35 |
| current buffer | -0.34 | +0.34 | -2.62 | -1.12 |
| ring | +0.18 | -0.22 | -0.71 | +0.03 |
| level shifter | -0.23 | -0.21 | -0.44 | -0.42 |
| chain, at the clock | -0.15 | +0.02 | -3.67 | -1.86 |
| model of the same chain | -0.55 | -0.41 | -2.21 | -0.71 |
| model of the same chain, its buffer into the ring's own load (this change; the bench's `model_chain` by a development probe) | | -0.83 | | -1.71 |
| level shifter's delay at 1.08 / 1.32 V (ps) | 361 / 270 | 361 / 269 | 385 / 298 | 386 / 298 |
| ring's lag behind the buffer's current at 1.08 / 1.32 V (ps) | 209 / 229 | 97 / 76 | 684 / 594 | 381 / 382 |
| vbp's 2 MHz content at 1.08 / 1.32 V (mV) | 0.42 / 0.26 | 0.30 / 0.12 | 0.19 / 0.22 | 0.074 / 0.070 |

The second cut's columns are the cells of commit 015c0df, the others those of commit fbe8073, all
run by hand with `signoff sim signoff/gwatsense.toml chain --corner NAME --at temp=T`. The model's column for the second cut
already lets the level shifter's delay follow the current (without it, -0.96 and -2.47 C), and
the second cut's lag was fitted to the current as drawn, the others to its mean over each ring
cycle. The transistors' figures at ss and 125 C were run again in CI 050478e and came out the
same (-1.861 C at the clock). The model's buffer now takes its transfer into the ring's own load,
with the trim DAC on its input and over the bridge current's swing (design note Supply move stage
by stage, section The model's buffer into the ring): at ss and 125 C its chain then moves -1.71 C,
its buffer -0.99 C against the transistors' -1.12 C, and the transistors' buffer phase moves by
0.099 degrees against 0.097 in that deck. At tt and -40 C the model moves -0.83 C against +0.02 C,
its buffer -0.38 C against +0.34 C, which the quasi-static transfer does not explain. The other
four points of `make chain` (tt at 125 C, ss at -40 C, ff at both ends) have not been run on these
cells, so they are not recorded.

The supply bench (`supply`) trims at 1.2 V in probes and runs the model with the block parameters
of each supply, 80,128 periods a case, and prints each source's share of the move at both
temperature ends: the move less the move with that source's parameters held at their 1.2 V values.

| source's share of the move from 1.08 to 1.32 V (C, `supply`, model, by hand on this change) | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|
| drive | -0.13 | -0.09 | -0.14 | -0.20 | +0.04 | +0.19 |
| bridge (its admittance into the buffer) | -0.11 | -0.06 | -0.08 | -0.12 | -0.09 | -0.09 |
| buffer, into the ring's own load | -0.45 | -0.76 | -0.54 | -1.00 | -0.49 | -0.58 |
| ring's curve and dither | -0.11 | -0.09 | 0.00 | -0.03 | -0.10 | +0.05 |
| ring's lag | -0.12 | -0.08 | -0.02 | -0.01 | -0.10 | -0.05 |
| level shifter | -0.19 | -0.31 | -0.28 | -0.39 | +0.52 | -0.11 |
| noise estimate | -0.06 | -0.01 | +0.02 | -0.15 | -0.01 | -0.05 |
| routed clock and reference paths, moved by the supply alone at the corner's process | -0.07 | -0.16 | 0.00 | -0.20 | -0.11 | -0.24 |
| move of the reading | -0.87 | -1.26 | -1.14 | -1.79 | -0.15 | -0.92 |
| sensitivity, worst temperature (C/V) | 5.11 (125 C) | | 7.17 (110 C) | | 4.84 (105 C) | |
| drive phase's move, -40 / 125 C (row drive_supply) | 0.063 / 0.061 | | 0.164 / 0.101 | | 0.060 / 0.146 | |
| level shifter delay at 1.08 / 1.20 / 1.32 V, 27 C (ps) | 350 / 298 / 266 | | 402 / 340 / 293 | | 300 / 264 / 256 | |

The shares do not add up to the move, since the sources interact. The model's buffer now takes
its transfer into the ring's own load (see the chain bench above), and it is the largest share
everywhere, as it is on transistors. The routed logic's paths were taken at the Liberty corner
that stands for each supply (slow at 1.08 V and 125 C, fast at 1.32 V and -40 C), which moved
process and temperature with the supply and gave -0.53 C at 125 C. Each kit process has its
Liberty at two supplies and one temperature, so each path is now carried between them by the
alpha-power law of a gate's delay (k V / (V - Vt)^1.3, Vt fitted to the two delays, 0.65 to 0.67
V), and the supply alone moves it: -0.16 to -0.24 C at 125 C. The slow corner's Liberty is at
125 C, so the logic's share at ss and -40 C is that of a hot die.

| figure (CI of commit 050478e, no corner, except power) | value |
|---|---|
| logic bench: checks, failures (`logic`) | 75, 0 |
| reset test: unknown outputs after reset in Icarus (`logic`) | 0 |
| worst setup slack, slow / fast corner, 5 % derate, cco_clk at 1200.05 MHz (ns, `flow`) | 0.0045 / 0.490 |
| worst hold slack, slow / fast corner (ns, `flow`) | 0.239 / 0.100 |
| detailed route violations (`flow`) | 0 |
| analog / logic / total power at tt, 27 C, ring trimmed to code 27 (mW, `power` by hand on commit 6ec0317; 0.247 / 0.947 / 1.195 at code 39 in CI c9fe607 on the cells before commit fbe8073) | 0.247 / 0.950 / 1.197 |

The pipelined counter closes every path at the slow corner, the worst being the release's recovery
at 0.0045 ns and its own paths at 0.045 ns or more; its 25 flip-flops on cco_clk, where the first
counter had 10, take the logic from 0.479 to 0.947 mW, so the channel meets its power limit by a
few microwatts only (design note Counter at 1.2 GHz on the slow corner; 1.1966 mW on the cells of
commit fbe8073 by hand). The logic's power is the routed netlist simulated in Icarus with the
edges of the power bench's transistor run (drive, cco_clk, references and reset), read by OpenSTA at
the typical Liberty with the routed parasitics.

### Crossings

Each block bench was run once outside CI at the crossings of the specification's ranges, with
`make crossings` (`signoff sim benches/crossings.toml BENCH --corner NAME`), on commit 7652d76 in
a clean clone: the ring and the level shifter drawn, the buffer, the bridge and the trim DAC from
their schematics. The cco and level_shifter benches run at the crossing's own temperature, the
others at both ends, so these run once for each process, passives and supply.

| crossing | cco trim code, swing (MHz), nonlinearity (%), fmax (MHz) | level shifter top frequency (MHz), duty (%) | loops, degrees (regulator / buffer) | drive move over supply (C), spread (C, 1 sigma) | channel loop density -40 / 125 C, excursion |
|---|---|---|---|---|---|
| ss, wcs, 1.08 V, 125 C | 26, **368**, 1.73, 734 | 885, 49.5 | as ss | as ss | as ss |
| ff, bcs, 1.08 V, 125 C | 50, 521, 2.70, 861 | 1147, 46.6 | 59.4 / 59.7 | 0.154, 0.050 | 0.096 / 0.537, 53 |
| ff, bcs, 1.32 V, -40 C | 51, 753, 3.48, 825 | 1020, 43.6 | as ff | as ff | as ff |
| ss, bcs, 1.08 V, -40 C | 26, 605, 2.25, 767 | 808, 48.6 | 59.9 / 60.2 | **1.82**, **2.13** | 0.186 / 0.553, 39 |
| ss, bcs, 1.08 V, 125 C | 26, 432, 2.06, 762 | 885, 49.5 | as above | as above | as above |
| ff, wcs, 1.32 V, -40 C | 51, 615, 2.60, 769 | 1020, 43.6 | 60.7 / 60.3 | 0.136, 0.011 | 0.516 / 0.934, 45 |
| ff, wcs, 1.32 V, 125 C | 51, 449, 2.34, 830 | 1156, 43.5 | as above | as above | as above |

Two crossings miss. At ss, 1.08 V and 125 C the swing is 368 MHz against 400, because the
bridge's current range there is only +-4.4 uA; it is now a row of the project's own configuration
(cco_swing_slow_hot, at ss with `at` 125 C) and stands in the pending list. With slow transistors
and bcs passives at 1.08 V and -40 C the rail falls to 0.49 V, where the driver's PMOS pull-up has
only the rail for gate drive: its resistance reaches 6.8 % of R_s and the drive phase moves by
1.82 C over supply and spreads by 2.13 C (1 sigma), so this crossing stands in the pending list
too. The buffer's least cascode current stays at 4.9 uA or more at every crossing, and the channel
works at all three crossings that it was run at. The ring's swing at ff and -40 C (753 MHz) and
the counter's 53-count start-up excursion at ff, 1.08 V and -40 C bear on the model's excursion
row.

With the drawn bridge in place, the bridge, reduction, drive and channel benches were run again at
the crossings that bear on the bridge, with the same command on the working tree of commit c1f829f
(outside CI; the ss crossing with wcs passives gives the bridge the same figures as the ss
corner, since the bridge bench sets its own temperatures):

| crossing (drawn core) | density window -40 / 125 C, margin (ln RC) | drive move over supply (C), -40 / 125 C | drive spread (C, 1 sigma) | reduction error (C) | channel trim code, loop density -40 / 125 C, excursion |
|---|---|---|---|---|---|
| ss, wcs, 1.08 V, 125 C | 1.071 / 1.097, 0.075 | 0.277 / **0.399** | | 0.090 | |
| ff, bcs, 1.08 V, 125 C | 1.024 / 1.067, 0.082 | 0.157 / 0.060 | | 0.051 | 50, 0.115 / 0.577, 49 |
| ss, bcs, 1.08 V, -40 C | 0.970 / 1.064, 0.131 | **2.04** / **0.288** | **1.82** | 0.051 | 26, 0.173 / 0.589, 40 |
| ff, wcs, 1.32 V, -40 C | 1.077 / 1.098, 0.076 | 0.025 / **0.227** | | 0.089 | 51, 0.532 / 0.963, 48 |

On the drawn bridge the drive phase misses the row drive_supply at three of these crossings (it
misses it at the ss corner too), and at ss with bcs passives and -40 C it moves by 2.04 C and
spreads by 1.82 C; both stand in the pending list. The channel works at the three crossings, each
run of 8 periods taking 423 to 475 CPU seconds, and the reduction stays within 0.09 C of the
extraction.

### Mismatch

Ten samples at each corner (`signoff sim signoff/gwatsense.toml BENCH --corner NAME --samples 10`).
The drawn cells' spreads come from runs in the working tree that became commit cd9c1bb; the tt
drive samples ran the drive bench's transients on the extraction as it is, ss and ff on its
reduction, as CI now does.

| figure | tt | ss | ff | cells |
|---|---|---|---|---|
| drive phase at 27 C after a line through -40 and 125 C, 3 sigma (C) | 0.13 | 0.12 | 0.14 | drawn bridge and buffer (`drive` bench; the row drive_spread now takes the same residual from the model bench's drive transients, 0.050 C at 1 sigma at tt in CI 36f94e8) |
| bridge phase with the buffer as its load (.ac, 2 MHz) at 27 C after the same line, 3 sigma (C) | 0.024 | 0.030 | 0.035 | the same |
| buffer's own phase (.ac, 2 MHz) at 27 C after the same line, 3 sigma (C) | 0.016 | 0.005 | 0.025 | the same |
| buffer's current gain at 27 C, mean and 3 sigma | 0.967, 0.006 | 0.966, 0.006 | 0.965, 0.007 | the same |
| rail at -40 C, 1 sigma (mV) | 3.4 | 3.9 | 3.7 | the same |
| trim error, steps of the trim DAC | -0.46 to +0.46 | | | drawn ring, buffer and bridge, DAC from its schematic (`cco` bench) |
| worst DNL of the trim DAC near the trim (LSB) | 0.01 to 0.09 | | | the same |
| CCO swing over the bridge's current range (MHz) | 497 to 522 | | | the same |
| trim error, steps of the trim DAC | -0.46 to +0.42 | -0.21 to +0.44 | -0.48 to +0.50 | schematic ring and buffer before the ring was widened, DAC as now (`cco` bench) |
| worst DNL of the trim DAC near the trim (LSB) | 0.03 to 0.17 | 0.02 to 0.11 | 0.02 to 0.09 | the same |
| level shifter duty at the ring's top frequency (%) | 44.3 to 50.9 | 45.9 to 55.6 | 42.0 to 47.9 | schematic shifter with the larger mirror (`level_shifter` bench) |
| drawn level shifter duty at 1.2 GHz (%) | 45.7 to 52.6 | 46.6 to 62.0 | 43.1 to 48.0 | extracted (`shifter_block` of its own configuration) |

The trim landed within half a step of 500 MHz in every sample. Against the two-point limit of
+-1.0 C, the largest spread of any block alone is the drive phase's 0.14 C (3 sigma), so no block
needed mending for mismatch; the bridge's arms and the buffer add a fifth of that. The phase's
line residual itself (about 1.2 C for the drive, -8 to -10 C for the bridge's admittance) is the
same in every sample and belongs to the model's master curve. At ss one sample of the drawn level
shifter reached 62.0 % at 1.2 GHz, a frequency that the ring does not reach at ss (723 MHz); the
row clock_duty_mismatch judges the spread at tt. The cco spreads on the final cells were run at
tt only (283 CPU seconds a sample), and the drawn level shifter's within its own configuration.


## Drawn core

Each drawn cell is one Magic Tcl script in `layout/` that paints its devices and wiring with the
helpers of `layout/lib/paint.tcl` and takes resistors and MIM capacitors from the kit's generators.
`make layout` writes each cell's GDS to `build/layout/`, and `layout/extblock.py` adds the
EXTBlock that Magic leaves off rppd. Each cell has its own configuration of kind analog with one
row on that cell, and the main configuration simulates the extracted cell in its place.

| cell | area (um2) | matching | own row |
|---|---|---|---|
| cco | 33.6 | five identical columns, one inverter each, the return wire in metal2 | ring_frequency |
| level_shifter | 328.7 | input pair with a shared tail and dummy poly at both ends; mirror in ABBA, two fingers each; bias filter in four segments | clock_duty |
| current_buffer | 4766 | master and bias mirrors, fold source and its replica in common centroid, dummy poly on every island | input_impedance |
| wien_bridge | 52402 | R_s, R_p and the replica's rsil in one array of 93 units of 0.5 by 49.96 um, interdigitated with a dummy at each end; C_s and C_p in 8 and 4 units of 19.76 um in common centroid inside 18 dummies; input pair 8 9 9 8 8 9 9 8, mirror 11 10 10 11; rail taps D A B B A D | drive_rail |

The drawn bridge sat 0.07 to 0.12 higher in ln(RC) than its schematic (166 fF from x to vss,
48 fF across C_s, 47 fF on xs, and about 2.5 % more resistance from the unit segments' contacts),
which left the density window's margin at ss and 125 C at 0.007 with units of 20.48 um. C_s and
C_p are now 8 and 4 units of 19.76 um (4.81 and 2.40 pF), which brings the binding margins back to
0.075 (ss, 125 C) and 0.081 (ff, -40 C) on the drawn bridge. The regulator's phase margin on the
drawn bridge is about 51 degrees against 60 on the schematic, and the drive phase moves more over
supply there (the row drive_supply, pending).

In a transient the drawn bridge cost 2.6 times the schematic's CPU a time point (98 MOS fingers and
93 rsil units, each evaluated at every step of the ring), so the transient benches simulate it
reduced by `gwatsense/reduce.py`: dummies and floating nets out, fingers merged with `m`,
and each rsil chain merged into one unit with its contact ends and with its joints' capacitance
moved to the ends to first order. The reduction bench compares the bridge with the buffer as its
load, reduced and as extracted, at -40 and 125 C in one .ac sweep, and the row reduction_error
holds the difference to 0.15 C of the bridge's slope (figures in Results). The .ac loop gains and
the drive bench's .ac sweeps take the extraction as it is.

The pictures in `doc/plots/layout_*.png` are made from the built GDS by `make plots`
(`layout/plot.py`). A planted fault in the ring's layout (`tests/faults/cco_return_via.patch`, the
return via left out) is caught by LVS, and one in the drive regulator
(`tests/faults/regulator_no_compensation.patch`, its compensation capacitor left out of the
schematic and the layout) by the regulator_stability row, whose margin falls to -12.4 to -12.8
degrees at the three corners (CI of commit c1f829f). Two more come with the model and the logic:
one unit of C_p given to C_s in the bridge's common-centroid pattern and in the schematic
(`tests/faults/bridge_capacitor_unit.patch`) moved the model's counter excursion at ff from 53 to 60
counts, past the row counter_excursion (CI of commit c9fe607), and a borrow token of the coarse
counter written from the carry's line, so that it passes from a 1
(`tests/faults/borrow_from_one.patch`), fails 7 of the logic bench's 75 checks (CI of commit
c9fe607). Since the model's buffer takes its transfer into the ring's own load, the capacitor slip
moves the excursion at ff from 49 to 55 counts only, inside the limit of 56, so it is no longer
caught (run of `.ci/run` on a clean clone of commit 169ad76); it stays in, listed in
`signoff/pending` as a miss.

## CPU

`.ci/run` on a clean clone of commit 050478e, with an empty HOME, took 82 minutes 16 seconds and
457 CPU minutes (user) on this project's machine; it failed on three rows that got no figure (see
Results). Its benches' CPU, each run's own `cpu_total_s`:

| bench (CI of commit 050478e) | runs | CPU s a run |
|---|---|---|
| model (block benches and the model) | 33 | 195 to 248, 7526 in all |
| channel (trim, two or three transistor runs of 7 periods, block benches, replay) | 2 of 3 printed | 4045 (tt), 2858 (ss); ff stopped in its replay |
| chain (trim, two transistor runs of 4 periods, block benches at two supplies) | 1 | 2076 |
| cco | 4 | 484 to 521 |
| regulator_loop | 3 | 50 to 170 |
| buffer_loop | 3 | 53 to 111 |
| reduction | 3 | 14 to 15 |
| logic, flow | 1 each | 43, 1 |
| supply, power | 4 | stopped at their 30-minute time-outs, which are now 60 minutes |

The CPU alone is more than 57 minutes of the machine's 8 cores, so CI does not come under 30
minutes here (design note CI time). This change adds a loaded .ac deck to every set of block
benches (about 56 s of wall time a run under CI's load).

`.ci/run` on a clean clone of commit c9fe607, with an empty HOME, took 58 minutes 27 seconds and
387 CPU minutes on this project's machine (8 cores, a 2.0 GHz Xeon, load average up to 19 while
signoff ran): build 3 minutes, tests 1, spec check 49.8, faults 4.3. The same benches took about
2.1 times the CPU seconds that the CI job of commit 36f94e8 recorded, with the same figures where
the counter does not enter (a model mismatch sample 205 to 227 s against 83 to 123 s), so most of
the rise is the machine's; that job took 28 to 31 minutes. Either way CI is over the 30 minutes
that it aims at (design note CI time). signoff started the model bench's 33 runs and the cco
bench first and the channel bench 18 minutes into the spec check, whose three corners then
finished last. Each command bench prints its own CPU, every ngspice run included, as
`cpu_total_s`.

The run of `.ci/run` on a clean clone of commit fbe8073 was stopped after 59 minutes: its model
bench had finished 21 of its 33 runs at about 665 CPU seconds each, three times the 213 s of the
table below, because each run trimmed the ring in probes (about 1.5 us of ring in all, a settled
run included) and read the ring's lag from a modulated run of 0.81 us. The channel bench had not
started. Commit 1c2a75b gives the model bench its staircase trim and lag back, and keeps the
probes and the modulated run in the supply, chain and channel benches, which run a few times a
job. Its run of `.ci/run` had not finished when the session ended, so its time is not recorded.
The chain bench cost 2230 to 2250 CPU seconds a run by hand (two transistor runs of 4 counted
periods, the block benches at two supplies, the trim), and the cco bench 565 to 575 s in the
stopped run.

| bench (CI of commit c9fe607) | tt | ss | ff |
|---|---|---|---|
| cco (ring trim in 100 ns probes from a guess of three probes, bridge range, curve) | 513 s | 548 s, and 546 s at 125 C | 500 s |
| channel (ring trim, one pin read, every temperature, the model's block benches and replay) | 3406 s | 2378 s | 2589 s |
| one channel run of 7 periods, drawn core | 839 to 882 s | 784 to 792 s | 836 to 911 s |
| model, nominal sample (block benches and the model) | 216 s | 214 s | 213 s |
| model, one mismatch sample (30 in all) | 205 to 227 s, 213 s on average | | |
| supply (block benches at three supplies, path delays, model) | 462 s | 467 s | 451 s |
| power (ring trim, 4 periods, routed logic in Icarus and OpenSTA) | 1029 s | | |
| regulator_loop | 42 s | 46 s | 44 s |
| buffer_loop | 141 s | 21 s | 23 s |
| reduction | 13 s | 14 s | 17 s |
| logic (Verilator bench and Icarus reset test), flow (OpenSTA at two corners) | 42 s, 0.8 s | | |
| own configurations' spec checks (wall) | cco 14 s, current_buffer 5 s, level_shifter 21 s, wien_bridge 184 s | | |

`make all` builds the routed logic with the stock flow in about 180 to 210 CPU seconds and the model's
binary in about 10. The model bench's own part, 4 x 34 temperatures of 40,000 periods, takes about
3 CPU seconds; the rest is its block benches. The bridge and drive benches, which printed the drive
phase's move over supply and its spread before the supply and model benches took them over, no
longer have a row and run outside CI.

The first CI job with the drawn bridge (commit cd9c1bb) took 33 minutes, with channel runs of 431
to 508 CPU seconds: its reduction merged only identical fingers (40 MOS instances). Merging each
device's fingers with their mean junctions (12 instances) brought a run back to about what it cost
on the schematic bridge (321 to 434 s in the CI job of commit ff1345c).

`buffer_signal` (about 300 to 440 s a corner on the drawn buffer and schematic bridge) and
`level_shifter` (about 20 s on the schematic bridge; longer on the drawn one, which a plain deck
cannot reduce, and not timed) have no row, so `signoff run` does not run them; `make crossings` takes about two CPU
hours.

## Simulation

The leaf cells give no junction areas of their own. The kit's MOS subcircuit fills in AS, AD, PS
and PD from w and ng whenever none are given, so every transistor carries its pre-layout
junctions. An operating point of a lone 2 um NMOS, printed with ngspice's `show`, reads
AS = AD = 0.68 pm2 and PS = PD = 4.68 um. A drawn cell is simulated from Magic's extraction of
its layout, with its own junctions and wiring capacitance, and its schematic has lost its wire-load
estimates. Estimates remain, as separate capacitors named `cw_*`, in the trim DAC and the
channel's wiring between the cells. The transient benches
use trapezoidal integration at reltol 2e-3, one thread per ngspice run, and count drive periods and
ring cycles, never seconds.

## Setting up and running

The project needs the `signoff` command, the machine's EDA tools (ngspice 45 with XSPICE and
d_cosim, xschem, Magic, KLayout, Verilator, Icarus Verilog, OpenROAD with OpenSTA and Yosys), the
IHP SG13G2 kit under `PDK_ROOT`, OpenROAD-flow-scripts' flow folder under `FLOW_HOME`, and Python
3.11.
Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

Run the whole channel at the typical corner and print its bitstream density:

    make typical

Pass the tests:

    make test

Both commands build what they need (a Python virtual environment with numpy, scipy and pytest in
`.venv`, the netlists of the leaf cells, the drawn cells' GDS, the cosimulation library, the
model's binary and the routed logic).
`make signoff` runs the whole sign-off of every configuration in `signoff/` as CI does, and
`.ci/run` is the CI script. `make crossings` runs the block benches at the crossings of the
specification's ranges (about two CPU hours, not part of CI), `make plots` redraws the layout
pictures, `make model-plots` the model's plots (about 30 CPU minutes, with matplotlib), and
`make master` makes the master curve again from the model at tt. `make -j3 chain` runs the chain
bench at every corner at both temperature ends (about 37 CPU minutes a run, not part of CI).

## Layout of the repository

| folder | holds |
|---|---|
| `xschem/` | the leaf cells, each a schematic and a symbol |
| `spice/` | the channel subcircuit above the leaf cells |
| `rtl/` | the conversion loop with its pipelined counter and the lag of its msb (`counter_pkg.sv`), its activity monitor and its cosimulation wrapper, which reads the counter state out at that lag |
| `model/` | the real-number channel model, the master curve (generated by `make master`) and its configuration |
| `flow/` | the OpenROAD flow's configuration and constraints |
| `gwatsense/` | the measurements (`measure.py`, `spiceio.py`), the model's driver and corrections (`model.py`, `mastercurve.py`), the logic's delays and power (`logic.py`), the plots (`plots.py`) and the benches (`benches/`) |
| `benches/` | the plain decks of the benches, the logic bench and reset test (`logic/`), and `crossings.toml`, the configuration of the crossings |
| `benches/dev/` | development decks of the CCO, level shifter and trim DAC, run from a folder that holds the kit's `.spiceinit` and a `corner.inc` with the `.lib` lines and parameters they name |
| `layout/` | one Magic Tcl script a drawn cell, their shared helpers, the EXTBlock step and the picture script |
| `signoff/` | the configurations (the channel's, which includes the locked limits, and one a drawn cell) and the pending list |
| `doc/` | the datasheet, the design review, the design notes and the layout pictures |
| `tests/` | pytest tests, their cases, and the planted faults |

## Plan budgets against the design

The plan's budgets were first estimates. Where the design contradicts one, the measured figure
stands here, from the runs named in Results.

| quantity | plan | now | run |
|---|---|---|---|
| arm ratio R_s/R_p = C_p/C_s | 0.6 | 0.5, because 0.6 gave a window of only 1.04 | `bridge` |
| density window in ln(RC) | at least 1.10, 0.05 to spare at each end | 1.02 to 1.10 as swept in frequency on the drawn bridge (1.07 to 1.14 on the schematic), at least 0.075 to spare (ss, 125 C); 1.07 to 1.10 at a fixed drive from the model's inputs, at least 0.063 to spare (ss; 0.077 on the cells before commit fbe8073 in CI 36f94e8) | `bridge` at the three corners (CI c1f829f), `model` by hand on commit 6ec0317 |
| bridge sensitivity | at least 1.3e-3 rad/K at 125 C | 15.4 degrees of fundamental phase from -40 to 125 C at tt on the drawn bridge, 1.6e-3 rad/K on average | `bridge`, tt |
| drive rail | 0.5 to 0.85 V | 0.50 V (ff, -40 C) to 0.80 V (ss, 125 C) | `bridge` |
| rail dip at the drive edge | not budgeted; the drive phase moves at most 0.2 C over supply | 34 to 52 mV, settled to 2 mV in 116 to 182 ns; drive phase within 0.16 C on the schematic; on the drawn bridge up to 0.40 C (ss) before the regulator's shielding and 0.164 C after it (`supply`, by hand) | `bridge`, `supply` |
| driver on-resistance | at most 0.3 % of R_s | 0.12 to 0.13 % low side, 0.55 to 1.66 % high side | `bridge` |
| vcco at ss and -40 C | at most 0.75 V | 0.65 to 0.86 V over a period; the fold source keeps 147 mV and the cascode 80 to 100 mV | `buffer_signal` |
| CCO fundamental swing F0 | 430 to 510 MHz | 500 MHz (ss) to 515 MHz (ff) over the bridge's whole current range, drawn ring, buffer and bridge | `cco` |
| power at tt, 1.2 V, 27 C | 0.30 mW analog, 0.30 mW logic, 0.60 mW in all | 0.247 mW analog, 0.950 mW logic (routed netlist with the run's activity, 25 flip-flops on cco_clk), 1.197 mW in all | `power`, by hand on commit fbe8073's cells |
| buffer's fixed cascode current D | above the bridge current's deepest trough | 12.3 to 13.8 uA against a trough of 7.8 uA | `buffer_signal` |
| channel run | 96 periods in 10 CPU minutes | 7 periods in 6.9 to 7.8 CPU minutes on the drawn core | `channel` |
| periods discarded at the start | 8 | 2 (the model replays every period from the release) | `channel` |
| model bench | 1.5 CPU minutes a corner or sample | 1.4 to 2.1 CPU minutes | `model` |
| CI run | 200 CPU minutes, 30 minutes on 8 cores | 387 CPU minutes, 58 minutes on this project's machine (commit c9fe607), where the benches take about 2.1 times the CPU seconds of the job of commit 36f94e8 (187 CPU minutes, 29 minutes) | CI |
