import numpy as np

from gwatsense import measure, spiceio
from gwatsense.benches import blocks, bridge, common, reduced, ring

LEVELS = 9
STEP = 40e-9
SETTLE = 12e-9
START = 8
PERIOD = 500e-9


def current_range(corner):
    body, period = bridge.transient(corner, corner.temp, 0.0)
    folder = corner.folder / "bridge"
    common.run(folder, "bridge current", body)
    data = spiceio.read_wrdata(folder / "bridge.txt")
    t, current = data["time"], data["i(vcco)"]
    keep = t >= bridge.SETTLE_PERIODS * period
    ac = current[keep] - np.mean(current[keep])
    return float(np.min(ac)), float(np.max(ac))


def curve_deck(corner, code, low, high):
    # the ring runs at the centre until vbp has recovered from the start, then the bridge current
    # steps across its range into the buffer input, then the centre with every dither unit off and
    # on, and the top current with every dither unit on
    currents = np.linspace(low, high, LEVELS)
    steps = [(0.0, False)] * START + [(current, False) for current in currents]
    steps += [(0.0, False), (0.0, True), (high, True)]
    source, dither = [], []
    for index, (current, dithered) in enumerate(steps):
        start = index * STEP
        level = "0" if dithered else "{vdd}"
        source += [f"{start + 10e-12:.6g} {current:.6g}", f"{start + STEP:.6g} {current:.6g}"]
        dither += [f"{start + 10e-12:.6g} {level}", f"{start + STEP:.6g} {level}"]
    feed = f"pwl(0 0 {' '.join(source)})"
    pins = [f"pwl(0 {{vdd}} {' '.join(dither)})"] * 3
    stop = len(steps) * STEP
    body = common.prologue(corner) + ring.fixture(corner, code, pins, feed) + f"""
.ic v(tap_a)=0
{common.TRANSIENT_OPTIONS}
.control
save v(clk)
tran 20p {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata curve.txt v(clk)
.endc
"""
    return body, currents, len(steps)


def main():
    corner = common.corner_from_environment()
    common.lower_priority()
    # the drawn bridge's fingers and units merged (gwatsense.reduce; checked by the reduction bench)
    corner, _ = reduced.reduced_corner(corner)
    # the probes start around a guess from three coarse codes
    found = ring.trim(corner, guess=blocks.probe_guess(corner, ring.TEMP))
    near = ring.steps(corner, found)
    dac = measure.trim_steps(near)
    low, high = current_range(corner)
    body, currents, count = curve_deck(corner, found.code, low, high)
    folder = corner.folder / "curve"
    common.run(folder, "cco curve", body)
    data = spiceio.read_wrdata(folder / "curve.txt")
    t, clock = data["time"], data["v(clk)"]
    frequencies = [measure.frequency(t, clock, 0.5 * corner.vdd, start=index * STEP + SETTLE, stop=(index + 1) * STEP)
                   for index in range(START, count)]
    fit = measure.cco_fit(currents, frequencies[:LEVELS])
    centre_off, centre_on, top_on = frequencies[LEVELS:]

    figures = {
        "cco.trim_code": found.code,
        "cco.centre_mhz": found.frequency / 1e6,
        "cco.trim_lsb_mhz": abs(dac.lsb) / 1e6,
        "cco.trim_dnl_lsb": dac.worst,
        "cco.trim_dnl_code": dac.worst_code,
        "cco.trim_error_steps": measure.trim_error(found.frequency, ring.TARGET, dac.lsb),
        "cco.probes": len(found.frequencies),
        "cco.probe_bias_pct": 100 * (1 / found.scale - 1),
    }
    for code, frequency in near.items():
        offset = code - found.code
        figures[f"cco.trim_mhz_{'m' if offset < 0 else 'p'}{abs(offset)}"] = frequency / 1e6
    figures.update({
        "cco.range_low_ua": 1e6 * low,
        "cco.range_high_ua": 1e6 * high,
        "cco.centre_run_mhz": centre_off / 1e6,
        "cco.gain_mhz_per_ua": fit.gain / 1e12,
        "cco.swing_mhz": fit.swing / 1e6,
        "cco.nonlinearity_pct": fit.nonlinearity,
        # seven dither steps in all (weights 1, 2 and 4), in ring cycles a drive period
        "cco.dither_step_cycles": (centre_on - centre_off) / 7 * PERIOD,
        "cco.fmax_mhz": max(frequencies) / 1e6,
    })
    common.report(figures)


if __name__ == "__main__":
    main()
