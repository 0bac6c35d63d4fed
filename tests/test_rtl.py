import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
COUNTER = ["counter_pkg.sv", "counter_flop.sv", "direction.sv", "gray_counter.sv", "coarse_counter.sv"]
CARRY = "    .d       (!(gray[0] || held || gray[1])),"


def run_icarus(tmp_path, sources):
    image = tmp_path / "bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figure(text, name):
    match = re.search(rf"^{name} (\d+)$", text, re.M)
    assert match, f"no '{name}' line in:\n{text}"
    return int(match.group(1))


def counter_sources(folder=ROOT / "rtl"):
    return [folder / COUNTER[0], CASES / "counter_reversal_tb.sv", *(folder / name for name in COUNTER[1:])]


def test_lag_is_one_constant_of_the_rtl():
    text = (ROOT / "rtl" / "counter_pkg.sv").read_text()
    assert re.findall(r"localparam int LAG = (\d+);", text) == ["6"]


def test_counter_agrees_with_the_count_lag_edges_earlier(tmp_path):
    text = run_icarus(tmp_path, counter_sources())
    assert figure(text, "boundary reversals") > 1000
    assert figure(text, "first edge reversals") > 50
    assert figure(text, "counter errors") == 0


def test_counter_check_catches_a_carry_taken_for_a_borrow(tmp_path):
    # the carry token set where the count lands on 3 (gray 10), which is where a borrow lands
    folder = tmp_path / "rtl"
    folder.mkdir()
    for name in COUNTER:
        (folder / name).write_text((ROOT / "rtl" / name).read_text())
    source = (folder / "gray_counter.sv").read_text()
    assert source.count(CARRY) == 1
    (folder / "gray_counter.sv").write_text(source.replace(CARRY, CARRY.replace("gray[1]", "gray_n[1]")))
    text = run_icarus(tmp_path, counter_sources(folder))
    assert figure(text, "counter errors") > 0
