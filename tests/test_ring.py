from types import SimpleNamespace

import pytest

from gwatsense import measure
from gwatsense.benches import ring

BRIDGE = """.subckt wien_bridge vdd vss drive vbp out
XM3 d driven vss vss sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XRS d xs vss rsil w=0.5u l=1148.7u m=1 b=0
XCS xs x cap_cmim w=59.1u l=59.1u m=1
XCP x vss cap_cmim w=41.8u l=41.8u m=1
XRP x out vss rsil w=0.5u
+ l=2284u m=1 b=0
CW2 d vss 5f m=1
CW3 out vss 5f m=1
.ends
"""


def linear(codes, start=600e6, step=-10e6):
    return {code: start + step * (code - codes[0]) for code in codes}


# trim dac steps

def test_trim_steps_of_a_linear_dac():
    steps = measure.trim_steps(linear(range(30, 39)))
    assert steps.lsb == pytest.approx(-10e6)
    assert all(value == pytest.approx(0, abs=1e-12) for value in steps.dnl.values())
    assert sorted(steps.dnl) == list(range(30, 38))


def test_trim_steps_finds_a_wide_step():
    values = linear(range(30, 39))
    for code in range(35, 39):
        values[code] -= 5e6
    steps = measure.trim_steps(values)
    assert steps.lsb == pytest.approx(-10.625e6)
    assert steps.worst_code == 34
    assert steps.worst == pytest.approx(15 / 10.625 - 1)
    assert steps.dnl[30] == pytest.approx(10 / 10.625 - 1)


@pytest.mark.parametrize("narrow, wide", [(31, 35), (35, 31)])
def test_trim_steps_takes_the_larger_magnitude_in_either_order(narrow, wide):
    values = linear(range(30, 39))
    # one step of 3 MHz and one of 14 MHz, the rest 10 MHz; the mean step stays 9.625 MHz
    for code in values:
        values[code] += 7e6 * (code > narrow) - 4e6 * (code > wide)
    steps = measure.trim_steps(values)
    assert steps.worst_code == narrow
    assert steps.worst == pytest.approx(1 - 3 / 9.625)
    assert steps.dnl[wide] == pytest.approx(14 / 9.625 - 1)


def test_trim_steps_rejects_bad_input():
    with pytest.raises(ValueError, match="consecutive"):
        measure.trim_steps({30: 600e6, 31: 590e6, 33: 570e6})
    with pytest.raises(ValueError, match="at least three"):
        measure.trim_steps({30: 600e6, 31: 590e6})
    with pytest.raises(ValueError, match="at least three"):
        measure.trim_steps([600e6, 590e6, 580e6])
    with pytest.raises(ValueError, match="finite"):
        measure.trim_steps({30: 600e6, 31: float("nan"), 32: 580e6})
    with pytest.raises(ValueError, match="number"):
        measure.trim_steps({30: 600e6, 31: "fast", 32: 580e6})
    with pytest.raises(ValueError, match="does not change"):
        measure.trim_steps({30: 600e6, 31: 610e6, 32: 600e6})


def test_trim_error_in_steps_of_either_sign():
    assert measure.trim_error(505e6, 500e6, -10e6) == pytest.approx(0.5)
    assert measure.trim_error(496e6, 500e6, 8e6) == pytest.approx(-0.5)
    with pytest.raises(ValueError, match="zero"):
        measure.trim_error(505e6, 500e6, 0)
    with pytest.raises(ValueError, match="frequency"):
        measure.trim_error(None, 500e6, 8e6)


# ring fixture

def test_bridge_load_copies_the_arms_at_rest():
    lines = ring.bridge_load(BRIDGE)
    assert lines == [
        "xarm_rs 0 arm_xs 0 rsil w=0.5u l=1148.7u m=1 b=0",
        "xarm_cs arm_xs arm_x cap_cmim w=59.1u l=59.1u m=1",
        "xarm_cp arm_x 0 cap_cmim w=41.8u l=41.8u m=1",
        "xarm_rp arm_x bout 0 rsil w=0.5u l=2284u m=1 b=0",
        "carm_w3 bout 0 5f m=1",
    ]


def test_bridge_load_needs_every_arm():
    with pytest.raises(ValueError, match="C_p"):
        ring.bridge_load(BRIDGE.replace("XCP x vss", "XCP x other"))
    with pytest.raises(ValueError, match="no wien_bridge"):
        ring.bridge_load("* no bridge here\n")


def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BRIDGE)
    return SimpleNamespace(netlist=netlist, folder=tmp_path, vdd=1.2, temp=27.0)


def test_fixture_sets_the_trim_and_dither_pins(tmp_path):
    text = ring.fixture(corner(tmp_path), 37, (0, 1, "pwl(0 0 1n {vdd})"), "2u")
    for bit, level in enumerate(["{vdd}", "0", "{vdd}", "0", "0", "{vdd}"]):
        assert f"vtrim{bit} trim{bit}_source 0 {level}\n" in text
    assert "vdither0 dither0_source 0 0\n" in text
    assert "vdither1 dither1_source 0 {vdd}\n" in text
    assert "vdither2 dither2_source 0 pwl(0 0 1n {vdd})\n" in text
    assert "ifeed 0 bout 2u\n" in text
    assert "xarm_rp arm_x bout 0 rsil" in text


def test_fixture_rejects_a_code_outside_the_dac(tmp_path):
    with pytest.raises(ValueError, match="outside"):
        ring.fixture(corner(tmp_path), 64)
    with pytest.raises(ValueError, match="three dither"):
        ring.fixture(corner(tmp_path), 3, (0, 0))


# trim search

def fake_ring(monkeypatch, bias):
    # 700 MHz at code 0, 6 MHz a code; the short probes read high by bias
    calls = []

    def probe(corner, codes, temp=ring.TEMP, stop=ring.PROBE, start=ring.SETTLE, label="probe", vdd=None):
        calls.append((label, list(codes)))
        factor = 1.0 if stop == ring.SETTLED else bias
        return {code: factor * (700e6 - 6e6 * code) for code in codes}

    monkeypatch.setattr(ring, "probe", probe)
    return calls


def test_trim_corrects_the_probes_with_a_settled_run(monkeypatch, tmp_path):
    calls = fake_ring(monkeypatch, 1.01)
    found = ring.trim(corner(tmp_path))
    # the raw probes pick code 34 (496 MHz settled); its settled run scales the probes, which moves
    # the choice to 33 (502 MHz)
    assert found.code == 33
    assert found.frequency == pytest.approx(502e6)
    assert found.scale == pytest.approx(1 / 1.01)
    assert [codes for label, codes in calls if label == "settled"] == [[34]]
    assert found.frequencies[15] == pytest.approx(610e6)


def test_steps_probe_only_the_missing_codes(monkeypatch, tmp_path):
    calls = fake_ring(monkeypatch, 0.99)
    found = ring.trim(corner(tmp_path))
    assert found.code == 33
    before, known = len(calls), set(found.frequencies)
    near = ring.steps(corner(tmp_path), found, span=4)
    assert sorted(near) == list(range(29, 38))
    probed = [code for _, codes in calls[before:] for code in codes]
    assert probed and sorted(probed) == sorted(set(range(29, 38)) - known)
    assert near[29] == pytest.approx(526e6)
    assert measure.trim_steps(near).lsb == pytest.approx(-6e6)


def test_trim_fails_beyond_the_dac_range(monkeypatch, tmp_path):
    fake_ring(monkeypatch, 1.0)
    with pytest.raises(ValueError, match="outside the trim range"):
        ring.trim(corner(tmp_path), target=900e6)
