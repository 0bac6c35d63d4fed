import numpy as np
import pytest

from gwatsense.counter import codes_at, period_counts, ring_phase


def stepped_record(edges, codes, rise=20e-12, stop=None):
    # a bridged logic word: held between edges, a 20 ps ramp after each
    t, v = [0.0], [float(codes[0])]
    for edge, before, after in zip(edges[1:], codes[:-1], codes[1:]):
        t += [edge, edge + rise]
        v += [float(before), float(after)]
    t.append(stop or edges[-1] + 1e-9)
    v.append(float(codes[-1]))
    return np.array(t), np.array(v)


def test_codes_at_reads_the_value_left_by_the_last_edge():
    edges = np.arange(10) * 2e-9
    codes = [64, 65, 66, 67, 68, 69, 70, 71, 72, 73]
    t, v = stepped_record(edges, codes)
    # an instant just after an edge sees the new code even while the bridged ramp is still rising
    assert codes_at(t, v, edges, [4.005e-9, 7.9e-9, 8.0e-9], 60e-12).tolist() == [66, 67, 68]
    assert codes_at(t, v, edges, [1e-9], 60e-12).tolist() == [64]


def test_codes_at_rejects_unsettled_or_missing_records():
    edges = np.arange(5) * 2e-9
    t, v = stepped_record(edges, [1, 2, 3, 4, 5])
    with pytest.raises(ValueError, match="settled"):
        codes_at(t, v + 0.5, edges, [3e-9], 60e-12)
    with pytest.raises(ValueError, match="7-bit"):
        codes_at(t, v + 130, edges, [3e-9], 60e-12)
    with pytest.raises(ValueError, match="3-bit"):
        codes_at(t, v + 6, edges, [3e-9], 60e-12, bits=3)
    with pytest.raises(ValueError, match="before the first"):
        codes_at(t, v, edges + 1e-9, [0.5e-9], 60e-12)
    with pytest.raises(ValueError, match="past the end"):
        codes_at(t, v, edges, [t[-1] + 1e-9], 60e-12)
    with pytest.raises(ValueError, match="positive"):
        codes_at(t, v, edges, [3e-9], 0.0)
    with pytest.raises(ValueError):
        codes_at(t, v[:-1], edges, [3e-9], 60e-12)
    with pytest.raises(ValueError):
        codes_at(t, v, None, [3e-9], 60e-12)


def test_period_counts_from_a_known_loop():
    # the first cut's ff -40 C case: down 45 from 64 under the late reference, then up 6 a period
    states = [64, 19, 25, 31, 37, 43, 49, 55, 61, 67, 22]
    record = period_counts(states)
    assert record.counts.tolist() == [-45, 6, 6, 6, 6, 6, 6, 6, 6, -45]
    assert record.late.tolist() == [True] + [False] * 8 + [True]
    assert record.early_mean == 6 and record.late_mean == -45
    assert record.density == pytest.approx(6 / 51)
    assert record.excursion == 45


def test_period_counts_wraps_modulo_128():
    # from 10 down 20 counts reads 118, which is -20, not +108
    record = period_counts([64, 20, 30, 40, 50, 60, 70, 10, 118])
    assert record.counts.tolist() == [-44, 10, 10, 10, 10, 10, -60, -20]
    assert record.early_mean == pytest.approx(5.0)
    assert record.late_mean == pytest.approx(-52.0)
    assert record.excursion == 54


def test_period_counts_picks_the_larger_excursion_either_side():
    assert period_counts([64, 20, 40, 90, 60]).excursion == 44
    assert period_counts([64, 40, 60, 108, 70]).excursion == 44


def test_period_counts_rejects():
    with pytest.raises(ValueError, match="one reference"):
        period_counts([64, 70, 80, 90])
    with pytest.raises(ValueError, match="7-bit"):
        period_counts([64, 20, 128])
    with pytest.raises(ValueError, match="7-bit"):
        period_counts([64, 20.5, 30])
    with pytest.raises(ValueError, match="three"):
        period_counts([64, 20])
    with pytest.raises(ValueError):
        period_counts(None)


def test_ring_phase():
    clock = 1e-9 + np.arange(20) * 2e-9
    assert ring_phase(10.5e-9, clock) == pytest.approx(0.25)
    assert ring_phase(10.0e-9, clock) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        ring_phase(0.5e-9, clock)
    with pytest.raises(ValueError):
        ring_phase(40e-9, clock)
    # a ring that slows at the drive edge: a 3 ns cycle holds it, and the 2 ns cycle after it must
    # not be taken as the one in progress (1.0 ns of 3 ns still to run, not 0.5 of the next)
    slowing = np.array([1e-9, 4e-9, 6e-9, 8e-9])
    assert ring_phase(3.0e-9, slowing) == pytest.approx(1 / 3)
    assert 0 < ring_phase(1.0001e-9, slowing) <= 1
