import dataclasses
import math

import numpy as np
import pytest

from gwatsense import model
from gwatsense.benches import blocks, ring


# coarse trim

def test_coarse_trim_interpolates_between_the_bracketing_codes():
    assert blocks.coarse_trim([614e6, 549e6, 434e6]) == 39
    assert blocks.coarse_trim([614e6, 549e6, 434e6], target=600e6) == 19


def test_coarse_trim_steps_on_beyond_the_coarse_codes():
    assert blocks.coarse_trim([614e6, 549e6, 434e6], target=650e6) == 7
    assert blocks.coarse_trim([614e6, 549e6, 434e6], target=400e6) == 53


def test_coarse_trim_refuses_a_rising_or_short_curve():
    with pytest.raises(ValueError, match="fall"):
        blocks.coarse_trim([434e6, 549e6, 614e6])
    with pytest.raises(ValueError):
        blocks.coarse_trim([500e6], codes=(32,))


# over temperature

def test_over_temperature_is_exact_for_a_quadratic_log_magnitude_and_phase():
    temps = [-40.0, 27.0, 125.0]

    def value(temp):
        return math.exp(0.1 + 1e-3 * temp + 2e-6 * temp**2) * np.exp(1j * (0.2 - 4e-3 * temp + 1e-5 * temp**2))

    got = blocks._over_temperature(temps, [value(temp) for temp in temps], 60.0)
    assert got == pytest.approx(value(60.0), rel=1e-12)
    with pytest.raises(ValueError, match="outside"):
        blocks._over_temperature(temps, [value(temp) for temp in temps], 130.0)


# loop density of the model's parameters

def parameters(phase=0.0, clock_delay=0.0):
    return model.BlockParameters(
        temp=27.0, period=500e-9, orders=(1,), bridge_amplitude=(5e-6,), bridge_phase=(phase,),
        buffer_gain=(1.0,), buffer_phase=(0.0,), curve_current=(-8e-6, 0.0, 8e-6),
        curve_frequency=(180e6, 500e6, 820e6), dither_steps=(-2e6, -4e6, -8e6), clock_delay=clock_delay,
        reference_delays=(0.0, 0.0, 0.0, 0.0), noise_cycles=0.0)


def test_loop_density_is_one_half_between_the_references():
    assert blocks.loop_density(parameters()) == pytest.approx(0.5, abs=1e-12)


def test_loop_density_follows_the_phase_and_the_delay_alike():
    # counts under a reference at r go as cos(r + phase): the density is
    # cos(70 + p) / (cos(70 + p) - cos(110 + p))
    for phase in (-8.0, 5.0):
        early, late = (math.cos(math.radians(reference + phase)) for reference in (70.0, 110.0))
        assert blocks.loop_density(parameters(phase)) == pytest.approx(early / (early - late), rel=1e-9)
    # a delay of a twentieth of a period lags the current by 18 degrees
    assert blocks.loop_density(parameters(0.0, 25e-9)) == pytest.approx(blocks.loop_density(parameters(-18.0)),
                                                                         rel=1e-9)
    assert blocks.loop_density(parameters(-5.0)) > 0.5 > blocks.loop_density(parameters(5.0))


def test_loop_density_saturates_beyond_the_window():
    assert blocks.loop_density(parameters(-60.0)) == 1.0
    assert blocks.loop_density(parameters(60.0)) == 0.0


# ring staircases

def write_stair(folder, frequencies, lag, points=40000):
    # a clock whose frequency follows each step of the staircase with a first-order lag
    stop = ring.STAIR_START + len(frequencies) * ring.STAIR_STEP
    t = np.linspace(0, stop, points)
    phase = frequencies[0] * t
    for index in range(1, len(frequencies)):
        start = ring.STAIR_START + index * ring.STAIR_STEP
        after = np.clip(t - start, 0, None)
        phase = phase + (frequencies[index] - frequencies[index - 1]) * (after - lag * (1 - np.exp(-after / lag)))
    clock = np.where((phase % 1) < 0.5, 1.2, 0.0)
    taps = np.sin(2 * np.pi * phase)
    folder.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(f"{a:.9e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(t, clock, taps, -taps))
    (folder / "stair.txt").write_text(" time v(clk) v(tap_a) v(tap_b)\n" + rows + "\n")


def test_staircase_frequencies_and_the_lag_of_a_step(tmp_path):
    write_stair(tmp_path, [500e6, 300e6, 800e6], 1.5e-9)
    found = ring.staircase_frequencies(tmp_path, 3, 0.6)
    assert found == pytest.approx([500e6, 300e6, 800e6], rel=2e-3)
    assert ring.step_lag(tmp_path, 1, 0.6) == pytest.approx(1.5e-9, rel=0.1)
    assert ring.step_lag(tmp_path, 2, 0.6) == pytest.approx(1.5e-9, rel=0.1)


def test_step_lag_refuses_a_step_that_moves_nothing(tmp_path):
    write_stair(tmp_path, [500e6, 500e6], 1e-9)
    with pytest.raises(ValueError, match="too little"):
        ring.step_lag(tmp_path, 1, 0.6)


def test_a_stopped_ring_reads_nearly_zero(tmp_path):
    write_stair(tmp_path, [500e6, 10e6], 0.2e-9)
    assert ring.staircase_frequencies(tmp_path, 2, 0.6)[1] < 30e6


def write_lag(folder, lag, amplitude=5e-6, gain=40e12, centre=500e6, points=150001, ripple=0.0):
    # a ring whose frequency follows the sensed current by a pure delay, and draws a ripple at its
    # own rate from it
    stop = blocks.LAG_SETTLE + blocks.LAG_PERIODS * blocks.PERIOD + blocks.LAG_TAIL
    t = np.linspace(0, stop, points)
    omega = 2 * np.pi / blocks.PERIOD
    current = amplitude * np.sin(omega * t)
    phase = centre * t + gain * amplitude * (1 - np.cos(omega * (t - lag))) / omega
    current = current + ripple * np.sin(2 * np.pi * phase)
    taps = np.sin(2 * np.pi * phase)
    folder.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(f"{a:.12e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(t, current, taps, -taps))
    (folder / "lag.txt").write_text(" time i(vsense_buffer) v(tap_a) v(tap_b)\n" + rows + "\n")


def test_ring_lag_reads_a_delay(tmp_path):
    # a ripple at the ring's own rate averages out of each cycle but for the frequency's change
    # within the cycle, a few picoseconds here
    for lag, ripple, tolerance in ((1.5e-9, 0.0, 5e-12), (0.4e-9, 0.0, 5e-12), (0.6e-9, 0.2e-6, 10e-12)):
        write_lag(tmp_path / f"{lag:g}", lag, ripple=ripple)
        assert blocks.ring_lag(tmp_path / f"{lag:g}") == pytest.approx(lag, abs=tolerance)


def test_ring_lag_refuses_a_still_ring(tmp_path):
    write_lag(tmp_path, 1e-9, amplitude=0.0)
    with pytest.raises(ValueError):
        blocks.ring_lag(tmp_path)


def test_the_shifter_s_extra_delay_follows_the_current():
    # at each bench temperature the delay grows as the current falls; the extra delay is taken
    # against the delay at no current, and carried over temperature
    currents = np.array([-5e-6, 0.0, 5e-6])
    delays = {temp: np.array([400e-12, 350e-12, 330e-12]) + 1e-13 * temp for temp in blocks.BENCH_TEMPS}
    curves = {temp: (currents, delays[temp], np.polyfit(currents, delays[temp], 2)) for temp in blocks.BENCH_TEMPS}
    found = blocks.Blocks(sweeps={}, high_sweeps={}, drives={}, ring=blocks.Ring(code=1, centre=5e8, shifter_curves=curves),
                          noise={}, vdd=1.2)
    extra = blocks.shifter_extra(found, 60.0, currents)
    assert extra == pytest.approx([50e-12, 0.0, -20e-12], abs=1e-15)
    assert blocks.shifter_extra(dataclasses.replace(found, ring=blocks.Ring(code=1, centre=5e8)), 60.0, currents) is None


def test_the_shifter_s_curve_skips_a_stalled_step(tmp_path):
    steps = [ring.Step(20, 0, 0.0), ring.Step(20, 0, 5e-6), ring.Step(20, 0, -5e-6)]
    write_stair(tmp_path / "running", [500e6, 800e6, 300e6], 0.5e-9)
    currents, delays, fit = blocks.shifter_curve(tmp_path / "running", steps, 0.6)
    assert currents.tolist() == [-5e-6, 0.0, 5e-6] and fit.size == 3
    assert delays == pytest.approx(np.polyval(fit, currents), abs=1e-15)
    # a ring that stalls at the bottom step gives no delay there, and the curve is straight
    write_stair(tmp_path / "stalled", [500e6, 800e6, 1e6], 0.5e-9)
    currents, delays, fit = blocks.shifter_curve(tmp_path / "stalled", steps, 0.6)
    assert currents.tolist() == [0.0, 5e-6] and fit[0] == 0.0
    write_stair(tmp_path / "still", [1e6, 800e6, 1e6], 0.5e-9)
    with pytest.raises(ValueError):
        blocks.shifter_curve(tmp_path / "still", steps, 0.6)


# the buffer into the ring's own load

def test_swing_points_follow_the_current_from_its_fundamental():
    # a fundamental alone gives its sine at each phase wherever the fundamental starts; a third
    # harmonic adds its own value at three times the phase
    for start in (0.0, 1.0, -2.5):
        phasors = [4e-6 * np.exp(1j * start), 0, 0, 0, 0]
        assert blocks.swing_points(phasors) == pytest.approx(4e-6 * np.sin(blocks.SWING_PHASES), abs=1e-18)
    phasors = [4e-6 * np.exp(0.7j), 1e-6 * np.exp(3 * 0.7j + 0.3j), 0, 0, 0]
    expected = 4e-6 * np.sin(blocks.SWING_PHASES) + 1e-6 * np.sin(3 * blocks.SWING_PHASES + 0.3)
    assert blocks.swing_points(phasors) == pytest.approx(expected, abs=1e-18)
    assert blocks.SWING_WEIGHTS.sum() == pytest.approx(1.0)
    assert blocks.SWING_WEIGHTS == pytest.approx([1, 2, 1, 1, 2, 1] / np.float64(8))


def write_stair_levels(folder, currents, level, ohm, frequency=500e6, points=60000):
    # a ring at one frequency whose vcco follows each step's current through its own slope, with
    # a spike at each of its cycles that averages out over whole cycles
    stop = ring.STAIR_START + len(currents) * ring.STAIR_STEP
    t = np.linspace(0, stop, points)
    index = np.clip(((t - ring.STAIR_START) // ring.STAIR_STEP).astype(int), 0, len(currents) - 1)
    phase = frequency * t
    vcco = level + ohm * np.asarray(currents)[index] + 0.05 * np.sin(2 * np.pi * phase)
    clock = np.where((phase % 1) < 0.5, 1.2, 0.0)
    folder.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(f"{a:.9e} {b:.6e} {c:.6e}" for a, b, c in zip(t, clock, vcco))
    (folder / "stair.txt").write_text(" time v(clk) v(vcco)\n" + rows + "\n")


def test_the_ring_load_is_its_level_and_slope_at_every_dither_pin_low(tmp_path):
    steps = [ring.Step(20, 4, 0.0), ring.Step(20, 0, -4e-6), ring.Step(20, 0, 0.0), ring.Step(20, 0, 4e-6),
             ring.Step(20, 1, 0.0)]
    # the steps with a dither pin high sit off the line and must not enter it
    write_stair_levels(tmp_path / "a", [5e-6, -4e-6, 0.0, 4e-6, 5e-6], 0.7, 13e3)
    found = blocks.ring_load(tmp_path / "a", steps, 0.6)
    assert found.level == pytest.approx(0.7, abs=2e-3) and found.ohm == pytest.approx(13e3, rel=0.02)
    write_stair_levels(tmp_path / "b", [5e-6, -4e-6, 0.0, 4e-6, 5e-6], 0.7, -13e3)
    with pytest.raises(ValueError, match="does not rise"):
        blocks.ring_load(tmp_path / "b", steps, 0.6)
    with pytest.raises(ValueError, match="two are needed"):
        blocks.ring_load(tmp_path / "a", [ring.Step(20, 4, 0.0), ring.Step(20, 0, 0.0)], 0.6)


def sweep_of(scale):
    frequency = np.geomspace(3e5, 6e7, 30)
    return blocks.Sweep(frequency, scale * (1 + 1j * frequency / 1e7), scale * (1 - 1j * frequency / 3e7),
                        complex(scale), 1e3)


def test_the_loaded_ratio_carries_the_loaded_sweep_against_the_plain_one():
    plain = {temp: sweep_of(1.0) for temp in blocks.AC_TEMPS}
    loaded = {("nominal", temp): sweep_of(0.9 * np.exp(1j * (1e-3 + 1e-5 * temp))) for temp in blocks.BENCH_TEMPS}
    found = blocks.Blocks(sweeps=plain, high_sweeps=plain, drives={}, ring=None, noise={}, vdd=1.2, loaded=loaded)
    frequencies = np.array([2e6, 6e6])
    for which in ("admittance", "buffer"):
        got = blocks.loaded_ratio(found, 60.0, frequencies, which, "nominal")
        assert got == pytest.approx(0.9 * np.exp(1j * (1e-3 + 6e-4)) * np.ones(2), rel=1e-9)
    # before the loaded deck the ratio is one, and a bias with no loaded sweep is refused
    assert blocks.loaded_ratio(dataclasses.replace(found, loaded=None), 60.0, frequencies, "buffer", "nominal") == \
        pytest.approx(np.ones(2))
    with pytest.raises(ValueError, match="high"):
        blocks.loaded_ratio(found, 60.0, frequencies, "buffer", "high")


def test_read_loaded_weighs_each_input_current(tmp_path):
    currents = np.linspace(-4e-6, 4e-6, len(blocks.SWING_PHASES))
    cases = [("nominal", 1e-5, 27.0, blocks.RingLoad(0.7, 13e3), currents)]
    frequency = np.geomspace(3e5, 6e7, 5)
    for index in range(len(currents)):
        value = 1.0 + index
        rows = "\n".join(f"{f:.6e} {value:.6e} 0 {2 * value:.6e} {value:.6e}" for f in frequency)
        (tmp_path / f"loaded_nominal_27_{index}.txt").write_text(" frequency y y b b\n" + rows + "\n")
    found = blocks.read_loaded(tmp_path, cases)[("nominal", 27.0)]
    mean = float(np.sum(blocks.SWING_WEIGHTS * (1.0 + np.arange(len(currents)))))
    assert found.admittance == pytest.approx(mean * np.ones(5))
    assert found.buffer == pytest.approx(mean * (2 + 1j) * np.ones(5))


def test_the_loaded_deck_puts_the_ring_on_vcco_and_the_dac_on_the_input(tmp_path):
    corner = type("Corner", (), {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "temp": 27.0, "vdd": 1.2})()
    cases = [("nominal", 1e-5, -40.0, blocks.RingLoad(0.71, 13.5e3), [1e-6, -1e-6])]
    deck = blocks.loaded_deck(corner, 12, cases)
    assert f"vcco vcco 0 {blocks.VCCO}" not in deck and "rring vcco vring_in" in deck
    assert "bout trim_dac" in deck and deck.count("wrdata loaded_nominal_m40_") == 2
    assert "let v0 = 0.71 - 13500 * i(vring)" in deck and "alter vring dc = $&v0" in deck
