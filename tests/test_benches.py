from types import SimpleNamespace

import numpy as np
import pytest

from gwatsense.benches.bridge import series_copy, window
from gwatsense.spiceio import open_loop

CELL = """.subckt wien_bridge vdd vss drive vbp out
XRS d xs vss rsil w=0.5u l=1148.7u m=1 b=0
XM8 da railt tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XM9 s1 reft tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
.ends
"""


def test_window_edges_from_linear_counts():
    shifts = np.linspace(-1.0, 1.0, 11)
    early = shifts + 0.4
    late = shifts - 0.7
    low, high = window(shifts, early, late)
    assert low == pytest.approx(-0.4)
    assert high == pytest.approx(0.7)


def test_window_needs_a_phase_inside():
    shifts = np.linspace(-1.0, 1.0, 11)
    with pytest.raises(ValueError, match="inside"):
        window(shifts, -np.ones(11), -np.ones(11))


def test_window_rejects_an_edge_found_twice():
    shifts = np.linspace(-1.0, 1.0, 11)
    early = np.array([1, -1, 1, 1, 1, 1, 1, 1, 1, 1, 1], float)
    late = shifts - 0.7
    with pytest.raises(ValueError, match="low edge"):
        window(shifts, early, late)


# the same cell as a flat extraction writes it: devices renumbered, fingers split, a line continued
EXTRACTED = """.subckt wien_bridge vdd vss drive vbp out
X0 s1 reft tail vdd sg13_lv_pmos w=4u l=0.5u
X1 tail railt da vdd sg13_lv_pmos w=4u l=0.5u
X2 da railt tail vdd
+ sg13_lv_pmos w=4u l=0.5u
X3 railt vss vss rppd w=0.5u l=153.6u
C0 railt vss 1.2f
.ends
"""


def test_open_loop_brings_out_the_amplifier_input():
    text = open_loop(CELL, "wien_bridge", "railt")
    assert text.startswith(".subckt wien_bridge_open vdd vss drive vbp out railt_open\n")
    assert "XM8 da railt_open tail vdd" in text
    assert "XM9 s1 reft tail vdd" in text


def test_open_loop_finds_the_gates_of_a_renumbered_netlist():
    text = open_loop(EXTRACTED, "wien_bridge", "railt")
    assert "X1 tail railt_open da vdd sg13_lv_pmos" in text
    assert "X2 da railt_open tail vdd sg13_lv_pmos" in text
    assert "X0 s1 reft tail vdd" in text
    # the tap resistor and the wiring stay on the closed side
    assert "X3 railt vss vss rppd" in text
    assert "C0 railt vss 1.2f" in text


def test_open_loop_rejects_a_cell_without_its_input():
    with pytest.raises(ValueError, match="no MOS gate on railt"):
        open_loop(CELL.replace("XM8 da railt", "XM8 da other"), "wien_bridge", "railt")
    with pytest.raises(ValueError, match="no wien_bridge"):
        open_loop("* nothing here\n", "wien_bridge", "railt")
    with pytest.raises(ValueError, match="port"):
        open_loop(CELL, "wien_bridge", "vbp")


def test_series_copy_takes_the_cell_geometry(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    copy = series_copy(SimpleNamespace(netlist=netlist))
    assert copy == "XRCOPY rcopy 0 0 rsil w=0.5u l=1148.7u m=1 b=0"
    netlist.write_text(CELL.replace("XRS d xs", "XRS d other"))
    with pytest.raises(ValueError, match="between d and xs"):
        series_copy(SimpleNamespace(netlist=netlist))


def test_series_copy_follows_a_drawn_arm_by_net(tmp_path):
    # R_s as the extraction writes it: three units in a chain, renumbered, with a capacitor on a
    # joint, and R_p's unit beside it
    drawn = """.subckt wien_bridge vdd vss drive vbp out
X7 net_2 net_1 vss rsil l=49.96u w=0.5u
X3 d net_1 vss rsil l=49.96u w=0.5u
X9 xs net_2 vss rsil l=49.96u w=0.5u
X4 x out vss rsil l=49.96u w=0.5u
C0 net_1 vss 1f
.ends
"""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(drawn)
    copy = series_copy(SimpleNamespace(netlist=netlist))
    assert copy.splitlines() == ["XRCOPY rcopy rcopy_1 0 rsil l=49.96u w=0.5u",
                                 "XRCOPY1 rcopy_1 rcopy_2 0 rsil l=49.96u w=0.5u",
                                 "XRCOPY2 rcopy_2 0 0 rsil l=49.96u w=0.5u"]


def write_trim(folder, frequency, stop):
    from gwatsense.benches import channel
    t = np.linspace(0, stop, 20001)
    level = 1.2 * (np.floor(2 * t * frequency / channel.DIVIDER) % 2)
    rows = "\n".join(f"{a:.9e} {b:.6e}" for a, b in zip(t, level))
    (folder / "trim.txt").write_text("time v(bitstream)\n" + rows + "\n")


def test_centre_frequency_counts_half_periods(tmp_path):
    from gwatsense.benches import channel
    write_trim(tmp_path, 500e6, channel.TRIM_SETTLE + channel.TRIM_WINDOW)
    assert channel.centre_frequency(tmp_path, 1.2) == pytest.approx(500e6, rel=2e-3)
    write_trim(tmp_path, 330e6, channel.TRIM_SETTLE + channel.TRIM_WINDOW)
    assert channel.centre_frequency(tmp_path, 1.2) == pytest.approx(330e6, rel=2e-3)


def test_centre_frequency_needs_three_edges(tmp_path):
    from gwatsense.benches import channel
    write_trim(tmp_path, 100e6, channel.TRIM_SETTLE + channel.TRIM_WINDOW)
    with pytest.raises(ValueError, match="edges"):
        channel.centre_frequency(tmp_path, 1.2)


def test_pin_sources_levels_follow_the_code_bits():
    from gwatsense.benches.common import pin_sources
    lines = pin_sources(5, (1, 0, "pwl(0 0 1n 1)"))
    assert "vtrim0 trim0_source 0 {vdd}" in lines
    assert "vtrim1 trim1_source 0 0" in lines
    assert "vtrim2 trim2_source 0 {vdd}" in lines
    assert "vtrim5 trim5_source 0 0" in lines
    assert "vdither0 dither0_source 0 {vdd}" in lines
    assert "vdither1 dither1_source 0 0" in lines
    assert "vdither2 dither2_source 0 pwl(0 0 1n 1)" in lines
    assert "rdither2 dither2_source dither2 2k" in lines
    assert len(lines) == 18
