import math

import numpy as np

from gwatsense import measure, spiceio
from gwatsense.benches import common

PERIOD = 500e-9
SETTLE_PERIODS = 8
MEASURE_PERIODS = 4
SHIFTS = np.round(np.arange(-1.2, 1.21, 0.2), 2)
TEMPS = (-40.0, 125.0)
VCCO = 0.6


def fixture(period):
    edge = 100e-12
    return f"""
vdd vdd 0 {{vdd}}
ibias ibias 0 10u
rbias ibias 0 10meg
cbias ibias 0 50f
xbridge vdd 0 drive vbp bout wien_bridge
xbuffer vdd 0 ibias bout vcco vbp vbn current_buffer
vcco vcco 0 {VCCO}
vdrive drive_source 0 pulse(0 {{vdd}} 0 {edge} {edge} {period / 2 - edge} {period})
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
    # a copy of R_s on its own, to read its value at the bench's temperature
    _, body = common.subcircuit(corner.netlist.read_text(), "wien_bridge")
    found = [fields for fields in map(str.split, body) if fields and fields[0].upper() == "XRS"]
    if len(found) != 1:
        raise ValueError("no single XRS in the wien_bridge subcircuit")
    return "XRCOPY rcopy 0 0 " + " ".join(found[0][4:])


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


def main():
    corner = common.corner_from_environment()
    jobs = {}
    for temp in TEMPS:
        for shift in SHIFTS:
            body, _ = transient(corner, temp, shift)
            jobs[("tran", temp, shift)] = (corner.folder / f"t{temp:g}_s{shift:+.1f}", "bridge transient", body)
        for level, name in ((0, "low"), (corner.vdd, "high")):
            jobs[("ron", temp, name)] = (corner.folder / f"t{temp:g}_ron_{name}", "driver on-resistance",
                                        on_resistance(corner, temp, level))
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
    common.report(figures)


if __name__ == "__main__":
    main()
