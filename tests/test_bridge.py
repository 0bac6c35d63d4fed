import math
from types import SimpleNamespace

import numpy as np
import pytest

from gwatsense.benches.bridge import DRIVE_PERIODS, PERIOD, ROOM, SUPPLIES, drive_figures, supply_tag
from gwatsense.benches.drive import admittance_at
from gwatsense.measure import exact_harmonics, fundamental_lag, harmonics, line_residual, step_response

EDGE = 100e-12
STEP = 0.25e-9


def trapezoid(t, delay, high=1.0):
    # square wave of the drive period with 100 ps edges, rising at delay
    phase = (t - delay) % PERIOD
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    return high * (rise - fall)


def drive_record(delay):
    # the corners of both trapezoids are time points, as the simulator's breakpoints are
    stop = DRIVE_PERIODS * PERIOD
    corners = np.arange(0, stop, PERIOD / 2)[:, None] + np.array([0, EDGE])[None, :]
    t = np.arange(0, stop + STEP / 2, STEP)
    t = np.unique(np.concatenate((t, corners.ravel(), corners.ravel() + delay)))
    t = t[t <= stop]
    drive = trapezoid(t, 0.0, 1.2)
    node = trapezoid(t, delay, 0.55)
    # a 20 mV dip that starts at the end of each rising drive edge and bottoms out 2 ns later
    since = np.clip((t % PERIOD - EDGE) / 2e-9, 0, None)
    rail = 0.55 - 0.02 * since * np.exp(1 - since)
    current = 1e-5 * np.sin(2 * np.pi * t / PERIOD)
    return t, drive, node, rail, current


def write_record(folder, delay):
    folder.mkdir(parents=True)
    columns = np.column_stack(drive_record(delay))
    header = "time v(drive) v(xbridge.d) v(xbridge.rail) i(vcco)"
    np.savetxt(folder / "drive.txt", columns, header=header, comments="")


def lag_deg(delay):
    return -360 * delay / PERIOD


# exact harmonics

def test_exact_harmonics_of_a_sparse_square_wave():
    # only the corners of a trapezoid, as a simulator that steps over flat tops writes it; a dense
    # grid of 10 ps gives the reference
    corners = np.arange(0, 4 * PERIOD, PERIOD / 2)[:, None] + np.array([0, EDGE])[None, :] + 1.37e-9
    sparse = np.unique(np.concatenate(([0.0, 4 * PERIOD], corners.ravel())))
    dense = np.arange(0, 4 * PERIOD, 10e-12)
    amplitudes, phases = exact_harmonics(sparse, trapezoid(sparse, 1.37e-9), PERIOD, PERIOD)
    reference_amplitudes, reference_phases = harmonics(dense, trapezoid(dense, 1.37e-9), PERIOD, PERIOD)
    assert amplitudes == pytest.approx(reference_amplitudes, rel=1e-3)
    assert phases == pytest.approx(reference_phases, abs=2e-3)
    assert amplitudes[0] == pytest.approx(2 / math.pi, rel=1e-3)


def test_exact_harmonics_rejects_a_short_record():
    t = np.linspace(0, 0.9 * PERIOD, 100)
    with pytest.raises(ValueError, match="whole period"):
        exact_harmonics(t, np.sin(2 * np.pi * t / PERIOD), PERIOD, 0.0)


# fundamental lag

def test_lag_of_a_delayed_square_wave():
    t, drive, node, _, _ = drive_record(1.389e-9)
    assert fundamental_lag(t, node, drive, PERIOD, 4 * PERIOD) == pytest.approx(lag_deg(1.389e-9), abs=2e-4)


def test_lag_changes_sign_with_the_reference():
    t, drive, node, _, _ = drive_record(0.7e-9)
    assert fundamental_lag(t, drive, node, PERIOD, 4 * PERIOD) == pytest.approx(-lag_deg(0.7e-9), abs=2e-4)


def test_lag_of_sines_wraps_into_a_half_turn():
    t = np.linspace(0, 3 * PERIOD, 6001)
    reference = np.sin(2 * np.pi * t / PERIOD)
    assert fundamental_lag(t, np.sin(2 * np.pi * t / PERIOD - 0.3), reference, PERIOD, PERIOD) == pytest.approx(
        -math.degrees(0.3), abs=1e-6)
    assert fundamental_lag(t, np.sin(2 * np.pi * t / PERIOD + 3.0), reference, PERIOD, PERIOD) == pytest.approx(
        math.degrees(3.0), abs=1e-6)


@pytest.mark.parametrize("bad", ["length", "nan", "missing"])
def test_lag_rejects_a_garbled_record(bad):
    t = np.linspace(0, 2 * PERIOD, 1001)
    x = np.sin(2 * np.pi * t / PERIOD)
    reference = x.copy()
    if bad == "length":
        reference = reference[:-1]
    elif bad == "nan":
        x[10] = np.nan
    else:
        reference = None
    with pytest.raises(ValueError):
        fundamental_lag(t, x, reference, PERIOD, 0.5 * PERIOD)


# rail step response

def ringing_rail():
    # 0.55 V, down to 0.52 V at 5 ns, up to 0.56 V at 40 ns, back to 0.55 V at 80 ns
    t = np.arange(-10e-9, 200e-9, 0.05e-9)
    v = np.interp(t, [0, 5e-9, 40e-9, 80e-9], [0.55, 0.52, 0.56, 0.55])
    return t, v


def test_step_response_of_a_known_ring():
    t, v = ringing_rail()
    step = step_response(t, v, 0.0, 150e-9, 2e-3)
    assert step.dip == pytest.approx(0.03, abs=1e-9)
    assert step.overshoot == pytest.approx(0.01, abs=1e-9)
    # 10 mV falling to 2 mV over the last 40 ns leaves the band at 72 ns
    assert step.settle == pytest.approx(72e-9, abs=0.1e-9)


def test_step_response_ignores_a_peak_before_the_dip():
    t = np.arange(0, 100e-9, 0.05e-9)
    v = np.interp(t, [0, 2e-9, 10e-9, 30e-9], [0.55, 0.60, 0.50, 0.55])
    step = step_response(t, v, 0.0, 90e-9, 2e-3)
    assert step.dip == pytest.approx(0.05, abs=1e-9)
    assert step.overshoot == pytest.approx(0.0, abs=1e-9)


def test_step_response_of_a_flat_rail():
    t = np.linspace(0, 100e-9, 101)
    step = step_response(t, np.full_like(t, 0.6), 10e-9, 90e-9, 2e-3)
    assert step == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("start, stop, band", [(0.0, 150e-9, 0.0), (-20e-9, 150e-9, 2e-3),
                                               (100e-9, 50e-9, 2e-3), (0.0, 300e-9, 2e-3)])
def test_step_response_rejects_a_bad_window(start, stop, band):
    t, v = ringing_rail()
    with pytest.raises(ValueError):
        step_response(t, v, start, stop, band)


def test_step_response_rejects_nan():
    t, v = ringing_rail()
    v[100] = np.nan
    with pytest.raises(ValueError):
        step_response(t, v, 0.0, 150e-9, 2e-3)


# straight-line residual

def test_line_residual_known_answer_and_sign():
    assert line_residual(-40, 1.0, 125, 2.65, 27, 1.70) == pytest.approx(0.03)
    assert line_residual(-40, 1.0, 125, 2.65, 27, 1.64) == pytest.approx(-0.03)
    assert line_residual(125, 2.65, -40, 1.0, 27, 1.70) == pytest.approx(0.03)


@pytest.mark.parametrize("args", [(27, 1.0, 27, 2.0, 27, 1.5), (-40, None, 125, 2.0, 27, 1.5),
                                  (-40, 1.0, 125, "high", 27, 1.5), (-40, 1.0, 125, 2.0, 27, math.nan)])
def test_line_residual_rejects_bad_input(args):
    with pytest.raises(ValueError):
        line_residual(*args)


# drive figures of the bridge bench

def drive_jobs(tmp_path, delays):
    jobs = {}
    for (temp, vdd), delay in delays.items():
        folder = tmp_path / f"t{temp:g}_{vdd:.2f}"
        write_record(folder, delay)
        jobs[("drive", temp, vdd)] = (folder, "drive phase", "")
    return jobs


def slope_figures(slope):
    return {"bridge.phase_deg_m40": 4.0, "bridge.phase_deg_125": 4.0 - 165 * slope}


def delays_for(cold_spread, hot_spread, room=0.5e-9):
    delays = {}
    for temp, spread, centre in ((-40.0, cold_spread, 0.6e-9), (125.0, hot_spread, 0.3e-9)):
        for vdd, step in zip(SUPPLIES, (-1, 0, 1)):
            delays[(temp, vdd)] = centre + step * spread / 2
    delays[(ROOM, 1.2)] = room
    return delays


@pytest.mark.parametrize("cold, hot", [(60e-12, 20e-12), (20e-12, 60e-12)])
def test_drive_supply_takes_the_larger_end(tmp_path, cold, hot):
    jobs = drive_jobs(tmp_path, delays_for(cold, hot))
    figures = drive_figures(SimpleNamespace(vdd=1.2), jobs, slope_figures(0.09))
    expected = -lag_deg(max(cold, hot)) / 0.09
    assert figures["bridge.drive_supply_c"] == pytest.approx(expected, rel=2e-3)
    assert figures["bridge.drive_supply_c_m40"] == pytest.approx(-lag_deg(cold) / 0.09, rel=2e-3)
    assert figures["bridge.drive_supply_c_125"] == pytest.approx(-lag_deg(hot) / 0.09, rel=2e-3)
    assert figures[f"bridge.drive_phase_deg_m40_{supply_tag(1.08)}"] == pytest.approx(lag_deg(0.6e-9 - cold / 2),
                                                                                       abs=2e-4)


def test_drive_residual_in_kelvin(tmp_path):
    # delays of 0.6 and 0.3 ns at the ends put the line at 0.478 ns at 27 C; 0.5 ns lags it by 22 ps
    jobs = drive_jobs(tmp_path, delays_for(0.0, 0.0, room=0.5e-9))
    figures = drive_figures(SimpleNamespace(vdd=1.2), jobs, slope_figures(0.09))
    line = 0.6e-9 + (0.3e-9 - 0.6e-9) * (ROOM + 40) / 165
    assert figures["bridge.drive_residual_c_27"] == pytest.approx(lag_deg(0.5e-9 - line) / 0.09, rel=1e-2)
    assert figures["bridge.drive_residual_c_27"] < 0
    assert figures["bridge.slope_deg_per_k"] == pytest.approx(0.09)
    assert figures["bridge.rail_dip_mv_m40"] == pytest.approx(20, rel=1e-2)


def test_drive_figures_need_a_moving_bridge(tmp_path):
    jobs = drive_jobs(tmp_path, delays_for(0.0, 0.0))
    with pytest.raises(ValueError, match="does not move"):
        drive_figures(SimpleNamespace(vdd=1.2), jobs, slope_figures(0.0))


def test_drive_figures_fail_on_a_missing_run(tmp_path):
    delays = delays_for(0.0, 0.0)
    del delays[(125.0, 1.32)]
    jobs = drive_jobs(tmp_path, delays)
    with pytest.raises(KeyError):
        drive_figures(SimpleNamespace(vdd=1.2), jobs, slope_figures(0.09))


def test_supply_tag():
    assert [supply_tag(vdd) for vdd in SUPPLIES] == ["1p08", "1p20", "1p32"]


# bridge admittance from the drive bench

def write_admittance(folder, frequencies, gain):
    folder.mkdir(parents=True, exist_ok=True)
    columns = np.column_stack((frequencies, frequencies, gain.real, gain.imag))
    np.savetxt(folder / "admittance.txt", columns, header="frequency frequency gain gain", comments="")


def test_admittance_of_a_series_rc(tmp_path):
    # 16 kOhm in series with 5 pF: |Y| = 1 / |Z| and the current leads by atan(1 / (w R C))
    frequencies = np.logspace(5, 8, 151)
    omega = 2 * np.pi * frequencies
    gain = 1 / (16e3 + 1 / (1j * omega * 5e-12))
    write_admittance(tmp_path, frequencies, gain)
    magnitude, phase = admittance_at(tmp_path, 2e6)
    omega = 2 * np.pi * 2e6
    assert magnitude == pytest.approx(1 / abs(16e3 + 1 / (1j * omega * 5e-12)), rel=1e-3)
    assert phase == pytest.approx(math.degrees(math.atan(1 / (omega * 16e3 * 5e-12))), abs=0.05)


def test_admittance_outside_the_sweep_fails(tmp_path):
    frequencies = np.logspace(5, 6, 11)
    write_admittance(tmp_path, frequencies, np.ones(11) * (1 + 1j))
    with pytest.raises(ValueError, match="outside"):
        admittance_at(tmp_path, 2e6)


def test_admittance_needs_its_file(tmp_path):
    with pytest.raises(ValueError):
        admittance_at(tmp_path, 2e6)
