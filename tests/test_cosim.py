import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from gwatsense.spiceio import read_measures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIBRARY = ROOT / "build" / "cosim" / "conversion_loop_cosim.so"
TPER = 500e-9
EARLY_DEG = 70.0
LATE_DEG = 110.0
LAG = int(re.search(r"localparam int LAG = (\d+);", (ROOT / "rtl" / "counter_pkg.sv").read_text()).group(1))


def late_density(theta_deg):
    early = math.cos(math.radians(EARLY_DEG + theta_deg))
    late = math.cos(math.radians(LATE_DEG + theta_deg))
    return early / (early - late)


@pytest.fixture(scope="module")
def library():
    result = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert LIBRARY.is_file()
    return LIBRARY


def run_deck(deck, names, tmp_path, may_fail=(), defines=()):
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    command = ["ngspice", "-b"]
    for define in defines:
        command += ["-D", define]
    result = subprocess.run(
        command + [str(deck)],
        cwd=ROOT,
        env={**os.environ, "HOME": str(home)},
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr[-2000:]

    # ngspice carries on without the logic when the library does not load
    output = result.stdout + result.stderr
    if "failed to load simulation binary" in output:
        raise ValueError("d_cosim could not load its library")
    return read_measures(output, names, may_fail)


def broken_copy(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    deck = tmp_path / case
    deck.write_text(text.replace(old, new))
    return deck


@pytest.mark.parametrize("theta", [8.0, -8.0])
def test_density_follows_bridge_phase(library, tmp_path, theta):
    measures = run_deck(CASES / "cosim_smoke.sp", ["density"], tmp_path, defines=[f"theta={theta:g}"])

    # d is 0.307 at +8 degrees and 0.693 at -8, so a swapped reference or sign is far outside
    assert measures["density"] == pytest.approx(late_density(theta), abs=0.03)


def test_state_leaves_64_at_drive_edge(library, tmp_path):
    names = ["state_before", "state_held", "t_leave", "t_turn"]
    measures = run_deck(CASES / "cosim_reset.sp", names, tmp_path)

    # release at 1.13 us, first drive edge after it at 1.5 us, counter released at 2.0 us; the
    # count leaves reset at 64 - LAG, and the state read out is the count LAG edges earlier
    release_edge = 4 * TPER
    cco_period = 1 / 200e6
    assert measures["state_before"] == 64 - LAG
    assert measures["state_held"] == 64 - LAG
    assert LAG * cco_period < measures["t_leave"] - release_edge <= (LAG + 4) * cco_period

    # first period counts down until the late reference, 152.8 ns after the edge, which the
    # direction's sampler and its copy pass on two edges later
    late_rise = release_edge + TPER * LATE_DEG / 360
    assert (LAG + 1) * cco_period < measures["t_turn"] - late_rise <= (LAG + 3) * cco_period


def test_trim_mode_brings_out_cco_over_128(library, tmp_path):
    names = ["t_first", "t_last", "dither_min", "dither_max"]
    measures = run_deck(CASES / "cosim_trim.sp", names, tmp_path)

    period = (measures["t_last"] - measures["t_first"]) / 10
    assert period == pytest.approx(128 / 437e6, rel=2e-3)
    assert measures["dither_min"] == measures["dither_max"] == 4


def test_trim_mode_runs_with_drive_stopped(library, tmp_path):
    deck = broken_copy(tmp_path, "cosim_trim.sp",
                       "vdrive drive 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})",
                       "vdrive drive 0 0")
    measures = run_deck(deck, ["t_first", "t_last"], tmp_path)

    period = (measures["t_last"] - measures["t_first"]) / 10
    assert period == pytest.approx(128 / 437e6, rel=2e-3)


def test_decimator_counts_one_window(library, tmp_path):
    names = ["ones_mean", "t_valid", "valid_pulses", "code_read"]
    measures = run_deck(CASES / "cosim_decimator.sp", names, tmp_path, may_fail=["valid_pulses"])

    # the window holds exactly the bitstream from edge 4 to edge 2003
    assert measures["code_read"] == round(2000 * measures["ones_mean"])
    assert measures["t_valid"] == pytest.approx(2004 * TPER, abs=10e-9)
    assert measures["valid_pulses"] is None

    # a coarse cco leaves a large pattern error, so only the neighbourhood of d is checked
    assert measures["ones_mean"] == pytest.approx(late_density(8.0), abs=0.1)


def test_missing_library_fails(library, tmp_path):
    deck = broken_copy(tmp_path, "cosim_reset.sp", "build/cosim/conversion_loop_cosim.so", "build/cosim/missing.so")

    with pytest.raises(ValueError, match="library"):
        run_deck(deck, ["state_before", "t_leave"], tmp_path)


def test_reset_never_released_fails(library, tmp_path):
    deck = broken_copy(tmp_path, "cosim_reset.sp", ".param trelease = 1.13u", ".param trelease = 1")

    with pytest.raises(ValueError, match="t_leave"):
        run_deck(deck, ["state_before", "t_leave"], tmp_path)


def test_drive_stopped_forces_full_scale(library, tmp_path):
    names = ["fault_running", "t_fault", "code_end", "valid_end"]
    measures = run_deck(CASES / "cosim_fault.sp", names, tmp_path)

    # last drive edge at 20 periods, then the early reference's edge six periods later
    assert measures["fault_running"] == 0
    assert measures["t_fault"] - 20 * TPER == pytest.approx((6 + EARLY_DEG / 360) * TPER, abs=2e-9)
    assert measures["code_end"] == 2047
    assert measures["valid_end"] == 1


def test_trim_mode_holds_the_monitor_off(library, tmp_path):
    names = ["fault_running", "t_fault", "code_end", "valid_end"]
    measures = run_deck(CASES / "cosim_fault.sp", names, tmp_path, may_fail=["t_fault"], defines=["trim=1"])

    assert measures["t_fault"] is None
    assert measures["code_end"] != 2047
    assert measures["valid_end"] == 0
