import os
import re
import subprocess
import sys
from pathlib import Path

from gwatsense.benches import common

BENCHES = common.ROOT / "benches" / "logic"
RTL = common.ROOT / "rtl"
WRAPPER = "conversion_loop_cosim.v"
PACKAGE = "counter_pkg.sv"
BUILD_JOBS = "2"


def figure(text, name):
    # the last "NAME N" line that a bench printed
    found = re.findall(rf"^{re.escape(name)} (\d+)\s*$", text, re.M)
    if not found:
        raise ValueError(f"no '{name}' line in the bench's output")
    return int(found[-1])


def tool(command, folder, name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-15:])
        raise RuntimeError(f"{name} failed (exit {result.returncode}) in {folder}:\n{tail}")
    return result.stdout


def rtl_sources(rtl):
    # the package first, since Verilator and Icarus read files in order
    return [rtl / PACKAGE, *sorted(path for path in rtl.glob("*.sv") if path.name != PACKAGE)]


def loop_bench(folder, rtl=RTL):
    # self-checking bench around the conversion loop and the real-number ring, in Verilator
    folder.mkdir(parents=True, exist_ok=True)
    sources = [*rtl_sources(rtl), BENCHES / "loop_bench.sv", rtl / WRAPPER]
    tool(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wno-fatal", "--timescale", "1ns/1fs",
          "-j", BUILD_JOBS,
          "--top-module", "loop_bench", "-Mdir", "loop_bench", "-o", "loop_bench", *map(str, sources)],
         folder, "verilator")
    return tally(tool([str(folder / "loop_bench" / "loop_bench")], folder, "loop_bench"))


def tally(text):
    # the bench's own count must agree with the checks it listed
    checks, failures = figure(text, "checks"), figure(text, "failures")
    passed = len(re.findall(r"^pass ", text, re.M))
    failed = len(re.findall(r"^FAIL ", text, re.M))
    if checks == 0 or passed + failed != checks or failed != failures:
        raise ValueError(f"the bench counts {checks} checks and {failures} failures, "
                         f"and lists {passed} passed and {failed} failed")
    return checks, failures


def reset_test(folder, rtl=RTL):
    # outputs that are unknown after reset, in Icarus, whose flip-flops start unknown
    folder.mkdir(parents=True, exist_ok=True)
    sources = [*rtl_sources(rtl), BENCHES / "reset_bench.sv"]
    tool(["iverilog", "-g2012", "-o", "reset_bench.vvp", *map(str, sources)], folder, "iverilog")
    text = tool(["vvp", "-n", "reset_bench.vvp"], folder, "reset_bench")
    if figure(text, "looks") == 0:
        raise ValueError("the reset test looked at no output")
    return figure(text, "unknown_outputs")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or common.ROOT / "build" / "logic")
    try:
        checks, failures = loop_bench(folder / "loop")
        unknown = reset_test(folder / "reset")
    except (RuntimeError, ValueError) as error:
        sys.exit(str(error))
    common.report({"logic.checks": checks, "logic.failures": failures, "logic.unknown_outputs": unknown})


if __name__ == "__main__":
    main()
