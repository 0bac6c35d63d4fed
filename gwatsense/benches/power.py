import numpy as np

from gwatsense.benches import channel, common

PERIODS = channel.PERIODS


def main():
    corner = common.corner_from_environment()
    code, _ = channel.trim(corner)
    run = channel.densities(corner, code, [27.0], PERIODS)[27.0]
    seconds = run.seconds
    t, current = run.data["time"], run.data["i(vsupply)"]
    keep = t >= channel.RELEASE + channel.DISCARD * channel.PERIOD
    if np.count_nonzero(keep) < 2:
        raise ValueError("no supply current after the discarded periods")
    average = -np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])
    common.report({"power.analog_mw": 1e3 * average * corner.vdd, "power.cpu_s": seconds})


if __name__ == "__main__":
    main()
