import math

import numpy as np
import pytest

from gwatsense.measure import (
    balance_density,
    cycle_lag,
    edge_frequency,
    edge_phase,
    interval_harmonics,
    switched_counts,
    trace_integral,
    cco_fit,
    crossings,
    demodulate,
    demodulate_harmonics,
    density,
    frequency,
    harmonics,
    loop_density,
    phase_margin,
    sample_bits,
    trim_interpolate,
    trim_search,
    worst,
)

PERIOD = 500e-9
T0 = 130e-9
ORDERS = (1, 3, 5, 7, 9)
AMPLITUDES = (5.5e-6, 1.1e-6, -0.0, 0.3e-6, 0.12e-6)
PHASES = (38.0, -61.0, 0.0, 125.0, -150.0)


def uneven_time(stop, step, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def bridge_current(t):
    phase = 2 * np.pi * (t - T0) / PERIOD
    return sum(a * np.sin(k * phase + np.radians(p)) for k, a, p in zip(ORDERS, AMPLITUDES, PHASES))


def square(t, period, t0, high=1.0, low=-1.0):
    return np.where(((t - t0) / period) % 1 < 0.5, high, low)


# crossings and frequency

def test_crossings_rising_and_falling():
    t = uneven_time(10e-9, 10e-12)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * 5e8 * t)

    rising = crossings(t, v, 0.6)
    falling = crossings(t, v, 0.6, rising=False)
    assert np.allclose(rising, np.arange(1, 5) * 2e-9, rtol=0, atol=2e-12)
    assert np.allclose(falling, np.arange(5) * 2e-9 + 1e-9, rtol=0, atol=2e-12)


def test_crossing_at_a_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert crossings(t, v, 0.5).tolist() == [1.0]
    assert crossings(t, v, 0.5, rising=False).tolist() == [3.0]
    assert crossings(t, v, 0.75).tolist() == [1.5]


@pytest.mark.parametrize(
    "t, v, level",
    [
        ([0, 1, 2], [0, 1], 0.5),
        ([0, 2, 1], [0, 1, 0], 0.5),
        ([0, 1, 2], [0, np.nan, 0], 0.5),
        ([0, 1, 2], [0, 1, 0], None),
        ([], [], 0.5),
        (None, [0, 1], 0.5),
        ([0, 1, 2], ["a", "b", "c"], 0.5),
    ],
    ids=["ragged", "time-backwards", "nan", "no-level", "empty", "missing", "words"],
)
def test_crossings_reject(t, v, level):
    with pytest.raises(ValueError):
        crossings(t, v, level)


def test_frequency_with_window():
    t = uneven_time(40e-9, 20e-12)
    phase = np.where(t < 20e-9, 5e8 * t, 10 + 4.5e8 * (t - 20e-9))
    v = 0.6 + 0.6 * np.sin(2 * np.pi * phase)

    assert frequency(t, v, 0.6, stop=20e-9) == pytest.approx(5e8, rel=1e-4)
    assert frequency(t, v, 0.6, start=20e-9) == pytest.approx(4.5e8, rel=1e-4)


def test_frequency_of_pulse_uses_rising_edges():
    t = uneven_time(20e-9, 5e-12)
    v = np.where((t % 2e-9) < 0.4e-9, 1.2, 0.0)
    assert frequency(t, v, 0.6) == pytest.approx(5e8, rel=1e-3)


def test_frequency_rejects_single_edge():
    t = uneven_time(10e-9, 10e-12)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * 5e8 * t)
    with pytest.raises(ValueError, match="two rising crossings"):
        frequency(t, v, 0.6, start=3e-9, stop=4.5e-9)
    with pytest.raises(ValueError):
        frequency(t, v, 2.0)


# bitstream

def sampled_pattern():
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    t = np.linspace(0, 100e-9, 10001)
    slot = np.minimum(((t - 2e-9) // 10e-9).astype(int), 9)
    data = np.where(slot < 0, 0, np.take(pattern, slot)) * 1.2
    clock = np.where((t % 10e-9) >= 5e-9, 1.2, 0.0)
    return pattern, t, data, clock


def test_sample_bits_on_rising_edges():
    pattern, t, data, clock = sampled_pattern()

    assert sample_bits(t, data, t, clock, 0.6, 1e-9).tolist() == pattern
    assert sample_bits(t, data, t, clock, 0.6, 8e-9).tolist() == pattern[1:]
    assert sample_bits(t, data, t, clock, 0.6, -4e-9).tolist() == [0] + pattern[:-1]


def test_sample_bits_rejects():
    pattern, t, data, clock = sampled_pattern()
    with pytest.raises(ValueError, match="inside the record"):
        sample_bits(t[:100], data[:100], t, clock, 0.6, 1e-9)
    with pytest.raises(ValueError):
        sample_bits(t, data[:-1], t, clock, 0.6, 1e-9)
    with pytest.raises(ValueError):
        sample_bits(t, data, t, clock, 0.6, float("nan"))


def test_density():
    assert density([1, 0, 1, 1]) == 0.75
    assert density([1, 1, 0, 0, 1, 0], discard=2) == 0.25
    assert density(np.array([True, False, False, False])) == 0.25


@pytest.mark.parametrize(
    "bits, discard",
    [([1, 0, 2], 0), ([1, np.nan], 0), ([], 0), ([1, 0], 2), ([1, 0], -1), ([1, 0], 0.5), (None, 0)],
    ids=["two", "nan", "empty", "all-discarded", "negative", "fraction", "missing"],
)
def test_density_rejects(bits, discard):
    with pytest.raises(ValueError):
        density(bits, discard)


# cco curve

def test_cco_fit_known_bow():
    fit = cco_fit([0.0, 1e-6, 2e-6], [0.0, 1e8, 4e8])
    assert fit.swing == pytest.approx(4e8)
    assert fit.gain == pytest.approx(2e14)
    assert fit.nonlinearity == pytest.approx(100 / 6)


def test_cco_fit_falling_line():
    current = np.linspace(10e-6, 30e-6, 9)
    fit = cco_fit(current, 900e6 - 2e13 * current)
    assert fit.gain == pytest.approx(-2e13)
    assert fit.swing == pytest.approx(4e8)
    assert fit.nonlinearity < 1e-6


@pytest.mark.parametrize(
    "current, freq",
    [
        ([1e-6, 2e-6, 2e-6], [1e8, 2e8, 3e8]),
        ([1e-6, 2e-6, 3e-6], [1e8, np.nan, 3e8]),
        ([1e-6, 2e-6, 3e-6], [1e8, 2e8]),
        ([1e-6, 2e-6, 3e-6], [1e8, 1e8, 1e8]),
        ([], []),
    ],
    ids=["two-distinct", "nan", "ragged", "flat", "empty"],
)
def test_cco_fit_rejects(current, freq):
    with pytest.raises(ValueError):
        cco_fit(current, freq)


# trim search

class Curve:
    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.function(code)


def test_trim_search_falling_curve():
    curve = Curve(lambda code: 800e6 - 5e6 * code)
    assert trim_search(curve, 612e6) == (38, 610e6)
    assert len(curve.calls) <= 8 and len(set(curve.calls)) == len(curve.calls)


def test_trim_search_rising_curve():
    curve = Curve(lambda code: 300e6 + 5e6 * code)
    assert trim_search(curve, 486.5e6, falling=False) == (37, 485e6)
    assert len(curve.calls) <= 8


@pytest.mark.parametrize("falling", [True, False])
def test_trim_search_bends_and_ends(falling):
    def bent(code):
        x = code / 63
        value = 400e6 + 300e6 * (x - 0.3 * x * x)
        return 1100e6 - value if falling else value

    for code in (0, 1, 17, 40, 62, 63):
        assert trim_search(bent, bent(code) + 1e3, falling=falling)[0] == code
    assert trim_search(bent, bent(5), bits=6, falling=falling) == (5, bent(5))


def test_trim_search_rejects_wrong_direction():
    with pytest.raises(ValueError, match="not monotonic"):
        trim_search(lambda code: 300e6 + 5e6 * code, 486.5e6, falling=True)
    with pytest.raises(ValueError, match="not monotonic"):
        trim_search(lambda code: 800e6 - 5e6 * code, 612e6, falling=False)


def test_trim_search_rejects_glitch():
    def glitch(code):
        return 800e6 - 5e6 * code + (40e6 if code == 38 else 0)

    with pytest.raises(ValueError, match="not monotonic"):
        trim_search(glitch, 612e6)


@pytest.mark.parametrize(
    "target, measure, bits",
    [
        (900e6, lambda code: 800e6 - 5e6 * code, 6),
        (400e6, lambda code: 800e6 - 5e6 * code, 6),
        (612e6, lambda code: float("nan"), 6),
        (612e6, lambda code: None, 6),
        (None, lambda code: 800e6 - 5e6 * code, 6),
        (612e6, lambda code: 800e6 - 5e6 * code, 0),
    ],
    ids=["above-range", "below-range", "nan", "none", "no-target", "no-bits"],
)
def test_trim_search_rejects(target, measure, bits):
    with pytest.raises(ValueError):
        trim_search(measure, target, bits=bits)


# harmonics and demodulation

def test_harmonics_of_known_mix():
    t = uneven_time(T0 + 6.4 * PERIOD, 2e-9)
    amplitudes, phases = harmonics(t, bridge_current(t), PERIOD, T0)

    assert np.allclose(amplitudes, np.abs(AMPLITUDES), rtol=0, atol=2e-9)
    for amplitude, phase, expected in zip(AMPLITUDES, phases, PHASES):
        if amplitude:
            assert phase == pytest.approx(expected, abs=0.1)


def test_harmonics_of_square_drive():
    t = uneven_time(T0 + 4 * PERIOD, 0.5e-9)
    amplitudes, phases = harmonics(t, square(t, PERIOD, T0), PERIOD, T0, orders=(1, 2, 3))

    assert amplitudes[0] == pytest.approx(4 / np.pi, rel=2e-3)
    assert amplitudes[1] < 5e-3
    assert amplitudes[2] == pytest.approx(4 / (3 * np.pi), rel=5e-3)
    assert phases[0] == pytest.approx(0, abs=0.3)
    assert phases[2] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize(
    "period, t0, orders",
    [(PERIOD, -1e-9, ORDERS), (PERIOD, 2e-6, ORDERS), (0, T0, ORDERS), (PERIOD, T0, ()),
     (PERIOD, T0, (1, 0)), (PERIOD, T0, (1.5,)), (None, T0, ORDERS)],
    ids=["before-record", "no-whole-period", "zero-period", "no-orders", "order-zero", "fractional-order",
         "missing-period"],
)
def test_harmonics_rejects(period, t0, orders):
    t = uneven_time(T0 + 3.5 * PERIOD, 2e-9)
    with pytest.raises(ValueError):
        harmonics(t, bridge_current(t), period, t0, orders)


def oracle(ref_deg):
    omega = 2 * np.pi / PERIOD
    return sum(
        4 * a / (k * omega) * math.cos(math.radians(k * ref_deg + p))
        for k, a, p in zip(ORDERS, AMPLITUDES, PHASES)
    )


@pytest.mark.parametrize("ref_deg", [70, 110, 250])
def test_demodulate_known_mix(ref_deg):
    t = uneven_time(T0 + 5.7 * PERIOD, 1e-9)
    x = bridge_current(t)

    expected = oracle(ref_deg)
    assert demodulate(t, x, PERIOD, T0, ref_deg) == pytest.approx(expected, rel=1e-4)
    assert demodulate_harmonics(AMPLITUDES, PHASES, ORDERS, PERIOD, ref_deg) == pytest.approx(expected, rel=1e-12)

    amplitudes, phases = harmonics(t, x, PERIOD, T0)
    assert demodulate_harmonics(amplitudes, phases, ORDERS, PERIOD, ref_deg) == pytest.approx(expected, rel=1e-3)


def test_demodulate_square_drive():
    t = uneven_time(T0 + 3 * PERIOD, 1e-9)
    x = square(t, PERIOD, T0)

    assert demodulate(t, x, PERIOD, T0, 0) == pytest.approx(PERIOD, rel=1e-2)
    assert demodulate(t, x, PERIOD, T0, 180) == pytest.approx(-PERIOD, rel=1e-2)
    assert demodulate(t, x, PERIOD, T0, 90) == pytest.approx(0, abs=1e-2 * PERIOD)
    assert demodulate(t, x, PERIOD, T0, 45) == pytest.approx(PERIOD / 2, rel=1e-2)


def test_demodulate_even_order_is_zero():
    assert demodulate_harmonics([1.0, 1.0], [0.0, 0.0], [1, 2], PERIOD, 0) == pytest.approx(
        4 * PERIOD / (2 * np.pi)
    )


@pytest.mark.parametrize(
    "args",
    [
        (None, PERIOD, T0, 70),
        ("nan", PERIOD, T0, 70),
        ("short", PERIOD, T0, 70),
        ("ok", PERIOD, T0, None),
        ("ok", -PERIOD, T0, 70),
    ],
    ids=["missing", "nan", "no-whole-period", "no-reference", "negative-period"],
)
def test_demodulate_rejects(args):
    kind, period, t0, ref = args
    t = uneven_time(T0 + 2.5 * PERIOD, 2e-9)
    x = bridge_current(t)
    if kind is None:
        x = None
    elif kind == "nan":
        x[7] = np.nan
    elif kind == "short":
        t, x = t[t < T0 + 0.9 * PERIOD], x[t < T0 + 0.9 * PERIOD]
    with pytest.raises(ValueError):
        demodulate(t, x, period, t0, ref)


def test_demodulate_harmonics_rejects():
    with pytest.raises(ValueError):
        demodulate_harmonics([1.0, 2.0], [0.0], [1, 3], PERIOD, 70)
    with pytest.raises(ValueError):
        demodulate_harmonics([1.0], [0.0], [1], 0, 70)


# loop

def test_loop_density():
    assert loop_density(3.0, -1.0) == 0.75
    assert loop_density(1.0, -3.0) == 0.25


@pytest.mark.parametrize(
    "early, late",
    [(-1.0, 3.0), (0.0, -1.0), (1.0, 0.0), (2.0, 1.0), (float("nan"), -1.0), (None, -1.0)],
    ids=["swapped", "early-zero", "late-zero", "both-positive", "nan", "missing"],
)
def test_loop_density_rejects(early, late):
    with pytest.raises(ValueError):
        loop_density(early, late)


def two_pole(f, dc=1e4, p1=1e3, p2=10e6):
    return dc / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_phase_margin_two_poles():
    f = np.logspace(0, 10, 501)
    dc, p1, p2 = 1e4, 1e3, 10e6
    b = 1 / p1**2 + 1 / p2**2
    a = 1 / (p1 * p2) ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - dc * dc))) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))

    result = phase_margin(f, two_pole(f, dc, p1, p2))
    assert result[0] == pytest.approx(margin, abs=0.2)
    assert result[1] == pytest.approx(unity, rel=5e-3)


def test_phase_margin_negative_after_unwrap():
    f = np.logspace(0, 10, 501)
    gain = 1e4 / (1 + 1j * f / 1e3) ** 3
    unity = 1e3 * math.sqrt(1e4 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(unity / 1e3))

    result = phase_margin(f, gain)
    assert margin < -80
    assert result[0] == pytest.approx(margin, abs=0.3)
    assert result[1] == pytest.approx(unity, rel=5e-3)


def test_phase_margin_of_a_phase_that_climbs_past_180_is_negative():
    # magnitude 10 at 1 Hz falling a decade a decade, phase climbing 85 degrees a decade: +170
    # at unity (100 Hz) is 10 degrees short of -180 the other way round, not a margin of 350
    f = np.logspace(0, 4, 401)
    gain = (10 / (f / 10)) * np.exp(1j * np.radians(85 * np.log10(f)))
    result = phase_margin(f, gain)
    assert result[0] == pytest.approx(-10, abs=0.2)
    assert result[1] == pytest.approx(100, rel=5e-3)


@pytest.mark.parametrize(
    "case",
    ["below-unity", "never-crosses", "inverted", "ragged", "nan", "frequency-order", "missing"],
)
def test_phase_margin_rejects(case):
    f = np.logspace(0, 10, 101)
    gain = two_pole(f)
    if case == "below-unity":
        gain = gain / 1e5
    elif case == "never-crosses":
        f = f[:40]
        gain = gain[:40]
    elif case == "inverted":
        gain = -gain
    elif case == "ragged":
        gain = gain[:-1]
    elif case == "nan":
        gain[3] = np.nan
    elif case == "frequency-order":
        f = f[::-1]
    elif case == "missing":
        gain = None
    with pytest.raises(ValueError):
        phase_margin(f, gain)


# worst case

def test_worst_in_both_orders():
    assert worst({"tt": 1.0, "ff": 3.0}, "max") == ("ff", 3.0)
    assert worst({"ff": 3.0, "tt": 1.0}, "max") == ("ff", 3.0)
    assert worst({"tt": 1.0, "ff": 3.0}, "min") == ("tt", 1.0)
    assert worst({"ff": 3.0, "tt": 1.0}, "min") == ("tt", 1.0)
    assert worst({"ss": -2.0, "ff": -5.0}, "max") == ("ss", -2.0)
    assert worst({"ff": -5.0, "ss": -2.0}, "min") == ("ff", -5.0)


@pytest.mark.parametrize(
    "values, sense",
    [({}, "max"), ({"tt": float("nan"), "ff": 1.0}, "min"), ({"tt": None}, "max"), ({"tt": 1.0}, "largest"),
     ([1.0, 2.0], "max")],
    ids=["empty", "nan", "none", "bad-sense", "not-mapping"],
)
def test_worst_rejects(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)


def _batch(curve, calls):
    def measure_codes(codes):
        calls.append(list(codes))
        return [curve(code) for code in codes]
    return measure_codes


@pytest.mark.parametrize("falling", [True, False])
@pytest.mark.parametrize("target", [333e6, 500e6, 612e6])
def test_trim_interpolate_finds_the_closest_code(falling, target):
    if falling:
        def curve(code):
            return 800e6 - 9e6 * code - 0.02e6 * code**2
    else:
        def curve(code):
            return 200e6 + 9e6 * code + 0.03e6 * code**2
    calls = []
    code, value = trim_interpolate(_batch(curve, calls), target, falling=falling)

    assert code == min(range(64), key=lambda c: abs(curve(c) - target))
    assert value == curve(code)
    assert len(calls) <= 3
    assert sum(len(batch) for batch in calls) <= 8


@pytest.mark.parametrize("target", [455e6, 500e6, 621e6])
def test_trim_interpolate_with_a_spread_of_one_still_finds_the_closest_code(target):
    def curve(code):
        return 800e6 - 9e6 * code - 0.02e6 * code**2
    calls = []
    code, value = trim_interpolate(_batch(curve, calls), target, spread=1)
    assert code == min(range(64), key=lambda c: abs(curve(c) - target))
    assert all(len(batch) <= 3 for batch in calls)
    with pytest.raises(ValueError, match="spread"):
        trim_interpolate(_batch(curve, []), target, spread=0)


@pytest.mark.parametrize("guess, rounds", [(31, 1), (28, 2), (37, 2)])
def test_trim_interpolate_from_a_guess_measures_around_it_first(guess, rounds):
    def curve(code):
        return 800e6 - 9e6 * code - 0.02e6 * code**2
    target = 500e6
    calls = []
    code, _ = trim_interpolate(_batch(curve, calls), target, spread=1, guess=guess)
    assert code == min(range(64), key=lambda c: abs(curve(c) - target)) == 31
    assert calls[0] == [guess - 1, guess, guess + 1]
    assert len(calls) == rounds
    with pytest.raises(ValueError, match="guess"):
        trim_interpolate(_batch(curve, []), target, guess=64)


def test_trim_interpolate_direction_matters():
    def curve(code):
        return 800e6 - 9e6 * code

    with pytest.raises(ValueError, match="monotonic"):
        trim_interpolate(_batch(curve, []), 500e6, falling=False)


def test_trim_interpolate_rejects_out_of_range_and_short_answers():
    def curve(code):
        return 800e6 - 9e6 * code

    with pytest.raises(ValueError, match="outside the trim range"):
        trim_interpolate(_batch(curve, []), 1.5e9, falling=True)
    with pytest.raises(ValueError, match="values for"):
        trim_interpolate(lambda codes: [1.0], 500e6)
    with pytest.raises(ValueError):
        trim_interpolate(lambda codes: [float("nan")] * len(codes), 500e6)

# counts of a trace or a ring's edges under a reference, as the chain bench takes them

def reference(degrees, periods):
    rises = T0 + PERIOD * (np.arange(-1, periods + 1) + degrees / 360)
    return rises, rises + PERIOD / 2


def bounds(periods):
    return T0 + PERIOD * np.arange(periods + 1)


def test_switched_counts_match_demodulation():
    t = uneven_time(T0 + 5 * PERIOD, 0.2e-9)
    x = bridge_current(t) + 2e-6
    cumulative = lambda p: trace_integral(t, x, p)
    for degrees in (70.0, 110.0):
        counts = switched_counts(cumulative, bounds(4), *reference(degrees, 4))
        expected = demodulate_harmonics(AMPLITUDES, PHASES, ORDERS, PERIOD, degrees)
        assert counts.shape == (4,)
        assert counts == pytest.approx(expected, rel=1e-4)


def test_edge_phase_counts_a_modulated_ring():
    # a ring at 500 MHz whose frequency carries the wave at 10 MHz an ampere: its edges counted
    # under each reference give the wave's demodulated value times the gain
    gain, centre = 10e12, 500e6
    t = np.linspace(0, T0 + 5 * PERIOD, 400001)
    phase = np.concatenate(([0.0], np.cumsum(np.diff(t) * (centre + gain * (bridge_current(t[1:]) + bridge_current(t[:-1])) / 2))))
    edges = np.interp(np.arange(1, math.floor(phase[-1])), phase, t)
    cumulative = lambda p: edge_phase(edges, p)
    for degrees in (70.0, 110.0):
        counts = switched_counts(cumulative, bounds(4), *reference(degrees, 4))
        expected = gain * demodulate_harmonics(AMPLITUDES, PHASES, ORDERS, PERIOD, degrees)
        assert np.mean(counts) == pytest.approx(expected, abs=0.01)


def test_switched_counts_sign_follows_the_reference():
    t = np.linspace(0, T0 + 3 * PERIOD, 30001)
    x = np.ones_like(t)
    rises, falls = reference(0.0, 2)
    half = switched_counts(lambda p: trace_integral(t, x, p), np.array([rises[1], rises[1] + PERIOD / 4]),
                                   rises, falls)
    assert half[0] == pytest.approx(PERIOD / 4)
    half = switched_counts(lambda p: trace_integral(t, x, p), np.array([falls[1], falls[1] + PERIOD / 4]),
                                   rises, falls)
    assert half[0] == pytest.approx(-PERIOD / 4)


def test_switched_counts_refuses_garbled_references():
    t = np.linspace(0, T0 + 3 * PERIOD, 3001)
    cumulative = lambda p: trace_integral(t, np.ones_like(t), p)
    rises, falls = reference(70.0, 2)
    with pytest.raises(ValueError):
        switched_counts(cumulative, bounds(2), rises, rises)
    with pytest.raises(ValueError):
        switched_counts(cumulative, bounds(2), np.append(rises, rises[-1] + 1e-9), falls)
    with pytest.raises(ValueError):
        switched_counts(cumulative, bounds(2), rises[2:], falls[2:])
    with pytest.raises(ValueError):
        switched_counts(cumulative, bounds(2)[::-1], rises, falls)


def test_edge_phase_refuses_times_outside():
    with pytest.raises(ValueError):
        edge_phase([1.0, 2.0, 3.0], [0.5])
    with pytest.raises(ValueError):
        edge_phase([1.0, 1.0, 3.0], [2.0])


def test_balance_density_either_sign():
    assert balance_density(19.0, -35.0) == pytest.approx(19 / 54)
    assert balance_density(-19.0, 35.0) == pytest.approx(19 / 54)
    assert balance_density(35.0, -19.0) == pytest.approx(35 / 54)
    with pytest.raises(ValueError):
        balance_density(19.0, 35.0)


def test_interval_harmonics_ignore_steps():
    t = uneven_time(T0 + 5 * PERIOD, 0.2e-9)
    edges = bounds(4)
    steps = np.array([0.0, 3e-6, -2e-6, 1e-6])
    level = steps[np.clip(np.searchsorted(edges, t, side="right") - 1, 0, 3)]
    amplitudes, phases = interval_harmonics(t, bridge_current(t) + level, PERIOD, edges, ORDERS)
    assert np.allclose(amplitudes, np.abs(AMPLITUDES), rtol=0, atol=1e-8)
    for amplitude, phase, expected in zip(AMPLITUDES, phases, PHASES):
        if amplitude > 0:
            assert phase == pytest.approx(expected, abs=math.degrees(1e-8 / amplitude))
    with pytest.raises(ValueError):
        interval_harmonics(t, bridge_current(t), PERIOD, edges + 10 * PERIOD, ORDERS)


def test_edge_frequency():
    middle, values = edge_frequency([0.0, 2e-9, 5e-9])
    assert middle == pytest.approx([1e-9, 3.5e-9])
    assert values == pytest.approx([500e6, 1 / 3e-9])
    with pytest.raises(ValueError):
        edge_frequency([0.0, 2e-9, 1e-9])
