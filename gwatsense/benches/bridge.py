import math

import numpy as np

from gwatsense import measure, reduce, spiceio
from gwatsense.benches import common, reduced

PERIOD = 500e-9
SETTLE_PERIODS = 8
MEASURE_PERIODS = 4
SHIFTS = np.round(np.arange(-1.2, 1.21, 0.2), 2)
TEMPS = (-40.0, 125.0)
VCCO = 0.6
DRIVE_PERIODS = 6
DRIVE_MEASURED = 2
SUPPLIES = (1.08, 1.20, 1.32)
ROOM = 27.0
ORDERS = (1, 3, 5, 7, 9)
BAND = 2e-3


def load():
    # the bridge with the buffer as its load, the buffer's output on a fixed vcco
    return f"""
vdd vdd 0 {{vdd}}
ibias ibias 0 10u
rbias ibias 0 10meg
cbias ibias 0 50f
xbridge vdd 0 drive vbp bout wien_bridge
xbuffer vdd 0 ibias bout vcco vbp vbn current_buffer
vcco vcco 0 {VCCO}
"""


def fixture(period):
    edge = 100e-12
    return load() + f"""vdrive drive_source 0 pulse(0 {{vdd}} 0 {edge} {edge} {period / 2 - edge} {period})
rdrive drive_source drive 500
"""


def transient(corner, temp, shift):
    period = PERIOD * math.exp(-shift)
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    body = common.prologue(corner, temp) + fixture(period) + f"""
.option method=gear reltol=1e-4
.control
tran {period / 500:.4g} {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata bridge.txt i(vcco) v(xbridge.rail) v(xbridge.d)
.endc
"""
    return body, period


def series_copy(corner):
    # a copy of R_s on its own, to read its value at the bench's temperature: the chain of rsil
    # units from d to xs, found by net, so one unit on the schematic and every unit of the drawn arm
    # with its joints on the extracted netlist
    units, _ = reduce.chain_between(corner.netlist.read_text(), "wien_bridge", "d", "xs")
    nets = ["rcopy", *(f"rcopy_{number}" for number in range(1, len(units))), "0"]
    lines = []
    for number, unit in enumerate(units):
        fields = unit.line.split()
        name = "XRCOPY" if number == 0 else f"XRCOPY{number}"
        lines.append(" ".join([name, nets[number], nets[number + 1], "0", *fields[4:]]))
    return "\n".join(lines)


def on_resistance(corner, temp, level):
    body = common.prologue(corner, temp) + f"""
vdd vdd 0 {{vdd}}
ibias ibias 0 10u
xbridge vdd 0 drive vbp bout wien_bridge
xbuffer vdd 0 ibias bout vcco vbp vbn current_buffer
vcco vcco 0 {VCCO}
vdrive drive 0 {level}
itest 0 xbridge.d dc 0 ac 1
{series_copy(corner)}
vcopy rcopy 0 1
.control
op
let rs = -1/i(vcopy)
print rs
ac lin 1 1e3 1e3
let zd = mag(v(xbridge.d))
print zd
.endc
"""
    return body


def drive_transient(corner, temp, vdd=None):
    # the bridge, its driver and regulator with the buffer as load; no ring, so a drive period
    # costs about a quarter of a CPU second
    return common.prologue(corner, temp, vdd=vdd) + fixture(PERIOD) + f"""
.option method=gear reltol=1e-4
.control
set numdgt=12
tran {PERIOD / 500:.4g} {DRIVE_PERIODS * PERIOD:.6g}
set wr_singlescale
set wr_vecnames
wrdata drive.txt v(drive) v(xbridge.d) v(xbridge.rail) i(vcco)
.endc
"""


class Drive:
    def __init__(self, folder):
        data = spiceio.read_wrdata(folder / "drive.txt")
        t = data["time"]
        start = (DRIVE_PERIODS - DRIVE_MEASURED) * PERIOD
        drive, node = data["v(drive)"], data["v(xbridge.d)"]
        self.phase_deg = measure.fundamental_lag(t, node, drive, PERIOD, start)
        self.current_deg = measure.fundamental_lag(t, data["i(vcco)"], drive, PERIOD, start)

        # harmonics of the drive node, each phase against its order times the pin's fundamental
        amplitudes, phases = measure.exact_harmonics(t, node, PERIOD, start, ORDERS)
        _, pin = measure.exact_harmonics(t, drive, PERIOD, start, (1,))
        self.harmonic_pct = 100 * amplitudes / amplitudes[0]
        self.harmonic_deg = (phases - np.array(ORDERS) * pin[0] + 180) % 360 - 180

        # rail after the last measured rising edge, up to 2 ns before the falling edge disturbs it
        rising = measure.crossings(t, drive, 0.5 * drive.max())
        rising = rising[(rising >= start) & (rising + PERIOD / 2 <= t[-1])]
        if rising.size == 0:
            raise ValueError(f"no rising drive edge with a half period after it in {folder}")
        edge = rising[-1]
        rail = data["v(xbridge.rail)"]
        self.rail_v = float(np.interp(edge, t, rail))
        self.step = measure.step_response(t, rail, edge, edge + PERIOD / 2 - 2e-9, BAND)


def window(shifts, early, late):
    shifts, early, late = map(np.asarray, (shifts, early, late))
    inside = (early > 0) & (late < 0)
    if not inside.any():
        raise ValueError("no drive frequency puts the bridge phase inside the window")

    def edge(values, sense):
        # the window ends where the early count falls through zero (low end) or the late count rises through it
        index = np.flatnonzero(np.diff(np.sign(values)) != 0)
        if len(index) != 1:
            raise ValueError(f"{sense} edge of the window not found once in the sweep")
        i = index[0]
        return shifts[i] - values[i] * (shifts[i + 1] - shifts[i]) / (values[i + 1] - values[i])

    return edge(early, "low"), edge(late, "high")


def supply_tag(vdd):
    return f"{vdd:.2f}".replace(".", "p")


def drive_figures(corner, jobs, figures):
    # the drive phase in kelvin of the bridge's own slope, from its current at the two ends
    cold, hot = (figures[f"bridge.phase_deg_{common.tag(temp)}"] for temp in TEMPS)
    slope = abs(hot - cold) / (TEMPS[1] - TEMPS[0])
    if not slope > 0:
        raise ValueError("the bridge phase does not move with temperature")
    result = {"bridge.slope_deg_per_k": slope}

    nominal = {}
    moves = {}
    for temp in TEMPS:
        tag = common.tag(temp)
        phases = {}
        for vdd in SUPPLIES:
            phases[vdd] = Drive(jobs[("drive", temp, vdd)][0]).phase_deg
            result[f"bridge.drive_phase_deg_{tag}_{supply_tag(vdd)}"] = phases[vdd]
        drive = Drive(jobs[("drive", temp, corner.vdd)][0])
        nominal[temp] = drive.phase_deg
        result[f"bridge.drive_phase_deg_{tag}"] = drive.phase_deg
        result[f"bridge.drive_phase_c_{tag}"] = drive.phase_deg / slope
        result[f"bridge.rail_dip_mv_{tag}"] = 1e3 * drive.step.dip
        result[f"bridge.rail_overshoot_mv_{tag}"] = 1e3 * drive.step.overshoot
        result[f"bridge.rail_settle_ns_{tag}"] = 1e9 * drive.step.settle
        moves[tag] = (max(phases.values()) - min(phases.values())) / slope
        result[f"bridge.drive_supply_c_{tag}"] = moves[tag]
    result["bridge.drive_supply_c"] = measure.worst(moves, "max")[1]

    room = Drive(jobs[("drive", ROOM, corner.vdd)][0]).phase_deg
    result["bridge.drive_phase_deg_27"] = room
    result["bridge.drive_phase_c_27"] = room / slope
    residual = measure.line_residual(TEMPS[0], nominal[TEMPS[0]], TEMPS[1], nominal[TEMPS[1]], ROOM, room)
    result["bridge.drive_residual_c_27"] = residual / slope
    return result


def main():
    corner = common.corner_from_environment()
    common.lower_priority()
    # the drawn bridge's fingers and units merged (gwatsense.reduce; checked by the reduction bench)
    corner, _ = reduced.reduced_corner(corner)
    jobs = {}
    for temp in TEMPS:
        for shift in SHIFTS:
            body, _ = transient(corner, temp, shift)
            jobs[("tran", temp, shift)] = (corner.folder / f"t{temp:g}_s{shift:+.1f}", "bridge transient", body)
        for level, name in ((0, "low"), (corner.vdd, "high")):
            jobs[("ron", temp, name)] = (corner.folder / f"t{temp:g}_ron_{name}", "driver on-resistance",
                                        on_resistance(corner, temp, level))
    for temp in TEMPS:
        for vdd in sorted({*SUPPLIES, corner.vdd}):
            jobs[("drive", temp, vdd)] = (corner.folder / f"t{temp:g}_drive_{vdd:.2f}", "drive phase",
                                          drive_transient(corner, temp, vdd))
    jobs[("drive", ROOM, corner.vdd)] = (corner.folder / f"t{ROOM:g}_drive", "drive phase",
                                         drive_transient(corner, ROOM))
    logs = common.run_all(jobs)

    figures = {}
    margins = {}
    ron = {}
    for temp in TEMPS:
        tag = common.tag(temp)
        early, late = [], []
        for shift in SHIFTS:
            period = PERIOD * math.exp(-shift)
            data = spiceio.read_wrdata(jobs[("tran", temp, shift)][0] / "bridge.txt")
            t, current = data["time"], data["i(vcco)"]
            t0 = SETTLE_PERIODS * period
            keep = t >= t0 - period / 100
            amplitudes, phases = measure.harmonics(t[keep], current[keep], period, t0)
            orders = (1, 3, 5, 7, 9)
            early.append(measure.demodulate_harmonics(amplitudes, phases, orders, period, 70.0))
            late.append(measure.demodulate_harmonics(amplitudes, phases, orders, period, 110.0))
            if shift == 0:
                figures[f"bridge.fundamental_ua_{tag}"] = 2e6 * amplitudes[0]
                figures[f"bridge.phase_deg_{tag}"] = phases[0]
                for order, amplitude in zip(orders[1:], amplitudes[1:]):
                    figures[f"bridge.h{order}_pct_{tag}"] = 100 * amplitude / amplitudes[0]
                figures[f"bridge.density_{tag}"] = measure.loop_density(early[-1], late[-1])
                rail = data["v(xbridge.rail)"][keep]
                figures[f"bridge.rail_v_{tag}"] = float(np.mean(rail))
                figures[f"bridge.rail_droop_mv_{tag}"] = 1e3 * float(np.mean(rail) - np.min(rail))
        low, high = window(SHIFTS, early, late)
        figures[f"bridge.window_lnrc_{tag}"] = high - low
        figures[f"bridge.margin_low_lnrc_{tag}"] = -low
        figures[f"bridge.margin_high_lnrc_{tag}"] = high
        margins[tag] = min(-low, high)
        for name in ("low", "high"):
            values = spiceio.read_measures(logs[("ron", temp, name)], ["rs", "zd"])
            ron[f"{tag}_{name}"] = 100 * values["zd"] / values["rs"]
            figures[f"bridge.ron_pct_{tag}_{name}"] = ron[f"{tag}_{name}"]
    figures["bridge.margin_lnrc"] = measure.worst(margins, "min")[1]
    figures["bridge.ron_pct"] = measure.worst(ron, "max")[1]
    figures.update(drive_figures(corner, jobs, figures))
    common.report(figures)


if __name__ == "__main__":
    main()
