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

Every figure below comes from the schematic (no layout exists yet), from the run named beside it.
RESULTS_TABLE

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

BUDGET_TABLE
