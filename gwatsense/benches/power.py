import numpy as np

from gwatsense import measure, spiceio
from gwatsense.benches import channel, common, reduced, ring

PERIODS = 4
TEMP = 27.0


def average_power(t, current, drive, vdd, periods):
    # supply current over whole drive periods from the counter's release, so the release and the
    # start-up stay out of the average
    edges = measure.crossings(t, drive, 0.5 * vdd)
    start = edges[edges > channel.RELEASE][channel.SYNC - 1:]
    if start.size < periods + 1:
        raise ValueError(f"{max(start.size - 1, 0)} whole drive periods after the release, expected {periods}")
    keep = (t >= start[0]) & (t <= start[periods])
    if np.count_nonzero(keep) < 2:
        raise ValueError("no supply current inside the averaging window")
    average = -np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    return average * vdd


def main():
    corner = common.corner_from_environment()
    common.lower_priority()
    # the drawn bridge's fingers and units merged (gwatsense.reduce; checked by the reduction bench)
    corner, _ = reduced.reduced_corner(corner)
    found = ring.trim(corner)
    job = (corner.folder / "run_27C", "channel power run", channel.run_deck(corner, TEMP, found.code, PERIODS),
           None, {"conversion_loop_cosim.so": channel.LIBRARY})
    seconds = channel.timed_run(job)
    data = spiceio.read_wrdata(job[0] / "channel.txt")
    power = average_power(data["time"], data["i(vsupply)"], data["v(drive)"], corner.vdd, PERIODS)
    common.report({"power.trim_code": found.code, "power.analog_mw": 1e3 * power, "power.cpu_s": seconds})


if __name__ == "__main__":
    main()
