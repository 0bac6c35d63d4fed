"""The model's block parameters at one corner, sample and supply, from short block benches on the
reduced netlist: the bridge and buffer from one .ac deck over temperature, the drive node from
short transients without the ring, the trim code from 100 ns probes and the ring's curve and
dither steps from staircases on the ring, trim DAC and buffer alone, and the .noise estimate of
the current into vcco."""
import concurrent.futures
import math
import dataclasses
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

from gwatsense import measure, spiceio
from gwatsense.benches import bridge, common, ring

PERIOD = 500e-9
ORDERS = (1, 3, 5, 7, 9)
AC_TEMPS = tuple(sorted({float(temp) for temp in range(-40, 126, 15)} | {27.0}))
BENCH_TEMPS = (-40.0, 27.0, 125.0)
RC_CASES = (1.0, 0.6, 1.4)
IBIAS = 10e-6
VCCO = 0.6
DRIVE_PERIODS = 3
DRIVE_MEASURED = 2
NOISE_LOAD = 1e3
NOISE_BAND = (1e6, 2e7)
TRIM_WORD = 4
TRIM_TARGET = ring.TARGET
COARSE_CODES = (16, 32, 48)
CURVE_MARGIN = 1.0
RING_FLOOR = 1e6


def bias(rc):
    # the bank lowers the bias where RC is high and never raises it where RC is low; by the
    # square root of the frequency ratio, so the counts a period grow by 18 % at RC 1.4 and the
    # regulator keeps 85 % of its bias (at 1/rc it fails at -40 C, see the design note on RC
    # spread)
    return IBIAS * math.sqrt(min(1.0, 1.0 / rc))


def drive_period(rc):
    return PERIOD * rc


def load(ibias=IBIAS):
    # the bridge with the buffer as its load, a sense source on the buffer input and vcco fixed
    return f"""vdd vdd 0 {{vdd}}
ibias ibias 0 {ibias:.6g}
rbias ibias 0 10meg
cbias ibias 0 50f
xbridge vdd 0 drive vbp bsense wien_bridge
vsense bsense bout 0
xbuffer vdd 0 ibias bout vcco vbp vbn current_buffer
vcco vcco 0 {VCCO}
"""


def ac_deck(corner, vdd=None):
    # a test current into the driver's output node: i(vsense) / v(d) is the bridge's admittance
    # into the buffer, i(vcco) / i(vsense) the buffer's own transfer; the high-RC bias comes last
    high = bias(max(RC_CASES))
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for label, temps, ibias in (("nominal", AC_TEMPS, IBIAS), ("high", BENCH_TEMPS, high)):
        lines.append(f"alter ibias dc={ibias:.6g}")
        for index, temp in enumerate(temps):
            lines += [f"option temp={temp:g}", "op", "let rs = -1/i(vcopy)", f"wrdata rs_{label}_{index}.txt rs",
                      "ac lin 1 1e3 1e3", "let b0 = i(vcco)/i(vsense)",
                      f"wrdata dc_{label}_{index}.txt b0", "ac dec 40 3e5 6e7",
                      "let y = i(vsense)/v(xbridge.d)", "let b = i(vcco)/i(vsense)",
                      f"wrdata ac_{label}_{index}.txt y b"]
    # a copy of R_s on 1 V gives the bridge's own resistance at each temperature
    return common.prologue(corner, 27.0, vdd) + load() + bridge.series_copy(corner) + """
vcopy rcopy 0 1
vdrive drive 0 0
itest 0 xbridge.d dc 0 ac 1
.control
""" + "\n".join(lines) + "\n.endc\n"


@dataclass
class Sweep:
    # the admittance and buffer transfer over frequency at one temperature and bias
    frequency: np.ndarray
    admittance: np.ndarray
    buffer: np.ndarray
    buffer_dc: complex
    series_ohm: float

    def at(self, frequencies, which):
        values = getattr(self, which)
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        if np.any(frequencies < self.frequency[0]) or np.any(frequencies > self.frequency[-1]):
            raise ValueError(f"{frequencies.min():.3g} to {frequencies.max():.3g} Hz lies outside the sweep")
        x = np.log(self.frequency)
        magnitude = CubicSpline(x, np.log(np.abs(values)))(np.log(frequencies))
        phase = CubicSpline(x, np.unwrap(np.angle(values)))(np.log(frequencies))
        return np.exp(magnitude) * np.exp(1j * phase)


def read_sweeps(folder, label, temps):
    sweeps = {}
    for index, temp in enumerate(temps):
        data = spiceio.read_wrdata(folder / f"ac_{label}_{index}.txt")
        dc = spiceio.read_wrdata(folder / f"dc_{label}_{index}.txt")
        dc.update(spiceio.read_wrdata(folder / f"rs_{label}_{index}.txt"))
        sweeps[temp] = Sweep(data["frequency"].real, data["y"], data["b"], complex(dc["b0"][0]), float(dc["rs"][0].real))
        if not np.all(np.isfinite(sweeps[temp].admittance)) or abs(sweeps[temp].buffer_dc) == 0:
            raise ValueError(f"{folder}: no admittance or buffer gain at {temp:g} C")
    return sweeps


def drive_deck(corner, temp, rc=1.0, vdd=None, shift=0.0):
    # the bridge, driver and regulator with the buffer as load, no ring, at the drive frequency
    # and bias that a bank sets for this RC
    period = drive_period(rc) * math.exp(-shift)
    edge = 100e-12
    return common.prologue(corner, temp, vdd) + load(bias(rc)) + f"""vdrive drive_source 0 pulse(0 {{vdd}} 0 {edge} {edge} {period / 2 - edge} {period})
rdrive drive_source drive 500
.option method=gear reltol=1e-4
.control
set numdgt=12
tran {period / 500:.4g} {DRIVE_PERIODS * period:.6g}
set wr_singlescale
set wr_vecnames
wrdata drive.txt v(drive) v(xbridge.d) v(xbridge.rail)
.endc
"""


@dataclass
class DriveNode:
    # the drive node's odd harmonics, phases against the drive pin's rising edge (sine convention)
    amplitude: np.ndarray
    phase_deg: np.ndarray
    rail_v: float


def read_drive(folder, period):
    data = spiceio.read_wrdata(folder / "drive.txt")
    t = data["time"]
    start = (DRIVE_PERIODS - DRIVE_MEASURED) * period
    amplitudes, phases = measure.exact_harmonics(t, data["v(xbridge.d)"], period, start, ORDERS)
    _, pin = measure.exact_harmonics(t, data["v(drive)"], period, start, (1,))
    relative = (phases - np.array(ORDERS) * pin[0] + 180) % 360 - 180
    keep = t >= start
    return DriveNode(amplitudes, relative, float(np.mean(data["v(xbridge.rail)"][keep])))


def noise_deck(corner, code, temps, vdd=None):
    # bridge at rest, trim dac into the buffer's input, and vcco held near its working point by a
    # noiseless resistor, so the output noise is the current noise times the resistor
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp:g}", f"noise v(vcco) itest dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                  "setplot previous", f"wrdata noise_{index}.txt onoise_spectrum"]
    text = load().replace(f"vcco vcco 0 {VCCO}", f"rload vcco vfix {NOISE_LOAD:g} noisy=0\nvfix vfix 0 {VCCO}")
    text += "xdac vdd 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 dither2 bout trim_dac\n"
    text += "\n".join(common.pin_sources(code, (0, 0, 1))) + "\n"
    return common.prologue(corner, 27.0, vdd) + text + """vdrive drive 0 0
itest 0 xbridge.d dc 0 ac 1
.control
""" + "\n".join(lines) + "\n.endc\n"


def read_noise(folder, temps):
    # white current noise density at vcco over the band around the drive's odd harmonics, A/rtHz
    densities = {}
    for index, temp in enumerate(temps):
        data = spiceio.read_wrdata(folder / f"noise_{index}.txt")
        spectrum = np.abs(data["onoise_spectrum"]) / NOISE_LOAD
        if spectrum.size < 2 or not np.all(np.isfinite(spectrum)) or not np.all(spectrum > 0):
            raise ValueError(f"{folder}: no noise spectrum at {temp:g} C")
        densities[temp] = float(np.sqrt(np.mean(spectrum**2)))
    return densities


def coarse_trim(frequencies, codes=COARSE_CODES, target=TRIM_TARGET):
    # the falling dac curve, straight between the two coarse codes nearest the target
    codes, frequencies = np.asarray(codes, dtype=float), np.asarray(frequencies, dtype=float)
    if codes.size < 2 or codes.size != frequencies.size or np.any(np.diff(frequencies) >= 0):
        raise ValueError(f"coarse trim frequencies do not fall with the code: {frequencies}")
    pair = min(max(int(np.searchsorted(-frequencies, -target)), 1), codes.size - 1)
    low, high = pair - 1, pair
    guess = codes[low] + (frequencies[low] - target) * (codes[high] - codes[low]) / (frequencies[low] - frequencies[high])
    return int(min(max(round(guess), 1), 2**ring.BITS - 2))


def probe_guess(corner, temp=27.0, vdd=None):
    # the trim code from 100 ns probes of the coarse codes, each from its own start; a staircase
    # through the codes reads them several codes off, since switching many dac units at once
    # kicks vbp, which recovers slowly
    found = ring.probe(corner, COARSE_CODES, temp, label="coarse", vdd=vdd)
    return coarse_trim([found[code] for code in COARSE_CODES])


def trim_code(corner, vdd=None):
    return ring.trim(corner, 27.0, vdd=vdd, guess=probe_guess(corner, 27.0, vdd)).code


def curve_steps(code, low, high, temp):
    # the ring starts at the trim code in trim mode, whose step reads the centre at 27 C; then the
    # curve with every dither pin low, and at 27 C each dither pin alone; elsewhere the curve's
    # top before its bottom, where a ring near its stall gives few edges
    if temp != 27.0:
        steps = [ring.Step(code, 0, 0.0), ring.Step(code, 0, high), ring.Step(code, 0, low)]
        return steps, np.array([0.0, high, low])
    steps = [ring.Step(code, TRIM_WORD, 0.0)] + [ring.Step(code, 0, current) for current in (low, 0.0, high)]
    steps += [ring.Step(code, word, 0.0) for word in (1, 2, 4)]
    return steps, np.array([low, 0.0, high])


@dataclass
class Ring:
    code: int
    centre: float
    curves: dict = field(default_factory=dict)
    dither_hz: dict = field(default_factory=dict)
    shifter_delay: dict = field(default_factory=dict)
    shifter_curves: dict = field(default_factory=dict)
    lag: dict = field(default_factory=dict)


def shifter_curve(folder, steps, level):
    # the level shifter's delay at each step of the current alone, in rising current: the taps'
    # edges slow with the ring, and the delay with them. A ring near its stall at the bottom of the
    # bridge's range gives too few edges for a delay there, and the curve then runs straight
    # through the other steps
    points = []
    for index, step in enumerate(steps):
        if step.word != 0:
            continue
        try:
            points.append((step.current, ring.shifter_delay(folder, level, index)))
        except ValueError:
            continue
    if len(points) < 2:
        raise ValueError(f"{len(points)} current steps of {folder} give the shifter's delay, two are needed")
    currents, delays = (np.array(values) for values in zip(*sorted(points)))
    if currents.size == 2:
        return currents, delays, np.concatenate(([0.0], np.polyfit(currents, delays, 1)))
    return currents, delays, np.polyfit(currents, delays, 2)


def ring_result(found, code, currents):
    # the curve at each temperature in rising current; at 27 C the dither units against the
    # centre, elsewhere scaled by the ring's gain there, since they are currents of the dac
    room = found[27.0]
    result = Ring(code=code, centre=room[0])
    count = len(currents[27.0])
    result.curves[27.0] = (currents[27.0], np.asarray(room[1:1 + count]))
    room_gain = np.polyfit(*result.curves[27.0], 1)[0]
    centre = np.interp(0.0, *result.curves[27.0])
    result.dither_hz[27.0] = [room[1 + count + bit] - centre for bit in range(3)]
    for temp in BENCH_TEMPS:
        if temp == 27.0:
            continue
        order = np.argsort(currents[temp])
        values = np.asarray(found[temp][:len(currents[temp])])
        result.curves[temp] = (currents[temp][order], values[order])
        gain = np.polyfit(currents[temp], values, 1)[0]
        result.dither_hz[temp] = [step * gain / room_gain for step in result.dither_hz[27.0]]
    return result


LAG_TEMP = 27.0
# the ring settles from its start for about 300 ns, within a few picoseconds of the lag read later
LAG_SETTLE = 300e-9
LAG_PERIODS = 1
# the run goes on past the fitted periods, so that the last cycle's frequency lies inside them
LAG_TAIL = 10e-9


def lag_deck(corner, code, amplitude, vdd=None):
    # the ring, dac and buffer with a sine at the drive frequency into the buffer's input and the
    # buffer's output current sensed on its way into vcco
    feed = f"sin(0 {amplitude:.6g} {1 / PERIOD:g})"
    text = spiceio.sense_outputs(ring.fixture(corner, code, feed=feed), corner.netlist.read_text(),
                                 {"current_buffer": "buffer"})
    stop = LAG_SETTLE + LAG_PERIODS * PERIOD + LAG_TAIL
    return common.prologue(corner, LAG_TEMP, vdd) + text + f"""
.ic v(tap_a)=0
{common.TRANSIENT_OPTIONS}
.control
save i(vsense_buffer) v(tap_a) v(tap_b)
tran 50p {stop:g}
set wr_singlescale
set wr_vecnames
wrdata lag.txt i(vsense_buffer) v(tap_a) v(tap_b)
.endc
"""


def ring_lag(folder):
    # the ring's frequency at its taps behind the current into vcco, both taken a ring cycle at a
    # time (the current as its mean over the cycle, since the ring draws it in spikes) and their
    # fundamentals fitted over a whole period of the modulation
    data = spiceio.read_wrdata(folder / "lag.txt")
    bounds = LAG_SETTLE + PERIOD * np.arange(LAG_PERIODS + 1)
    return measure.cycle_lag(data["time"], data["i(vsense_buffer)"], data["v(tap_a)"] - data["v(tap_b)"], PERIOD, bounds)


def step_lag(folder, temp, level):
    # the lag at every step of a staircase that changes the current alone, averaged; each read is
    # good to a few tenths of a nanosecond
    steps = (2, 3) if temp == 27.0 else (1, 2)
    lags = []
    for step in steps:
        try:
            lags.append(ring.step_lag(folder, step, level))
        except ValueError:
            continue
    if not lags:
        raise ValueError(f"no current step of {folder} gives the ring's lag")
    return float(np.mean(lags))


# the buffer's transfer is taken at these phases of the bridge current's fundamental, with the
# input held at the current's value there, and averaged with the weights sin^2 that a transfer
# following the current has in the output's fundamental (the trapezoid rule over eight phases;
# the two zero crossings weigh nothing)
SWING_PHASES = np.array([1, 2, 3, 5, 6, 7]) * np.pi / 4
SWING_WEIGHTS = np.sin(SWING_PHASES) ** 2 / np.sum(np.sin(SWING_PHASES) ** 2)
# every dither pin low, as the ring's curve and its levels on vcco are taken
LOADED_DITHER = (0, 0, 0)
LOADED_SWEEP = "ac dec 20 3e5 6e7"


def swing_points(phasors):
    # the current's value at each of SWING_PHASES, the phases taken from its fundamental's
    phasors = np.asarray(phasors, dtype=complex)
    start = np.angle(phasors[0])
    return np.array([sum(abs(p) * math.sin(order * (phase - start) + np.angle(p)) for order, p in zip(ORDERS, phasors))
                     for phase in SWING_PHASES])


@dataclass
class RingLoad:
    # the ring as its buffer sees it: vcco at no added current and its slope against the current,
    # from a staircase's steps at every dither pin low
    level: float
    ohm: float


def ring_load(folder, steps, level):
    indices = [index for index, step in enumerate(steps) if step.word == 0]
    if len(indices) < 2:
        raise ValueError(f"{len(indices)} steps of {folder} with every dither pin low, two are needed")
    currents = np.array([steps[index].current for index in indices])
    levels = np.array(ring.staircase_levels(folder, indices, level))
    ohm, intercept = np.polyfit(currents, levels, 1)
    if not ohm > 0:
        raise ValueError(f"vcco does not rise with the current in {folder}: {ohm:.3g} ohm")
    return RingLoad(level=float(intercept), ohm=float(ohm))


def loaded_deck(corner, code, cases, vdd=None):
    """The bridge into the buffer with the trim dac on its input at the trim code and the ring on
    vcco as a source behind its own slope; for each case (label, bias, temperature, ring load,
    input currents) vcco is first held at the ring's level to find the buffer's output there, and
    the transfer is then swept at each input current. The input current is a DC source into the
    buffer's input beside the bridge, whose AC test current enters at the driver's output."""
    text = load().replace(f"vcco vcco 0 {VCCO}", "rring vcco vring_in 1\nvring vring_in 0 0")
    dac = "xdac vdd 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 dither2 bout trim_dac"
    pins = "\n".join(common.pin_sources(code, LOADED_DITHER))
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for label, ibias, temp, held_load, currents in cases:
        tag = f"{label}_{common.tag(temp)}"
        lines += [f"alter ibias dc={ibias:.6g}", f"option temp={temp:g}", "alter rring = 1e-3",
                  f"alter vring dc={held_load.level:.6g}", "alter ipoint dc=0", "op",
                  f"let v0 = {held_load.level:.6g} - {held_load.ohm:.6g} * i(vring)",
                  f"alter rring = {held_load.ohm:.6g}", "alter vring dc = $&v0"]
        for index, current in enumerate(currents):
            lines += [f"alter ipoint dc={current:.6g}", LOADED_SWEEP, "let b = i(vring)/i(vsense)",
                      "let y = i(vsense)/v(xbridge.d)", f"wrdata loaded_{tag}_{index}.txt y b"]
    return common.prologue(corner, 27.0, vdd) + text + dac + "\n" + pins + """
vdrive drive 0 0
ipoint 0 bout dc 0
itest 0 xbridge.d dc 0 ac 1
.control
""" + "\n".join(lines) + "\n.endc\n"


def read_loaded(folder, cases):
    # each case's admittance and transfer as the weighted mean over its input currents
    found = {}
    for label, _, temp, _, currents in cases:
        sweeps = []
        for index in range(len(currents)):
            data = spiceio.read_wrdata(folder / f"loaded_{label}_{common.tag(temp)}_{index}.txt")
            sweeps.append((data["frequency"].real, data["y"], data["b"]))
        frequency = sweeps[0][0]
        if any(sweep[0].shape != frequency.shape or np.any(sweep[0] != frequency) for sweep in sweeps):
            raise ValueError(f"{folder}: the loaded sweeps of {label} at {temp:g} C differ in frequency")
        weights = SWING_WEIGHTS[:, None]
        admittance = np.sum(weights * np.array([sweep[1] for sweep in sweeps]), axis=0)
        transfer = np.sum(weights * np.array([sweep[2] for sweep in sweeps]), axis=0)
        if not np.all(np.isfinite(admittance)) or not np.all(np.isfinite(transfer)):
            raise ValueError(f"{folder}: no loaded transfer of {label} at {temp:g} C")
        found[(label, temp)] = Sweep(frequency, admittance, transfer, complex(np.nan), float("nan"))
    return found


def loaded_ratio(blocks, temp, frequencies, which, label):
    # the loaded value against the plain sweep's at the same bias, carried over temperature;
    # one (no correction) before the loaded deck has run
    if blocks.loaded is None:
        return np.ones(len(frequencies), dtype=complex)
    plain = blocks.sweeps if label == "nominal" else blocks.high_sweeps
    missing = [t for t in BENCH_TEMPS if (label, t) not in blocks.loaded]
    if missing:
        raise ValueError(f"no loaded transfer of {label} at {missing} C")
    return _over_temperature(BENCH_TEMPS, [blocks.loaded[(label, t)].at(frequencies, which) / plain[t].at(frequencies, which)
                                           for t in BENCH_TEMPS], temp)


def bias_label(rc):
    return "nominal" if bias(rc) == IBIAS else "high"


def ring_lag_mean(blocks):
    # one lag for every temperature, read at 27 C
    return float(blocks.ring.lag[LAG_TEMP])


@dataclass
class Blocks:
    sweeps: dict
    high_sweeps: dict
    drives: dict
    ring: Ring
    noise: dict
    vdd: float
    # the buffer's transfer and the bridge's admittance into it with the trim dac on its input
    # and the ring's own load on vcco, over the bridge current's swing, at the bench
    # temperatures (loaded_deck); None before they are simulated
    loaded: dict = None


PROVISIONAL_DELAY = 1.8e-9


def provisional_shift(blocks, rc, target):
    # the re-centring from the bridge and buffer alone, before the ring's delay is known, to set
    # the frequency of the re-centred drive transients
    def density(shift):
        current = bridge_phasors(blocks, 27.0, "fixed", shift) * buffer_phasors(blocks, 27.0, rc, shift)
        return balanced_density(np.abs(current), np.degrees(np.angle(current)), ORDERS,
                                drive_period(rc) * math.exp(-shift), PROVISIONAL_DELAY, (70.0, 110.0))

    grid = np.linspace(-0.4, 0.4, 81)
    errors = np.array([density(shift) - target for shift in grid])
    return float(grid[np.argmin(np.abs(errors))])


def measure_blocks(corner, vdd=None, code=None, target=None, staircase=False):
    """Every block bench of the model at one corner and sample, on the reduced netlist; with a
    code, the ring keeps that trim code instead of finding its own, and with a target density at
    27 C, the drive is also simulated at each RC case's re-centred frequency and bias. With
    staircase, the trim code and the ring's lag come from the staircases instead of probes and a
    modulated run, which a bench of many samples cannot pay for (about twice the CPU)."""
    supply = corner.vdd if vdd is None else vdd
    tag = f"{supply:.2f}V"
    folder = corner.folder / f"blocks_{tag}"
    jobs = {"ac": (folder / "ac", "bridge and buffer over temperature", ac_deck(corner, vdd))}
    for temp in BENCH_TEMPS:
        jobs[("drive", "fixed", temp)] = (folder / f"drive_fixed_{common.tag(temp)}C", "drive node",
                                          drive_deck(corner, temp, 1.0, vdd))
    # the ring is trimmed in 100 ns probes from three coarse ones, as the cco bench trims, beside the
    # first benches; a staircase through the codes read the trim several codes off
    coarse = [ring.Step(step, TRIM_WORD, 0.0) for step in COARSE_CODES]
    if code is None and staircase:
        jobs["coarse"] = (folder / "stair_coarse", "ring staircase", ring.staircase_deck(corner, coarse, 27.0, vdd))
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        trimmed = None if code is not None or staircase else pool.submit(trim_code, corner, vdd)
        common.run_all(jobs)
        if code is not None:
            guess = code
        elif staircase:
            guess = coarse_trim(ring.staircase_frequencies(jobs["coarse"][0], len(coarse), 0.5 * supply))
        else:
            guess = trimmed.result()
    sweeps = read_sweeps(jobs["ac"][0], "nominal", AC_TEMPS)
    high_sweeps = read_sweeps(jobs["ac"][0], "high", BENCH_TEMPS)
    drives = {key[1:]: read_drive(job[0], PERIOD) for key, job in jobs.items() if key[0] == "drive"}
    partial = Blocks(sweeps, high_sweeps, drives, None, None, supply)

    # each curve spans the range of the bridge current out of the buffer at its temperature
    second, steps, currents = {}, {}, {}
    for temp in BENCH_TEMPS:
        low, high = (CURVE_MARGIN * value for value in current_range(partial, temp))
        steps[temp], currents[temp] = curve_steps(guess, low, high, temp)
        second[temp] = (folder / f"stair_curve_{common.tag(temp)}C", "ring staircase",
                        ring.staircase_deck(corner, steps[temp], temp, vdd))
    second["noise"] = (folder / "noise", "current noise into vcco", noise_deck(corner, guess, BENCH_TEMPS, vdd))
    if not staircase:
        amplitude = abs(bridge_phasors(partial, LAG_TEMP)[0])
        second["lag"] = (folder / "lag", "ring lag", lag_deck(corner, guess, amplitude, vdd))
    shifts = {}
    if target is not None:
        for rc in RC_CASES:
            shifts[rc] = provisional_shift(partial, rc, target)
            for temp in (BENCH_TEMPS if rc == 1.0 else (BENCH_TEMPS[0], BENCH_TEMPS[-1])):
                second[("drive", rc, temp)] = (folder / f"drive_rc{rc:g}_{common.tag(temp)}C", "drive node",
                                               drive_deck(corner, temp, rc, vdd, shifts[rc]))
    common.run_all(second)

    drives.update({key[1:]: read_drive(job[0], drive_period(key[1]) * math.exp(-shifts[key[1]]))
                   for key, job in second.items() if isinstance(key, tuple)})
    found = {temp: ring.staircase_frequencies(second[temp][0], len(steps[temp]), 0.5 * supply) for temp in BENCH_TEMPS}
    result = ring_result(found, guess, currents)
    result.shifter_delay = {temp: ring.shifter_delay(second[temp][0], 0.5 * supply) for temp in BENCH_TEMPS}
    result.shifter_curves = {temp: shifter_curve(second[temp][0], steps[temp], 0.5 * supply) for temp in BENCH_TEMPS}
    if staircase:
        result.lag = {LAG_TEMP: float(np.mean([step_lag(second[temp][0], temp, 0.5 * supply) for temp in BENCH_TEMPS]))}
    else:
        result.lag = {LAG_TEMP: ring_lag(second["lag"][0])}

    # the buffer into the ring's own load, with the dac on its input, over the current's swing
    # (seconds of CPU); the high bias where the RC cases are run
    ring_loads = {temp: ring_load(second[temp][0], steps[temp], 0.5 * supply) for temp in BENCH_TEMPS}
    driven = Blocks(sweeps, high_sweeps, drives, None, None, supply)
    cases = [("nominal", IBIAS, temp, ring_loads[temp], swing_points(bridge_phasors(driven, temp)))
             for temp in BENCH_TEMPS]
    if target is not None:
        high = max(RC_CASES)
        cases += [("high", bias(high), temp, ring_loads[temp], swing_points(bridge_phasors(driven, temp, high, shifts[high])))
                  for temp in BENCH_TEMPS]
    third = {"loaded": (folder / "loaded", "buffer into the ring's load", loaded_deck(corner, guess, cases, vdd))}
    common.run_all(third)
    return Blocks(sweeps=sweeps, high_sweeps=high_sweeps, drives=drives, ring=result,
                  noise=read_noise(second["noise"][0], BENCH_TEMPS), vdd=supply,
                  loaded=read_loaded(third["loaded"][0], cases))


SOURCES = ("drive", "bridge", "buffer", "ring", "lag", "shifter", "noise")


def held(found, nominal, source):
    # the blocks at one supply with one source's parameters taken from the trim supply
    sweep = lambda mine, other, names: {temp: dataclasses.replace(mine[temp], **{name: getattr(other[temp], name)
                                                                               for name in names})
                                        for temp in mine}
    if source == "drive":
        return dataclasses.replace(found, drives=nominal.drives)
    if source == "bridge":
        return dataclasses.replace(found, sweeps=sweep(found.sweeps, nominal.sweeps, ("admittance", "series_ohm")),
                                   high_sweeps=sweep(found.high_sweeps, nominal.high_sweeps, ("admittance",)),
                                   loaded=found.loaded and sweep(found.loaded, nominal.loaded, ("admittance",)))
    if source == "buffer":
        names = ("buffer", "buffer_dc")
        return dataclasses.replace(found, sweeps=sweep(found.sweeps, nominal.sweeps, names),
                                   high_sweeps=sweep(found.high_sweeps, nominal.high_sweeps, names),
                                   loaded=found.loaded and sweep(found.loaded, nominal.loaded, ("buffer",)))
    if source == "ring":
        ring = dataclasses.replace(found.ring, curves=nominal.ring.curves, dither_hz=nominal.ring.dither_hz)
        return dataclasses.replace(found, ring=ring)
    if source in ("lag", "shifter"):
        names = {"lag": ("lag",), "shifter": ("shifter_delay", "shifter_curves")}[source]
        ring = dataclasses.replace(found.ring, **{name: getattr(nominal.ring, name) for name in names})
        return dataclasses.replace(found, ring=ring)
    if source == "noise":
        return dataclasses.replace(found, noise=nominal.noise)
    raise ValueError(f"no source {source}")


def _over_temperature(temps, values, temp):
    # complex values against temperature: log magnitude and unwrapped phase, cubic where there are
    # enough temperatures, quadratic through three and straight through two
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=complex)
    if not temps[0] <= temp <= temps[-1]:
        raise ValueError(f"{temp:g} C lies outside {temps[0]:g} to {temps[-1]:g} C")
    magnitude, phase = np.log(np.abs(values)), np.unwrap(np.angle(values), axis=0)
    if temps.size >= 4:
        return np.exp(CubicSpline(temps, magnitude)(temp) + 1j * CubicSpline(temps, phase)(temp))
    degree = temps.size - 1
    fit = [np.polyfit(temps, column, degree) for column in (magnitude, phase)]
    return np.exp(np.polyval(fit[0], temp) + 1j * np.polyval(fit[1], temp))


def drive_phasors(blocks, temp, case="fixed"):
    # the drive node's harmonics as phasors in the sine convention, at 2 MHz ("fixed") or at an RC
    # case's re-centred frequency and bias
    keys = sorted(key for key in blocks.drives if key[0] == case)
    if not keys:
        raise ValueError(f"no drive transient for {case}")
    temps = [key[1] for key in keys]
    phasors = [blocks.drives[key].amplitude * np.exp(1j * np.radians(blocks.drives[key].phase_deg)) for key in keys]
    return np.array([_over_temperature(temps, [phasor[order] for phasor in phasors], temp)
                     for order in range(len(ORDERS))])


def bridge_phasors(blocks, temp, case="fixed", shift=0.0):
    # the current into the buffer input: a die of RC times rc driven at exp(shift) / rc times
    # 2 MHz sees the nominal bridge at exp(shift) times 2 MHz; the drive node is taken from its
    # transient at that frequency, as far as the search before it found the shift; the plain
    # sweep's shape over temperature takes the loaded deck's ratio at the bench temperatures
    frequencies = np.array(ORDERS) * math.exp(shift) / PERIOD
    admittance = _over_temperature(AC_TEMPS, [blocks.sweeps[t].at(frequencies, "admittance") for t in AC_TEMPS], temp)
    label = "nominal" if case == "fixed" else bias_label(case)
    return admittance * loaded_ratio(blocks, temp, frequencies, "admittance", label) * drive_phasors(blocks, temp, case)


def buffer_phasors(blocks, temp, rc=1.0, shift=0.0):
    # the buffer's transfer at the drive's harmonics against its own transfer at 1 kHz, into the
    # ring and over the current's swing as the loaded deck gives it
    frequencies = np.array(ORDERS) * math.exp(shift) / drive_period(rc)
    sweeps, temps = (blocks.high_sweeps, BENCH_TEMPS) if bias(rc) != IBIAS else (blocks.sweeps, AC_TEMPS)
    plain = _over_temperature(temps, [sweeps[t].at(frequencies, "buffer") / sweeps[t].buffer_dc for t in temps], temp)
    return plain * loaded_ratio(blocks, temp, frequencies, "buffer", bias_label(rc))


def current_range(blocks, temp, points=720):
    dc = _over_temperature(AC_TEMPS, [blocks.sweeps[t].buffer_dc for t in AC_TEMPS], temp)
    phasors = bridge_phasors(blocks, temp) * buffer_phasors(blocks, temp) * abs(dc)
    angle = 2 * np.pi * np.arange(points) / points
    wave = sum(abs(p) * np.sin(order * angle + np.angle(p)) for order, p in zip(ORDERS, phasors))
    return float(wave.min()), float(wave.max())


def _lagrange(temps, values, temp):
    temps = np.asarray(temps, dtype=float)
    weights = [np.prod([(temp - other) / (this - other) for other in temps if other != this]) for this in temps]
    return np.tensordot(weights, np.asarray(values, dtype=float), axes=1)


def _over_bench_temps(values_by_temp, temp):
    return _lagrange(BENCH_TEMPS, [values_by_temp[t] for t in BENCH_TEMPS], temp)


def buffer_dc(blocks, temp):
    return abs(_over_temperature(AC_TEMPS, [blocks.sweeps[t].buffer_dc for t in AC_TEMPS], temp))


def log_resistance(blocks, temp):
    # ln of R_s against its value at 27 C
    values = np.log([blocks.sweeps[t].series_ohm / blocks.sweeps[27.0].series_ohm for t in AC_TEMPS])
    return float(CubicSpline(AC_TEMPS, values)(temp))


def ring_curve(blocks, temp, points=9):
    # each simulated curve as a quadratic in the current into vcco, its coefficients carried over
    # temperature through the three bench temperatures
    coefficients = {t: np.polyfit(*blocks.ring.curves[t], 2) for t in BENCH_TEMPS}
    fit = _over_bench_temps(coefficients, temp)
    low, high = (CURVE_MARGIN * value for value in current_range(blocks, temp))
    currents = np.linspace(low, high, points)
    # a ring that stops at the bottom of the current's range reads no edges there, and the
    # quadratic would go below zero, so the curve rests on a floor where it stops
    return currents, np.maximum(np.polyval(fit, currents), RING_FLOOR), fit


def shifter_extra(blocks, temp, currents):
    # the shifter's delay at each of the curve's currents less its delay at no current, a
    # quadratic in the current at each bench temperature carried over temperature
    if not blocks.ring.shifter_curves:
        return None
    fit = _over_bench_temps({t: blocks.ring.shifter_curves[t][2] for t in BENCH_TEMPS}, temp)
    return np.polyval(fit, currents) - np.polyval(fit, 0.0)


def parameters(blocks, temp, rc=1.0, clock_delay=0.0, reference_delays=(0.0, 0.0, 0.0, 0.0), shift=None):
    """The model's block parameters at one temperature: at a fixed 2 MHz without a shift, or for
    an RC case with the drive frequency at exp(shift) times 2 MHz / rc; the curve's current is
    the buffer's input current at its DC gain, as the model takes it."""
    from gwatsense import model

    if shift is None and rc != 1.0:
        raise ValueError("an RC case needs its re-centred drive")
    case, shift = ("fixed", 0.0) if shift is None else (rc, shift)
    period = drive_period(rc) * math.exp(-shift)
    bridge_current = bridge_phasors(blocks, temp, case, shift)
    transfer = buffer_phasors(blocks, temp, rc, shift)
    gain = buffer_dc(blocks, temp)
    currents, frequencies, fit = ring_curve(blocks, temp)
    extra = shifter_extra(blocks, temp, currents)
    density = float(_over_bench_temps(blocks.noise, temp))
    # white frequency noise over a period of equal up and down time: var = S_f * T / 2
    noise = abs(fit[1]) * density * math.sqrt(period / 2)
    return model.BlockParameters(
        temp=temp, period=period, orders=ORDERS,
        bridge_amplitude=np.abs(bridge_current), bridge_phase=np.degrees(np.angle(bridge_current)),
        buffer_gain=np.abs(transfer), buffer_phase=np.degrees(np.angle(transfer)),
        curve_current=currents / gain, curve_frequency=frequencies,
        dither_steps=_over_bench_temps({t: np.asarray(v) for t, v in blocks.ring.dither_hz.items()}, temp),
        clock_delay=float(_over_bench_temps(blocks.ring.shifter_delay, temp)) + ring_lag_mean(blocks) + clock_delay,
        reference_delays=reference_delays, noise_cycles=noise, curve_word=0,
        log_rc=log_resistance(blocks, temp) + math.log(rc),
        delay_current=currents / gain if extra is not None else (), delay_extra=() if extra is None else extra)


SHIFTS = np.round(np.arange(-1.2, 1.21, 0.05), 2)


def window(blocks, temp):
    # the density window in ln(RC) from the model's own inputs: the bridge and buffer at the
    # shifted harmonics, the drive node as at 2 MHz
    early, late = [], []
    drive = drive_phasors(blocks, temp)
    for shift in SHIFTS:
        frequencies = np.array(ORDERS) * math.exp(shift) / PERIOD
        admittance = _over_temperature(AC_TEMPS, [blocks.sweeps[t].at(frequencies, "admittance") for t in AC_TEMPS], temp)
        transfer = _over_temperature(AC_TEMPS, [blocks.sweeps[t].at(frequencies, "buffer") for t in AC_TEMPS], temp)
        ratio = loaded_ratio(blocks, temp, frequencies, "admittance", "nominal") * loaded_ratio(blocks, temp, frequencies, "buffer", "nominal")
        current = admittance * transfer * ratio * drive
        period = PERIOD * math.exp(-shift)
        early.append(measure.demodulate_harmonics(np.abs(current), np.degrees(np.angle(current)), ORDERS, period, 70.0))
        late.append(measure.demodulate_harmonics(np.abs(current), np.degrees(np.angle(current)), ORDERS, period, 110.0))
    return bridge.window(SHIFTS, early, late)


def drive_residual(blocks):
    # the drive node's fundamental phase at 27 C less a line through -40 and 125 C, in C of the
    # bridge current's own slope
    phases = {temp: blocks.drives[("fixed", temp)].phase_deg[0] for temp in BENCH_TEMPS}
    current = {temp: math.degrees(np.angle(bridge_phasors(blocks, temp)[0])) for temp in (BENCH_TEMPS[0], BENCH_TEMPS[-1])}
    slope = abs(current[BENCH_TEMPS[-1]] - current[BENCH_TEMPS[0]]) / (BENCH_TEMPS[-1] - BENCH_TEMPS[0])
    if not slope > 0:
        raise ValueError("the bridge current's phase does not move with temperature")
    residual = measure.line_residual(BENCH_TEMPS[0], phases[BENCH_TEMPS[0]], BENCH_TEMPS[-1], phases[BENCH_TEMPS[-1]],
                                     BENCH_TEMPS[1], phases[BENCH_TEMPS[1]])
    return residual / slope, slope


def balanced_density(amplitudes, phases_deg, orders, period, delay, references):
    # the density at which the counts under the two references balance, from the current's
    # harmonics delayed as the ring's frequency follows them, without the ring's curvature
    orders = np.array(orders)
    phases = np.asarray(phases_deg) - np.degrees(orders * 2 * np.pi / period * delay)
    early, late = (measure.demodulate_harmonics(amplitudes, phases, orders, period, reference)
                   for reference in references)
    # beyond the window the loop saturates, which the searches for a re-centred drive need to see
    if early > 0 and late > 0:
        return 1.0
    if early < 0 and late < 0:
        return 0.0
    return measure.loop_density(early, late)


def loop_density(parameters):
    amplitudes = np.array(parameters.bridge_amplitude) * np.array(parameters.buffer_gain)
    phases = np.array(parameters.bridge_phase) + np.array(parameters.buffer_phase)
    return balanced_density(amplitudes, phases, parameters.orders, parameters.period, parameters.clock_delay,
                            parameters.references)


def recentre(blocks, rc, target, temp=27.0, **delays):
    """The shift of the drive frequency at which a die of RC times rc reads the target density at
    temp, as a bank's phase generator sets each die."""
    from scipy.optimize import brentq

    def error(shift):
        return loop_density(parameters(blocks, temp, rc, shift=shift, **delays)) - target

    low, high = -0.4, 0.4
    if error(low) * error(high) > 0:
        raise ValueError(f"no drive frequency within exp(+-0.4) of 2 MHz / {rc:g} centres the die at {target:.3g}")
    return brentq(error, low, high, xtol=1e-5)
