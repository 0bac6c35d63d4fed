import shutil
import subprocess

import pytest

from gwatsense import logic as routed
from gwatsense.benches import logic

ROOT = logic.RTL.parent
PERIOD = 500e-9

BENCH_TEXT = """pass normal.release state held at 64
FAIL normal.counter 3 states off the model
pass coverage.wrap_up 12 times
checks 3
failures 1
"""


def rtl_copy(tmp_path, name, old, new):
    folder = tmp_path / "rtl"
    shutil.copytree(logic.RTL, folder)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    return folder


def test_figure_reads_the_last_line():
    assert logic.figure("failures 4\nfailures 2\n", "failures") == 2
    with pytest.raises(ValueError, match="failures"):
        logic.figure("checks 3\n", "failures")
    with pytest.raises(ValueError, match="failures"):
        logic.figure("failures x\n", "failures")


def test_tally_counts_the_listed_checks():
    assert logic.tally(BENCH_TEXT) == (3, 1)


@pytest.mark.parametrize("old, new", [("failures 1", "failures 0"), ("checks 3", "checks 4"),
                                      ("checks 3", "checks 0")])
def test_tally_rejects_a_count_that_disagrees(old, new):
    with pytest.raises(ValueError):
        logic.tally(BENCH_TEXT.replace(old, new))


def test_reset_test_finds_no_unknown_output(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_finds_a_register_without_reset(tmp_path):
    # the dither lfsr kept at its unknown power-up value drives three output bits
    rtl = rtl_copy(tmp_path, "dither.sv", "      lfsr <= SEED;", "      lfsr <= lfsr;")
    assert logic.reset_test(tmp_path / "run", rtl) == 3


def test_a_design_that_does_not_build_fails(tmp_path):
    rtl = rtl_copy(tmp_path, "monitor.sv", "endmodule", "")
    with pytest.raises(RuntimeError, match="iverilog"):
        logic.reset_test(tmp_path / "run", rtl)


# logic power and path delays

POWER_REPORT = """Annotated 1204 pin activities.
vcd          1204
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           7.574054e-04 5.403430e-06 4.469142e-08 7.628535e-04  73.1%
Total                9.126462e-04 1.312037e-04 8.371296e-08 1.043934e-03 100.0%
"""

PATH = """path {name}
Startpoint: {pin} (input port clocked by drive)
      Delay        Time   Description
-----------------------------------------------------------------
   0.010000    0.010000 {edge} input external delay
   0.029740    0.039740 {edge} {pin} (in)
   0.161663    {arrival}   {edge} u_direction.up$_DFF_PN0_/D (sg13g2_dfrbpq_2)
               {arrival}   data arrival time
end
"""


def delay_report(skip=None):
    text = "period 0.833300\n(cco_clk ^) r 0.183229:0.186861 f ---:---\n(cco_clk v) r ---:--- f 0.571260:0.575040\n"
    for number, (pin, sense) in enumerate((p, s) for p in ("ref_early", "ref_late") for s in ("rise", "fall")):
        name = f"{pin}_{sense}"
        if name != skip:
            text += PATH.format(name=name, pin=pin, edge="^" if sense == "rise" else "v",
                                arrival=f"{0.2 + 0.01 * number:.6f}")
    return text


def square(delay, stop, period=PERIOD):
    rise = [delay + k * period for k in range(int((stop - delay) / period) + 1) if delay + k * period < stop]
    fall = [t + period / 2 for t in rise if t + period / 2 < stop]
    return rise, fall


def channel_edges(stop, ring):
    edges = {"drive": square(0.0, stop), "ref_early": square(PERIOD * 70 / 360, stop),
             "ref_late": square(PERIOD * 110 / 360, stop), "reset_n": ([1.2e-6], [])}
    edges["cco_clk"] = square(0.25 / ring, stop, 1 / ring)
    return edges


def test_stimulus_replays_the_edges():
    edges = {"drive": ([1e-9, 5e-9], [3e-9]), "ref_early": ([], []), "ref_late": ([], [2e-9]),
             "cco_clk": ([], []), "reset_n": ([0.5e-9], [])}
    text = routed.stimulus(edges, 2e-9, 6e-9)
    assert "drive = 1'b0; #1.000000 drive = 1'b1; #2.000000 drive = 1'b0; #2.000000 drive = 1'b1;" in text
    assert "ref_late = 1'b1; #2.000000 ref_late = 1'b0;" in text
    assert "reset_n = 1'b0; #0.500000 reset_n = 1'b1;" in text
    assert "#2.000000 $dumpfile" in text and "#4.000000 $finish;" in text


@pytest.mark.parametrize("name, pair", [("drive", ([1e-9, 2e-9], [])), ("drive", ([1e-9], [1e-9])),
                                        ("drive", ([7e-9], [])), ("cco_clk", None), ("reset_n", ([], []))])
def test_stimulus_rejects_garbled_edges(name, pair):
    edges = {pin: ([], []) for pin in routed.INPUTS}
    edges["reset_n"] = ([0.5e-9], [])
    if pair is None:
        del edges[name]
    else:
        edges[name] = pair
    with pytest.raises(ValueError):
        routed.stimulus(edges, 1e-9, 6e-9)


def test_read_power_takes_the_total():
    assert routed.read_power(POWER_REPORT) == pytest.approx(1.043934e-3)


@pytest.mark.parametrize("old, new", [("unannotated     0", "unannotated     3"), ("vcd          1204", ""),
                                      ("Total ", "Sum "), ("1.043934e-03", "nan")])
def test_read_power_rejects_a_partial_report(old, new):
    with pytest.raises(ValueError):
        routed.read_power(POWER_REPORT.replace(old, new))


def test_read_delays_measures_each_edge():
    delays = routed.read_delays(delay_report(), 0.8333)
    assert delays["cco_clk_rise"] == pytest.approx(0.186861e-9)
    assert delays["cco_clk_fall"] == pytest.approx((0.575040 - 0.41665) * 1e-9)
    assert delays["ref_early_rise"] == pytest.approx(0.19e-9)
    assert delays["ref_late_fall"] == pytest.approx(0.22e-9)


def test_read_delays_rejects_a_missing_path():
    with pytest.raises(ValueError, match="ref_late_rise"):
        routed.read_delays(delay_report(skip="ref_late_rise"), 0.8333)
    with pytest.raises(ValueError, match="fall of cco_clk"):
        routed.read_delays(delay_report().replace("f 0.571260:0.575040", "f ---:---"), 0.8333)


@pytest.fixture(scope="module")
def routed_result():
    result = subprocess.run(["make", "flow"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def test_logic_power_follows_the_ring(routed_result):
    # the cco_clk flip-flops and their tree take most of the power, so half the ring's frequency
    # takes about half the power
    stop = 1.2e-6 + 6 * PERIOD
    fast = routed.logic_power(channel_edges(stop, 500e6), stop)
    slow = routed.logic_power(channel_edges(stop, 250e6), stop)
    assert 0.2e-3 < fast < 5e-3
    assert 1.7 < fast / slow < 2.1


def test_path_delays_grow_at_the_slow_corner(routed_result):
    folder = routed.flow.liberty_folder()
    slow = routed.path_delays(folder / routed.flow.LIBERTY["slow"])
    fast = routed.path_delays(folder / routed.flow.LIBERTY["fast"])
    assert set(slow) == set(fast) == {f"{pin}_{sense}" for pin in ("cco_clk", "ref_early", "ref_late")
                                      for sense in ("rise", "fall")}
    for name in slow:
        assert 1.5 < slow[name] / fast[name] < 4
        assert 20e-12 < fast[name] < slow[name] < 1e-9


def test_path_delays_need_the_liberty(routed_result, tmp_path):
    with pytest.raises(FileNotFoundError):
        routed.path_delays(tmp_path / "missing.lib")
