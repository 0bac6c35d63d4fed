import numpy as np
import pytest

from gwatsense.benches.buffer_signal import at_frequency, moving_least, probe
from gwatsense.measure import corner_frequency, harmonic_transfer

PERIOD = 500e-9
T0 = 1e-6
ORDERS = (1, 3, 5, 7, 9)
AMPLITUDES = (6.0e-6, 1.8e-6, 0.8e-6, 0.4e-6, 0.25e-6)
PHASES = (20.0, -70.0, 35.0, 110.0, -160.0)

CELL = """.subckt current_buffer vdd vss ibias in out vbp vbn
XM8 fold vcg in vss sg13_lv_nmos w=8u l=0.3u ng=2 m=1
XM9 fold vbf vdd vdd sg13_lv_pmos w=50u l=1u ng=10 m=1
XM10 out vcp fold vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
XM15 out vbn vss vss sg13_lv_nmos w=6u l=4u ng=3 m=1
.ends
"""

EXTRACTED = """.subckt current_buffer vdd vss ibias in out vbp vbn
X0 fold vcg in vss sg13_lv_nmos w=8u l=0.3u ng=2
X1 fold vcp out vdd sg13_lv_pmos w=20u l=0.5u ng=4
C0 out vss 2.1f
.ends
"""


def mix(t, scale=1.0, delay=0.0, third=1.0):
    phase = 2 * np.pi * (t - T0 - delay) / PERIOD
    amplitudes = list(AMPLITUDES)
    amplitudes[1] *= third
    return scale * sum(a * np.sin(k * phase + np.radians(p)) for k, a, p in zip(ORDERS, amplitudes, PHASES))


# harmonic transfer

def test_transfer_of_a_scaled_delayed_copy():
    t = np.linspace(0.0, T0 + 2 * PERIOD, 40001)
    result = harmonic_transfer(t, mix(t), mix(t, scale=0.9, delay=2e-9), PERIOD, T0)
    assert result.gain == pytest.approx(0.9, rel=1e-3)
    # 2 ns at 2 MHz is a lag of 1.44 degrees of the fundamental
    assert result.phase_deg == pytest.approx(-1.44, abs=0.01)
    for change in result.change_pct.values():
        assert change == pytest.approx(0.0, abs=0.05)


def test_transfer_sees_a_changed_third_harmonic():
    t = np.linspace(0.0, T0 + 2 * PERIOD, 40001)
    result = harmonic_transfer(t, mix(t), mix(t, third=1.1), PERIOD, T0)
    assert result.change_pct[3] == pytest.approx(10.0, abs=0.05)
    assert result.change_pct[5] == pytest.approx(0.0, abs=0.05)
    assert result.gain == pytest.approx(1.0, rel=1e-4)


def test_transfer_of_an_inverted_copy_is_half_a_turn():
    t = np.linspace(0.0, T0 + 2 * PERIOD, 40001)
    result = harmonic_transfer(t, mix(t), -mix(t), PERIOD, T0)
    assert abs(result.phase_deg) == pytest.approx(180.0, abs=0.01)
    assert result.gain == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("current_out, orders, match", [
    (None, ORDERS, "missing"),
    ("garbled", ORDERS, "numeric"),
    (np.zeros(40001), ORDERS, "fundamental"),
    ("mix", (3, 5), "fundamental"),
])
def test_transfer_rejects(current_out, orders, match):
    t = np.linspace(0.0, T0 + 2 * PERIOD, 40001)
    if isinstance(current_out, str) and current_out == "mix":
        current_out = mix(t)
    with pytest.raises(ValueError, match=match):
        harmonic_transfer(t, mix(t), current_out, PERIOD, T0, orders)


# corner frequency

def test_corner_of_a_single_pole():
    frequencies = np.logspace(5, 10, 101)
    response = 0.97 / (1 + 1j * frequencies / 230e6)
    assert corner_frequency(frequencies, response) == pytest.approx(230e6, rel=0.01)


@pytest.mark.parametrize("frequencies, response, match", [
    (np.logspace(5, 7, 11), np.ones(11), "never falls"),
    (np.logspace(5, 7, 11), np.zeros(11), "zero"),
    (np.logspace(5, 7, 11), np.ones(10), "against"),
    (np.logspace(7, 5, 11), np.ones(11), "increasing"),
    (None, np.ones(11), "missing"),
])
def test_corner_rejects(frequencies, response, match):
    with pytest.raises(ValueError, match=match):
        corner_frequency(frequencies, response)


def test_value_between_sweep_points():
    frequencies = np.logspace(5, 10, 101)
    response = 1 / (1 + 1j * frequencies / 20e6)
    value = at_frequency(frequencies, response, 2e6)
    assert abs(value) == pytest.approx(1 / np.sqrt(1.01), rel=1e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(-5.71, abs=0.02)


# least current over a sliding window

@pytest.mark.parametrize("first, second", [(3e-6, 5e-6), (5e-6, 3e-6)])
def test_moving_least_takes_the_deeper_dip_and_ignores_ripple(first, second):
    t = np.linspace(0.0, 1e-6, 200001)
    slow = 10e-6 - first * np.exp(-((t - 0.3e-6) / 40e-9) ** 2) - second * np.exp(-((t - 0.7e-6) / 40e-9) ** 2)
    ripple = 8e-6 * np.sin(2 * np.pi * 500e6 * t)
    least = moving_least(t, slow + ripple, 2e-9)
    assert least == pytest.approx(10e-6 - max(first, second), abs=0.05e-6)


def test_moving_least_needs_two_windows():
    t = np.linspace(0.0, 3e-9, 100)
    with pytest.raises(ValueError, match="shorter"):
        moving_least(t, np.ones(100), 2e-9)


# probe in the cascode

def test_probe_sits_in_the_cascode_drain():
    text = probe(CELL, "current_buffer", "fold", "out")
    assert text.startswith(".subckt current_buffer_probed vdd vss ibias in out vbp vbn\n")
    assert "XM10 out_probed vcp fold vdd" in text
    assert "vcascode out_probed out 0" in text
    # the common gate and the bleed keep their nets
    assert "XM8 fold vcg in vss" in text
    assert "XM15 out vbn vss vss" in text


def test_probe_finds_a_swapped_renumbered_device():
    text = probe(EXTRACTED, "current_buffer", "fold", "out")
    assert "X1 fold vcp out_probed vdd sg13_lv_pmos" in text
    assert "C0 out vss 2.1f" in text


def test_probe_rejects_a_cell_without_the_cascode():
    with pytest.raises(ValueError, match="no MOS from fold to out"):
        probe(CELL.replace("XM10 out vcp fold", "XM10 out vcp other"), "current_buffer", "fold", "out")
    with pytest.raises(ValueError, match="no current_buffer"):
        probe("* nothing here\n", "current_buffer", "fold", "out")
