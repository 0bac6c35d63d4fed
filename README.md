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
running inside the ngspice channel through d_cosim and Verilator, the Python measurements, and the
benches for the ring, the whole channel, both feedback loops, the buffer's signal path, the drive,
power, the bridge and the level shifter. The Wien bridge, the ring, the level shifter and the
current buffer are drawn in Magic Tcl, pass DRC and LVS in their own configurations, and are
simulated from their extracted layouts everywhere above them; only the trim DAC is simulated from
its schematic. The transient benches take the extracted bridge with its fingers and resistor units
merged (`gwatsense/reduce.py`), which the reduction bench checks against the extraction as it is.
The real-number model, the supply bench, the logic bench and the flow are not built.
`signoff/pending` lists everything that is open, with its reason.

## Results

The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C, resistors and capacitors wcs) and ff (1.32 V,
125 C, bcs). The channel, the loops, the bridge, the drive and the buffer's signal bench set their
own temperatures (-40 and 125 C, and 27 C where named) and take process and supply from the
corner. The view of every figure is the ring, the level shifter and the buffer extracted from their
layouts, with the bridge and the trim DAC from their schematics, except where a row says
otherwise. The rows' figures come from the CI job's `signoff run` of every configuration in
`signoff/` on a clean clone of commit ff1345c (drawn cells' rows from their own configurations).
The detail tables below them come from `signoff sim signoff/gwatsense.toml BENCH --corner NAME`
runs of commit 7652d76 in a clean clone, where the buffer was still simulated from its schematic
and the bridge still had its single capacitors.

| row | limit | tt | ss | ff | verdict |
|---|---|---|---|---|---|
| cco_swing, cco.swing_mhz | at least 400 MHz | 519.5 | 507.9 | 528.4 | met |
| cco_nonlinearity, cco.nonlinearity_pct | at most 8 % | 2.12 | 1.82 | 2.76 | met |
| cco_highest, cco.fmax_mhz | at most 1200 MHz | 760.6 | 723.9 | 866.4 | met |
| cco_swing_slow_hot (own row), cco.swing_mhz at ss and 125 C | at least 400 MHz | | 369.3 | | missed; pending |
| function_typical, channel.density_room | 0.05 to 0.95 | 0.50 | | | met |
| function_corners, channel.density_rise | at least 0.1 | 0.50 | 0.50 | 0.50 | met |
| regulator_stability, regulator_loop.phase_margin_deg | at least 45 degrees | 60.3 | 61.4 | 59.4 | met (schematic bridge) |
| buffer_stability, buffer_loop.phase_margin_deg | at least 45 degrees | 63.4 | 64.4 | 62.1 | met |
| drive_supply (own row), bridge.drive_supply_c | at most 0.2 C | 0.088 | 0.154 | 0.154 | met (schematic bridge) |
| drive_spread (own row), drive.residual_c_27, one sigma of 10 samples | at most 0.1 C | 0.044 | 0.050 (sim) | 0.051 (sim) | met (schematic bridge); CI runs it at tt |
| ring_frequency (cco), cco_ring.freq_mhz at 11 uA | 300 to 900 MHz | 635.6 | 566.3 | 761.7 | met, extracted ring |
| clock_duty (level_shifter), shifter_block.duty_pct at 1.2 GHz | 40 to 60 % | 49.2 | 55.0 | 45.3 | met, extracted |
| clock_duty_mismatch (level_shifter), the same in 10 samples at tt | 40 to 60 % | 45.7 to 52.6 | | | met, extracted |
| input_impedance (current_buffer), buffer_block.zin_ohm at 2 MHz | at most 1500 ohm | 150.9 | 110.2 | 273.1 | met, extracted |
| drive_rail (wien_bridge), bridge_block.rail_v | 0.5 to 0.85 V | 0.619 | 0.615 | 0.634 | met, extracted bridge |
| power.analog_mw (part of power.total_mw, at most 1.2 mW) | | 0.247 | | | analog part only; pending |
| counter excursion, monotonicity, resolution, inaccuracy, supply sensitivity, model agreement | see the specification | | | | pending: the model and the supply bench are not built |
| logic bench, reset test, flow rows | see the specification | | | | pending: not built |

Each channel density is a start-up figure: the bits of the 6 periods that follow the release and
2 discarded periods. The counts a period under each reference, read from the 7-bit counter state at
every sampling instant, give the density at which the loop balances, which is far steadier.

| channel figure (`channel` bench, CI) | tt | ss | ff |
|---|---|---|---|
| trim code found from the bitstream pin | 39 | 26 | 51 |
| ring centre at that code (MHz) | 499.7 | 498.4 | 502.8 |
| counts a period, early / late reference, -40 C | +18.8 / -36.7 | +27.3 / -24.4 | +5.3 / -52.0 |
| counts a period, early / late reference, 125 C | +35.0 / -11.7 | +39.0 / -2.3 | +28.5 / -25.0 |
| loop density at -40 / 125 C (27 C at tt: 0.524) | 0.339 / 0.749 | 0.528 / 0.945 | 0.092 / 0.533 |
| start-up bit density (6 periods) at -40 / 125 C | 0.33 / 0.83 | 0.50 / 1.00 | 0.00 / 0.50 |
| peak excursion from 64 (counts), -40 / 125 C | 36 / 26 | 23 / 36 | 52 / 23 |
| CPU of one run of 8 periods (s), -40 / 125 C | 350 / 384 (372 at 27 C) | 321 / 329 | 398 / 434 |

Two cases sit near the ends of the loop's range: ss at 125 C balances at a density of 0.945, and ff
at -40 C at 0.092, where the first period after the release takes the counter down by 52 counts,
4 short of the 56 at which it would wrap. The model's rows on excursion and monotonicity will
judge these over RC spread.

| bridge figure (`bridge` bench, schematic bridge) | tt | ss | ff |
|---|---|---|---|
| density window, ln(RC), at -40 / 125 C | 1.097 / 1.134 | 1.112 / 1.141 | 1.071 / 1.116 |
| margin to the nearer edge, ln(RC) | 0.318 | 0.107 | 0.079 (0.312, 0.118, 0.068 in CI with the unit capacitors) |
| fundamental of the bridge current, uA peak-to-peak, -40 / 125 C | 13.6 / 10.7 | 13.3 / 10.2 | 13.7 / 11.0 |
| third harmonic, % of the fundamental, -40 / 125 C | 29.8 / 24.1 | 27.4 / 21.5 | 32.5 / 27.1 |
| drive rail, V, -40 / 125 C | 0.553 / 0.715 | 0.613 / 0.797 | 0.492 / 0.632 |
| rail dip at a rising edge, mV, -40 / 125 C | 38 / 50 | 36 / 46 | 41 / 55 |
| rail settling to 2 mV, ns, -40 / 125 C | 93 / 104 | 81 / 116 | 89 / 116 |
| driver high-side resistance, % of R_s, -40 / 125 C | 1.43 / 0.65 | 1.19 / 0.56 | 1.76 / 0.78 |
| bridge slope, degrees of fundamental a kelvin | 0.0886 | 0.0898 | 0.0898 |

The window is measured by sweeping the drive frequency, so the driver's fixed delay of about
1.2 ns reads as a phase that grows with frequency and makes the window look 0.04 to 0.05 narrower
than at a fixed 2 MHz. The margins near 2 MHz move by about 0.002.

| buffer figure (`buffer_signal` bench, schematic buffer) | tt | ss | ff |
|---|---|---|---|
| fixed cascode current D, uA, -40 / 125 C | 12.6 / 13.2 | 12.3 / 12.7 | 12.8 / 13.8 |
| least cascode current over a period, uA, -40 C | 5.72 | 6.09 | 5.40 |
| output phase against the input, degrees, -40 / 125 C | -0.75 / -0.80 | -0.81 / -0.95 | -1.22 / -0.85 |
| headroom of the fold source, mV, -40 C | 152 | 147 | 146 |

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

### Mismatch

Ten samples at each corner (`signoff sim signoff/gwatsense.toml BENCH --corner NAME --samples 10`).
The drawn cells' spreads come from runs in the working tree that became commit cd9c1bb; the tt
drive samples ran the drive bench's transients on the extraction as it is, ss and ff on its
reduction, as CI now does.

| figure | tt | ss | ff | cells |
|---|---|---|---|---|
| drive phase at 27 C after a line through -40 and 125 C, 3 sigma (C) | 0.13 | 0.12 | 0.14 | drawn bridge and buffer (`drive` bench; the row drive_spread runs it at tt in CI) |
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
| current_buffer | 4537 | master and bias mirrors, fold source and its replica in common centroid, dummy poly on every island | input_impedance |
| wien_bridge | 52108 | R_s, R_p and the replica's rsil in one array of 93 units of 0.5 by 49.96 um, interdigitated with a dummy at each end; C_s and C_p in 8 and 4 units of 19.76 um in common centroid inside 18 dummies; input pair 8 9 9 8 8 9 9 8, mirror 11 10 10 11; rail taps D A B B A D | drive_rail |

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
(`tests/faults/regulator_no_compensation.patch`, its compensation capacitor left out) by the
regulator_stability row, whose margin falls to -12.7 degrees.

## CPU

The CI job on a clean clone (8 cores) took 25 minutes 52 seconds and 145.6 CPU minutes, of which
the channel configuration's spec check took 21.2 minutes with every bench and corner side by side.
Each command bench prints its own CPU, every ngspice run included, as `cpu_total_s`.

| bench (CI) | tt | ss | ff |
|---|---|---|---|
| cco (ring trim in 100 ns probes, bridge range, curve) | 252 s | 249 s, and 211 s at 125 C | 250 s |
| channel (pin trim and every temperature) | 2214 s | 1696 s | 2082 s |
| one channel run of 8 periods | 350 to 384 s | 321 to 329 s | 398 to 434 s |
| bridge (window sweep, on-resistance, drive phase at three supplies) | 273 s | 273 s | 237 s |
| drive, one mismatch sample | 12 s (10 samples) | | |
| power (ring trim and 4 periods) | 402 s, of which 266 s the run | | |
| regulator_loop | 11 s | 11 s | 11 s |
| buffer_loop | 1 s | 1 s | 1 s |
| own configurations' spec checks (wall) | cco 5 s, level_shifter 7 s, current_buffer 2 s, wien_bridge 146 s | | |

`buffer_signal` (about 300 to 440 s a corner on the drawn buffer) and `level_shifter` (about 20 s)
have no row, so `signoff run` does not run them; `make crossings` takes about two CPU hours.

## Simulation

The leaf cells give no junction areas of their own. The kit's MOS subcircuit fills in AS, AD, PS
and PD from w and ng whenever none are given, so every transistor carries its pre-layout
junctions. An operating point of a lone 2 um NMOS, printed with ngspice's `show`, reads
AS = AD = 0.68 pm2 and PS = PD = 4.68 um. A drawn cell is simulated from Magic's extraction of
its layout, with its own junctions and wiring capacitance, and its schematic has lost its wire-load
estimates. Estimates remain, as separate capacitors named `cw_*`, in the bridge, the trim DAC and
the channel's wiring between the cells. The transient benches
use trapezoidal integration at reltol 2e-3, one thread per ngspice run, and count drive periods and
ring cycles, never seconds.

## Setting up and running

The project needs the `signoff` command, the machine's EDA tools (ngspice 45 with XSPICE and
d_cosim, xschem, Verilator, Icarus Verilog), the IHP SG13G2 kit under `PDK_ROOT`, and Python 3.11.
Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

Run the whole channel at the typical corner and print its bitstream density:

    make typical

Pass the tests:

    make test

Both commands build what they need (a Python virtual environment with numpy, scipy and pytest in
`.venv`, the netlists of the leaf cells, the drawn cells' GDS, and the cosimulation library).
`make signoff` runs the whole sign-off of every configuration in `signoff/` as CI does, and
`.ci/run` is the CI script. `make crossings` runs the block benches at the crossings of the
specification's ranges (about two CPU hours, not part of CI), and `make plots` redraws the layout
pictures.

## Layout of the repository

| folder | holds |
|---|---|
| `xschem/` | the leaf cells, each a schematic and a symbol |
| `spice/` | the channel subcircuit above the leaf cells |
| `rtl/` | the conversion loop and its cosimulation wrapper |
| `gwatsense/` | the measurements (`measure.py`, `spiceio.py`) and the benches (`benches/`) |
| `benches/` | the plain decks of the benches, and `crossings.toml`, the configuration of the crossings |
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
| density window in ln(RC) | at least 1.10, 0.05 to spare at each end | 1.07 to 1.14 as swept in frequency, at least 0.079 to spare (ff, -40 C) | `bridge` at the three corners |
| bridge sensitivity | at least 1.3e-3 rad/K at 125 C | 14.8 degrees of fundamental phase from -40 to 125 C at tt, 1.6e-3 rad/K on average | `bridge`, tt |
| drive rail | 0.5 to 0.85 V | 0.49 V (ff, -40 C) to 0.80 V (ss, 125 C) | `bridge` |
| rail dip at the drive edge | not budgeted; the drive phase moves at most 0.2 C over supply | 36 to 55 mV, settled to 2 mV in 81 to 116 ns; drive phase within 0.16 C | `bridge` |
| driver on-resistance | at most 0.3 % of R_s | 0.12 % low side, 0.56 to 1.76 % high side | `bridge` |
| vcco at ss and -40 C | at most 0.75 V | 0.65 to 0.86 V over a period; the fold source keeps 147 mV and the cascode 80 to 100 mV | `buffer_signal` |
| CCO fundamental swing F0 | 430 to 510 MHz | 506 MHz (ss) to 526 MHz (ff) over the bridge's whole current range, extracted ring | `cco` |
| analog power at tt | 0.30 mW | 0.247 mW | `power` |
| buffer's fixed cascode current D | above the bridge current's deepest trough | 12.3 to 13.8 uA against a trough of 7.8 uA | `buffer_signal` |
| channel run | 96 periods in 10 CPU minutes | 8 periods in about 8 CPU minutes | `channel` |
| periods discarded at the start | 8 | 2 | `channel` |
