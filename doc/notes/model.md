# Real-number channel model

The model (`model/channel_model.sv`) holds the ring's phase as a real number in cycles and the
7-bit counter as an integer modulo 128. It clocks the product's own quantizer, dither LFSR and
sinc1 decimator from `rtl/` at its drive edges, so the choice of reference, the bitstream, the
dither words and the codes are those of the logic. Verilator builds it into one binary
(`make model`, `build/model/channel_model`), and `gwatsense/model.py` writes its cases, runs it
and reads its output.

## Equations

The current into the ring's supply node, in units of the buffer's input current, is

    i(t) = sum over k of g_k a_k sin(k w t + phi_k + beta_k)

with t from the drive's rising edge, (a_k, phi_k) the bridge current's odd harmonics into the
buffer input and (g_k, beta_k) the buffer's gain and phase at order k against its DC gain. The
ring's frequency as the counter's clock pin sees it is

    f(t) = curve(i(t - d)) + sum over b of (w_b - c_b) s_b

where d is the clock path's delay, w the dither word of the period, c the word under which the
curve was simulated and s_b the step of dither pin b as simulated. The curve is a cubic spline
(not-a-knot) through the simulated table of frequency against the buffer's input current at the
trim code. The model evaluates it as a cubic Hermite polynomial with the spline's slopes at the
table's points, which is the same polynomial, and as a straight line beyond the table's ends. A
current more than a quarter of the table's span beyond either end is refused.

## Stepping the phase

A period has three segments, bounded by the drive's rising edge, the rise and fall of the
reference that the quantizer selected, and the next drive edge. A reference edge sits at
T x theta / 360 after the drive edge (theta of 70 or 110 degrees, 180 more for the fall) plus
its own path delay. The reference's level is fixed inside a segment, so only the number of
cco_clk edges in it matters. Edges sit at the integers of the phase, and a segment that takes the
phase from p0 to p1 holds floor(p1) - floor(p0) of them. Each edge counts one up or down by the
direction flip-flop's sample at the edge before it. The phase advance of a segment is the
integral of f(t), taken by three-point Gauss-Legendre on subintervals of 1/256 of the drive
period. No time step is tied to the ring's 2 ns cycle, and the count is exact up to the
integration error, which is far below the 0.006 cycle that one period's bits depend on.

The segments' ends repeat from period to period, so each case keeps the integrals that it has
done, keyed by their ends. At a fixed drive period a case computes six integrals, one for each
segment under each reference. A replay, whose periods take their lengths from the transistor
run's drive edges, computes three a period.

The two-edge lag of the direction (its sampler and the copy that the count follows) cancels within
every period, because the reference is low at both drive edges. It shows only at the release and
is kept for exactness there. The counter's msb follows the count 6 edges late
(`counter_pkg::LAG`) and the count leaves reset at 58, so the state that the quantizer samples,
the count plus 6 once both references have been low for 6 edges, starts at 64. The model's state
is that sampled state, and the model stops with an error where fewer than 6 edges counted down
before a drive edge.

## Release

The sampled state leaves 64 at the release drive edge, and the quantizer's reset selects the late
reference for the first period. The ring's phase at that edge is given as the fraction of a ring
cycle to the next cco_clk edge, as the channel bench records it. The first two cco_clk edges are
held by the counter's synchroniser, and the next two count with the reset value (down) of the
direction's sampler and copy. The dither LFSR leaves its seed at the same edge, so the model's words match the
transistor run's from the first period.

## Noise

The noise is an estimate, and the model's output says so for every case. It is white frequency
noise, entered as a random walk of the phase of the given rms in ring cycles a drive period: each
segment adds a Gaussian step of that rms times the square root of its share of the period. The
steps come from splitmix64 and Box-Muller with the case's own seed. A replay runs without noise,
because the transistor run's devices are silent in a transient.

## Block parameters

`BlockParameters` holds one corner, sample, supply and temperature. The model bench's block
benches (`gwatsense/benches/blocks.py`) form it at each temperature of the sweep: the bridge
current from the bridge's admittance at 13 temperatures and the drive node's harmonics at three,
and the ring's curve, dither steps and delays through the three temperatures of its staircases.

| field | unit | meaning and sign |
|---|---|---|
| temp | C | temperature of the parameters |
| period | s | drive period |
| orders | | odd harmonic orders, the same for every field below |
| bridge_amplitude | A peak | bridge current into the buffer input at each order, never negative |
| bridge_phase | degrees | phi_k in a_k sin(k w t + phi_k), t from the drive's rising edge at the logic's input (vdd/2), the current in the direction of the curve's current axis |
| buffer_gain | | output over input at order k, divided by the buffer's DC gain (which the curve holds) |
| buffer_phase | degrees | output against input at order k, a lag negative |
| curve_current | A | the buffer's steady input current, rising |
| curve_frequency | Hz | the ring at the trim code under curve_word, at each current |
| dither_steps | Hz | change of the ring when the logic's dither bit 0, 1 or 2 is set; negative where a set bit turns its unit off |
| curve_word | | the logic's dither word under which the curve was simulated (7 with every dither pin high) |
| clock_delay | s | from the ring's frequency to the cco_clk edge at the counter |
| reference_delays | s | early rise, early fall, late rise, late fall, each after its nominal place against the drive edge |
| noise_cycles | cycles rms a period | white frequency noise, an estimate from .noise |
| log_rc | | ln(R_s C_s / 1 s); only its change with temperature is used |
| references | degrees | 70 and 110 |
| delay_current, delay_extra | A, s | the level shifter's delay at each of the curve's currents beyond its part of clock_delay (empty for none); each end of a counted segment moves by it |

A delay in the clock path reads as both references moving earlier by w d. At 2 MHz, 100 ps is 0.072
degrees of the drive, or 0.8 K at the bridge's slope of 0.093 degrees a kelvin, so clock_delay and
the reference delays must come from the block benches at each temperature.

The level shifter's delay is not one number. Its input edges slow with the ring, so at tt, -40 C and
1.08 V it runs from 309 ps at the top of the bridge current's range to 598 ps at its bottom. The
staircases read it at each current step, and the model moves each end of a counted segment by its
value at the current then. With it, the model's shifter moves with the supply as the transistors'
does (design note Supply move stage by stage). The model bench takes the ring's trim and lag from
its staircases, the supply, chain and channel benches from probes and a modulated run (design note
CI time).

## Analysis

| function | figure |
|---|---|
| `bit_density` | mean bitstream after the first 64 periods |
| `density_reversals` | steps of a -40 to 125 C sweep where the density fails to rise |
| `resolution_c` | rms spread of the 1 kSa/s codes (whole sinc1 windows after the first 64 periods) over the local slope of the mean code, worst temperature |
| `peak_excursion` | largest distance of the counter from 64 at any sampling instant of any run |
| `two_point_error`, `one_point_error` | signed error of largest magnitude of one die over the sweep |
| `replay`, `model_difference` | the model's loop density less the transistor run's, each from its own counts with `counter.period_counts` |

The corrections work against the master curve, the density and ln(RC) of the bridge against
temperature at tt, nominal sample, nominal RC and 2 MHz, which `make master` writes to
`model/master_curve.txt`. A die's reading is T_r = M^-1(D). The two-point correction is
T = T1 + (T_r - T_r1) (T2 - T1) / (T_r2 - T_r1) with T1 = -15 C and T2 = 100 C, the Chebyshev
nodes of the range, where a line leaves half the worst error of a bowed residual that a line
through -40 and 125 C leaves. The correlated one-point correction reads the die on the bridge's
own axis, x = X_M(D), takes the offset dx = x(T0) - x_M(T0) at T0 = 30 C, and gives
T = x_M^-1(x - dx), since a spread of RC shifts ln(RC) and not temperature. The gain error then
follows from the offset through the master's ln(RC) against temperature. The master is
interpolated by cubic splines and carried on as a line beyond -40 and 125 C.

## Truncation without dither

With the synthetic block parameters of `tests/test_model.py` at 60 C and 40,000 periods, the mean
code without dither lies off the ideal loop's by +20, +2.3, -4.3 and -12.7 LSB as the ring's
centre sits at 250, 250.2, 250.3 and 250.5 drive cycles, and at 250.5 it is locked (every code
alike). With dither it lies within 0.5 LSB of it at every centre from 250 to 251 in steps of
0.05. The test of finding DR11 runs the case at 250.5.

## Cost

136 cases of 40,000 periods (5.44 million periods) took 2.8 CPU seconds in the binary, 0.52 us a
period, and 0.26 s of Python to write and read the files. The model bench's share (35
temperatures by 3 RC cases and a density sweep of 34 temperatures, 40,000 periods each) is
therefore about 3 CPU seconds. The build takes about 10 s on two cores.

## Left out

- The dither units' settling: each step takes its full value at the drive edge.
- Any change of the bridge current from period to period: the current is the same Fourier series
  every period, with no start-up after the release, no supply ripple and no load from the ring on
  the regulator.
- The node vcco as a filter: its time constant (about 1.5 ns) enters as a delay of the ring's
  response to its current, read from current steps of the staircases and added to clock_delay;
  without it the model read the transistor runs 0.016 to 0.033 low in density at tt. The curve is
  static, taken with steady currents.
- Even harmonics and orders above those given.
- Metastability: a drive edge within picoseconds of a cco_clk edge, and a release within about
  2 ps of one, where the synchroniser would hold three edges.
- Flicker noise, and any noise that the .noise estimate does not cover.
