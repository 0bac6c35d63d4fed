import numpy as np
import pytest

from gwatsense.benches import channel
from gwatsense.benches.power import average_power


def record(stop, current):
    t = np.linspace(0, stop, 200001)
    drive = 1.2 * ((t % channel.PERIOD) < channel.PERIOD / 2)
    return t, current(t), drive


def test_average_power_of_a_steady_current():
    t, current, drive = record(5e-6, lambda t: np.full_like(t, -0.2e-3))
    assert average_power(t, current, drive, 1.2, 4) == pytest.approx(0.24e-3, rel=1e-3)


def test_average_power_leaves_the_start_up_out():
    # a large current until the release, then 0.1 mA: only the latter counts
    t, current, drive = record(5e-6, lambda t: np.where(t < 2.0e-6, -5e-3, -0.1e-3))
    assert average_power(t, current, drive, 1.2, 4) == pytest.approx(0.12e-3, rel=2e-3)


def test_average_power_needs_whole_periods():
    t, current, drive = record(3.9e-6, lambda t: np.full_like(t, -0.2e-3))
    with pytest.raises(ValueError, match="whole drive periods"):
        average_power(t, current, drive, 1.2, 4)
    with pytest.raises(ValueError):
        average_power(t, current[:-1], drive, 1.2, 4)
