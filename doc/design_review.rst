Design review
=============

The plan was reviewed twice before design work, by calculation only. Each fault that held is kept
below with its failing case, its severity, the fix, and the test or run that covers it. A run
named here is a ``signoff sim`` or ``signoff run`` bench of ``signoff/gwatsense.toml``, and a
test is a pytest test under ``tests/``. Where the part that covers a fault is not built yet, the
fault is listed in ``signoff/pending`` under its own key.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - RC 40 % high with the drive re-centred to 1.43 MHz and a constant bridge current gives 56
       to 69 counts at the window edge, so the counter wraps.
     - fatal
     - The model re-centres the drive for each RC case, as the bank's phase generator will: the
       drive frequency is set so that the die reads the master curve's density at 27 C. The bank
       lowers the bias where RC is high by the square root of the frequency ratio; lowered by the
       whole ratio, the regulator starves at -40 C (design note RC spread and the bank's bias).
       See SR4 for the limit on raising it.
     - ``model`` bench: ``excursion_rc0p6``, ``excursion_rc1p4`` and the kit corners at a fixed
       2 MHz (``excursion_2mhz``), row counter_excursion
   * - DR2
     - An equal-arm bridge has a slope of 0.76 rad per unit of ln(RC) with harmonics, so the
       window (0.92) cannot hold temperature and the kit's RC corners (0.98).
     - fatal
     - Unequal arms, with the density window centred at 2 MHz over the corners. The plan's ratio
       R_s/R_p = C_p/C_s = 0.6 gave a window of only 1.04 in the schematic, and the channel at ss
       and 125 C read a density of 1. The ratio is now 0.5, which gives 1.11 to 1.15 on the
       schematic.
     - ``model`` bench: window and its margin in ln(RC) at both temperature ends, every corner,
       from the model's own inputs; ``channel`` bench at both ends; the ``bridge`` bench sweeps it
       in transients outside CI
   * - DR3
     - Harmonics move the two reference edges unequally, so a model fed the fundamental alone
       misses the density by up to 0.08.
     - serious
     - The bridge bench reports the odd harmonics to the ninth, and the density window is
       computed from all of them.
     - The model takes the bridge current's odd harmonics to the ninth from the block benches
       (the drive node's harmonics from a transient, the bridge's admittance and the buffer's
       transfer at each order from one .ac sweep); ``test_measure.py`` demodulation tests with a
       known harmonic mix; row model_agreement
   * - DR4
     - A replica of rsil alone spans the rail by 2.18 times, leaving 0.10 V of headroom at 1.08 V
       and a weak pull-up when cold.
     - serious
     - Replica of half rsil and half rppd. The rail runs 0.54 V (-40 C) to 0.70 V (125 C) at tt.
       Taps at one half of the rail suit a PMOS pair. The amplifier has a class-A output stage,
       because a single stage could not drive the pass gate over the supply range.
     - ``regulator_loop`` bench at -40 and 125 C at every corner; ``channel`` runs at ss, 125 C
   * - DR5
     - Driver on-resistance r shifts the bridge phase by about r/(6 R_s), 5 K at r = 0.1 R_s.
     - serious
     - Wide pull-down and a PMOS pull-up whose well sits on the rail. The budget of 0.3 % of R_s
       is not met on the high side (1.2 to 1.8 % at -40 C), where the rail's own impedance adds
       to the switch. What the resistance does to the reading is judged by the drive phase
       instead (CR1).
     - ``bridge`` bench prints the on-resistance ratio both ways at both ends; the miss is in
       ``signoff/pending`` as ``driver_on_resistance``
   * - DR6
     - The counter can leave reset up to a period before the quantizer, so its first sampled
       state is anywhere in 0 to 127.
     - serious
     - The release is taken at a drive edge and re-timed into cco_clk, so the state leaves 64 in
       a known phase.
     - ``test_cosim.py::test_state_leaves_64_at_drive_edge``; ``logic`` bench (the state at the
       release, row logic_bench); the model starts every replay from the release
   * - DR7
     - The excursion budget of 50 counts did not match its own formula (53.8 at 530 MHz).
     - serious
     - The swing is budgeted as F0, 430 to 510 MHz.
     - ``cco`` bench swing; ``model`` bench excursion (row counter_excursion)
   * - DR8
     - A 100-period transistor channel run costs 8 to 22 CPU minutes.
     - serious
     - The channel bench runs its temperatures side by side, and the period count was set from a
       timed 10-period run (see the README).
     - ``channel`` bench CPU figures in the README
   * - DR9
     - A stuck reference, missing drive or absent bias gives a plausible reading.
     - minor
     - An activity monitor, clocked by the drive and the references and with no flip-flop on
       cco_clk, flags a missing drive, a stuck direction or a stopped ring on the fault pin and
       forces the code to full scale (design note Activity monitor). A drive and both references
       stopped together stop its clocks and are not caught.
     - ``logic`` bench with each input stuck low and high (row logic_bench); ``test_cosim.py``
   * - DR10
     - Bridge area with its replica is 9,000 to 11,000 um2, not 8,000.
     - minor
     - Area budget corrected.
     - the drawn bridge's own configuration: 52,108 um2 with the regulator, its reservoir and
       compensation capacitors
   * - DR11
     - A loop that counts whole CCO edges locks onto simple ratios of f_c/F_WB, giving code
       errors up to 27 LSB.
     - fatal
     - An LFSR steps three dither units of the trim DAC (1, 2 and 4 steps of about 1.15 cycles a
       period) at each drive edge.
     - ``channel`` runs with dither on; the model bench takes each dither unit's simulated step;
       ``test_model.py::test_truncation_shows_without_dither_at_a_simple_fraction`` runs the
       model without dither (locked, 12.7 LSB off) and with it (within half an LSB)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - SR1
     - The CCO centre of a real die cannot be trimmed, because the counts hardly depend on it and
       the benches found the trim by probing the ring.
     - serious
     - A trim_mode pin releases the counter without drive edges, forces it up and puts its MSB
       (cco_clk/128) on the bitstream pin. The channel bench trims through that pin alone, with
       the drive stopped, once the bias has settled 2 us after power-up. The block benches trim
       on the ring, DAC and buffer alone, which is faster (CR8).
     - ``test_cosim.py`` trim-mode tests; the trim search of the ``channel`` bench
   * - SR2
     - A coarse counter clocked at cco_clk/4 loses a borrow when the direction reverses at a
       carry.
     - serious
     - The coarse counter is clocked by cco_clk, and carries and borrows move up it as registered
       tokens (SC5). Its paths are single-cycle at cco_clk.
     - ``test_rtl.py`` and the ``logic`` bench (reversals at every carry and borrow); the planted
       fault ``borrow_from_one`` is caught by the logic bench; ``flow`` bench at 1.2 GHz with
       every counter path single-cycle (rows flow_setup, flow_hold, flow_clock)
   * - SR3
     - Supply sensitivity ignores the level shifter and the clock and reference paths, whose
       delays move with the supply.
     - serious
     - The supply bench adds the simulated level-shifter delay and the ring's lag, and the routed
       clock and reference path delays of both reference edges from OpenSTA on the routed netlist,
       at each supply.
     - ``supply`` bench (row supply_sensitivity)
   * - SR4
     - Scaling the bridge current up by 1.67 for RC 40 % low asks the rail for 1.42 V and
       pushes the CCO past 1.2 GHz.
     - serious
     - The model never scales the bridge current above its 2 MHz value, and takes its block
       parameters from benches run at each re-centred frequency and bias (the drive transients
       and the buffer's .ac sweep at the RC case's bias).
     - ``model`` bench (``shift_rc0p6``, ``shift_rc1p4``)
   * - SR5
     - Three equal dither units give 0 to 3 steps, not 0 to 7.
     - serious
     - Dither units of 1, 2 and 4 steps in the trim DAC. The model must take the simulated step.
     - ``cco`` bench ``dither_step_cycles``; the model takes each unit's step from a staircase on
       the ring, DAC and buffer

Review of the first cut
-----------------------

The first cut was read as netlists and four channel runs were made from its own netlists, with
the counter state, vcco and the rail saved. A second pass read the changed plan with the first
cut's netlists and worked cases by calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - CR1
     - At tt and -40 C the rail dips 63 mV within 8 ns of each rising drive edge and rings for
       80 ns. The dip moves the drive's fundamental by about 0.2 degrees (about 2 K), and the
       move follows supply and mismatch: the first cut's drive phase moved by 4.95, 17.6 and
       1.77 C from 1.08 to 1.32 V at -40 C (tt, ss, ff).
     - serious
     - The NMOS half of the pull-up, whose drive was vdd less the rail, is gone; the PMOS
       pull-up's well is on the rail; a series rppd in the pull-down of the gate driver makes the
       rising edge of the drive node later at higher vdd and offsets the gate drivers' shorter
       delays; the output stage sources 80 uA into a 6.2 pF reservoir. On the schematic the drive
       phase moved by at most 0.154 C over supply. On the drawn bridge it moves by 0.198, 0.398
       and 0.159 C (tt, ss, ff): at 1.08 V the regulator's tail and output sources are at the
       edge of saturation and the drawn bridge's regulator loop has less margin, so the rail's
       recovery follows the supply. Six attempts on the drawn netlist did not meet 0.2 C at every
       corner; the row stands in the pending list. The spread over mismatch is 0.12 to 0.14 C
       (3 sigma, 10 samples, drawn bridge) after a line through -40 and 125 C.
     - ``supply`` bench (``drive_supply_c``, row ``drive_supply``, pending on the drawn
       bridge); ``model`` bench with 10 samples (``drive_residual_c_27``, row ``drive_spread``);
       the ``bridge`` and ``drive`` benches print the rail's dip and settling outside CI; see the
       note on the drive phase over supply
   * - CR2
     - The buffer's gain-boost loop is a feedback amplifier whose stability was shown nowhere.
       Measured, its margin was 38 degrees at tt and -40 C.
     - serious
     - A 40 fF MIM capacitor on vcg sets the dominant pole. The margin is 58.7 to 64.5 degrees
       at every corner and both temperature ends.
     - ``buffer_loop`` bench, opened at the gate on vcg by net name (row buffer_stability);
       ``test_benches.py`` opens a renumbered netlist
   * - CR3
     - The common-gate drain is vcco itself, which moves 0.19 V with the bridge current, and the
       block differs from the folded-cascode output of the specification.
     - serious
     - Folded-cascode output: the common-gate drain feeds a fold node sourced by a PMOS at 25 uA,
       and a PMOS cascode carries D plus the bridge current into vcco. At ss, -40 C and 1.08 V
       the fold source keeps 138 mV and the cascode 66 mV at the top of the bridge range.
     - ``buffer_signal`` and ``cco`` benches at every corner
   * - CR4
     - A channel run of 6 counted periods gives densities in steps of 1/6 that the start from
       64 dominates (at ff and -40 C, six zeros while the loop's own density is 0.12).
     - serious
     - The channel bench reads the 7-bit state at every sampling instant and prints the counts a
       period under each reference, the loop density they imply and the peak excursion from 64.
       Every density in the docs is named as a start-up figure of its periods.
     - ``channel`` bench (``counts_early``, ``counts_late``, ``loop_density``, ``excursion``);
       ``test_counter.py``
   * - CR5
     - Every bench was Python writing decks as strings, and the power bench repeated the
       channel's trim search and a whole run for an average that 4 periods give.
     - minor
     - Block benches without a trim search or surgery inside a cell are plain decks
       (``level_shifter``, and the drawn cells' own ``cco_ring``, ``shifter_block``,
       ``buffer_block`` and ``bridge_block``). ``buffer_signal`` and ``drive`` stay commands,
       because a deck under signoff runs only at its corner's temperature and these need both
       ends, and ``buffer_signal`` also trims the ring. The power bench finds its trim on the
       ring, DAC and buffer and runs 4 periods.
     - CPU of every bench in the README
   * - CR6
     - In a folded cascode the cascode carries D plus the bridge current, which reaches -7 uA at
       -40 C, so a D of 5 uA cuts it off for a quarter of each period.
     - serious
     - D is 12.2 to 13.8 uA against a trough of at most 7.8 uA (ff, -40 C); an NMOS bleed of
       6.25 uA on vcco keeps the buffer's net current low enough for the trim DAC. The least
       cascode current is 5.1 uA, where the fold node's pole is at 227 MHz or more.
     - ``buffer_signal`` bench (least cascode current, pole, phase and harmonics at both ends)
   * - CR7
     - A plain deck cannot open a loop inside a cell, and an extracted netlist renumbers its
       devices, so a loop opened by device name fails on a drawn block.
     - fatal
     - Both loop benches open their loop by net name, at every MOS gate on railt or vcg.
     - ``regulator_loop`` and ``buffer_loop`` benches; ``test_benches.py`` with a renumbered,
       finger-split netlist
   * - CR8
     - The plan's new parts would take CI to 45 to 61 minutes.
     - serious
     - The model, power and cco benches find their trim on the ring, DAC and buffer alone (a
       staircase of codes in one transient, and 100 ns probes in the cco bench); the channel's
       pin trim starts from such a guess and measures three codes once; the model bench takes the
       bridge from one .ac deck over temperature, the drive from short transients without the
       ring and the CCO curve from staircases, about 2 CPU minutes a sample; the drive spread and
       the drive's move over supply come from the model and supply benches, so the bridge and
       drive benches leave CI; the power bench runs 4 periods.
     - CI time and CPU per bench in the README
   * - CR9
     - Model agreement within 0.03 over 6 periods means bit-for-bit agreement, which a model off
       by 100 ppm fails often.
     - fatal
     - Each channel run keeps its counter state at every sampling instant, the dither word of
       every period, every cco_clk edge and the ring's phase at the release in its run folder
       (``replay.json``), so the model starts from the same state and phase. Each mean
       density is taken where the run's counts under the two references balance.
     - ``channel`` bench: the model replays each run with block parameters taken in the same
       bench at the channel's trim code (``model_difference``, bit averages and the largest count
       difference a period; row model_agreement)
   * - CR10
     - A fallback that keeps the gain-boosted buffer without the folded cascode leaves a block
       that the specification does not name.
     - serious
     - The folded cascode is built (CR3).
     - as CR3

Review of the second cut
------------------------

The second cut was read as netlists, layout scripts, benches and documents, a whole CI run was
repeated, and the transistor channel was fitted stage by stage at two supplies. Faults that the
project has not covered yet stand in ``signoff/pending`` under their numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - SC5
     - At the slow Liberty corner the coarse counter's step takes four gates and misses 1.2 GHz
       by 0.55 ns; a pipeline of 2-bit Gray stages would still need a three-way select a bit.
     - serious
     - Carries and borrows move as registered tokens through 1-bit stages, every next state is
       one inverting gate of registered signals (both outputs of the kit's flip-flop), the
       direction is sampled once and copied, and the msb follows the count 6 edges late
       (``counter_pkg::LAG``), which the model and the wrapper's state replay (design note
       Counter at 1.2 GHz on the slow corner).
     - ``flow`` bench at the slow and fast corners (rows flow_setup, flow_hold, flow_routing:
       0.0045 and 0.490 ns setup, 0.239 and 0.100 ns hold, no violation); ``logic`` bench with an
       ideal count beside the counter at every edge, turns at every carry and borrow of each
       stage and on the first edge that can turn (row logic_bench, 0 of 75 checks failed);
       ``test_rtl.py``; planted fault ``borrow_from_one`` (7 checks fail); ``channel`` and
       ``power`` benches (rows model_agreement, 0.014 at most, and channel_power, 1.195 mW), all
       in the run of ``.ci/run`` on a clean clone of commit c9fe607
   * - SC1
     - The trim DAC's sources feed vcco, so at ss and 1.08 V they keep 0.22 to 0.43 V, and their
       current, conductance and drain capacitance on vcco follow the supply; the ring's lag moves
       by about 0.13 ns.
     - serious
     - The DAC drives the buffer's input node (0.27 to 0.38 V), where every source keeps 0.7 V or
       more at 1.08 V; the input sink is raised to 20 uA so that the common gate keeps about 5 uA
       at the bridge's peak with every unit on (design note Trim DAC on the buffer's input). The
       sources are not cascoded, and the full scale still moves 0.5 to 0.7 % over supply at ss.
     - ``chain`` bench at ss and 125 C: the ring's own move from 1.08 to 1.32 V fell from -0.71 to
       +0.03 C and its lag behind the buffer's current from a 90 ps move to 1 ps; ``buffer_loop``
       with the DAC at codes 0 and 63 (row buffer_stability); ``cco`` (rows cco_swing,
       cco_nonlinearity, cco_highest)
   * - SC2
     - The level shifter's tail leaves saturation at 1.08 V and its delay moves by 51 to 111 ps
       from 1.08 to 1.32 V, against 15 ps.
     - serious
     - Not mended. The taps' timed crossing lies near the top of their swing (0.73 V at ss and
       -40 C), so a PMOS pair cannot saturate its tail at any supply. Nine trials (own well,
       longer pair, NMOS inputs in four forms, tapered inverters, a replica in the reference
       path) are in the design note Level shifter delay over supply; the best moves 3 to 55 ps
       but breaks the duty cycle at ss.
     - ``chain`` bench (the shifter's stage, -0.42 C at ss and 125 C, -0.21 C at tt and -40 C);
       ``supply`` bench's source ``shifter``; ``signoff/pending`` key SC2
   * - SC3
     - The model and supply benches trim the ring from a staircase that reads several codes off,
       read the ring's lag from current steps good to a few tenths of a nanosecond, and run too few
       periods to tell two supplies apart within 0.1 C.
     - serious
     - Every bench trims in 100 ns probes from three coarse ones. The ring's lag is read from a
       2 MHz sine into the buffer's input, the current averaged over each ring cycle (within 2 ps
       over windows of one run). The supply bench runs 80,128 periods a case. The level shifter's
       delay in the model now follows the current, as the staircases read it (design note Supply
       move stage by stage).
     - ``test_blocks.py`` (lag of a synthetic ring with and without a ripple), ``test_model.py``
       (a delay that follows the current); ``chain`` bench, where the model's shifter moves
       -0.44 C against the transistors' -0.44 C at ss and 125 C on the second cut
   * - SC4
     - The RC 0.6 and 1.4 cases take the drive transients at -40 and 125 C only, which drops the
       drive's bow (about 1.2 C).
     - serious
     - Tried and not kept. With every RC case's drive transients at -40, 27 and 125 C the RC 0.6
       and 1.4 cases read +1.80 and +1.07 C after the trim at ff (nominal sample), against -0.20
       and -0.96 C with the line through the two ends, while RC nominal reads -0.24 C either way,
       so the quadratic through three transients does not stand for the bow either. The cause is
       not found; the RC cases keep the two ends.
     - ``model`` bench at ff, nominal sample, by hand with and without the third temperature;
       row inaccuracy_two_point (pending); ``signoff/pending`` key SC4
   * - SC6
     - The supply budget did not close and the supply bench did not print the move of each source.
     - serious
     - The budget is set stage by stage on the transistor breakdown. The supply bench prints each
       source's share of the move at both temperature ends (drive, bridge, buffer, ring, lag,
       shifter, noise and the routed logic), as the move less the move with that source held at
       its 1.2 V parameters.
     - ``supply`` bench (``move_SOURCE_c_m40``, ``move_SOURCE_c_125``); ``test_supply.py``
   * - SC7
     - The buffer's cascode M10 takes the whole supply change, 80 to 100 mV at 1.08 V at ss and
       cold.
     - serious
     - Attempted, not met. M13 is wider, so M10 keeps about 35 mV more at 1.08 V, and the fold
       node is lighter (M9 30 by 0.5 um, M10 0.35 um long). The buffer's own move at the full
       bridge current went from 0.209 to 0.083 degrees at ss and 125 C but from 0.114 to 0.134
       at ss and -40 C, against 0.0094. Referring vcp to ground and a larger M9 or M10 were worse
       (design note Buffer phase over supply).
     - ``buffer_signal`` bench at 1.08 and 1.32 V (``supply_move_deg``); ``chain`` bench (the
       buffer's stage, -1.12 C at ss and 125 C, +0.34 C at tt and -40 C); ``buffer_loop`` loaded
       with the DAC at codes 0 and 63 and the bridge at its peak; ``signoff/pending`` key SC7
   * - SC8
     - The chain bench was costed at one corner and run at three, without its trims.
     - serious
     - The chain bench runs in CI once, at ss and 125 C, with its trim in probes and two
       transistor runs of 4 counted periods; every corner at both temperature ends is ``make
       chain``. CI still takes longer than 30 minutes on this project's machine (README, CPU).
     - CI's CPU by bench in the README
   * - SC9
     - The drive phase moves 0.205 C at tt and 0.405 C at ss over supply; the regulator's tail and
       output sources keep only 0.24 and 0.28 V at 1.08 V.
     - serious
     - The headroom was not the main cause. On the drawn bridge the driver's nets, which swing the
       whole supply at every edge, coupled into the regulator's nodes s1 and reft (12 and 13 fF).
       The layout now keeps them apart, and M13's gate takes vbp through 100 kOhm. The move is
       0.063, 0.164 and 0.146 C at tt, ss and ff in the supply bench by hand (design note Drive
       regulator on the drawn bridge); the stage budget of 0.10 C is still missed at ss and -40 C and at ff and
       125 C.
     - ``supply`` bench (row drive_supply); ``regulator_loop`` (row regulator_stability); planted
       fault ``regulator_no_compensation`` on the new regulator
   * - SC10
     - The README's status line, the drive_spread row's corners and the datasheet's trims did not
       follow the last CI run.
     - minor
     - The row drive_spread lists the three corners whose samples it judges, and the README and
       the datasheet follow the last run of ``.ci/run``. The datasheet's Figures table gives the
       cells as they ship and names the run of every row; its trim codes and model rows come from
       the channel, cco and model benches run by hand on commit 6ec0317.
     - reading the README and the datasheet against the CI log and the runs that they name
   * - SC11
     - The supply note's attribution missed the buffer, whose .ac transfer at its operating point
       does not see the cascode leave saturation at the current's peak.
     - serious
     - The chain bench fits the transistor channel stage by stage at 1.08 and 1.32 V and prints
       the model's move beside it (design note Supply move stage by stage). The model's buffer
       now takes its transfer into the ring's own load, with the trim DAC on its input and over
       the bridge current's swing (section The model's buffer into the ring of that note): at ss
       and 125 C its chain moves -1.71 C against the transistors' -1.86 C. At tt and -40 C it
       moves -0.83 C against +0.02 C, a disagreement that the quasi-static transfer does not
       explain.
     - ``chain`` bench (row chain_agreement); ``test_chain.py``, ``test_measure.py``,
       ``test_blocks.py`` (the ring's load, the swing's weights, the loaded ratio)
   * - SC12
     - The buffer's move is mostly large-signal, and vbp carries a 2 MHz ripple whose phase turns
       with the supply, put there from vcco through the DAC.
     - serious
     - The buffer is judged at the full bridge current over supply, and the DAC is off vcco. vbp's
       ripple at ss and 125 C fell from 0.19 to 0.074 mV at 1.08 V. The model's buffer takes its
       .ac transfer at six points of the bridge current's swing, weighted as the output's
       fundamental sees them, into the ring's level and slope; its share of the move at ss and
       125 C went from -0.18 to -0.99 C, against -1.12 C on transistors.
     - ``buffer_signal`` bench; ``chain`` bench (``vbp_ripple_mv``, row chain_agreement, pending)
