import math
import os
import re
import subprocess
import sys
from pathlib import Path

from gwatsense.benches import common

DESIGN = "conversion_loop"
FLOW = common.ROOT / "build" / "flow"
RESULTS = FLOW / "results" / "ihp-sg13g2" / DESIGN / "base"
REPORTS = FLOW / "reports" / "ihp-sg13g2" / DESIGN / "base"
LOGS = FLOW / "logs" / "ihp-sg13g2" / DESIGN / "base"
SDC = common.ROOT / "flow" / "constraint.sdc"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FINE_CLOCK = "cco_clk"
DERATE = 0.05


def liberty_folder():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


def routed_files():
    files = {"netlist": RESULTS / "6_final.v", "parasitics": RESULTS / "6_final.spef", "constraints": SDC,
             "route_log": LOGS / "5_2_route.log", "route_report": REPORTS / "5_route_drc.rpt"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise FileNotFoundError("missing " + ", ".join(missing))
    return files


def session(liberty, files):
    # one corner a session; the derate is applied here as well as in the constraints, and every
    # driver that the extraction left out must drive no load (the tree's dummy loads, and the
    # counter's flip-flop outputs that nothing reads)
    return f"""
read_liberty {liberty}
read_verilog {files['netlist']}
link_design {DESIGN}
read_sdc {files['constraints']}
set_timing_derate -early {1 - DERATE}
set_timing_derate -late {1 + DERATE}
set_propagated_clock [all_clocks]
read_spef {files['parasitics']}
with_output_to_variable listing {{ report_parasitic_annotation -report_unannotated }}
set loaded 0
foreach line [split $listing "\\n"] {{
  set name [string trim $line]
  if {{$name == "" || [string match "Found*" $name]}} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {{[llength $net] == 0 || $net == "NULL"}} continue
  if {{[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0}} {{ incr loaded }}
}}
puts "unannotated_nets $loaded"
puts "fine_clock_period [get_property [get_clocks {FINE_CLOCK}] period]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
"""


def number(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ValueError(f"no {what} in the report")
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"{what} reads {found[-1]!r}, not a number")
    return value


def read_session(text):
    figures = {
        "unannotated": number(text, r"^unannotated_nets (\S+)", "count of unannotated nets"),
        "period": number(text, r"^fine_clock_period (\S+)", "fine clock period"),
        "setup": number(text, r"^worst slack max (\S+)", "worst setup slack"),
        "hold": number(text, r"^worst slack min (\S+)", "worst hold slack"),
    }
    if figures["unannotated"]:
        raise ValueError(f"{figures['unannotated']:g} loaded nets have no routed parasitics")
    if figures["period"] <= 0:
        raise ValueError(f"fine clock period of {figures['period']:g} ns")
    return figures


def worst(corners):
    # worst slack of the corners; the clock must be the same in each
    periods = {figures["period"] for figures in corners.values()}
    if len(periods) != 1:
        raise ValueError(f"the corners were timed at different fine clock periods {sorted(periods)}")
    return {"setup": min(figures["setup"] for figures in corners.values()),
            "hold": min(figures["hold"] for figures in corners.values()),
            "fine_clock_mhz": 1e3 / periods.pop()}


def route_violations(log_text, report_text):
    # the detailed router's last count, which its report must list one by one
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ValueError("no count of violations in the detailed router's log")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if listed != int(counts[-1]):
        raise ValueError(f"the router counts {counts[-1]} violations and its report lists {listed}")
    return listed


def timed(liberty, files, folder, corner):
    script = folder / f"sta_{corner}.tcl"
    script.write_text(session(liberty, files))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder, capture_output=True,
                            text=True)
    text = result.stdout + result.stderr
    (folder / f"sta_{corner}.log").write_text(text)
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"OpenSTA failed at the {corner} corner (exit {result.returncode}): "
                           + "; ".join(errors[-3:]))
    return read_session(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or common.ROOT / "build" / "flow_timing")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        files = routed_files()
        corners = {corner: timed(liberty_folder() / name, files, folder, corner)
                   for corner, name in LIBERTY.items()}
        result = worst(corners)
        violations = route_violations(files["route_log"].read_text(), files["route_report"].read_text())
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.exit(str(error))
    figures = {"flow.setup_slack_ns": result["setup"], "flow.hold_slack_ns": result["hold"],
               "flow.route_violations": violations, "flow.fine_clock_mhz": result["fine_clock_mhz"]}
    for corner, values in corners.items():
        figures[f"flow.setup_slack_{corner}_ns"] = values["setup"]
        figures[f"flow.hold_slack_{corner}_ns"] = values["hold"]
    common.report(figures)


if __name__ == "__main__":
    main()
