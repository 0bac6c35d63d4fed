import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from gwatsense.benches import flow

INPUTS = ("drive", "ref_early", "ref_late", "cco_clk", "reset_n")
OUTPUTS = ("bitstream", "code", "code_valid", "dither", "fault")
CLOCKS = ("cco_clk", "drive", "ref_early", "ref_late")
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
DIRECTION = "u_direction.u_sample.u_cell"
BENCH = "activity_bench"


def cell_models(folder):
    # the kit's cell models for Icarus: it cannot read their specify blocks, and without them the
    # delayed copies of the inputs that the timing checks would drive must follow the inputs
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    text = (source / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.S | re.M)

    def follow(match):
        names = [name.strip() for name in match.group(1).split(",")]
        return "\twire " + ", ".join(f"{name} = {name[len('delayed_'):]}" for name in names) + ";"

    text = re.sub(r"^\s*wire\s+(delayed_[^;]*);", follow, text, flags=re.M)
    if "specify" in text or re.search(r"wire\s+delayed_\w+\s*[,;]", text):
        raise ValueError("the kit's cell models did not convert for Icarus")
    models = folder / "cells.v"
    models.write_text(text)
    return [models, source / "sg13g2_udp.v"]


def _levels(name, edges, stop):
    # (time, level) events of one input, its level before the first edge, checked for order
    try:
        rising, falling = edges[name]
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{name} needs a pair of rising and falling edge times") from None
    events = [(float(t), 1) for t in rising] + [(float(t), 0) for t in falling]
    events.sort()
    for t, _ in events:
        if not math.isfinite(t) or t < 0 or t >= stop:
            raise ValueError(f"{name} has an edge at {t:g} s, outside 0 to {stop:g} s")
    for (t0, level0), (t1, level1) in zip(events, events[1:]):
        if level0 == level1 or t0 == t1:
            raise ValueError(f"{name} has two {'rising' if level1 else 'falling'} edges in a row at {t1:g} s")
    first = 1 - events[0][1] if events else 0
    return first, events


def stimulus(edges, start, stop):
    # a testbench that replays the edges into the routed netlist and dumps its activity from start
    if not 0 <= start < stop:
        raise ValueError(f"the window {start:g} to {stop:g} s is empty")
    lines = ["`timescale 1ns / 1fs", f"module {BENCH};"]
    lines += [f"  reg {name};" for name in INPUTS]
    lines += ["  reg trim_mode = 1'b0;", "  wire bitstream, code_valid, fault;", "  wire [10:0] code;",
              "  wire [2:0] dither;", "", "  conversion_loop dut (.*);", ""]
    for name in INPUTS:
        first, events = _levels(name, edges, stop)
        if name == "reset_n" and not any(level for _, level in events):
            raise ValueError("reset_n is never released")
        steps = [f"{name} = 1'b{first};"]
        now = 0.0
        for t, level in events:
            steps.append(f"#{(t - now) * 1e9:.6f} {name} = 1'b{level};")
            now = t
        lines.append("  initial begin " + " ".join(steps) + " end")
    lines += ["", "  initial begin",
              f"    #{start * 1e9:.6f} $dumpfile(\"activity.vcd\"); $dumpvars(0, {BENCH}.dut);",
              f"    #{(stop - start) * 1e9:.6f} $finish;", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def _run(command, folder, name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or text.splitlines())[-10:])
        raise RuntimeError(f"{name} failed (exit {result.returncode}) in {folder}:\n{tail}")
    return text


def _routed():
    files = flow.routed_files()
    return files["netlist"], files["parasitics"], files["constraints"]


def read_power(text):
    # total of report_power, in watts, with every pin's activity taken from the dump
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not annotated or not missing:
        raise ValueError("no activity annotation in the power report")
    if int(annotated.group(1)) == 0 or int(missing.group(1)) != 0:
        raise ValueError(f"{missing.group(1)} pins have no activity from the dump, {annotated.group(1)} have")
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not total:
        raise ValueError("no total in the power report")
    try:
        watts = float(total.group(4))
    except ValueError:
        raise ValueError(f"the power report's total reads {total.group(4)!r}") from None
    if not math.isfinite(watts) or watts <= 0:
        raise ValueError(f"the power report's total is {watts:g} W")
    return watts


def logic_power(edges, stop, start=None, folder=None):
    """Power of the routed logic in watts, averaged from start (the reset release if None) to stop.

    edges maps drive, ref_early, ref_late, cco_clk and reset_n each to a pair (rising, falling) of
    edge times in seconds; trim_mode is held low. The routed netlist is simulated in Icarus with
    the kit's cell models, and OpenSTA reports the power at the typical Liberty with the routed
    parasitics and the simulated activity.
    """
    netlist, parasitics, constraints = _routed()
    if start is None:
        _, events = _levels("reset_n", edges, stop)
        releases = [t for t, level in events if level]
        if not releases:
            raise ValueError("reset_n is never released")
        start = releases[0]
    bench_text = stimulus(edges, start, stop)

    # OpenSTA takes a clock pin's activity from the clock's period, not from the dump, so each
    # clock is defined again at its mean period over the window, or deleted where it stands still
    clocks = []
    for name in CLOCKS:
        rising = [t for t in _levels(name, edges, stop)[1] if t[1] and start <= t[0] <= stop]
        if len(rising) >= 2:
            period = (rising[-1][0] - rising[0][0]) / (len(rising) - 1)
            clocks.append(f"create_clock -name {name} -period {period * 1e9:.6f} [get_ports {name}]")
        elif name == flow.FINE_CLOCK:
            raise ValueError(f"{name} has {len(rising)} rising edges in the window, so no activity to report")
        else:
            clocks.append(f"delete_clock [get_clocks {name}]")
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(folder or scratch)
        work.mkdir(parents=True, exist_ok=True)
        (work / f"{BENCH}.v").write_text(bench_text)
        models = cell_models(work)
        _run(["iverilog", "-g2012", "-o", f"{BENCH}.vvp", f"{BENCH}.v", str(netlist), *map(str, models)],
             work, "iverilog")
        _run(["vvp", "-n", f"{BENCH}.vvp"], work, "vvp")
        if not (work / "activity.vcd").is_file():
            raise RuntimeError(f"the simulation wrote no activity.vcd in {work}")
        liberty = flow.liberty_folder() / TYPICAL
        (work / "power.tcl").write_text(f"""
read_liberty {liberty}
read_verilog {netlist}
link_design {flow.DESIGN}
read_sdc {constraints}
{chr(10).join(clocks)}
set_propagated_clock [all_clocks]
read_spef {parasitics}
read_vcd -scope {BENCH}/dut activity.vcd
report_activity_annotation
report_power -digits 6
""")
        return read_power(_run(["sta", "-no_init", "-exit", "power.tcl"], work, "sta"))


def read_delays(text, period):
    # the clock's arrival at the direction flip-flop for each edge of cco_clk, whose falling edge
    # is at half the period, and the reference paths' data arrival less their input delay; the
    # references' own clocks are deleted first, so that each path starts at its input delay
    clock = {}
    for edge, sense in (("^", "rise"), ("v", "fall")):
        found = re.search(rf"^\(cco_clk {re.escape(edge)}\).*\b{sense[0]} [^-\s]+:([^-\s]+)", text, re.M)
        if not found:
            raise ValueError(f"no arrival of the {sense} of cco_clk at the direction flip-flop")
        try:
            clock[sense] = float(found.group(1)) - (period / 2 if sense == "fall" else 0)
        except ValueError:
            raise ValueError(f"the {sense} of cco_clk arrives at {found.group(1)!r}") from None
    delays = {f"cco_clk_{sense}": value * 1e-9 for sense, value in clock.items()}
    for name, block in re.findall(r"^path (\w+)\n(.*?)^end$", text, re.M | re.S):
        external = re.search(r"^\s*(\S+)\s+\S+\s+[\^v] input external delay", block, re.M)
        arrival = re.search(r"^\s+(\S+)\s+data arrival time", block, re.M)
        if not external or not arrival:
            raise ValueError(f"no data arrival in the path {name}")
        delays[name] = (float(arrival.group(1)) - float(external.group(1))) * 1e-9
    expected = {f"{pin}_{sense}" for pin in ("cco_clk", "ref_early", "ref_late") for sense in ("rise", "fall")}
    if set(delays) != expected:
        raise ValueError(f"paths missing from the report: {sorted(expected - set(delays))}")
    if any(not math.isfinite(value) or value <= 0 for value in delays.values()):
        raise ValueError(f"a path delay that is not positive: {delays}")
    return delays


def path_delays(liberty, folder=None):
    """Delays in seconds from the cco_clk pin to the direction flip-flop's clock pin and from the
    ref_early and ref_late pins to its data pin, rising and falling (keys such as ref_late_fall).

    OpenSTA times the routed result with the routed parasitics at the given Liberty, without the
    5 % derate that the timing rows carry.
    """
    netlist, parasitics, constraints = _routed()
    liberty = Path(liberty)
    if not liberty.is_file():
        raise FileNotFoundError(f"missing {liberty}")
    paths = []
    for pin in ("ref_early", "ref_late"):
        for sense in ("rise", "fall"):
            paths += [f'puts "path {pin}_{sense}"',
                      f"report_checks -path_delay max -{sense}_from [get_ports {pin}] "
                      f"-to [get_pins {{{DIRECTION}/D}}] -digits 6",
                      'puts "end"']
    script = f"""
read_liberty {liberty}
read_verilog {netlist}
link_design {flow.DESIGN}
read_sdc {constraints}
delete_clock [get_clocks {{ref_early ref_late}}]
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set_propagated_clock [all_clocks]
read_spef {parasitics}
puts "period [get_property [get_clocks {flow.FINE_CLOCK}] period]"
report_arrival -digits 6 [get_pins {{{DIRECTION}/CLK}}]
""" + "\n".join(paths) + "\n"
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(folder or scratch)
        work.mkdir(parents=True, exist_ok=True)
        (work / "delays.tcl").write_text(script)
        text = _run(["sta", "-no_init", "-exit", "delays.tcl"], work, "sta")
    period = re.search(r"^period (\S+)", text, re.M)
    if not period:
        raise ValueError("no period of cco_clk in the report")
    return read_delays(text, float(period.group(1)))
