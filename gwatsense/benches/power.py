import numpy as np

from gwatsense import logic, measure, spiceio
from gwatsense.benches import blocks, channel, common, reduced, ring

PERIODS = 4
TEMP = 27.0


def window(t, drive, vdd, periods):
    # whole drive periods from the counter's release, so the release and the start-up stay out
    edges = measure.crossings(t, drive, 0.5 * vdd)
    start = edges[edges > channel.RELEASE][channel.SYNC - 1:]
    if start.size < periods + 1:
        raise ValueError(f"{max(start.size - 1, 0)} whole drive periods after the release, expected {periods}")
    return float(start[0]), float(start[periods])


def average_power(t, current, drive, vdd, periods):
    start, stop = window(t, drive, vdd, periods)
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("no supply current inside the averaging window")
    average = -np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    return average * vdd


def logic_edges(t, data, vdd, stop):
    # the logic's inputs in the run: drive and cco_clk as simulated, the references and the reset
    # as the bench's sources made them, every edge before stop
    level = 0.5 * vdd
    edges = {}
    for name, trace in (("drive", data["v(drive)"]), ("cco_clk", data["v(xchannel.cco_clk)"])):
        edges[name] = tuple(measure.crossings(t, trace, level, rising=rising) for rising in (True, False))
    for name, degrees in (("ref_early", 70), ("ref_late", 110)):
        first = channel.PERIOD * degrees / 360 + channel.EDGE / 2
        rising = np.arange(first, stop, channel.PERIOD)
        falling = rising + channel.PERIOD / 2
        edges[name] = (rising, falling[falling < stop])
    edges["reset_n"] = (np.array([channel.RELEASE + channel.EDGE / 2]), np.array([]))
    return {name: tuple(values[values < stop] for values in pair) for name, pair in edges.items()}


def main():
    corner = common.corner_from_environment()
    common.lower_priority()
    # the drawn bridge's fingers and units merged (gwatsense.reduce; checked by the reduction bench)
    corner, _ = reduced.reduced_corner(corner)
    code = ring.trim(corner, TEMP, guess=blocks.probe_guess(corner, TEMP)).code
    job = (corner.folder / "run_27C", "channel power run", channel.run_deck(corner, TEMP, code, PERIODS),
           None, {"conversion_loop_cosim.so": channel.LIBRARY})
    seconds = channel.timed_run(job)
    data = spiceio.read_wrdata(job[0] / "channel.txt")
    t = data["time"]
    power = average_power(t, data["i(vsupply)"], data["v(drive)"], corner.vdd, PERIODS)

    # the routed logic with this run's activity over the same periods
    start, stop = window(t, data["v(drive)"], corner.vdd, PERIODS)
    logic_power = logic.logic_power(logic_edges(t, data, corner.vdd, stop), stop, start, corner.folder / "logic")
    common.report({"power.trim_code": code, "power.analog_mw": 1e3 * power, "power.logic_mw": 1e3 * logic_power,
                   "power.total_mw": 1e3 * (power + logic_power), "power.cpu_s": seconds})


if __name__ == "__main__":
    main()
