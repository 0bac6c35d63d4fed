gwatsense datasheet
===================

gwatsense converts the temperature of a silicided poly (rsil) resistor into a bitstream and an
11-bit code at 1 kSa/s. It is one channel of a bank that sits beside the hot spots of a processor
and accelerator SoC. The bank supplies the 2 MHz drive, the two phase references and the bias
current. Each figure on this page names its view: the schematic, or the extracted layout of the drawn
cells (the bridge, the current buffer, the ring and the level shifter), simulated in ngspice.

Operation
---------

The drive switches the bridge input between ground and a regulated rail. The bridge is a
single-ended Wien bridge: R_s and C_s in series from the driver to node x, C_p from x to ground, and
R_p from x into the current buffer's input, which is held near 0.3 V. The output current leads the
drive at low temperature and lags it at high temperature, by about 0.1 degree per kelvin.

The buffer is a gain-boosted common gate whose drain current is folded into a PMOS cascode. The trim
DAC sources its current into the buffer's input beside the bridge's. The cascode therefore carries a
fixed current of about 10 uA, the DAC's current and the bridge current, 13.3 to 15.1 uA on average
at the trim code, and keeps at least 6.3 uA over a ring cycle at the bridge current's deepest trough
(ff, -40 C). An NMOS bleed takes 5 uA back out of vcco, so the ring's centre current is about 5 uA
plus the DAC's. The rest feeds the supply node vcco of a five-stage ring, whose frequency therefore
swings by about +-230 MHz around its 500 MHz centre at 2 MHz (``buffer_signal`` and ``cco`` benches
by hand on commit 6ec0317, see Figures). A 7-bit counter counts the ring's edges up while the
selected reference is high and down while it is low. The counter state at each drive rising edge
holds the integrated phase error, and its MSB is the bitstream bit. A bit of 1 selects the late
reference (110 degrees) for the next period and a bit of 0 the early one (70 degrees). The density
of ones rises with temperature.

Each period holds exactly 180 degrees of up-count and 180 degrees of down-count, so the ring's
centre frequency cancels from the count. The counter only counts whole edges, so the dither LFSR
steps the centre by 0 to 7 steps a period to break up the truncation pattern. A step is 1.17 ring
cycles a period at tt, 0.96 at ss and 1.41 at ff (``cco`` bench by hand on commit 6ec0317).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - drive
     - input
     - 2 MHz square wave, 50 % duty
   * - ref_early, ref_late
     - input
     - 2 MHz references at 70 and 110 degrees of the drive, both low at the drive's rising edge
   * - ibias
     - input
     - 10 uA drawn out of the pin by the bank's bias
   * - trim0 to trim5
     - input
     - static trim code; the ring's frequency falls as the code rises (see Trim)
   * - trim_mode
     - input
     - high: the counter runs freely and its MSB (cco_clk / 128) appears on bitstream
   * - reset_n
     - input
     - asynchronous reset, released at a drive edge
   * - bitstream
     - output
     - one bit a drive period, valid from 97 ns after the drive's rising edge
   * - code0 to code10, code_valid
     - output
     - ones in 2000 periods, and a one-period strobe when a new code is out; 2047 and held high
       while fault is high
   * - fault
     - output
     - high from the first failed activity check until reset_n is asserted; low in trim mode

Trim
----

Each trim unit sources current into the buffer's input while its pin is low, which saves an inverter
a pin. The current leaves the common gate and reaches vcco through the folded cascode, so no trim
source sits between vdd and vcco. Code 0 gives the largest current and code 63 the least. The trim
is found at 27 C with trim_mode high and the drive stopped low, so that no bridge current flows. The
frequency on the bitstream pin times 128 is then the ring's centre, and the code that brings it
nearest 500 MHz is kept. The pin must be read once the bias and the bridge arms have settled, about
2 us after power-up. Read earlier, the ring is still settling, and the code found leaves the ring
about 14 % above 500 MHz. The references may run or rest during the trim. At tt, with the references
at 2 MHz, the pin read 500.88 MHz at code 27 and 485.97 MHz at code 30, within 0.03 MHz of the
readings with both held low (a development probe of the channel bench's trim deck on commit
6ec0317). The channel bench trims in this way, from the bitstream pin alone, at the corner's own
supply. It reads the pin first at the code that the ring, DAC and buffer alone trim to, and keeps it
when it lies within half a DAC step of 500 MHz. The codes that it finds are given under Figures.
Every other bench trims on the ring, DAC and buffer alone, in 100 ns probes that start from a guess
of three coarse probes (codes 16, 32 and 48), corrected by one settled run. The chain bench trims
this way at 1.2 V and keeps the code at the other supplies. While trim_mode is high the dither is
held at a fixed value. The release of the counter in trim mode needs no drive edge.

Reset
-----

reset_n clears the logic asynchronously. Its release is taken through two drive edges and then
re-timed into cco_clk, so the counter leaves 64 a few ring cycles after a drive rising edge. The
first bit after the release is sampled one period later. The drive and the ring must be running
while reset_n is low, because the flip-flops reset on an edge.

The counter is pipelined for 1.2 GHz. Carries and borrows move up the coarse counter as registered
tokens, one 1-bit stage a ring cycle, so the MSB that the quantizer samples follows the count six
ring cycles late. Both references are low for at least 97 ns before each drive edge, so the sampled
state is the count plus six and the bitstream density is unchanged.

Activity monitor
----------------

The loop keeps converting when one of its inputs stops, and a stuck reference still balances it at
a plausible reading. The monitor watches the drive, the re-clocked direction and, through the
direction, cco_clk. At each rising drive edge the direction must be low and at each falling edge
high; the second period that breaks this raises fault. Two watchdogs clocked by the references
look for four reference periods without a drive edge. While fault is high the code reads 2047 and
code_valid stays high, so that a throttling controller reads hot. The fault comes 3.5 to 6.7 drive
periods after an input sticks, and it is held until reset. A phase generator that stops the drive
and both references together stops every clock of the monitor, and that case is not caught. No
flip-flop of the monitor runs on cco_clk.

Changes from the 180 nm design
------------------------------

The technique is that of "A 6800-um2 Resistor-Based Temperature Sensor With +-0.35 C (3 sigma)
Inaccuracy in 180-nm CMOS" by Angevare and Makinwa (IEEE Journal of Solid-State Circuits, 2019),
sections II to IV. Carried to 1.2 V, the drive swing, the
bridge's arms and the handling of RC spread changed, and the resistor and capacitors were chosen
again.

Drive swing. A rail-to-rail drive at 1.2 V makes the bridge current follow the supply, and the
supply was the largest cause of supply sensitivity in the 180 nm design (section IV-D). The drive
here comes from a rail regulated to ibias times a replica of half rsil and half rppd. The driver's
pull-up is a PMOS whose well sits on the rail, and the gate driver's pull-down has a series rppd
that delays the drive node's rising edge more at higher vdd, to offset the gate drivers' shorter
delays there. On the schematic the drive phase then moved by at most 0.16 C-equivalent from 1.08
to 1.32 V; on the drawn bridge it moved by up to 0.40 C at ss, because the driver's nets, which
swing the whole supply at every edge, coupled into the regulator's internal nodes. With the
layout shielding them it moves by 0.063, 0.164 and 0.146 C at tt, ss and ff (the row drive_supply,
met; supply bench in CI 169ad76, design note Drive regulator on the drawn bridge). The rail dips 34
to 52 mV at each rising edge. The bridge current then follows the replica's ratio to the bridge
resistor and not the supply or the resistor corner. The rail is 0.56 V at -40 C and 0.72 V at 125 C
(tt, drawn bridge before the shielding, bridge bench in CI c1f829f), and the fundamental of the
bridge current falls from 13.2 to 10.4 uA peak-to-peak over that range, which offsets part of the
rise of the ring's gain when hot.

Bridge arms. The arms are unequal, R_s/R_p = C_p/C_s = 0.5, which lowers the slope of the bridge
phase to about 0.5 rad per unit of ln(RC). The density window, computed with the odd harmonics to
the ninth, is then 1.02 to 1.10 in ln(RC) on the drawn bridge as swept in frequency (1.07 to 1.14 on
the schematic), which reads 0.04 to 0.05 narrower than at a fixed 2 MHz because of the driver's
delay. That holds the temperature range (0.50) and the kit's RC corners (0.48) with at least 0.075
to spare at each end (bridge bench at the three corners in CI c1f829f). The equal-arm bridge's
window cannot hold both, and a ratio of 0.6 gave only 1.04 here.

Resistor. rsil was chosen over rppd for its temperature coefficient. Simulated at tt, rsil changes
by 1.65 times from -40 to 125 C (3100 ppm/K at 27 C), rppd by 1.03 times (180 ppm/K), so rppd
would give a seventeenth of the sensitivity. rsil needs 71 um of 0.5 um track a kilohm against
1.9 um for rppd, so the two bridge resistors (48 kOhm) take about 3,400 um of track.

Capacitors. C_s is eight cap_cmim units of 19.76 um square and C_p four (4.81 and 2.40 pF by the
schematic's own figures), drawn in common centroid inside a ring of dummies, with R_p 32 kOhm and
R_s 16.1 kOhm. On the schematic the density window was centred at 2 MHz over the corners by 5.16
and 2.58 pF (units of 20.48 um), with the buffer's input of 0.08 to 0.45 kOhm over a period; they
were 5.25 and 2.63 pF before the driver was re-sized, whose delay moved the bridge phase.
Extraction of the drawn bridge adds 166 fF from x to ground (6.4 % of C_p, mostly the bottom plates
of C_s and their straps), 48 fF across C_s and 47 fF on xs, and the contacts of the unit resistor
segments add about 2.5 %, so the drawn bridge with the schematic's capacitors sat 0.07 to 0.12
higher in ln(RC), and its worst window margin fell from 0.108 (schematic) to 0.007 (ss, 125 C).
With units of 19.76 um the drawn bridge's binding margins are 0.075 (ss, 125 C) and 0.081 (ff,
-40 C), and 0.28 at tt (``bridge`` bench on the drawn bridge at each corner in CI c1f829f).

RC spread. RC spread beyond the kit's corners moves the bridge phase by up to 25 degrees at a
fixed 2 MHz, more than the window holds. As in the source design, the bank's phase generator sets
the drive frequency of each die, here so that the die reads the master curve's density at 27 C,
and lowers its bias where RC is high, by the square root of the frequency ratio (85 % at RC 40 %
high). Lowered by the whole ratio, the drive regulator starves at -40 C and the die reads 2 to 4 C
low after a two-point trim (design note RC spread and the bank's bias). The bias is never raised
where RC is low. The phase generator and the bank's bias are later work, and the model carries
these rules as its assumption.

Model
-----

The real-number model (``model/channel_model.sv``) steps the ring's phase between the events of
each drive period (the drive's rising edge, the selected reference's edges, the next drive edge),
integrating the ring's frequency against the current into vcco, and counts whole ring edges as the
counter does. The drive-domain logic inside it is the product's own quantizer, dither LFSR and
decimator. Its inputs come from block benches at the same corner and mismatch sample, on the
extracted core:

.. list-table::
   :header-rows: 1

   * - input
     - block bench
   * - bridge current's odd harmonics to the ninth into the buffer
     - the drive node's harmonics from short transients of the bridge, driver and regulator with the
       buffer as load (at 2 MHz, and at each RC case's frequency and bias), times the bridge's
       admittance from one .ac deck over 13 temperatures
   * - buffer's gain and phase at each harmonic
     - the same .ac deck, against the buffer's own transfer at 1 kHz, times the ratio of a second
       .ac deck to it at -40, 27 and 125 C: the trim DAC on the buffer's input at the trim code,
       vcco behind the ring's own level and slope read from the staircases, and the transfer
       averaged over the bridge current's swing (six input currents weighted as the output's
       fundamental sees them); the bridge's admittance into the buffer takes the same deck's
       ratio
   * - CCO curve, dither steps, trim
     - the trim code from 100 ns probes; staircases of currents and dither words on the ring, DAC
       and buffer alone at that code at -40, 27 and 125 C, and the level shifter's delay from the
       same runs; the ring's lag behind the current into vcco from a 2 MHz sine into the buffer's
       input at 27 C, its fundamental fitted over two periods against the frequency of every ring
       cycle
   * - noise
     - .noise of the current into vcco (bridge, buffer and DAC), taken as white frequency noise of
       the ring; an estimate, since ngspice has no periodic noise analysis and the ring's own
       jitter is left out

Each figure of the model runs 40,000 drive periods at each temperature from -40 to 125 C in steps of
5 C, and a reading is the density through the master curve (``model/master_curve.txt``, the model
at tt, nominal sample and 2 MHz, made by ``make master``). The two-point trim draws a straight line
through the die's readings at -15 and 100 C. The one-point trim carries the offset at 30 C through
the master curve as a shift in ln(RC).

Figures
-------

The figures below are those of the cells as they ship. The buffer, the trim DAC and the drive
regulator last changed in commit fbe8073, and no cell has changed since. Each row names its run. CI
and a commit name the run of ``.ci/run`` on a clean clone of that commit. By hand names a run of
``signoff sim signoff/gwatsense.toml BENCH --corner NAME`` on commit 6ec0317, with ``--samples 10``
for the model bench, and own configuration a ``signoff run`` of the drawn cell's own configuration
on the same commit. The bridge, the ring, the level shifter and the buffer are simulated from their
extracted layouts (the bridge reduced in transients) and the trim DAC from its schematic. Figures
marked model come from the real-number model with block parameters simulated on that view at the
same corner and sample. Figures in bold miss their limit and stand in the pending list with their
reasons. The README carries the full tables by corner, the crossings and the mismatch spreads.

.. list-table::
   :header-rows: 1

   * - figure
     - view
     - tt
     - ss
     - ff
     - run
   * - CCO swing over the bridge's current range (MHz, at least 400)
     - extracted
     - 460.4
     - 443.0
     - 459.0
     - ``cco``, by hand
   * - the same at ss and 125 C (MHz, at least 400)
     - extracted
     -
     - **328.6**
     -
     - ``cco``, by hand
   * - CCO nonlinearity (% of the swing, at most 8)
     - extracted
     - 1.83
     - 1.71
     - 2.14
     - ``cco``, by hand
   * - highest CCO frequency, dither on (MHz, at most 1200)
     - extracted
     - 733.5
     - 699.4
     - 863.9
     - ``cco``, by hand
   * - trim code for 500 MHz at 27 C and the corner's supply, from the bitstream pin; ring centre
       there (MHz)
     - extracted
     - 27; 500.9
     - 12; 501.1
     - 41; 500.7
     - ``channel``, by hand
   * - trim step (MHz), worst DNL near the code (LSB)
     - extracted
     - 4.94, 0.003
     - 4.23, 0.005
     - 5.89, 0.005
     - ``cco``, by hand
   * - regulator phase margin, worst of -40 and 125 C (degrees, at least 45)
     - extracted
     - 52.2
     - 52.9
     - 51.5
     - CI 050478e and by hand
   * - buffer gain-boost phase margin, worst of -40 and 125 C and DAC codes 0 and 63 (degrees, at
       least 45)
     - extracted
     - 63.7
     - 65.0
     - 62.3
     - CI 050478e and by hand
   * - loop density at -40 / 125 C, transistors (7 periods)
     - extracted
     - 0.336 / 0.762
     - 0.523 / 0.950
     - 0.104 / 0.572
     - ``channel``, by hand
   * - the same, model over the same periods (row: within 0.03)
     - model
     - 0.350 / 0.770
     - 0.533 / 0.940
     - 0.110 / 0.566
     - ``channel``, by hand
   * - peak counter excursion, worst of 2 MHz and RC 0.6 / 1.4 re-centred (counts, at most 56)
     - model
     - 43
     - 46
     - 49
     - ``model``, by hand
   * - density steps that fail to rise, -40 to 125 C in 5 C steps
     - model
     - 0
     - 0
     - 0
     - ``model``, by hand
   * - resolution at 1 kSa/s, worst temperature (C rms, at most 0.3; noise an estimate)
     - model
     - 0.256
     - 0.285
     - 0.269
     - ``model``, by hand
   * - inaccuracy after two-point trim, mean + 3 sigma of 10 samples (C, within 1.0)
     - model
     - **1.145**
     - **1.120**
     - **1.222**
     - ``model``, by hand; the same in CI 169ad76
   * - inaccuracy after a correlated one-point trim, mean + 3 sigma (C, stretch, within 2.0)
     - model
     - **5.12**
     - **5.65**
     - **4.53**
     - ``model``, by hand
   * - supply sensitivity after trim, worst temperature (C/V, at most 3)
     - model
     - **5.11**
     - **7.17**
     - **4.84**
     - CI 169ad76 and by hand
   * - drive phase move from 1.08 to 1.32 V, worst temperature end (C-equivalent, at most 0.2)
     - extracted
     - 0.063
     - 0.164
     - 0.146
     - CI 169ad76 and by hand
   * - drive phase spread after a line through -40 and 125 C, 1 sigma of 10 samples (C, at most
       0.1)
     - extracted
     - 0.042
     - 0.042
     - 0.047
     - ``model``, by hand
   * - density window in ln(RC) at a fixed drive, worst margin
     - extracted (.ac)
     - 0.271
     - 0.063
     - 0.090
     - ``model``, by hand
   * - noise estimate, ring cycles rms a period
     - estimate from .noise
     - 0.167
     - 0.152
     - 0.186
     - ``model``, by hand
   * - power at 27 C: analog, logic, total (mW, at most 1.2)
     - extracted and routed
     - 0.247, 0.950, 1.197
     -
     -
     - ``power`` by hand (1.1966 in all); the same total in CI 169ad76
   * - setup slack, slow / fast Liberty, 5 % derate, cco_clk at 1200 MHz (ns)
     - routed
     - 0.0045 / 0.490
     -
     -
     - CI 050478e and by hand
   * - hold slack, slow / fast Liberty (ns); route violations
     - routed
     - 0.239 / 0.100; 0
     -
     -
     - CI 050478e and by hand
   * - logic bench failures of 75 checks; unknown outputs after reset
     - RTL
     - 0; 0
     -
     -
     - CI 050478e and by hand
   * - buffer input impedance at 2 MHz with 15 uA of dc into the input (ohm, at most 1500)
     - extracted
     - 312
     - 198
     - 777
     - own configuration, by hand
   * - clock duty cycle at 1.2 GHz, drawn level shifter (%, 40 to 60)
     - extracted
     - 49.2
     - 55.0
     - 45.3
     - own configuration, by hand
   * - drive rail, drawn bridge alone (V, 0.5 to 0.85)
     - extracted
     - 0.619
     - 0.615
     - 0.634
     - own configuration, by hand
   * - bridge's phase, reduced for transients against as extracted (C-equivalent, at most 0.15)
     - extracted
     - 0.068
     - 0.090
     - 0.051
     - CI 050478e and by hand

The loop densities are start-up figures of 7 periods after the release, taken where the counts a
period under the early and the late reference balance. The two-point inaccuracy takes each die's
worst error over -40 to 125 C and over RC 40 % low, nominal and 40 % high with the drive re-centred.
The case of RC 40 % high binds in 25 of the 30 samples (-0.84 to -1.10 C), where the bank's lower
bias slows the drive regulator when cold (design note RC spread and the bank's bias), and RC 40 %
low in the other five (+0.77 to +0.93 C). The resolution row judges the kit corners at a fixed
2 MHz. A die re-centred for RC spread resolves up to 0.33 C rms at RC nominal and 0.40 C rms at RC
40 % low over the decimator's 2000 periods (README, section Model), which stands in the pending
list. The supply sensitivity comes
mostly from the current buffer, whose phase at the bridge current's peak moves with vdd, then from
the level shifter's delay (design notes Supply sensitivity and Supply move stage by stage). The
pipelined counter closes at 1.2 GHz at the slow corner, and its 25 flip-flops on cco_clk leave the
power 3 uW inside its limit.

Plots
-----

``make model-plots`` draws the model's plots (``gwatsense/plots.py``) from model bench runs at the
three corners with the ten mismatch samples at tt. The ones below were drawn by the same script
from the records of the model bench's runs by hand on commit 6ec0317 that give the Figures above.
``make plots`` draws the layout of each drawn cell from its GDS.

.. image:: plots/model_cco_curve.png
.. image:: plots/model_density.png
.. image:: plots/model_error_two_point.png
.. image:: plots/layout_wien_bridge.png
.. image:: plots/layout_current_buffer.png
.. image:: plots/layout_cco.png
.. image:: plots/layout_level_shifter.png
