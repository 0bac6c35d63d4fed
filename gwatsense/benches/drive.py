import numpy as np

from gwatsense import measure, spiceio
from gwatsense.benches import common, reduced
from gwatsense.benches.bridge import ORDERS, PERIOD, Drive, drive_transient, load

TEMPS = (-40.0, 27.0, 125.0)


def small_signal(corner, temp, node, gain):
    # the driver held low and a test current into NODE; GAIN is written to admittance.txt
    return common.prologue(corner, temp) + load() + f"""vdrive drive 0 0
itest 0 {node} dc 0 ac 1
.control
ac dec 50 1e5 1e8
let gain = {gain}
set wr_singlescale
set wr_vecnames
wrdata admittance.txt gain
.endc
"""


def admittance(corner, temp):
    # a test current into the driver's output: i(vcco) / v(d) is the bridge with the buffer as its
    # load, the driver's own impedance divided out
    return small_signal(corner, temp, "xbridge.d", "i(vcco) / v(xbridge.d)")


def buffer_transfer(corner, temp):
    # the buffer alone with the bridge at rest as its source: a test current into its input and
    # i(vcco) out, so the buffer's own phase and current gain
    return small_signal(corner, temp, "bout", "i(vcco) / 1")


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
    common.lower_priority()
    # the transients on the reduced bridge (gwatsense.reduce: the kit scales a merged group's
    # threshold mismatch by 1/sqrt(m), as for the mean of its fingers), the .ac sweeps on the
    # netlist as it is
    small, _ = reduced.reduced_corner(corner)
    jobs = {}
    for temp in TEMPS:
        jobs[("tran", temp)] = (corner.folder / f"t{temp:g}_drive", "drive transient", drive_transient(small, temp))
        jobs[("ac", temp)] = (corner.folder / f"t{temp:g}_admittance", "bridge admittance",
                              admittance(corner, temp))
        jobs[("buffer", temp)] = (corner.folder / f"t{temp:g}_buffer", "buffer transfer", buffer_transfer(corner, temp))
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
        gain, degrees = admittance_at(jobs[("buffer", temp)][0], 1 / PERIOD)
        figures[f"drive.buffer_gain_{tag}"] = gain
        figures[f"drive.buffer_deg_{tag}"] = degrees

    # the same residual as the bridge bench's, at a tenth of its cost, for mismatch samples
    cold, room, hot = (drives[temp] for temp in TEMPS)
    slope = abs(hot.current_deg - cold.current_deg) / (TEMPS[2] - TEMPS[0])
    if not slope > 0:
        raise ValueError("the bridge current's phase does not move with temperature")
    residual = measure.line_residual(TEMPS[0], cold.phase_deg, TEMPS[2], hot.phase_deg, TEMPS[1], room.phase_deg)
    figures["drive.slope_deg_per_k"] = slope
    figures["drive.residual_c_27"] = residual / slope
    # the same for the bridge with the buffer as its load, and for the buffer alone
    for name in ("bridge", "buffer"):
        cold, room, hot = (figures[f"drive.{name}_deg_{common.tag(temp)}"] for temp in TEMPS)
        figures[f"drive.{name}_residual_c_27"] = measure.line_residual(TEMPS[0], cold, TEMPS[2], hot, TEMPS[1], room) / slope
    common.report(figures)


if __name__ == "__main__":
    main()
