import concurrent.futures
import math
import os

import numpy as np

from gwatsense import logic, measure, model
from gwatsense.benches import blocks, common, reduced

SUPPLIES = (1.08, 1.20, 1.32)
TRIM_SUPPLY = 1.20
PERIODS = 2 * model.DISCARD + 4 * model.CODE_PERIODS
SEED = 1
# the kit's Liberty nearest each supply; each also moves process and temperature, so the logic's
# share of the move is taken at its widest
LIBERTY = {1.08: "sg13g2_stdcell_slow_1p08V_125C.lib", 1.20: "sg13g2_stdcell_typ_1p20V_25C.lib",
           1.32: "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def liberty(vdd):
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", LIBERTY[vdd])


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
    low, high = model.TWO_POINT_TRIMS
    trimmed = master.temperature(density[TRIM_SUPPLY])
    points = [np.flatnonzero(np.isclose(temps, trim)) for trim in (low, high)]
    if any(point.size != 1 for point in points):
        raise ValueError("the sweep does not hold both trim temperatures")
    first, second = (trimmed[point[0]] for point in points)
    readings = {vdd: low + (master.temperature(values) - first) * (high - low) / (second - first)
                for vdd, values in density.items()}
    stack = np.array([readings[vdd] for vdd in SUPPLIES])
    spread = stack.max(axis=0) - stack.min(axis=0)
    index = int(np.argmax(spread))
    return readings, float(spread[index]) / (max(SUPPLIES) - min(SUPPLIES)), float(temps[index])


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
    delays = {vdd: logic.path_delays(liberty(vdd)) for vdd in SUPPLIES}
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

    readings, sensitivity, worst = trimmed_readings(model.read_master(), temps, density)

    figures = {"supply.trim_code": code}
    for vdd in SUPPLIES:
        tag = supply_tag(vdd)
        figures[f"supply.error_c_{tag}"] = float(np.max(np.abs(readings[vdd] - temps)))
        figures[f"supply.clock_path_ps_{tag}"] = 1e12 * delays[vdd]["cco_clk_rise"]
        figures[f"supply.reference_path_ps_{tag}"] = 1e12 * delays[vdd]["ref_late_rise"]
        figures[f"supply.shifter_ps_{tag}"] = 1e12 * found[vdd].ring.shifter_delay[27.0]
        figures[f"supply.centre_mhz_{tag}"] = found[vdd].ring.centre / 1e6
    moves = drive_move(found)
    for tag, move in moves.items():
        figures[f"supply.drive_supply_c_{tag}"] = move
    figures["supply.drive_supply_c"] = measure.worst(moves, "max")[1]
    figures["supply.worst_temp_c"] = worst
    figures["supply.sensitivity_c_per_v"] = sensitivity
    common.report(figures)


if __name__ == "__main__":
    main()
