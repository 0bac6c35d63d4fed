import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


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


def test_counter_survives_reversal_at_carry(tmp_path):
    text = run_icarus(tmp_path, [CASES / "counter_reversal_tb.sv", ROOT / "rtl" / "gray_counter.sv",
                                 ROOT / "rtl" / "coarse_counter.sv"])
    assert figure(text, "boundary reversals") > 1000
    assert figure(text, "counter errors") == 0


def test_counter_check_catches_a_lost_borrow(tmp_path):
    source = (ROOT / "rtl" / "coarse_counter.sv").read_text()
    broken = source.replace("else if (borrow)", "else if (borrow && !count[0])")
    assert broken != source
    copy = tmp_path / "coarse_counter.sv"
    copy.write_text(broken)
    text = run_icarus(tmp_path, [CASES / "counter_reversal_tb.sv", ROOT / "rtl" / "gray_counter.sv", copy])
    assert figure(text, "counter errors") > 0
