import json
import math
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

from gwatsense import counter, measure
from gwatsense.measure import _integer, _number, _vector

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "channel_model"
MASTER = ROOT / "model" / "master_curve.txt"

REFERENCES = (70.0, 110.0)
CODE_PERIODS = 2000
DISCARD = 64
SWEEP = tuple(float(temp) for temp in range(-40, 126, 5))
SPAN = (-40.0, 125.0)
# a line through the chebyshev nodes of -40 to 125 C leaves half the worst error of a bowed
# residual that a line through the ends leaves
TWO_POINT_TRIMS = (-15.0, 100.0)
# the bridge's window is centred near 30 C, and the block benches simulate there
ONE_POINT_TRIM = 30.0
# a current beyond the curve's ends by more than this share of its span is refused
EXTRAPOLATION = 0.25
PACK = 16


def _floats(name, values, size=None):
    array = _vector(name, values)
    if size is not None and array.size != size:
        raise ValueError(f"{name} holds {array.size} values, expected {size}")
    return tuple(float(value) for value in array)


@dataclass(frozen=True)
class BlockParameters:
    temp: float
    period: float
    orders: tuple
    bridge_amplitude: tuple
    bridge_phase: tuple
    buffer_gain: tuple
    buffer_phase: tuple
    curve_current: tuple
    curve_frequency: tuple
    dither_steps: tuple
    clock_delay: float
    reference_delays: tuple
    noise_cycles: float
    curve_word: int = 0
    log_rc: float | None = None
    references: tuple = REFERENCES
    # the level shifter's delay beyond its part of clock_delay against the curve's current
    delay_current: tuple = ()
    delay_extra: tuple = ()

    def __post_init__(self):
        set_field = object.__setattr__
        set_field(self, "temp", _number("temp", self.temp))
        set_field(self, "period", _number("period", self.period))
        if not self.period > 0:
            raise ValueError(f"period must be positive, got {self.period}")
        orders = measure._orders(self.orders)
        if np.any(orders % 2 == 0) or np.unique(orders).size != orders.size:
            raise ValueError(f"orders must be distinct odd numbers, got {orders.tolist()}")
        set_field(self, "orders", tuple(int(order) for order in orders))
        count = len(self.orders)
        for name in ("bridge_amplitude", "bridge_phase", "buffer_gain", "buffer_phase"):
            set_field(self, name, _floats(name, getattr(self, name), count))
        if any(value < 0 for value in self.bridge_amplitude):
            raise ValueError("bridge_amplitude must not be negative; carry the sign in bridge_phase")
        if not all(value > 0 for value in self.buffer_gain):
            raise ValueError("buffer_gain must be positive")

        set_field(self, "curve_current", _floats("curve_current", self.curve_current))
        set_field(self, "curve_frequency", _floats("curve_frequency", self.curve_frequency,
                                                   len(self.curve_current)))
        if len(self.curve_current) < 2 or np.any(np.diff(self.curve_current) <= 0):
            raise ValueError("curve_current needs at least two points in rising order")
        if not all(value > 0 for value in self.curve_frequency):
            raise ValueError("curve_frequency must be positive")

        set_field(self, "dither_steps", _floats("dither_steps", self.dither_steps, 3))
        if isinstance(self.curve_word, (bool, np.bool_)) or _integer("curve_word", self.curve_word, 0) > 7:
            raise ValueError(f"curve_word must be a 3-bit dither word, got {self.curve_word!r}")
        set_field(self, "curve_word", int(self.curve_word))
        set_field(self, "clock_delay", _number("clock_delay", self.clock_delay))
        set_field(self, "reference_delays", _floats("reference_delays", self.reference_delays, 4))
        set_field(self, "noise_cycles", _number("noise_cycles", self.noise_cycles))
        if self.noise_cycles < 0:
            raise ValueError(f"noise_cycles must not be negative, got {self.noise_cycles}")
        if self.log_rc is not None:
            set_field(self, "log_rc", _number("log_rc", self.log_rc))
        set_field(self, "references", _floats("references", self.references, 2))
        if len(self.delay_current) or len(self.delay_extra):
            set_field(self, "delay_current", _floats("delay_current", self.delay_current))
            set_field(self, "delay_extra", _floats("delay_extra", self.delay_extra, len(self.delay_current)))
            if np.any(np.diff(self.delay_current) <= 0):
                raise ValueError("delay_current must rise")
            if any(abs(value) >= self.period / 4 for value in self.delay_extra):
                raise ValueError("a delay_extra value is not a path delay")

        # both references must rise after the drive edge and fall before the next one
        for degrees, rise, fall in zip(self.references, self.reference_delays[0::2], self.reference_delays[1::2]):
            start = self.period * degrees / 360 + rise
            stop = self.period * (degrees + 180) / 360 + fall
            if not 0 < start < stop < self.period:
                raise ValueError(f"the reference at {degrees:g} degrees leaves the drive period")
        if abs(self.clock_delay) >= self.period / 4:
            raise ValueError(f"clock_delay of {self.clock_delay:.3g} s is not a path delay")

    def spline(self):
        return CubicSpline(self.curve_current, self.curve_frequency)

    def current(self, t):
        # i(t) = sum g_k a_k sin(k w t + phi_k + beta_k), in the curve's current, t from the drive's rising edge
        omega = 2 * np.pi / self.period
        t = np.asarray(t, dtype=float)
        return sum(g * a * np.sin(k * omega * t + np.radians(phi + beta)) for k, a, phi, g, beta in
                   zip(self.orders, self.bridge_amplitude, self.bridge_phase, self.buffer_gain, self.buffer_phase))


# running the model

@dataclass(frozen=True)
class Case:
    parameters: BlockParameters
    periods: int
    dither: bool = True
    noise: bool = True
    seed: int = 1
    ring_phase: float = 0.5
    lengths: tuple | None = None

    def __post_init__(self):
        if not isinstance(self.parameters, BlockParameters):
            raise ValueError("a case needs BlockParameters")
        _integer("periods", self.periods, 1)
        _integer("seed", self.seed, 0)
        if self.seed >= 2**63:
            raise ValueError("seed must be below 2**63")
        phase = _number("ring_phase", self.ring_phase)
        if not 0 < phase <= 1:
            raise ValueError(f"ring_phase must lie in (0, 1], got {phase}")
        if self.lengths is not None:
            lengths = _vector("lengths", self.lengths)
            if lengths.size != self.periods:
                raise ValueError(f"{lengths.size} period lengths for {self.periods} periods")
            if np.any(np.abs(lengths / self.parameters.period - 1) > 0.01):
                raise ValueError("a period length is more than 1 % off the drive period")
            object.__setattr__(self, "lengths", tuple(lengths.tolist()))


class Run(NamedTuple):
    states: np.ndarray
    bits: np.ndarray
    words: np.ndarray
    codes: np.ndarray
    code_instants: np.ndarray
    noise_cycles_estimate: float


def _check_range(parameters):
    # the current's swing over a period against the curve's ends
    current = parameters.current(np.linspace(0, parameters.period, 2048, endpoint=False))
    low, high = parameters.curve_current[0], parameters.curve_current[-1]
    allowance = EXTRAPOLATION * (high - low)
    if current.min() < low - allowance or current.max() > high + allowance:
        raise ValueError(f"the current at {parameters.temp:g} C swings from {current.min():.4g} to "
                         f"{current.max():.4g} A, beyond the curve's {low:.4g} to {high:.4g} A")


def _case_text(index, case):
    p = case.parameters
    _check_range(p)
    slopes = p.spline()(p.curve_current, 1)
    number = repr
    lines = [
        f"case {index}", f"periods {case.periods}", f"dither {int(bool(case.dither))}", f"seed {case.seed}",
        f"noise_cycles {number(p.noise_cycles if case.noise else 0.0)}",
        f"ring_phase {number(float(case.ring_phase))}", f"period {number(p.period)}",
        f"clock_delay {number(p.clock_delay)}",
        f"references {number(p.references[0])} {number(p.references[1])}",
        "early_delays " + " ".join(number(value) for value in p.reference_delays[:2]),
        "late_delays " + " ".join(number(value) for value in p.reference_delays[2:]),
        "dither_steps " + " ".join(number(value) for value in p.dither_steps), f"curve_word {p.curve_word}",
        f"harmonics {len(p.orders)}",
    ]
    for row in zip(p.orders, p.bridge_amplitude, p.bridge_phase, p.buffer_gain, p.buffer_phase):
        lines.append(" ".join([str(row[0])] + [number(float(value)) for value in row[1:]]))
    lines.append(f"curve {len(p.curve_current)}")
    for row in zip(p.curve_current, p.curve_frequency, slopes):
        lines.append(" ".join(number(float(value)) for value in row))
    lines.append(f"delays {len(p.delay_current)}")
    for row in zip(p.delay_current, p.delay_extra):
        lines.append(" ".join(number(float(value)) for value in row))
    lengths = case.lengths or ()
    lines.append(f"lengths {len(lengths)}")
    lines += [number(value) for value in lengths]
    lines.append("end")
    return "\n".join(lines) + "\n"


def write_input(cases, path):
    if not cases:
        raise ValueError("no cases to run")
    text = [f"gwatsense_model 1\ncases {len(cases)}\n"]
    text += [_case_text(index, case) for index, case in enumerate(cases)]
    text.append("done\n")
    Path(path).write_text("".join(text))


def read_output(path, cases):
    lines = Path(path).read_text().split("\n")
    if lines[:2] != ["gwatsense_model 1", f"cases {len(cases)}"]:
        raise ValueError(f"{path} does not start as a model output of {len(cases)} cases")
    position = 2
    runs = []
    for index, case in enumerate(cases):
        header = lines[position].split()
        if header[:3] != ["case", str(index), str(case.periods)] or header[3:4] != ["noise_cycles_estimate"] \
                or len(header) != 5:
            raise ValueError(f"{path}: expected case {index} of {case.periods} periods, read {lines[position]!r}")
        rows = -(-case.periods // PACK)
        block = lines[position + 1:position + 1 + rows]
        if len(block) != rows or any(len(row) != 4 * PACK for row in block):
            raise ValueError(f"{path}: case {index} is cut short")
        words = np.frombuffer(bytes.fromhex("".join(block)), dtype=">u2")[:case.periods].astype(int)
        codes = lines[position + 1 + rows].split()
        if len(codes) < 2 or codes[0] != "codes" or len(codes) != 2 + 2 * int(codes[1]):
            raise ValueError(f"{path}: case {index} has a garbled code line")
        pairs = np.array(codes[2:], dtype=int).reshape(-1, 2)
        if lines[position + 2 + rows] != "end":
            raise ValueError(f"{path}: case {index} does not end")
        position += 3 + rows
        runs.append(Run(states=np.concatenate([[counter.MIDDLE], words & 0x7F]), bits=words >> 15,
                        words=(words >> 12) & 7, codes=pairs[:, 1], code_instants=pairs[:, 0],
                        noise_cycles_estimate=_number("noise_cycles_estimate", header[4])))
    if lines[position] != "done":
        raise ValueError(f"{path} does not end after {len(cases)} cases")
    return runs


def run(cases, folder=None, binary=BINARY):
    cases = list(cases)
    binary = Path(binary)
    if not binary.is_file():
        raise FileNotFoundError(f"{binary} is missing; build it with make model")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        source, result = folder / "model_input.txt", folder / "model_output.txt"
        write_input(cases, source)
        done = subprocess.run([str(binary), f"+input={source}", f"+output={result}"],
                              capture_output=True, text=True)
        if done.returncode != 0 or "$fatal" in done.stdout + done.stderr:
            raise RuntimeError(f"the model failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
        return read_output(result, cases)


def sweep(parameters, periods=40000, seed=1, **options):
    # one case a parameter set, each with its own seed, in one run of the binary
    return run([Case(entry, periods, seed=seed + index, **options) for index, entry in enumerate(parameters)])


# replay of a transistor run

class Replay(NamedTuple):
    states: np.ndarray
    counts: np.ndarray
    bits: np.ndarray
    density: float
    channel_density: float
    difference: float


def _record(record):
    if isinstance(record, (str, Path)):
        record = json.loads(Path(record).read_text())
    for key in ("states", "dither", "drive_edges", "ring_phase", "period"):
        if key not in record:
            raise ValueError(f"the replay record has no {key}")
    states = _vector("states", record["states"])
    if states[0] != counter.MIDDLE:
        raise ValueError("the replay record does not start from the release at mid-scale")
    return record


def replay(record, parameters, binary=BINARY):
    # the same periods from the same release state, ring phase and dither words, without the noise
    # estimate, since the transistor run's devices are silent
    record = _record(record)
    states = _vector("states", record["states"]).astype(int)
    periods = states.size - 1
    edges = _vector("drive_edges", record["drive_edges"])
    if edges.size < periods + 1:
        raise ValueError(f"{edges.size} drive edges for {periods} periods")
    if abs(_number("period", record["period"]) / parameters.period - 1) > 1e-6:
        raise ValueError("the record's drive period differs from the block parameters'")
    case = Case(parameters, periods, dither=True, noise=False, ring_phase=record["ring_phase"],
                lengths=np.diff(edges[:periods + 1]))
    result = run([case], binary=binary)[0]

    words = _vector("dither", record["dither"]).astype(int)[:periods]
    if words.size < periods or not np.array_equal(words, result.words):
        raise ValueError(f"the model's dither words {result.words.tolist()} differ from the record's {words.tolist()}")
    model = counter.period_counts(result.states)
    channel = counter.period_counts(states)
    return Replay(states=result.states, counts=model.counts, bits=result.bits, density=model.density,
                  channel_density=channel.density, difference=model.density - channel.density)


def model_difference(record, parameters, binary=BINARY):
    return replay(record, parameters, binary).difference


# analysis

def bit_density(run, discard=DISCARD):
    return measure.density(run.bits, discard)


def settled_codes(run, discard=DISCARD):
    # codes whose 2000 periods all follow the discarded start
    keep = run.code_instants - CODE_PERIODS >= discard
    codes = np.asarray(run.codes)[keep]
    if codes.size == 0:
        raise ValueError("no code after the discarded periods")
    return codes


def _sweep(temps, values, names):
    temps = _vector(names[0], temps)
    values = _vector(names[1], values)
    if temps.size != values.size:
        raise ValueError(f"{temps.size} temperatures against {values.size} {names[1]}")
    if temps.size < 2 or np.any(np.diff(temps) <= 0):
        raise ValueError("temperatures must be at least two, in rising order")
    return temps, values


def _covers(temps, span=SPAN):
    if temps[0] > span[0] + 1e-9 or temps[-1] < span[1] - 1e-9:
        raise ValueError(f"the sweep runs from {temps[0]:g} to {temps[-1]:g} C, not over {span[0]:g} to {span[1]:g} C")


def density_reversals(temps, densities):
    temps, densities = _sweep(temps, densities, ("temps", "densities"))
    _covers(temps)
    return int(np.count_nonzero(np.diff(densities) <= 0))


class Resolution(NamedTuple):
    worst: float
    temp: float
    values: np.ndarray


def resolution_c(temps, codes):
    # rms spread of the codes at each temperature over the local slope of the mean code
    temps = _vector("temps", temps)
    if len(codes) != temps.size or temps.size < 3:
        raise ValueError("resolution needs the codes of three temperatures or more, one set each")
    if np.any(np.diff(temps) <= 0):
        raise ValueError("temperatures must be in rising order")
    sets = [_vector(f"codes at {temp:g} C", values) for temp, values in zip(temps, codes)]
    if any(values.size < 2 for values in sets):
        raise ValueError("each temperature needs two codes or more")
    means = np.array([values.mean() for values in sets])
    spreads = np.array([values.std(ddof=1) for values in sets])
    slopes = np.abs(np.gradient(means, temps))
    values = np.divide(spreads, slopes, out=np.full(temps.size, math.inf), where=slopes > 0)
    index = int(np.argmax(values))
    return Resolution(float(values[index]), float(temps[index]), values)


def peak_excursion(runs):
    if not runs:
        raise ValueError("no state records")
    peaks = []
    for states in runs:
        states = _vector("states", states)
        if np.any(states != np.rint(states)) or np.any((states < 0) | (states >= counter.MODULUS)):
            raise ValueError("states must be 7-bit codes")
        peaks.append(int(np.max(np.abs(states - counter.MIDDLE))))
    return max(peaks)


def _smooth(x, xp, fp):
    # cubic spline inside the points, a straight line along the end slopes beyond them
    x = np.asarray(x, dtype=float)
    xp, fp = np.asarray(xp, dtype=float), np.asarray(fp, dtype=float)
    spline = CubicSpline(xp, fp)
    inside = np.clip(x, xp[0], xp[-1])
    return spline(inside) + spline(inside, 1) * (x - inside)


@dataclass(frozen=True)
class MasterCurve:
    temps: tuple
    density: tuple
    log_rc: tuple

    def __post_init__(self):
        temps, density = _sweep(self.temps, self.density, ("temps", "density"))
        log_rc = _vector("log_rc", self.log_rc)
        if log_rc.size != temps.size:
            raise ValueError(f"{log_rc.size} log_rc values for {temps.size} temperatures")
        if np.any(np.diff(density) <= 0):
            raise ValueError("the master density must rise with temperature")
        if np.any(np.diff(log_rc) == 0) or np.unique(np.sign(np.diff(log_rc))).size != 1:
            raise ValueError("the master log_rc must move one way with temperature")
        for name, values in (("temps", temps), ("density", density), ("log_rc", log_rc)):
            object.__setattr__(self, name, tuple(values.tolist()))

    def temperature(self, density):
        return _smooth(density, self.density, self.temps)

    def log_rc_at(self, density):
        return _smooth(density, self.density, self.log_rc)

    def temperature_at_log_rc(self, log_rc):
        order = np.argsort(self.log_rc)
        return _smooth(log_rc, np.array(self.log_rc)[order], np.array(self.temps)[order])

    def log_rc_at_temperature(self, temp):
        return _smooth(temp, self.temps, self.log_rc)


def write_master(curve, path, source):
    lines = [f"# generated by {source}; not edited by hand", "# temp_c density log_rc"]
    lines += [f"{t:.2f} {d:.7f} {x:.7f}" for t, d, x in zip(curve.temps, curve.density, curve.log_rc)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_master(path=MASTER):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        values = line.split()
        if len(values) != 3:
            raise ValueError(f"{path}:{number}: expected temp, density and log_rc")
        rows.append([_number(f"{path}:{number}", value) for value in values])
    if not rows:
        raise ValueError(f"{path} holds no master curve")
    temps, density, log_rc = zip(*rows)
    return MasterCurve(temps, density, log_rc)


class Correction(NamedTuple):
    worst: float
    temp: float
    errors: np.ndarray


def _at(temps, values, trim):
    index = np.flatnonzero(np.abs(temps - trim) < 1e-6)
    if index.size != 1:
        raise ValueError(f"the die has no reading at its trim temperature {trim:g} C")
    return values[index[0]]


def _worst(temps, errors):
    index = int(np.argmax(np.abs(errors)))
    return Correction(float(errors[index]), float(temps[index]), errors)


def two_point_error(master, temps, densities, trims=TWO_POINT_TRIMS):
    # reading r = master^-1(density); corrected T = T1 + (r - r1) (T2 - T1) / (r2 - r1)
    temps, densities = _sweep(temps, densities, ("temps", "densities"))
    _covers(temps)
    low, high = (_number("trim", trim) for trim in trims)
    if not low < high:
        raise ValueError("the two trim temperatures must differ and rise")
    readings = master.temperature(densities)
    first, second = _at(temps, readings, low), _at(temps, readings, high)
    if first == second:
        raise ValueError("the die reads the same at both trim temperatures")
    corrected = low + (readings - first) * (high - low) / (second - first)
    return _worst(temps, corrected - temps)


def one_point_error(master, temps, densities, trim=ONE_POINT_TRIM):
    # x = X(density) on the master's ln(RC) axis; offset dx = x(T0) - x_m(T0); corrected T = x_m^-1(x - dx)
    temps, densities = _sweep(temps, densities, ("temps", "densities"))
    _covers(temps)
    trim = _number("trim", trim)
    readings = master.log_rc_at(densities)
    offset = _at(temps, readings, trim) - master.log_rc_at_temperature(np.array([trim]))[0]
    corrected = master.temperature_at_log_rc(readings - offset)
    return _worst(temps, corrected - temps)
