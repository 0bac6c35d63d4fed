from gwatsense import measure, spiceio
from gwatsense.benches import common, reduced
from gwatsense.benches.bridge import PERIOD, VCCO, fixture, series_copy

TEMPS = (-40.0, 125.0)
PERIODS = 8


def load_current(corner, temp):
    # average current that the bridge takes from the rail: the series-arm current while the drive is high
    start = (PERIODS - 4) * PERIOD
    return common.prologue(corner, temp) + fixture(PERIOD) + f"""
{series_copy(corner)}
vcopy rcopy 0 1
.option method=gear reltol=1e-4
.control
tran {PERIOD / 500:.4g} {PERIODS * PERIOD:.6g}
let series = (v(xbridge.d) - v(xbridge.xs)) * (v(drive) gt {corner.vdd / 2:.4g})
meas tran iseries avg series from={start:.6g} to={PERIODS * PERIOD:.6g}
meas tran gcopy avg i(vcopy) from={start:.6g} to={PERIODS * PERIOD:.6g}
let iload = -iseries * gcopy
print iload
.endc
"""


def loop_gain(corner, temp, load):
    return common.prologue(corner, temp) + f"""
.include loop_cell.sp
vdd vdd 0 {{vdd}}
ibias ibias 0 10u
rbias ibias 0 10meg
xbridge vdd 0 drive vbp bout railt_open wien_bridge_open
xbuffer vdd 0 ibias bout vcco vbp vbn current_buffer
vcco vcco 0 {VCCO}
vdrive drive 0 {{vdd}}
iload xbridge.rail 0 {load:.6g}""" + common.loop_sweep("xbridge.railt", "railt_open", "1e10")


def main():
    corner = common.corner_from_environment()
    common.lower_priority()
    cell = spiceio.open_loop(corner.netlist.read_text(), "wien_bridge", "railt")

    # the load current from a transient of the reduced bridge (gwatsense.reduce), the loop from the
    # netlist as it is
    small, _ = reduced.reduced_corner(corner)
    jobs = {temp: (corner.folder / f"t{temp:g}_load", "bridge load current", load_current(small, temp))
            for temp in TEMPS}
    logs = common.run_all(jobs)

    figures = {}
    loop_jobs = {}
    for temp in TEMPS:
        tag = common.tag(temp)
        load = spiceio.read_measures(logs[temp], ["iload"])["iload"]
        if not load > 0:
            raise ValueError(f"bridge load current {load:.3g} A at {temp:g} C is not positive")
        figures[f"regulator_loop.load_ua_{tag}"] = 1e6 * load
        loop_jobs[temp] = (corner.folder / f"t{temp:g}_loop", "drive regulator loop gain",
                           loop_gain(corner, temp, load), {"loop_cell.sp": cell})
    common.run_all(loop_jobs)

    margins = {}
    for temp, job in loop_jobs.items():
        tag = common.tag(temp)
        data = spiceio.read_wrdata(job[0] / "loop.txt")
        margin, unity = measure.phase_margin(data["frequency"].real, data["gain"])
        margins[tag] = margin
        figures[f"regulator_loop.phase_margin_deg_{tag}"] = margin
        figures[f"regulator_loop.unity_mhz_{tag}"] = unity / 1e6
    figures["regulator_loop.phase_margin_deg"] = measure.worst(margins, "min")[1]
    common.report(figures)


if __name__ == "__main__":
    main()
