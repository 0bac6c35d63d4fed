import concurrent.futures
import math
import os

import numpy as np
from scipy.optimize import brentq

from gwatsense import logic, measure, model
from gwatsense.benches import blocks, common, reduced

SUPPLIES = (1.08, 1.20, 1.32)
TRIM_SUPPLY = 1.20
# a density to about 1e-5, well below the smallest stage's share of the supply's move
PERIODS = 2 * model.DISCARD + 40 * model.CODE_PERIODS
SEED = 1
# the kit's Liberty of each process at two supplies, at that process's own temperature; the
# logic's paths are carried between them by the alpha-power law of a gate's delay, so that the
# supply alone moves them, as it moves a die, and not the process and temperature as well
LIBERTY_PAIRS = {"tt": ((1.20, "sg13g2_stdcell_typ_1p20V_25C.lib"), (1.50, "sg13g2_stdcell_typ_1p50V_25C.lib")),
                 "ss": ((1.08, "sg13g2_stdcell_slow_1p08V_125C.lib"), (1.35, "sg13g2_stdcell_slow_1p35V_125C.lib")),
                 "ff": ((1.32, "sg13g2_stdcell_fast_1p32V_m40C.lib"), (1.65, "sg13g2_stdcell_fast_1p65V_m40C.lib"))}
# the velocity-saturation index of the alpha-power law for short channels
ALPHA = 1.3


def liberty(name):
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", name)


def alpha_power(v1, d1, v2, d2, alpha=ALPHA):
    """The delay k V / (V - Vt)^alpha through two supplies and their delays, Vt found between 0
    and the lower supply; a delay that does not fall faster than V^(1 - alpha) has no such Vt."""
    error = lambda vt: (v1 / v2) * ((v2 - vt) / (v1 - vt)) ** alpha - d1 / d2
    low = min(v1, v2)
    if not (d1 > 0 and d2 > 0 and v1 > 0 and v2 > 0 and v1 != v2) or error(0.0) * error(low * (1 - 1e-9)) > 0:
        raise ValueError(f"no alpha-power law through {d1:.4g} s at {v1:g} V and {d2:.4g} s at {v2:g} V")
    vt = brentq(error, 0.0, low * (1 - 1e-9))
    k = d1 * (v1 - vt) ** alpha / v1
    return lambda v: k * v / (v - vt) ** alpha


def supply_delays(process, reader=logic.path_delays):
    # every path's delay at each supply, from the process's two Liberty files
    if process not in LIBERTY_PAIRS:
        raise ValueError(f"no Liberty pair for process {process}")
    (v1, first), (v2, second) = LIBERTY_PAIRS[process]
    low, high = reader(liberty(first)), reader(liberty(second))
    laws = {key: alpha_power(v1, low[key], v2, high[key]) for key in low}
    return {vdd: {key: float(law(vdd)) for key, law in laws.items()} for vdd in SUPPLIES}


def supply_tag(vdd):
    return f"{vdd:.2f}".replace(".", "p")


def drive_move(found):
    # the drive node's fundamental phase over the supplies at each temperature end, in C of the
    # bridge current's slope at the trim supply
    nominal = found[TRIM_SUPPLY]
    cold, hot = blocks.BENCH_TEMPS[0], blocks.BENCH_TEMPS[-1]
    current = {temp: math.degrees(np.angle(blocks.bridge_phasors(nominal, temp)[0])) for temp in (cold, hot)}
    slope = abs(current[hot] - current[cold]) / (hot - cold)
    if not slope > 0:
        raise ValueError("the bridge current's phase does not move with temperature")
    moves = {}
    for temp in (cold, hot):
        phases = [found[vdd].drives[("fixed", temp)].phase_deg[0] for vdd in SUPPLIES]
        moves[common.tag(temp)] = (max(phases) - min(phases)) / slope
    return moves


def trimmed_readings(master, temps, density):
    # each supply's reading through the master curve and the two-point trim taken at 1.2 V; the
    # sensitivity is the largest spread of the readings over the supplies, per volt
    if set(density) != set(SUPPLIES):
        raise ValueError(f"densities at {sorted(density)} V, expected {SUPPLIES}")
    temps = np.asarray(temps, dtype=float)
    trim = trim_line(master, temps, density[TRIM_SUPPLY])
    readings = {vdd: trim(master.temperature(values)) for vdd, values in density.items()}
    stack = np.array([readings[vdd] for vdd in SUPPLIES])
    spread = stack.max(axis=0) - stack.min(axis=0)
    index = int(np.argmax(spread))
    return readings, float(spread[index]) / (max(SUPPLIES) - min(SUPPLIES)), float(temps[index])


SOURCES = (*blocks.SOURCES, "logic")
ENDS = (model.SPAN[0], model.SPAN[1])


def source_moves(found, delays, master, temps, density):
    """Each source's share of the reading's move from the lowest to the highest supply at both
    temperature ends: the move less the move with that source's parameters held at their values
    at the trim supply, every run from the same seed. The reading is the master curve's through
    the two-point trim at 1.2 V, as the sensitivity takes it."""
    low, high = min(SUPPLIES), max(SUPPLIES)
    keys, cases = [], []
    for source in (None, *SOURCES):
        for vdd in (low, high):
            blocks_at = found[vdd] if source in (None, "logic") else blocks.held(found[vdd], found[TRIM_SUPPLY], source)
            path = delays[TRIM_SUPPLY if source == "logic" else vdd]
            references = tuple(path[f"{pin}_{sense}"] for pin in ("ref_early", "ref_late") for sense in ("rise", "fall"))
            for temp in ENDS:
                keys.append((source, vdd, temp))
                cases.append(model.Case(blocks.parameters(blocks_at, temp, clock_delay=path["cco_clk_rise"],
                                                          reference_delays=references), PERIODS, seed=SEED))
    runs = dict(zip(keys, model.run(cases)))
    trim = trim_line(master, temps, density[TRIM_SUPPLY])
    reading = lambda key: trim(master.temperature(model.bit_density(runs[key])))
    moves = {}
    for temp in ENDS:
        total = reading((None, high, temp)) - reading((None, low, temp))
        moves[("total", temp)] = total
        for source in SOURCES:
            moves[(source, temp)] = total - (reading((source, high, temp)) - reading((source, low, temp)))
    return moves


def trim_line(master, temps, density):
    # the two-point trim taken at 1.2 V, as a function of the master curve's temperature
    temps = np.asarray(temps, dtype=float)
    low, high = model.TWO_POINT_TRIMS
    trimmed = master.temperature(density)
    points = [np.flatnonzero(np.isclose(temps, trim)) for trim in (low, high)]
    if any(point.size != 1 for point in points):
        raise ValueError("the sweep does not hold both trim temperatures")
    first, second = (float(trimmed[point[0]]) for point in points)
    return lambda value: low + (value - first) * (high - low) / (second - first)


def main():
    corner = common.corner_from_environment()
    common.lower_priority()
    # the drawn bridge's fingers and units merged (gwatsense.reduce; checked by the reduction bench)
    corner, _ = reduced.reduced_corner(corner)

    # the ring is trimmed at 1.2 V and keeps that code at the other supplies
    found = {TRIM_SUPPLY: blocks.measure_blocks(corner, TRIM_SUPPLY)}
    code = found[TRIM_SUPPLY].ring.code
    others = [vdd for vdd in SUPPLIES if vdd != TRIM_SUPPLY]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(others)) as pool:
        futures = {vdd: pool.submit(blocks.measure_blocks, corner, vdd, code) for vdd in others}
        found.update({vdd: future.result() for vdd, future in futures.items()})

    # the logic's clock and reference paths at each supply, both reference edges
    delays = supply_delays(corner.process)
    temps = np.array(model.SWEEP)
    parameters = []
    for vdd in SUPPLIES:
        path = delays[vdd]
        references = tuple(path[f"{pin}_{sense}"] for pin in ("ref_early", "ref_late") for sense in ("rise", "fall"))
        parameters += [blocks.parameters(found[vdd], temp, clock_delay=path["cco_clk_rise"], reference_delays=references)
                       for temp in temps]
    runs = model.sweep(parameters, PERIODS, SEED)
    count = temps.size
    density = {vdd: np.array([model.bit_density(run) for run in runs[index * count:(index + 1) * count]])
               for index, vdd in enumerate(SUPPLIES)}

    master = model.read_master()
    readings, sensitivity, worst = trimmed_readings(master, temps, density)
    moves = source_moves(found, delays, master, temps, density)

    figures = {"supply.trim_code": code}
    for vdd in SUPPLIES:
        tag = supply_tag(vdd)
        figures[f"supply.error_c_{tag}"] = float(np.max(np.abs(readings[vdd] - temps)))
        figures[f"supply.clock_path_ps_{tag}"] = 1e12 * delays[vdd]["cco_clk_rise"]
        figures[f"supply.reference_path_ps_{tag}"] = 1e12 * delays[vdd]["ref_late_rise"]
        figures[f"supply.shifter_ps_{tag}"] = 1e12 * found[vdd].ring.shifter_delay[27.0]
        figures[f"supply.centre_mhz_{tag}"] = found[vdd].ring.centre / 1e6
        figures[f"supply.ring_lag_ps_{tag}"] = 1e12 * blocks.ring_lag_mean(found[vdd])
    for (source, temp), move in moves.items():
        figures[f"supply.move_{source}_c_{common.tag(temp)}"] = move
    drive = drive_move(found)
    for tag, move in drive.items():
        figures[f"supply.drive_supply_c_{tag}"] = move
    figures["supply.drive_supply_c"] = measure.worst(drive, "max")[1]
    figures["supply.worst_temp_c"] = worst
    figures["supply.sensitivity_c_per_v"] = sensitivity
    common.report(figures)


if __name__ == "__main__":
    main()
