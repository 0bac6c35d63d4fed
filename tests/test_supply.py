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


def blocks_at(value):
    # every parameter of a block set carries the one value, so a held source shows where it came from
    from gwatsense.benches import blocks

    array = np.full(3, float(value))
    sweep = blocks.Sweep(array, array * 1j, array * 2j, complex(value), float(value))
    ring = blocks.Ring(code=1, centre=value, curves={27.0: value}, dither_hz={27.0: value},
                       shifter_delay={27.0: value}, shifter_curves={27.0: value}, lag={27.0: value})
    return blocks.Blocks(sweeps={27.0: sweep}, high_sweeps={27.0: sweep}, drives={("fixed", 27.0): value}, ring=ring,
                         noise={27.0: value}, vdd=value)


def test_a_held_source_comes_from_the_trim_supply_alone():
    from gwatsense.benches.blocks import held
    from gwatsense.benches.supply import SOURCES

    found, nominal = blocks_at(1.0), blocks_at(2.0)
    buffer = held(found, nominal, "buffer")
    assert buffer.sweeps[27.0].buffer[0] == 4j and buffer.sweeps[27.0].buffer_dc == 2.0
    assert buffer.sweeps[27.0].admittance[0] == 1j and buffer.high_sweeps[27.0].admittance[0] == 1j
    bridge = held(found, nominal, "bridge")
    assert bridge.sweeps[27.0].admittance[0] == 2j and bridge.sweeps[27.0].series_ohm == 2.0
    assert bridge.sweeps[27.0].buffer[0] == 2j
    assert held(found, nominal, "drive").drives[("fixed", 27.0)] == 2.0
    ring = held(found, nominal, "ring").ring
    assert ring.curves[27.0] == 2.0 and ring.dither_hz[27.0] == 2.0 and ring.lag[27.0] == 1.0
    lag = held(found, nominal, "lag").ring
    assert lag.lag[27.0] == 2.0 and lag.shifter_delay[27.0] == 1.0 and lag.curves[27.0] == 1.0
    shifter = held(found, nominal, "shifter").ring
    assert shifter.shifter_delay[27.0] == 2.0 and shifter.shifter_curves[27.0] == 2.0
    assert held(found, nominal, "noise").noise[27.0] == 2.0
    # the found set itself is left as it was
    assert found.sweeps[27.0].buffer[0] == 2j and found.ring.lag[27.0] == 1.0
    assert "logic" in SOURCES
    with pytest.raises(ValueError):
        held(found, nominal, "logic")


def test_the_alpha_power_law_goes_through_both_supplies_and_its_own_shape():
    from gwatsense.benches.supply import alpha_power

    law = lambda v: 30e-12 * v / (v - 0.62) ** 1.3
    fitted = alpha_power(1.08, law(1.08), 1.35, law(1.35))
    for v in (1.08, 1.2, 1.32, 1.35):
        assert fitted(v) == pytest.approx(law(v), rel=1e-9)
    # a delay that rises with the supply, or falls too slowly, has no threshold
    with pytest.raises(ValueError):
        alpha_power(1.08, 100e-12, 1.35, 120e-12)
    with pytest.raises(ValueError):
        alpha_power(1.08, 100e-12, 1.35, 99.99e-12)


def test_supply_delays_take_the_process_s_own_pair():
    from gwatsense.benches.supply import SUPPLIES, supply_delays

    law = lambda v: 30e-12 * v / (v - 0.62) ** 1.3
    volts = {"typ_1p20V": 1.20, "typ_1p50V": 1.50, "slow_1p08V": 1.08, "slow_1p35V": 1.35}
    read = []

    def reader(path):
        read.append(path)
        v = next(value for key, value in volts.items() if key in path)
        return {"cco_clk_rise": law(v), "ref_late_fall": 2 * law(v)}

    delays = supply_delays("ss", reader)
    assert len(read) == 2 and all("slow" in path for path in read)
    assert set(delays) == set(SUPPLIES)
    assert delays[1.2]["ref_late_fall"] == pytest.approx(2 * law(1.2), rel=1e-9)
    with pytest.raises(ValueError, match="process sf"):
        supply_delays("sf", reader)
