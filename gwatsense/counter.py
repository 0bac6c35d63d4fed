from typing import NamedTuple

import numpy as np

from gwatsense.measure import _integer, _number, _trace, _vector, loop_density

MODULUS = 128
MIDDLE = 64


class PeriodCounts(NamedTuple):
    counts: np.ndarray
    late: np.ndarray
    early_mean: float
    late_mean: float
    density: float
    excursion: int


def codes_at(t, state, clock_edges, instants, settle, bits=7):
    # the logic holds its state from one clock edge to the next, and the bridged copy settles
    # within `settle` of the edge, so each instant reads the value left by the last edge before it
    t, state = _trace(t, state, "t", "state")
    clock_edges = np.sort(_vector("clock_edges", clock_edges))
    instants = _vector("instants", instants)
    settle = _number("settle", settle)
    top = 1 << _integer("bits", bits, 1)
    if not settle > 0:
        raise ValueError(f"settle must be positive, got {settle}")
    if np.any(np.diff(clock_edges) <= settle):
        raise ValueError("clock edges come closer together than the settling time")
    last = np.searchsorted(clock_edges, instants, side="right") - 1
    if np.any(last < 0):
        raise ValueError("an instant falls before the first clock edge")
    times = clock_edges[last] + settle
    if np.any(times > t[-1]) or np.any(instants > t[-1]):
        raise ValueError("an instant reads past the end of the record")
    values = np.interp(times, t, state)
    codes = np.rint(values)
    if np.any(np.abs(values - codes) > 0.25) or np.any((codes < 0) | (codes >= top)):
        raise ValueError(f"the record is not a settled {bits}-bit code at every instant")
    return codes.astype(int)


def period_counts(states, first_late=True):
    # states[n] is the counter at sampling instant n, from the release at mid-scale on; the
    # period after instant n counts under the late reference when the msb at n is set, and the
    # quantizer leaves reset selecting the late one
    states = _vector("states", states)
    if states.size < 3:
        raise ValueError("at least three sampling instants are needed")
    if np.any(states != np.rint(states)) or np.any((states < 0) | (states >= MODULUS)):
        raise ValueError("states must be 7-bit codes")
    states = states.astype(int)
    counts = (np.diff(states) + MIDDLE) % MODULUS - MIDDLE
    late = states[:-1] >= MIDDLE
    if first_late:
        late[0] = True
    if late.all() or not late.any():
        raise ValueError("every period counted under one reference, so the loop density is not defined")
    early_mean = float(counts[~late].mean())
    late_mean = float(counts[late].mean())
    return PeriodCounts(counts=counts, late=late, early_mean=early_mean, late_mean=late_mean,
                        density=loop_density(early_mean, late_mean),
                        excursion=int(np.max(np.abs(states - MIDDLE))))


def ring_phase(drive_edge, clock_edges):
    # fraction of the ring cycle in progress at a drive edge that is still to run until the next
    # clock edge, in (0, 1]; taken against the cycle that holds the drive edge, since a ring that
    # slows there would put the next cycle's length below the time still to run
    drive_edge = _number("drive_edge", drive_edge)
    clock_edges = np.sort(_vector("clock_edges", clock_edges))
    after = np.flatnonzero(clock_edges > drive_edge)
    if after.size < 1 or after[0] == 0:
        raise ValueError("the drive edge needs a clock edge before it and one after it")
    first = after[0]
    period = clock_edges[first] - clock_edges[first - 1]
    return float((clock_edges[first] - drive_edge) / period)
