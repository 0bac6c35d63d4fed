import numpy as np
import pytest

from gwatsense import model
from gwatsense.benches.supply import trimmed_readings

TEMPS = np.array(model.SWEEP)


def master():
    density = 0.35 + 0.0025 * (TEMPS + 40)
    return model.MasterCurve(tuple(TEMPS), tuple(density), tuple(0.0028 * TEMPS))


def test_a_reading_that_moves_with_the_supply():
    curve = master()
    nominal = np.array(curve.density)
    # 1.08 V reads 0.6 C high and 1.32 V 0.3 C low at 50 C only
    bump = np.where(TEMPS == 50.0, 1.0, 0.0)
    density = {1.20: nominal, 1.08: nominal + 0.0025 * 0.6 * bump, 1.32: nominal - 0.0025 * 0.3 * bump}
    readings, sensitivity, worst = trimmed_readings(curve, TEMPS, density)
    assert readings[1.20] == pytest.approx(TEMPS, abs=1e-9)
    assert sensitivity == pytest.approx(0.9 / 0.24, rel=1e-6)
    assert worst == 50.0


def test_the_trim_at_1p2_volts_applies_to_every_supply():
    curve = master()
    nominal = np.array(curve.density)
    # a gain error at 1.2 V is trimmed away, and the same density at 1.32 V reads the same
    density = {1.20: 0.35 + 1.1 * (nominal - 0.35), 1.08: 0.35 + 1.1 * (nominal - 0.35),
               1.32: 0.35 + 1.1 * (nominal - 0.35)}
    readings, sensitivity, _ = trimmed_readings(curve, TEMPS, density)
    assert readings[1.32] == pytest.approx(TEMPS, abs=1e-6)
    assert sensitivity == pytest.approx(0.0, abs=1e-6)


def test_missing_supply_or_trim_temperature_fails():
    curve = master()
    nominal = np.array(curve.density)
    with pytest.raises(ValueError, match="expected"):
        trimmed_readings(curve, TEMPS, {1.20: nominal, 1.08: nominal})
    with pytest.raises(ValueError, match="trim"):
        trimmed_readings(curve, TEMPS + 1.0, {1.20: nominal, 1.08: nominal, 1.32: nominal})
