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


def test_logic_edges_place_the_references_and_keep_every_edge_before_stop():
    from gwatsense.benches import channel
    from gwatsense.benches.power import logic_edges

    t = np.linspace(0, 3e-6, 300001)
    drive = np.where((t % channel.PERIOD) < channel.PERIOD / 2, 1.2, 0.0)
    clock = np.where((t % 2e-9) < 1e-9, 1.2, 0.0)
    stop = 2.2e-6
    edges = logic_edges(t, {"v(drive)": drive, "v(xchannel.cco_clk)": clock}, 1.2, stop)

    rising, falling = edges["ref_late"]
    assert rising[0] == pytest.approx(channel.PERIOD * 110 / 360 + channel.EDGE / 2)
    assert falling[0] - rising[0] == pytest.approx(channel.PERIOD / 2)
    assert edges["ref_early"][0][0] < rising[0]
    assert all(values.max() < stop for pair in edges.values() for values in pair if values.size)
    assert len(edges["cco_clk"][0]) == pytest.approx(stop / 2e-9, abs=1)
    assert edges["reset_n"][0][0] == pytest.approx(channel.RELEASE + channel.EDGE / 2)
    with pytest.raises(KeyError):
        logic_edges(t, {"v(drive)": drive}, 1.2, stop)
