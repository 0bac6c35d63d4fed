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
