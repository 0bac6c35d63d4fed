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

The first cut is built: every analog block as transistors, the conversion loop in SystemVerilog
running inside the ngspice channel through d_cosim and Verilator, the Python measurements, and the
benches for the CCO, the whole channel, the regulator loop, power and the bridge. The real-number
model, the supply bench, the logic bench, the flow, the layout and the planted faults are not built
yet. `signoff/pending` lists everything that is open, with its reason.

## Results

Every figure below comes from the schematic (no layout exists yet). The rows of the specification
and the channel figures come from the CI job's `signoff run signoff/gwatsense.toml` on a clean
clone, and the bridge figures from `signoff sim signoff/gwatsense.toml bridge --corner NAME`. The
corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C, resistors and capacitors wcs) and ff (1.32 V,
125 C, bcs). The channel and the regulator set their own temperatures (-40 and 125 C, and 27 C at
tt) and take process and supply from the corner.

| row or figure | limit | tt | ss | ff | verdict |
|---|---|---|---|---|---|
| cco.swing_mhz | at least 400 MHz | 502.1 | 425.2 | 578.3 | met on the schematic |
| cco.nonlinearity_pct | at most 8 % | 1.69 | 0.55 | 2.92 | met on the schematic |
| cco.fmax_mhz | at most 1200 MHz | 838.1 | 828.9 | 890.1 | met on the schematic |
| channel.density_room | 0.05 to 0.95 | 0.50 | | | met on the schematic |
| channel.density_rise | at least 0.1 | 0.50 | 0.33 | 0.50 | met on the schematic |
| regulator_loop.phase_margin_deg | at least 45 degrees | 58.3 | 58.5 | 58.3 | met on the schematic |
| power.analog_mw | (part of power.total_mw, at most 1.2 mW) | 0.180 | | | analog part only; pending |
| counter excursion, monotonicity, resolution, inaccuracy, supply sensitivity, model agreement | see the specification | | | | pending: the model and the supply bench are not built |
| logic bench, reset test, flow rows | see the specification | | | | pending: not built |

| channel figure | tt | ss | ff |
|---|---|---|---|
| trim code found from the bitstream pin | 37 | 28 | 46 |
| ring centre at that code (MHz) | 507.3 | 499.0 | 499.8 |
| bitstream density at -40 C | 0.33 | 0.50 | 0.00 |
| bitstream density at 27 C | 0.50 | | |
| bitstream density at 125 C | 0.83 | 0.83 | 0.50 |
| CPU of one run (s) | 538 to 548 | 515 to 516 | 560 to 571 |
| dither step, ring cycles a period (cco bench) | 1.38 | 1.08 | 1.66 |

Each density is taken over the 6 periods that follow the 2 discarded ones. At ff and -40 C the
bridge bench places the phase 0.078 in ln(RC) inside the window's low end, where it predicts a
density of 0.088, so 0 ones in 6 periods is what such a short run can show.

| bridge figure (`bridge` bench) | tt | ss | ff |
|---|---|---|---|
| density window, ln(RC), at -40 / 125 C | 1.13 / 1.15 | 1.12 / 1.15 | 1.11 / 1.14 |
| margin to the nearer edge, ln(RC) | 0.318 | 0.102 | 0.078 |
| fundamental of the bridge current, uA peak-to-peak, -40 / 125 C | 13.8 / 10.8 | 13.3 / 10.3 | 14.0 / 11.2 |
| third harmonic, % of the fundamental, -40 / 125 C | 29.5 / 23.7 | 26.2 / 21.0 | 32.4 / 26.7 |
| drive rail, V, -40 / 125 C | 0.540 / 0.703 | 0.599 / 0.784 | 0.481 / 0.622 |
| driver high-side resistance, % of R_s, -40 / 125 C | 5.2 / 2.1 | 14.0 / 1.8 | 2.9 / 2.2 |

## CPU

The CI job on a clean clone (8 cores) took 21 minutes 8 seconds, 147 CPU minutes, of which
signoff's spec check took 19.7 minutes with every bench and corner side by side. Each bench prints
its own CPU, every ngspice run included, as `cpu_total_s`.

| bench | tt | ss | ff |
|---|---|---|---|
| cco (trim search, bridge run, curve) | 669 s | 623 s | 697 s |
| channel (trim search and every temperature) | 2249 s | 1607 s | 1791 s |
| one channel run of 8 periods | 538 to 548 s | 515 to 516 s | 560 to 571 s |
| regulator_loop | 9.3 s | 8.5 s | 8.5 s |
| power (trim search and one run) | 1158 s | | |

A channel run of 10 periods after a 2.1 us start was timed first, at 13.5 CPU minutes, and 16
periods after a 1.2 us start took 14.3 to 15.3 CPU minutes. Eight periods after a 1.2 us start is
the most that fits in 10 CPU minutes at every corner. The `bridge` bench has no locked row, so
`signoff run` does not run it. By hand it takes about a minute a corner on 8 cores.

## Simulation

The leaf cells give no junction areas of their own. The kit's MOS subcircuit fills in AS, AD, PS
and PD from w and ng whenever none are given, so every transistor carries its pre-layout
junctions. An operating point of a lone 2 um NMOS, printed with ngspice's `show`, reads
AS = AD = 0.68 pm2 and PS = PD = 4.68 um. Wire loads are estimated as separate capacitors (named
`cw_*`) in the cells and the channel, to be removed once the core is drawn. The transient benches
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
`.venv`, the netlists of the leaf cells, and the cosimulation library). `make signoff` runs the
whole sign-off as CI does, and `.ci/run` is the CI script.

## Layout of the repository

| folder | holds |
|---|---|
| `xschem/` | the leaf cells, each a schematic and a symbol |
| `spice/` | the channel subcircuit above the leaf cells |
| `rtl/` | the conversion loop and its cosimulation wrapper |
| `gwatsense/` | the measurements (`measure.py`, `spiceio.py`) and the benches (`benches/`) |
| `benches/dev/` | development decks of the CCO, level shifter and trim DAC, run from a folder that holds the kit's `.spiceinit` and a `corner.inc` with the `.lib` lines and parameters they name |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review and the design notes |
| `tests/` | pytest tests and their cases |

## Plan budgets against the first cut

The plan's budgets were first estimates. Where the first cut contradicts one, the measured figure
stands here, from the schematic.

| quantity | plan | first cut | run |
|---|---|---|---|
| arm ratio R_s/R_p = C_p/C_s | 0.6 | 0.5, because 0.6 gave a window of only 1.04 | `bridge` |
| density window in ln(RC) | at least 1.10, 0.05 to spare at each end | 1.11 to 1.15, at least 0.078 to spare (ff, -40 C) | `bridge` at the three corners |
| bridge sensitivity | at least 1.3e-3 rad/K at 125 C | 14.8 degrees of fundamental phase from -40 to 125 C at tt, 1.6e-3 rad/K on average | `bridge`, tt |
| drive rail | 0.5 to 0.85 V | 0.48 V (ff, -40 C) to 0.78 V (ss, 125 C) | `bridge` |
| rail droop at the drive edge | not budgeted | 49 to 73 mV | `bridge` |
| driver on-resistance | at most 0.3 % of R_s | 0.4 to 0.55 % low side, 1.8 to 14 % high side | `bridge` |
| vcco at ss and -40 C | at most 0.75 V | about 0.875 V at the top of the bridge range | `benches/dev/cco_curve.sp` (development deck of the ring) |
| CCO fundamental swing F0 | 430 to 510 MHz | 425 MHz (ss) to 578 MHz (ff) over the bridge's whole current range | `cco` |
| analog power at tt | 0.30 mW | 0.18 mW | `power` |
| channel run | 96 periods in 10 CPU minutes | 8 periods in about 8 CPU minutes | `channel` |
| periods discarded at the start | 8 | 2 | `channel` |
