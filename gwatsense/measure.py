import math
import operator
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np


class CcoFit(NamedTuple):
    swing: float
    gain: float
    nonlinearity: float


def _number(name, value):
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _integer(name, value, minimum):
    try:
        number = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be an integer, got {value!r}") from None
    if number < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {number}")
    return number


def _vector(name, values, dtype=float):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not a numeric vector: {exc}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _trace(t, v, time_name="t", value_name="v"):
    t = _vector(time_name, t)
    v = _vector(value_name, v)
    if t.size != v.size:
        raise ValueError(f"{time_name} and {value_name} differ in length ({t.size} and {v.size})")
    if t.size < 2:
        raise ValueError(f"{time_name} needs at least two points")
    # equal times are allowed because ngspice text output can round two close points to one value
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{time_name} is not in increasing order")
    return t, v


def _edges(t, v, level, rising):
    high = v >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def crossings(t, v, level, rising=True):
    t, v = _trace(t, v)
    return _edges(t, v, _number("level", level), bool(rising))


def frequency(t, v, level, start=None, stop=None):
    edges = crossings(t, v, level)
    if start is not None:
        edges = edges[edges >= _number("start", start)]
    if stop is not None:
        edges = edges[edges <= _number("stop", stop)]
    if edges.size < 2:
        raise ValueError(f"need two rising crossings of {level} in the window, found {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def sample_bits(t, v, clock_t, clock_v, level, delay):
    t, v = _trace(t, v)
    clock_t, clock_v = _trace(clock_t, clock_v, "clock_t", "clock_v")
    level = _number("level", level)

    times = _edges(clock_t, clock_v, level, True) + _number("delay", delay)
    times = times[(times >= t[0]) & (times <= t[-1])]
    if times.size == 0:
        raise ValueError("no clock edge plus delay falls inside the record")
    return (np.interp(times, t, v) >= level).astype(int)


def density(bits, discard=0):
    bits = _vector("bits", bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must hold only 0 and 1")
    discard = _integer("discard", discard, 0)
    if discard >= bits.size:
        raise ValueError(f"no bits left after discarding {discard} of {bits.size}")
    return float(bits[discard:].mean())


def cco_fit(currents, frequencies):
    currents = _vector("currents", currents)
    frequencies = _vector("frequencies", frequencies)
    if currents.size != frequencies.size:
        raise ValueError(f"{currents.size} currents against {frequencies.size} frequencies")
    if np.unique(currents).size < 3:
        raise ValueError("a line fit needs at least three distinct currents")

    offset = currents.mean()
    gain, intercept = np.polyfit(currents - offset, frequencies, 1)
    deviation = frequencies - (intercept + gain * (currents - offset))
    swing = frequencies.max() - frequencies.min()
    if swing <= 0:
        raise ValueError("frequency does not change with current")
    return CcoFit(float(swing), float(gain), float(100 * np.abs(deviation).max() / swing))


def trim_search(measure, target, bits=6, falling=True):
    target = _number("target", target)
    bits = _integer("bits", bits, 1)
    top = 2**bits - 1
    values = {}

    def value(code):
        if code not in values:
            values[code] = _number(f"measure({code})", measure(code))
        return values[code]

    # successive approximation
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if (value(trial) > target) == falling:
            code = trial

    neighbours = [c for c in (code - 1, code, code + 1) if 0 <= c <= top]
    for neighbour in neighbours:
        value(neighbour)

    _monotonic(values, falling)
    return _closest(values, neighbours, target, top)


def _monotonic(values, falling):
    codes = sorted(values)
    steps = np.diff([values[c] for c in codes])
    reversals = steps > 0 if falling else steps < 0
    if np.any(reversals):
        seen = ", ".join(f"{c}: {values[c]:.6g}" for c in codes)
        direction = "falls" if falling else "rises"
        raise ValueError(f"measure is not monotonic as the code {direction} ({seen})")


def _closest(values, candidates, target, top):
    best = min(candidates, key=lambda c: abs(values[c] - target))

    # the ends are accepted only within half a step of the target
    if best in (0, top):
        inner = 1 if best == 0 else top - 1
        if abs(values[best] - target) > abs(values[best] - values[inner]) / 2:
            raise ValueError(
                f"target {target:.6g} lies outside the trim range, code {best} gives {values[best]:.6g}"
            )
    return best, values[best]


def trim_interpolate(measure, target, bits=6, falling=True, rounds=4, spread=2, guess=None):
    # measure(codes) returns one value a code and may run them side by side; a nearly linear
    # DAC lands within a code or two of the target after one interpolation, and the codes within
    # spread of the guess are measured together; a guess from elsewhere takes the place of the
    # first interpolation
    target = _number("target", target)
    bits = _integer("bits", bits, 1)
    spread = _integer("spread", spread, 1)
    top = 2**bits - 1
    values = {}

    def add(codes):
        codes = sorted({c for c in codes if 0 <= c <= top} - set(values))
        if codes:
            results = list(measure(codes))
            if len(results) != len(codes):
                raise ValueError(f"measure gave {len(results)} values for {len(codes)} codes")
            for code, result in zip(codes, results):
                values[code] = _number(f"measure({code})", result)
            _monotonic(values, falling)

    def above(code):
        return (values[code] > target) == falling

    if guess is None:
        add([top // 4, top - top // 4])
    else:
        guess = _integer("guess", guess, 0)
        if guess > top:
            raise ValueError(f"guess {guess} outside 0 to {top}")
        add(range(guess - spread, guess + spread + 1))
    for _ in range(rounds):
        codes = sorted(values)
        low = max((c for c in codes if above(c)), default=None)
        high = min((c for c in codes if not above(c)), default=None)

        # beyond every code measured: step on along the slope of the two nearest, or go to the
        # end of the range
        if low is None or high is None:
            end = 0 if low is None else top
            inner = 1 if end == 0 else top - 1
            near = sorted(codes, key=lambda c: abs(c - end))[:2]
            if len(near) == 2 and end not in values:
                slope = (values[near[1]] - values[near[0]]) / (near[1] - near[0])
                step = int(round(near[0] + (target - values[near[0]]) / slope)) if slope else end
                if 0 < step < top and step not in values:
                    add(range(step - spread, step + spread + 1))
                    continue
            if end in values:
                add([inner])
                return _closest(values, [end, inner], target, top)
            add([end])
            continue

        # the values are checked monotonic, so the closest code is one of an adjacent pair
        if high == low + 1:
            return _closest(values, (low, high), target, top)

        slope = (values[high] - values[low]) / (high - low)
        guess = int(round(low + (target - values[low]) / slope))
        guess = min(max(guess, low + 1), high - 1)
        add(range(guess - spread, guess + spread + 1))
    raise ValueError(f"trim did not settle in {rounds} rounds ({sorted(values.items())})")


def _periods(t, period, t0):
    period = _number("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    t0 = _number("t0", t0)
    if t0 < t[0]:
        raise ValueError(f"t0 = {t0:.6g} lies before the record start {t[0]:.6g}")
    count = math.floor((t[-1] - t0) / period + 1e-9)
    if count < 1:
        raise ValueError("the record holds no whole period after t0")
    return period, t0, count


def _orders(orders):
    if orders is None:
        raise ValueError("orders is missing")
    try:
        orders = [_integer("order", k, 1) for k in orders]
    except TypeError:
        raise ValueError(f"orders must be a sequence of integers, got {orders!r}") from None
    if not orders:
        raise ValueError("orders is empty")
    return np.array(orders)


def harmonics(t, x, period, t0, orders=(1, 3, 5, 7, 9)):
    t, x = _trace(t, x, "t", "x")
    period, t0, count = _periods(t, period, t0)
    orders = _orders(orders)

    # uniform grid, finer than the record and than the highest order
    steps = np.diff(t)
    typical = np.median(steps[steps > 0])
    points = int(np.clip(2 * math.ceil(period / typical), 64 * orders.max(), 2**16))

    phase = (np.arange(points) + 0.5) / points
    times = t0 + period * (np.arange(count)[:, None] + phase[None, :])
    cycle = np.interp(times, t, x).mean(axis=0)

    angle = 2 * np.pi * orders[:, None] * phase[None, :]
    in_phase = 2 * (cycle * np.sin(angle)).mean(axis=1)
    quadrature = 2 * (cycle * np.cos(angle)).mean(axis=1)
    return np.hypot(in_phase, quadrature), np.degrees(np.arctan2(quadrature, in_phase))


def _integral(t, x, points):
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)))
    index = np.clip(np.searchsorted(t, points, side="right") - 1, 0, t.size - 2)
    width = t[index + 1] - t[index]
    slope = np.divide(x[index + 1] - x[index], width, out=np.zeros_like(width), where=width > 0)
    offset = points - t[index]
    return area[index] + offset * (x[index] + slope * offset / 2)


def demodulate(t, x, period, t0, ref_deg):
    t, x = _trace(t, x, "t", "x")
    period, t0, count = _periods(t, period, t0)
    ref = _number("ref_deg", ref_deg) % 360
    end = t0 + count * period

    # the reference toggles every half period, so integrate x exactly between toggles
    toggles = t0 + period * (ref / 360 + np.arange(-1, 2 * count + 1) / 2)
    bounds = np.unique(np.concatenate(([t0, end], toggles[(toggles > t0) & (toggles < end)])))
    middle = (bounds[:-1] + bounds[1:]) / 2
    sign = np.where(((middle - t0) / period * 360 - ref) % 360 < 180, 1.0, -1.0)
    return float(np.sum(sign * np.diff(_integral(t, x, bounds))) / count)


def demodulate_harmonics(amplitudes, phases_deg, orders, period, ref_deg):
    amplitudes = _vector("amplitudes", amplitudes)
    phases = np.radians(_vector("phases_deg", phases_deg))
    orders = _orders(orders)
    if not amplitudes.size == phases.size == orders.size:
        raise ValueError("amplitudes, phases_deg and orders differ in length")
    period = _number("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    ref = math.radians(_number("ref_deg", ref_deg))

    # even orders cancel between the two half periods
    omega = 2 * np.pi / period
    odd = orders % 2
    terms = 4 * odd * amplitudes / (orders * omega) * np.cos(orders * ref + phases)
    return float(terms.sum())


def loop_density(c_early, c_late):
    c_early = _number("c_early", c_early)
    c_late = _number("c_late", c_late)
    if not c_early > 0 > c_late:
        raise ValueError(
            f"the phase lies outside the reference window (c_early = {c_early:.6g}, c_late = {c_late:.6g})"
        )
    return c_early / (c_early - c_late)


def phase_margin(frequencies, loop_gain):
    frequencies = _vector("frequencies", frequencies)
    gain = _vector("loop_gain", loop_gain, complex)
    if frequencies.size != gain.size:
        raise ValueError(f"{frequencies.size} frequencies against {gain.size} loop gain points")
    if frequencies.size < 2:
        raise ValueError("need at least two frequencies")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")

    # loop_gain carries the sign that gives a negative-feedback loop a phase near 0 at low frequency
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop gain phase is {phase[0]:.1f} deg at the lowest frequency, expected near 0")
    if magnitude[0] <= 1:
        raise ValueError("loop gain starts at or below unity")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise ValueError("loop gain never falls to unity")

    i = below[0] - 1
    fraction = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
    log_frequency = np.log(frequencies)
    unity = math.exp(log_frequency[i] + fraction * (log_frequency[i + 1] - log_frequency[i]))
    margin = 180 + phase[i] + fraction * (phase[i + 1] - phase[i])
    # a phase that the unwrapping carried past +-180 is the same angle: the margin lies in
    # (-180, 180], so a loop whose phase reached +170 degrees reads -10, not 350
    margin = 180 - (180 - margin) % 360
    return float(margin), unity


def worst(values, sense):
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    if not isinstance(values, Mapping) or not values:
        raise ValueError("values must be a non-empty mapping of name to value")
    checked = {name: _number(f"value of {name}", value) for name, value in values.items()}
    pick = max if sense == "max" else min
    name = pick(checked, key=checked.get)
    return name, checked[name]


class TrimSteps(NamedTuple):
    lsb: float
    dnl: dict
    worst_code: int
    worst: float


def trim_steps(values):
    # values maps consecutive codes to the ring frequency; dnl[code] is the step from code to
    # code + 1 against the mean step, and the mean step takes the sign of the trim
    if not isinstance(values, Mapping) or len(values) < 3:
        raise ValueError("trim steps need a mapping of at least three codes")
    codes = sorted(_integer("code", code, 0) for code in values)
    if codes[-1] - codes[0] != len(codes) - 1:
        raise ValueError(f"codes are not consecutive: {codes}")
    frequencies = np.array([_number(f"value of code {code}", values[code]) for code in codes])
    steps = np.diff(frequencies)
    lsb = (frequencies[-1] - frequencies[0]) / (len(codes) - 1)
    if lsb == 0:
        raise ValueError("the frequency does not change over the codes")
    dnl = steps / lsb - 1
    index = int(np.argmax(np.abs(dnl)))
    return TrimSteps(float(lsb), {code: float(value) for code, value in zip(codes, dnl)}, codes[index],
                     float(abs(dnl[index])))


def trim_error(frequency, target, lsb):
    # signed distance from the target in trim steps, positive above it
    lsb = _number("lsb", lsb)
    if lsb == 0:
        raise ValueError("lsb must not be zero")
    return (_number("frequency", frequency) - _number("target", target)) / abs(lsb)


class Transfer(NamedTuple):
    gain: float
    phase_deg: float
    change_pct: dict


def harmonic_transfer(t, current_in, current_out, period, t0, orders=(1, 3, 5, 7, 9)):
    # gain and phase of the fundamental from in to out, and for each higher order the change of its
    # share of the fundamental, in percent of the share at the input; a lag is a negative phase
    orders = _orders(orders)
    if orders[0] != 1:
        raise ValueError(f"the first order must be the fundamental, got {orders[0]}")
    amplitudes_in, phases_in = harmonics(t, current_in, period, t0, orders)
    amplitudes_out, phases_out = harmonics(t, current_out, period, t0, orders)
    if amplitudes_in[0] == 0 or amplitudes_out[0] == 0:
        raise ValueError("a trace has no fundamental")
    share_in = amplitudes_in[1:] / amplitudes_in[0]
    share_out = amplitudes_out[1:] / amplitudes_out[0]
    if np.any(share_in == 0):
        raise ValueError("the input holds none of some order, so its change has no scale")
    change = 100 * (share_out / share_in - 1)
    phase = (phases_out[0] - phases_in[0] + 180) % 360 - 180
    return Transfer(float(amplitudes_out[0] / amplitudes_in[0]), float(phase),
                    {int(order): float(value) for order, value in zip(orders[1:], change)})


def corner_frequency(frequencies, response):
    # first frequency where the magnitude falls 3 dB below its value at the lowest frequency
    frequencies = _vector("frequencies", frequencies)
    magnitude = np.abs(_vector("response", response, complex))
    if frequencies.size != magnitude.size:
        raise ValueError(f"{frequencies.size} frequencies against {magnitude.size} response points")
    if frequencies.size < 2:
        raise ValueError("need at least two frequencies")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if magnitude[0] == 0:
        raise ValueError("the response is zero at the lowest frequency")
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude <= level)
    if below.size == 0:
        raise ValueError("the response never falls 3 dB inside the sweep")
    i = below[0] - 1
    fraction = (magnitude[i] - level) / (magnitude[i] - magnitude[i + 1])
    return float(math.exp(math.log(frequencies[i]) + fraction * math.log(frequencies[i + 1] / frequencies[i])))


def exact_harmonics(t, x, period, t0, orders=(1, 3, 5, 7, 9)):
    # as harmonics, but integrated exactly over the record as drawn between its points, so an
    # edge shorter than the time step keeps its place to a small fraction of a picosecond
    t, x = _trace(t, x, "t", "x")
    period, t0, count = _periods(t, period, t0)
    orders = _orders(orders)
    end = t0 + count * period
    inside = (t > t0) & (t < end)
    times = np.concatenate(([t0], t[inside], [end])) - t0
    values = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(end, t, x)]))

    width = np.diff(times)
    keep = width > 0
    slope = np.diff(values)[keep] / width[keep]
    start, width = times[:-1][keep], width[keep]

    # each straight piece against exp(-j w t), with exp(-j w dt) - 1 written without cancellation
    omega = 2 * np.pi * orders[:, None] / period
    s = -1j * omega
    angle = omega * width[None, :]
    step = -2 * np.sin(angle / 2) ** 2 - 1j * np.sin(angle)
    ends = (np.exp(s[:, 0] * times[-1]) * values[-1] - values[0]) / s[:, 0]
    pieces = (slope[None, :] * np.exp(s * start[None, :]) * step).sum(axis=1) / s[:, 0] ** 2
    coefficient = 2 * (ends - pieces) / (count * period)
    in_phase, quadrature = -coefficient.imag, coefficient.real
    return np.hypot(in_phase, quadrature), np.degrees(np.arctan2(quadrature, in_phase))


def fundamental_lag(t, x, reference, period, t0):
    # phase of x's fundamental less the reference's, in degrees within (-180, 180]
    t, x = _trace(t, x, "t", "x")
    _, reference = _trace(t, reference, "t", "reference")
    _, phase = exact_harmonics(t, x, period, t0, (1,))
    _, phase_reference = exact_harmonics(t, reference, period, t0, (1,))
    lag = (phase[0] - phase_reference[0]) % 360
    return float(lag - 360 if lag > 180 else lag)


class StepResponse(NamedTuple):
    dip: float
    overshoot: float
    settle: float


def step_response(t, v, start, stop, band):
    # a supply that sags after a load step at start: the dip below its value at start, the
    # overshoot above its value at stop after the lowest point, and the time from start until it
    # last leaves the band around its value at stop
    t, v = _trace(t, v)
    start, stop, band = _number("start", start), _number("stop", stop), _number("band", band)
    if band <= 0:
        raise ValueError(f"band must be positive, got {band}")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"start {start:.6g} and stop {stop:.6g} must lie in order inside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    if times.size < 4:
        raise ValueError("fewer than two points between start and stop")

    lowest = int(np.argmin(values))
    outside = np.flatnonzero(np.abs(values - values[-1]) > band)
    settle = times[outside[-1] + 1] - start if outside.size else 0.0
    return StepResponse(float(values[0] - values[lowest]), float(values[lowest:].max() - values[-1]),
                        float(settle))


def line_residual(x0, y0, x1, y1, x, y):
    # y less the straight line through (x0, y0) and (x1, y1), taken at x
    x0, y0, x1, y1 = (_number(name, value) for name, value in
                      (("x0", x0), ("y0", y0), ("x1", x1), ("y1", y1)))
    x, y = _number("x", x), _number("y", y)
    if x0 == x1:
        raise ValueError("the line needs two different x")
    return y - (y0 + (y1 - y0) * (x - x0) / (x1 - x0))


def edge_phase(edges, times):
    # cycles from the first edge at each time, straight between edges, as a counter that could
    # count fractions of a cycle would read them
    edges = _vector("edges", edges)
    times = _vector("times", times)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be at least two strictly rising times")
    if np.any(times < edges[0]) or np.any(times > edges[-1]):
        raise ValueError("a time falls outside the edges")
    return np.interp(times, edges, np.arange(edges.size, dtype=float))


def trace_integral(t, x, times):
    # the integral of a drawn trace from its start to each time
    t, x = _trace(t, x, "t", "x")
    times = _vector("times", times)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("a time falls outside the trace")
    return _integral(t, x, times)


def switched_counts(cumulative, bounds, rises, falls):
    """Each period's integral from bounds[n] to bounds[n + 1], counted up while the reference is
    high and down while it is low, as the counter counts; cumulative maps times to the integral
    from a fixed start. rises and falls are the reference's edges, which must alternate."""
    bounds = _vector("bounds", bounds)
    rises, falls = np.sort(_vector("rises", rises)), np.sort(_vector("falls", falls))
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("bounds must be at least two strictly rising times")
    edges = np.concatenate([rises, falls])
    levels = np.concatenate([np.ones(rises.size), -np.ones(falls.size)])
    order = np.argsort(edges, kind="stable")
    edges, levels = edges[order], levels[order]
    if np.any(np.diff(levels) == 0) or np.any(np.diff(edges) <= 0):
        raise ValueError("the reference's rises and falls do not alternate")
    counts = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = edges[(edges > start) & (edges < stop)]
        before = np.flatnonzero(edges <= start)
        if before.size == 0:
            raise ValueError(f"the reference's level at {start:.6g} is not known")
        level = levels[before[-1]]
        points = np.concatenate(([start], inside, [stop]))
        pieces = np.diff(cumulative(points))
        signs = level * (-1.0) ** np.arange(pieces.size)
        counts.append(float(np.sum(signs * pieces)))
    return np.array(counts)


def balance_density(c_early, c_late):
    # loop_density whichever way the counts are signed, since the density is their ratio
    c_early, c_late = _number("c_early", c_early), _number("c_late", c_late)
    if c_early < 0 < c_late:
        c_early, c_late = -c_early, -c_late
    return loop_density(c_early, c_late)


def interval_harmonics(t, x, period, bounds, orders=(1, 3, 5, 7, 9)):
    """Amplitudes and phases (sine convention from bounds[0], as harmonics) of x over the
    intervals between bounds, fitted by least squares with one constant an interval, so that a
    step between intervals (a dither word) does not leak into the harmonics."""
    t, x = _trace(t, x, "t", "x")
    period = _number("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    bounds = _vector("bounds", bounds)
    orders = _orders(orders)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("bounds must be at least two strictly rising times")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise ValueError("the bounds reach outside the record")
    steps = np.diff(t)
    typical = np.median(steps[steps > 0])
    points = int(np.clip(math.ceil((bounds[-1] - bounds[0]) / typical), 64 * orders.max(), 2**18))
    times = bounds[0] + (bounds[-1] - bounds[0]) * (np.arange(points) + 0.5) / points
    values = np.interp(times, t, x)
    angle = 2 * np.pi * orders[None, :] * (times[:, None] - bounds[0]) / period
    interval = np.searchsorted(bounds, times, side="right") - 1
    constants = (interval[:, None] == np.arange(bounds.size - 1)[None, :]).astype(float)
    design = np.hstack([np.sin(angle), np.cos(angle), constants])
    solution = np.linalg.lstsq(design, values, rcond=None)[0]
    in_phase, quadrature = solution[:orders.size], solution[orders.size:2 * orders.size]
    return np.hypot(in_phase, quadrature), np.degrees(np.arctan2(quadrature, in_phase))


def edge_frequency(edges):
    # the frequency of each cycle between rising edges, placed at the cycle's middle
    edges = _vector("edges", edges)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be at least three strictly rising times")
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def cycle_lag(t, current, taps, period, bounds):
    """How far a ring's frequency lags its current: both taken one ring cycle at a time, between
    rising zero crossings of the differential taps (the current as its mean over the cycle), and
    their fundamentals fitted over the intervals between bounds on a uniform grid."""
    t, current = _trace(t, current, "t", "current")
    _, taps = _trace(t, taps, "t", "taps")
    edges = crossings(t, taps, 0.0)
    middle, frequency = edge_frequency(edges)
    mean = np.diff(trace_integral(t, current, edges)) / np.diff(edges)
    fits = [interval_harmonics(middle, values, period, bounds, (1,)) for values in (mean, frequency)]
    if not fits[0][0][0] > 0 or not fits[1][0][0] > 0:
        raise ValueError("the current or the ring's frequency carries no modulation")
    lag = (fits[0][1][0] - fits[1][1][0] + 180) % 360 - 180
    return float(lag / 360 * period)
