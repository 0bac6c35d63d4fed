from typing import NamedTuple

import numpy as np

from gwatsense import measure, spiceio
from gwatsense.benches import common

TARGET = 500e6
TEMP = 27.0
BITS = 6
PROBE = 100e-9
SETTLE = 30e-9
SETTLED = 700e-9
SETTLED_WINDOW = 200e-9
SPAN = 2
# dither pin levels in trim mode (the logic holds dither at 3'b100), 1 for vdd
TRIM_DITHER = (0, 0, 1)
# the bridge's arms by the nets that they join, so the schematic and the reduced drawn bridge alike
ARMS = {("rsil", frozenset(("d", "xs"))): "R_s", ("cap_cmim", frozenset(("xs", "x"))): "C_s",
        ("cap_cmim", frozenset(("x", "vss"))): "C_p", ("rsil", frozenset(("x", "out"))): "R_p"}
# bridge nets at rest: the driver holds d low
REST = {"d": "0", "vss": "0", "xs": "arm_xs", "x": "arm_x", "out": "bout"}
WIRES = ("cw_bridge_out bout 0 20f", "cw_vcco vcco 0 20f", "cw_tap_a tap_a 0 0.5f", "cw_tap_b tap_b 0 0.5f",
         "cw_vbp vbp 0 30f", "cw_vbn vbn 0 10f", "cw_dither0 dither0 0 5f", "cw_dither1 dither1 0 5f",
         "cw_dither2 dither2 0 5f")


class Trim(NamedTuple):
    code: int
    frequency: float
    frequencies: dict
    scale: float


def _nodes(fields):
    kind = fields[0][0].lower()
    if kind == "x":
        return [field for field in fields[1:] if "=" not in field][:-1]
    if kind in "rc":
        return fields[1:3]
    return None


def bridge_load(netlist_text):
    # a copy of every passive element of the bridge that sits only on its arms, with the driver's
    # output at ground as it rests while the drive is low
    _, body = spiceio.subcircuit(netlist_text, "wien_bridge")
    joined = []
    for line in body:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    lines, found = [], set()
    for line in joined:
        fields = line.split()
        nodes = _nodes(fields)
        if not nodes or any(node.lower() not in REST for node in nodes):
            continue
        mapped = [REST[node.lower()] for node in nodes]
        if all(node == "0" for node in mapped):
            continue
        model = fields[len(nodes) + 1].lower() if fields[0][0] in "xX" else None
        found.add((model, frozenset(node.lower() for node in nodes[:2])))
        name = f"{fields[0][0]}arm_{fields[0][1:]}".lower()
        lines.append(" ".join([name, *mapped, *fields[1 + len(nodes):]]))
    missing = [name for key, name in ARMS.items() if key not in found]
    if missing:
        raise ValueError(f"wien_bridge has no {', '.join(missing)} on its arms")
    return lines


def fixture(corner, code, dither=TRIM_DITHER, feed="0", feed_node="bout"):
    # the ring, trim dac and current buffer as the channel wires them (the dac into the buffer's
    # input), the shifter and the clock pin
    # as the ring's load; feed is the bridge current into the buffer input, with the bridge arms as
    # its source impedance, and each dither entry is a pin level (0 or 1) or a source value
    if isinstance(code, int) and not 0 <= code < 2**BITS:
        raise ValueError(f"trim code {code} outside 0 to {2**BITS - 1}")
    if len(dither) != 3:
        raise ValueError(f"three dither pins, got {len(dither)}")
    lines = ["vdd vdd 0 {vdd}", "ibias ibias 0 10u", "rbias ibias 0 10meg", "cbias ibias 0 50f",
             "xbuffer vdd 0 ibias bout vcco vbp vbn current_buffer",
             *bridge_load(corner.netlist.read_text()),
             f"ifeed 0 {feed_node} {feed}",
             "xdac vdd 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 dither2 bout trim_dac",
             "xcco 0 vcco tap_a tap_b cco",
             "xshifter vdd 0 vbp tap_a tap_b clk level_shifter",
             "cclock clk 0 10f", *WIRES]
    lines += common.pin_sources(code, dither, BITS)
    return "\n".join(lines) + "\n"


def probe_deck(corner, code, temp=TEMP, stop=PROBE, vdd=None):
    # the ring starts from the operating point with one tap pulled low, so it swings in its first cycle
    return common.prologue(corner, temp, vdd) + fixture(corner, code) + f"""
.ic v(tap_a)=0
{common.TRANSIENT_OPTIONS}
.control
save v(clk)
tran 20p {stop:g}
set wr_singlescale
set wr_vecnames
wrdata probe.txt v(clk)
.endc
"""


def probe(corner, codes, temp=TEMP, stop=PROBE, start=SETTLE, label="probe", vdd=None):
    supply = "" if vdd is None else f"_{vdd:.2f}V"
    jobs = {code: (corner.folder / f"ring_{label}_{common.tag(temp)}C{supply}_code{code:02d}", f"ring {label}",
                   probe_deck(corner, code, temp, stop, vdd)) for code in codes}
    common.run_all(jobs)
    frequencies = {}
    for code, job in jobs.items():
        data = spiceio.read_wrdata(job[0] / "probe.txt")
        level = 0.5 * (corner.vdd if vdd is None else vdd)
        frequencies[code] = measure.frequency(data["time"], data["v(clk)"], level, start=start, stop=stop)
    return frequencies


def settled(corner, code, temp=TEMP, vdd=None):
    return probe(corner, [code], temp, SETTLED, SETTLED - SETTLED_WINDOW, "settled", vdd)[code]


def trim(corner, temp=TEMP, target=TARGET, vdd=None, guess=None):
    raw = {}

    def search(codes):
        raw.update(probe(corner, codes, temp, vdd=vdd))
        return [raw[code] for code in codes]

    code, _ = measure.trim_interpolate(search, target, bits=BITS, falling=True, guess=guess)

    # vbp steps as the ring starts and recovers over about 0.2 us, so every probe is off by up to
    # 1 %; a settled run at the chosen code scales them all, and the choice is made again
    top = 2**BITS - 1
    scale = settled(corner, code, temp, vdd) / raw[code]
    while True:
        missing = [near for near in (code - 1, code + 1) if 0 <= near <= top and near not in raw]
        if missing:
            search(missing)
        values = {near: frequency * scale for near, frequency in raw.items()}
        best = min((near for near in (code - 1, code, code + 1) if near in values),
                   key=lambda near: abs(values[near] - target))
        if best == code:
            break
        code = best
    if code in (0, top):
        inner = 1 if code == 0 else top - 1
        if abs(values[code] - target) > abs(values[code] - values[inner]) / 2:
            raise ValueError(f"target {target:.6g} lies outside the trim range, code {code} gives {values[code]:.6g}")
    return Trim(code, values[code], values, scale)


def steps(corner, found, span=SPAN, temp=TEMP, vdd=None):
    # every code within span of the found one, probing only those the search left out, with the
    # probes scaled as in the search
    codes = [code for code in range(found.code - span, found.code + span + 1) if 0 <= code < 2**BITS]
    missing = [code for code in codes if code not in found.frequencies]
    if missing:
        for code, frequency in probe(corner, missing, temp, vdd=vdd).items():
            found.frequencies[code] = frequency * found.scale
    return {code: found.frequencies[code] for code in codes}


class Step(NamedTuple):
    code: int
    word: int
    current: float


STAIR_START = 40e-9
STAIR_STEP = 30e-9
STAIR_SETTLE = 10e-9
STAIR_EDGE = 100e-12


def _held(values):
    # a pwl that holds each step's value for its whole step, with short edges between steps
    points = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = STAIR_START + index * STAIR_STEP
            points += [f"{start:.6g} {values[index - 1]}", f"{start + STAIR_EDGE:.6g} {values[index]}"]
    return f"pwl({' '.join(points)})"


def staircase_deck(corner, steps, temp=TEMP, vdd=None):
    # one run through several codes, dither words and currents into vcco beside the buffer's: the
    # first step also holds while the ring starts, and each later step is read after
    # STAIR_SETTLE, once vcco has followed
    if not steps:
        raise ValueError("a staircase needs at least one step")
    for step in steps:
        if not 0 <= step.code < 2**BITS or not 0 <= step.word < 8:
            raise ValueError(f"step {step} outside the trim and dither codes")
    level = "{vdd}"
    trim = [_held([level if (step.code >> bit) & 1 else 0 for step in steps]) for bit in range(BITS)]
    dither = [_held([level if (step.word >> bit) & 1 else 0 for step in steps]) for bit in range(3)]
    feed = _held([f"{step.current:.6g}" for step in steps])
    stop = STAIR_START + len(steps) * STAIR_STEP
    return common.prologue(corner, temp, vdd) + fixture(corner, trim, dither, feed, "vcco") + f"""
.ic v(tap_a)=0
{common.TRANSIENT_OPTIONS}
.control
save v(clk) v(tap_a) v(tap_b) v(vcco)
tran 20p {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata stair.txt v(clk) v(tap_a) v(tap_b) v(vcco)
.endc
"""


def _step_frequency(t, clock, level, start, stop):
    # rising edges where there are two in the step; a ring slowed near its stall at the bottom of
    # the bridge's range may give only one, and then every crossing counts as half a cycle, and a
    # ring that has stopped reads the crossings it made over the whole step
    try:
        return measure.frequency(t, clock, level, start=start, stop=stop)
    except ValueError:
        keep = (t >= start) & (t <= stop)
        if np.count_nonzero(keep) < 2:
            raise
        crossings = np.sort(np.concatenate([measure.crossings(t[keep], clock[keep], level, rising=rising)
                                            for rising in (True, False)]))
        if crossings.size < 2:
            return crossings.size / (2 * (stop - start))
        return (crossings.size - 1) / (2 * (crossings[-1] - crossings[0]))


def staircase_frequencies(folder, count, level):
    data = spiceio.read_wrdata(folder / "stair.txt")
    return [_step_frequency(data["time"], data["v(clk)"], level, STAIR_START + index * STAIR_STEP + STAIR_SETTLE,
                            STAIR_START + (index + 1) * STAIR_STEP) for index in range(count)]


def staircase_levels(folder, indices, level):
    # vcco's mean over each step's settled part, over whole cycles of the clock, since the ring
    # draws its current in spikes
    data = spiceio.read_wrdata(folder / "stair.txt")
    t = data["time"]
    clock = measure.crossings(t, data["v(clk)"], level)
    levels = []
    for index in indices:
        start, stop = STAIR_START + index * STAIR_STEP + STAIR_SETTLE, STAIR_START + (index + 1) * STAIR_STEP
        edges = clock[(clock >= start) & (clock <= stop)]
        if edges.size < 2:
            # a ring near its stall: the whole settled part
            edges = np.array([start, stop])
        inside = measure.trace_integral(t, data["v(vcco)"], edges[[0, -1]])
        levels.append(float(np.diff(inside)[0] / (edges[-1] - edges[0])))
    return levels


def shifter_delay(folder, level, step=0):
    # from each crossing of the ring's differential taps to the next rising clock edge, averaged
    # over one step
    data = spiceio.read_wrdata(folder / "stair.txt")
    t = data["time"]
    start, stop = STAIR_START + step * STAIR_STEP + STAIR_SETTLE, STAIR_START + (step + 1) * STAIR_STEP
    keep = (t >= start) & (t <= stop)
    difference = data["v(tap_a)"][keep] - data["v(tap_b)"][keep]
    taps = np.sort(np.concatenate([measure.crossings(t[keep], difference, 0.0, rising=rising) for rising in (True, False)]))
    clock = measure.crossings(t[keep], data["v(clk)"][keep], level)
    clock = clock[clock > taps[0]] if taps.size else clock
    if taps.size < 2 or clock.size < 2:
        raise ValueError(f"too few tap or clock edges in step {step} of {folder}")
    before = taps[np.searchsorted(taps, clock) - 1]
    return float(np.mean(clock - before))


def step_lag(folder, step, level):
    # the ring's phase lag behind an ideal step of its frequency at the start of a step: the cycle
    # count's straight lines before and after the step, met at the step, over the frequency step
    data = spiceio.read_wrdata(folder / "stair.txt")
    edges = measure.crossings(data["time"], data["v(clk)"], level)
    start = STAIR_START + step * STAIR_STEP
    lines = []
    for low, high in ((start - STAIR_STEP + STAIR_SETTLE, start), (start + STAIR_SETTLE, start + STAIR_STEP)):
        inside = np.flatnonzero((edges >= low) & (edges <= high))
        if inside.size < 2:
            raise ValueError(f"too few clock edges around step {step} of {folder}")
        lines.append(np.polyfit(edges[inside], inside.astype(float), 1))
    (before, after) = lines
    jump = after[0] - before[0]
    if abs(jump) < 0.05 * abs(before[0]):
        raise ValueError(f"step {step} of {folder} moves the ring too little to read its lag")
    return float(-(np.polyval(after, start) - np.polyval(before, start)) / jump)
