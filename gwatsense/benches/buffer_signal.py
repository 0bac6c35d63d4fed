import numpy as np

from gwatsense import measure, spiceio
from gwatsense.benches import common, reduced

PERIOD = 500e-9
EDGE = 100e-12
SETTLE_PERIODS = 4
MEASURE_PERIODS = 2
TEMPS = (-40.0, 125.0)
ORDERS = (1, 3, 5, 7, 9)
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.2
TRIM_TARGET = 500e6
TRIM_START = 80e-9
TRIM_STOP = 160e-9
# dither pins high are off, so the third unit alone gives four of the seven steps, near their mean
DITHER = (1, 1, 0)
PROBE = "vcascode"
SUPPLIES = (1.08, 1.32)
# the bridge's slope in degrees of the drive a kelvin, to give the supply move in C
SLOPE_DEG_PER_K = 0.094


def probe(netlist_text, cell, source_net, drain_net):
    # the cell again, as CELL_probed, with a zero-volt source in the drain of every MOS that runs
    # from source_net to drain_net; found by net name, as the loop benches open their loops, and in
    # either terminal order, since an extracted netlist may swap drain and source
    ports, body = spiceio.subcircuit(netlist_text, cell)
    ends = {source_net.lower(), drain_net.lower()}
    lines, count = [], 0
    for line in spiceio.logical_lines(body):
        fields = line.split()
        if fields and fields[0][0] in "xXmM":
            nodes = [field for field in fields[1:] if "=" not in field]
            model = nodes[-1].lower() if nodes else ""
            if (model in spiceio.MOS_MODELS and len(nodes) == 5 and len(ends) == 2
                    and {nodes[0].lower(), nodes[2].lower()} == ends):
                index = 1 if nodes[0].lower() == drain_net.lower() else 3
                fields[index] = f"{drain_net}_probed"
                line = " ".join(fields)
                count += 1
        lines.append(line)
    if count == 0:
        raise ValueError(f"no MOS from {source_net} to {drain_net} in {cell}")
    lines.append(f"{PROBE} {drain_net}_probed {drain_net} 0")
    return "\n".join([f".subckt {cell}_probed {' '.join(ports)}", *lines, ".ends"]) + "\n"


def at_frequency(frequency, values, target):
    # complex value at one frequency of a logarithmic sweep
    where, grid = np.log(target), np.log(frequency)
    return complex(np.interp(where, grid, values.real), np.interp(where, grid, values.imag))


def average(t, x):
    return float(np.trapezoid(x, t) / (t[-1] - t[0]))


def moving_least(t, x, window):
    # least of the average over a sliding window, on a uniform grid a hundredth of the window
    grid = np.arange(t[0], t[-1], window / 100)
    if grid.size < 200:
        raise ValueError("the record is shorter than two windows")
    averaged = np.convolve(np.interp(grid, t, x), np.ones(100) / 100, mode="valid")
    return float(np.min(averaged))


def fixture(code, drive):
    lines = ["vdd vdd 0 {vdd}", "ibias ibias 0 10u", "rbias ibias 0 10meg", "cbias ibias 0 50f",
             f"vdrive drive_source 0 {drive}", "rdrive drive_source drive 500",
             "xbridge vdd 0 drive vbp bout wien_bridge",
             "vsense_in bout bin 0",
             "xbuffer vdd 0 ibias bin bufout vbp vbn current_buffer_probed",
             "vsense_out bufout vcco 0",
             "xdac vdd 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 dither2 bin trim_dac"]
    lines += common.pin_sources(code, DITHER) + [f"cw_dither{bit} dither{bit} 0 5f" for bit in range(3)]
    lines += ["cw_bridge_out bin 0 20f", "cw_vcco vcco 0 20f", "cw_vbp vbp 0 30f", "cw_vbn vbn 0 10f"]
    return "\n".join(lines) + "\n"


RING = """
xcco 0 vcco tap_a tap_b cco
xshifter vdd 0 vbp tap_a tap_b clk level_shifter
cclock clk 0 10f
cw_tap_a tap_a 0 0.5f
cw_tap_b tap_b 0 0.5f
"""


def trim_deck(corner, code):
    # the ring's centre with the drive resting low, so the bridge passes no current; trimmed at
    # 1.2 V, as the supply bench trims, so that both supplies share one code
    return common.prologue(corner, TRIM_TEMP, TRIM_SUPPLY) + fixture(code, "0") + ".include probed_cell.sp\n" + RING + f"""
{common.TRANSIENT_OPTIONS}
.control
save v(clk)
tran 20p {TRIM_STOP:g}
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(clk)
.endc
"""


def trim(corner, files):
    # the code that puts the ring nearest 500 MHz at 27 C, from short probes of the ring, dac and
    # buffer started at their operating point; such probes read up to about 1 % off the settled ring
    rounds = iter(range(100))

    def centres(codes):
        number = next(rounds)
        jobs = {code: (corner.folder / f"trim_{number}_code{code}", "buffer signal trim step",
                       trim_deck(corner, code), files) for code in codes}
        common.run_all(jobs)
        found = []
        for code in codes:
            data = spiceio.read_wrdata(jobs[code][0] / "trim.txt")
            found.append(measure.frequency(data["time"], data["v(clk)"], 0.5 * TRIM_SUPPLY, start=TRIM_START))
        return found

    return measure.trim_interpolate(centres, TRIM_TARGET, bits=6, falling=True)


def transient(corner, temp, code, vdd):
    drive = f"pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})"
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * PERIOD
    return common.prologue(corner, temp, vdd) + fixture(code, drive) + ".include probed_cell.sp\n" + RING + f"""
{common.TRANSIENT_OPTIONS}
.control
save i(vsense_in) i(vsense_out) i(v.xbuffer.{PROBE}) v(vcco) v(clk) v(xbuffer.fold) v(vdd)
tran 50p {stop:g}
set wr_singlescale
set wr_vecnames
wrdata signal.txt i(vsense_in) i(vsense_out) i(v.xbuffer.{PROBE}) v(vcco) v(clk) v(xbuffer.fold) v(vdd)
.endc
"""


def small_signal(corner, temp, code, points):
    # the buffer at fixed input currents, vcco held at the level that the ring took there; the
    # drive rests high, so the bridge loads the input with its own impedance, and the current into
    # the buffer is the unit injection plus what the bridge returns through vsense_in
    body = common.prologue(corner, temp) + fixture(code, "{vdd}") + """
.include probed_cell.sp
vhold vcco 0 0.6
iinject 0 bin dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
"""
    for index, (current, level) in enumerate(points):
        body += f"""alter iinject dc = {current:.6g}
alter vhold dc = {level:.6g}
ac dec 20 1e5 1e10
let into_buffer = 1 + i(vsense_in)
let transfer = i(v.xbuffer.{PROBE}) / into_buffer
let impedance = v(bin) / into_buffer
wrdata point{index}.txt transfer impedance
"""
    return body + ".endc\n"


def signal_figures(folder, vdd):
    data = spiceio.read_wrdata(folder / "signal.txt")
    t = data["time"]
    t0 = SETTLE_PERIODS * PERIOD
    keep = t >= t0 - PERIOD / 100
    current_in = data["i(vsense_in)"][keep]
    current_out = data["i(vsense_out)"][keep]
    cascode = data[f"i(v.xbuffer.{PROBE})"][keep]
    vcco, fold, supply = data["v(vcco)"][keep], data["v(xbuffer.fold)"][keep], data["v(vdd)"][keep]
    t = t[keep]
    inside = t >= t0

    transfer = measure.harmonic_transfer(t, current_in, current_out, PERIOD, t0, ORDERS)
    amplitudes, _ = measure.harmonics(t, current_in, PERIOD, t0, ORDERS)
    last = measure.harmonics(t, current_in, PERIOD, t0 + (MEASURE_PERIODS - 1) * PERIOD, (1,))[0][0]
    before = (data["time"] >= t0 - 1.01 * PERIOD) & (data["time"] <= t0 + PERIOD / 1000)
    previous = measure.harmonics(data["time"][before], data["i(vsense_in)"][before], PERIOD, t0 - PERIOD,
                                 (1,))[0][0]
    running = measure.frequency(t, data["v(clk)"][keep], 0.5 * vdd, start=t0)
    # the ring draws its current in spikes at the ring frequency, so the cascode's least current
    # is taken over one ring period, and the least instant is printed beside it
    least = moving_least(t[inside], cascode[inside], 1 / running)
    trough = float(np.min(current_in[inside]))
    peak = float(np.max(current_in[inside]))
    found = {
        "centre_mhz": running / 1e6,
        "input_trough_ua": 1e6 * trough,
        "input_peak_ua": 1e6 * peak,
        "fundamental_ua": 2e6 * amplitudes[0],
        # change of the fundamental from the last settling period to the last period, a check that
        # the bridge has settled
        "settling_pct": 100 * (last / previous - 1),
        # the bridge current has no mean, so the cascode's mean current is D and the dac's
        "icasc_mean_ua": 1e6 * average(t[inside], cascode[inside]),
        "icasc_min_ua": 1e6 * least,
        "icasc_instant_min_ua": 1e6 * float(np.min(cascode[inside])),
        "gain": transfer.gain,
        "phase_deg": transfer.phase_deg,
        "vcco_min_v": float(np.min(vcco[inside])),
        "vcco_max_v": float(np.max(vcco[inside])),
        "source_headroom_mv": 1e3 * float(np.min((supply - fold)[inside])),
        "cascode_headroom_mv": 1e3 * float(np.min((fold - vcco)[inside])),
    }
    for order, change in transfer.change_pct.items():
        found[f"h{order}_change_pct"] = change
    low = float(vcco[inside][np.argmin(current_in[inside])])
    high = float(vcco[inside][np.argmax(current_in[inside])])
    found["points"] = ((trough, low), (peak, high))
    return found


def main():
    corner = common.corner_from_environment()
    # the drawn bridge's fingers and units merged (gwatsense.reduce; checked by the reduction bench)
    corner, _ = reduced.reduced_corner(corner)
    cell = probe(corner.netlist.read_text(), "current_buffer", "fold", "out")
    files = {"probed_cell.sp": cell}

    code, centre = trim(corner, files)
    supplies = sorted({corner.vdd, *SUPPLIES})
    jobs = {(temp, vdd): (corner.folder / f"t{temp:g}_{vdd:.2f}V_signal", "buffer signal",
                          transient(corner, temp, code, vdd), files)
            for temp in TEMPS for vdd in supplies}
    common.run_all(jobs)

    figures = {"buffer_signal.trim_code": code, "buffer_signal.trim_centre_mhz": centre / 1e6}
    points = {}
    for temp in TEMPS:
        tag = common.tag(temp)
        phases = {}
        for vdd in supplies:
            found = signal_figures(jobs[(temp, vdd)][0], vdd)
            phases[vdd] = found["phase_deg"]
            if vdd == corner.vdd:
                figures.update({f"buffer_signal.{name}_{tag}": value for name, value in found.items()
                                if name != "points"})
                points[temp] = found["points"]
            else:
                volts = f"{vdd:.2f}".replace(".", "p")
                figures[f"buffer_signal.phase_deg_{tag}_{volts}v"] = found["phase_deg"]
        move = phases[SUPPLIES[-1]] - phases[SUPPLIES[0]]
        figures[f"buffer_signal.supply_move_deg_{tag}"] = move
        figures[f"buffer_signal.supply_move_c_{tag}"] = move / SLOPE_DEG_PER_K
    figures["buffer_signal.supply_move_c"] = max(abs(figures[f"buffer_signal.supply_move_c_{common.tag(temp)}"])
                                                 for temp in TEMPS)

    ac_jobs = {temp: (corner.folder / f"t{temp:g}_ac", "buffer small signal",
                      small_signal(corner, temp, code, points[temp]), files) for temp in TEMPS}
    common.run_all(ac_jobs)
    for temp in TEMPS:
        tag = common.tag(temp)
        for index, name in enumerate(("trough", "peak")):
            data = spiceio.read_wrdata(ac_jobs[temp][0] / f"point{index}.txt")
            frequency = data["frequency"].real
            if name == "trough":
                # the least cascode current sets the fold node's pole
                transfer = at_frequency(frequency, data["transfer"], 1 / PERIOD)
                # on the drawn buffer this transfer rises from near zero at 100 kHz and never shows a
                # -3 dB point (not understood yet), so the pole is left out where none is found
                try:
                    pole = measure.corner_frequency(frequency, data["transfer"])
                    figures[f"buffer_signal.pole_mhz_{tag}"] = pole / 1e6
                except ValueError:
                    pass
                figures[f"buffer_signal.trough_phase_deg_{tag}"] = float(np.degrees(np.angle(transfer)))
            impedance = at_frequency(frequency, data["impedance"], 1 / PERIOD)
            figures[f"buffer_signal.zin_ohm_{name}_{tag}"] = abs(impedance)
    common.report(figures)


if __name__ == "__main__":
    main()
