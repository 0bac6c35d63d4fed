import numpy as np

from gwatsense import measure, spiceio
from gwatsense.benches import bridge, channel, common

LEVELS = 9
STEP = 40e-9
SETTLE = 12e-9
START = 3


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
    # the ring starts at the centre, then current steps across the bridge's range, the centre with
    # every dither unit off and on, and the top current with every dither unit on
    currents = np.linspace(low, high, LEVELS)
    steps = [(0.0, False)] * START + [(current, False) for current in currents]
    steps += [(0.0, False), (0.0, True), (high, True)]
    source, dither = [], []
    for index, (current, dithered) in enumerate(steps):
        start = index * STEP
        level = "0" if dithered else "{vdd}"
        source += [f"{start + 10e-12:.6g} {current:.6g}", f"{start + STEP:.6g} {current:.6g}"]
        dither += [f"{start + 10e-12:.6g} {level}", f"{start + STEP:.6g} {level}"]
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}" for bit in range(6))
    dithers = "\n".join(f"vdither{bit} dither{bit} 0 pwl(0 {{vdd}} {' '.join(dither)})" for bit in range(3))
    stop = len(steps) * STEP
    body = common.prologue(corner) + f"""
vdd vdd 0 {{vdd}}
ibias ibias 0 10u
rbias ibias 0 10meg
cbias ibias 0 50f
xbuffer vdd 0 ibias bout vcco vbp vbn current_buffer
rbridge bout 0 1g
xdac vdd 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 dither2 vcco trim_dac
xcco 0 vcco tap_a tap_b cco
xshifter vdd 0 vbp tap_a tap_b clk level_shifter
cclock clk 0 10f
{trims}
{dithers}
istep 0 vcco pwl(0 0 {' '.join(source)})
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
    code, centre = channel.trim(corner)
    low, high = current_range(corner)
    body, currents, count = curve_deck(corner, code, low, high)
    folder = corner.folder / "curve"
    common.run(folder, "cco curve", body)
    data = spiceio.read_wrdata(folder / "curve.txt")
    t, clock = data["time"], data["v(clk)"]
    frequencies = [measure.frequency(t, clock, 0.5 * corner.vdd, start=index * STEP + SETTLE, stop=(index + 1) * STEP)
                   for index in range(START, count)]
    fit = measure.cco_fit(currents, frequencies[:LEVELS])
    centre_off, centre_on, top_on = frequencies[LEVELS:]
    common.report({
        "cco.trim_code": code,
        "cco.centre_mhz": centre / 1e6,
        "cco.range_low_ua": 1e6 * low,
        "cco.range_high_ua": 1e6 * high,
        "cco.gain_mhz_per_ua": fit.gain / 1e12,
        "cco.swing_mhz": fit.swing / 1e6,
        "cco.nonlinearity_pct": fit.nonlinearity,
        # seven dither steps in all (weights 1, 2 and 4), in cco cycles per drive period
        "cco.dither_step_cycles": (centre_on - centre_off) / 7 * channel.PERIOD,
        "cco.fmax_mhz": max(frequencies) / 1e6,
    })


if __name__ == "__main__":
    main()
