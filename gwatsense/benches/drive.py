import numpy as np

from gwatsense import measure, spiceio
from gwatsense.benches import common
from gwatsense.benches.bridge import ORDERS, PERIOD, VCCO, Drive, drive_transient

TEMPS = (-40.0, 27.0, 125.0)


def admittance(corner, temp):
    # the driver held low and a test current into its output: i(vcco) / v(d) is the bridge with
    # the buffer as its load, the driver's own impedance divided out
    return common.prologue(corner, temp) + f"""
vdd vdd 0 {{vdd}}
ibias ibias 0 10u
rbias ibias 0 10meg
cbias ibias 0 50f
xbridge vdd 0 drive vbp bout wien_bridge
xbuffer vdd 0 ibias bout vcco vbp vbn current_buffer
vcco vcco 0 {VCCO}
vdrive drive 0 0
itest 0 xbridge.d dc 0 ac 1
.control
ac dec 50 1e5 1e8
let gain = i(vcco) / v(xbridge.d)
set wr_singlescale
set wr_vecnames
wrdata admittance.txt gain
.endc
"""


def admittance_at(folder, frequency):
    data = spiceio.read_wrdata(folder / "admittance.txt")
    frequencies, gain = data["frequency"].real, data["gain"]
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:.3g} Hz lies outside the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    magnitude = np.interp(np.log(frequency), np.log(frequencies), np.log(np.abs(gain)))
    return float(np.exp(magnitude)), float(np.interp(np.log(frequency), np.log(frequencies), phase))


def main():
    corner = common.corner_from_environment()
    jobs = {}
    for temp in TEMPS:
        jobs[("tran", temp)] = (corner.folder / f"t{temp:g}_drive", "drive transient", drive_transient(corner, temp))
        jobs[("ac", temp)] = (corner.folder / f"t{temp:g}_admittance", "bridge admittance",
                              admittance(corner, temp))
    common.run_all(jobs)

    figures = {}
    drives = {temp: Drive(jobs[("tran", temp)][0]) for temp in TEMPS}
    for temp in TEMPS:
        tag = common.tag(temp)
        drive = drives[temp]
        figures[f"drive.phase_deg_{tag}"] = drive.phase_deg
        for order, percent, degrees in zip(ORDERS[1:], drive.harmonic_pct[1:], drive.harmonic_deg[1:]):
            figures[f"drive.h{order}_pct_{tag}"] = percent
            figures[f"drive.h{order}_deg_{tag}"] = degrees
        figures[f"drive.rail_v_{tag}"] = drive.rail_v
        figures[f"drive.rail_dip_mv_{tag}"] = 1e3 * drive.step.dip
        figures[f"drive.rail_overshoot_mv_{tag}"] = 1e3 * drive.step.overshoot
        figures[f"drive.rail_settle_ns_{tag}"] = 1e9 * drive.step.settle

        # the admittance's phase at 2 MHz is the current's fundamental phase less the drive node's,
        # up to the harmonics the square wave folds in
        magnitude, phase = admittance_at(jobs[("ac", temp)][0], 1 / PERIOD)
        figures[f"drive.bridge_us_{tag}"] = 1e6 * magnitude
        figures[f"drive.bridge_deg_{tag}"] = phase
        figures[f"drive.current_deg_{tag}"] = drive.current_deg - drive.phase_deg

    # the same residual as the bridge bench's, at a tenth of its cost, for mismatch samples
    cold, room, hot = (drives[temp] for temp in TEMPS)
    slope = abs(hot.current_deg - cold.current_deg) / (TEMPS[2] - TEMPS[0])
    if not slope > 0:
        raise ValueError("the bridge current's phase does not move with temperature")
    residual = measure.line_residual(TEMPS[0], cold.phase_deg, TEMPS[2], hot.phase_deg, TEMPS[1], room.phase_deg)
    figures["drive.slope_deg_per_k"] = slope
    figures["drive.residual_c_27"] = residual / slope
    common.report(figures)


if __name__ == "__main__":
    main()
