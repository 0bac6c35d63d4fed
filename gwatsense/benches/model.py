import json

import numpy as np

from gwatsense import model
from gwatsense.benches import blocks, common, reduced

PERIODS = 2 * model.DISCARD + 20 * model.CODE_PERIODS
SEED = 1


def sweeps(found, target, **delays):
    # the model over -40 to 125 C: the kit corner at a fixed 2 MHz, and every RC case with the
    # drive re-centred as a bank sets each die, so that it reads the master's density at 27 C
    cases = {"fixed": [blocks.parameters(found, temp, **delays) for temp in model.SWEEP]}
    shifts = {}
    for rc in blocks.RC_CASES:
        shifts[rc] = blocks.recentre(found, rc, target, **delays)
        cases[rc] = [blocks.parameters(found, temp, rc, shift=shifts[rc], **delays) for temp in model.SWEEP]
    runs = model.sweep([entry for key in cases for entry in cases[key]], PERIODS, SEED)
    count = len(model.SWEEP)
    return {key: runs[index * count:(index + 1) * count] for index, key in enumerate(cases)}, shifts


def block_parameters(corner):
    """The model's block parameters against temperature at a corner, at 2 MHz and RC nominal."""
    corner, _ = reduced.reduced_corner(corner)
    found = blocks.measure_blocks(corner)
    return lambda temp: blocks.parameters(found, temp)


def densities(runs):
    return np.array([model.bit_density(run) for run in runs])


def tag(rc):
    return f"rc{rc:g}".replace(".", "p")


def main():
    corner = common.corner_from_environment()
    common.lower_priority()
    # the drawn bridge's fingers and units merged (gwatsense.reduce; checked by the reduction bench)
    corner, _ = reduced.reduced_corner(corner)
    master = model.read_master()
    target = float(np.interp(27.0, master.temps, master.density))
    # 33 runs a CI job, so the trim and the ring's lag come from the staircases
    found = blocks.measure_blocks(corner, target=target, staircase=True)
    temps = np.array(model.SWEEP)
    runs, shifts = sweeps(found, target)

    figures = {"model.trim_code": found.ring.code, "model.centre_mhz": found.ring.centre / 1e6}

    # the kit corner at 2 MHz, where the bridge phase comes closest to the window's edges
    fixed = runs["fixed"]
    density = densities(fixed)
    resolution = model.resolution_c(temps, [model.settled_codes(run) for run in fixed])
    figures.update({
        "model.density_m40": density[0], "model.density_125": density[-1],
        "model.density_reversals": model.density_reversals(temps, density),
        "model.resolution_c": resolution.worst, "model.resolution_temp": resolution.temp,
        "model.excursion_2mhz": model.peak_excursion([run.states for run in fixed]),
        "model.error_2pt_c_2mhz": model.two_point_error(master, temps, density).worst,
    })

    # each RC case re-centred: the counter, and the die's error after trim
    excursions, two_point, one_point = {"2mhz": figures["model.excursion_2mhz"]}, {}, {}
    record = {"corner": corner.name, "seed": corner.seed, "temps": temps.tolist(),
              "density_2mhz": density.tolist(), "curves": {}, "cases": {}}
    for temp, (currents, frequencies) in found.ring.curves.items():
        record["curves"][f"{temp:g}"] = {"current_a": list(map(float, currents)),
                                         "frequency_hz": list(map(float, frequencies))}
    for rc in blocks.RC_CASES:
        cases = runs[rc]
        density = densities(cases)
        record["cases"][tag(rc)] = {"shift": shifts[rc], "density": density.tolist(),
                                    "error_2pt_c": model.two_point_error(master, temps, density).errors.tolist()}
        excursions[tag(rc)] = model.peak_excursion([run.states for run in cases])
        two_point[tag(rc)] = model.two_point_error(master, temps, density).worst
        one_point[tag(rc)] = model.one_point_error(master, temps, density).worst
        figures[f"model.error_2pt_abs_c_{tag(rc)}"] = abs(two_point[tag(rc)])
        figures[f"model.shift_{tag(rc)}"] = shifts[rc]
        figures[f"model.density_m40_{tag(rc)}"] = density[0]
        figures[f"model.density_125_{tag(rc)}"] = density[-1]
        figures[f"model.reversals_{tag(rc)}"] = model.density_reversals(temps, density)
        figures[f"model.excursion_{tag(rc)}"] = excursions[tag(rc)]
        figures[f"model.resolution_c_{tag(rc)}"] = model.resolution_c(temps, [model.settled_codes(run) for run in cases]).worst
        figures[f"model.error_2pt_c_{tag(rc)}"] = two_point[tag(rc)]
        figures[f"model.error_1pt_c_{tag(rc)}"] = one_point[tag(rc)]
    figures["model.excursion_counts"] = max(excursions.values())
    # a die's error of largest magnitude over temperature and RC, taken without its sign: a die
    # whose error peaks at +0.71 C at one temperature and -0.70 C at another would otherwise
    # enter the spread over the samples with either sign
    figures["model.inaccuracy_2pt_c"] = max(abs(value) for value in two_point.values())
    figures["model.inaccuracy_1pt_c"] = max(abs(value) for value in one_point.values())
    figures["model.inaccuracy_2pt_signed_c"] = max(two_point.values(), key=abs)
    figures["model.noise_cycles_estimate"] = fixed[0].noise_cycles_estimate

    # the drive and the window from the same block benches
    residual, slope = blocks.drive_residual(found)
    figures["model.drive_residual_c_27"] = residual
    figures["model.bridge_slope_deg_per_k"] = slope
    margins = {}
    for temp in (blocks.BENCH_TEMPS[0], blocks.BENCH_TEMPS[-1]):
        low, high = blocks.window(found, temp)
        figures[f"model.window_lnrc_{common.tag(temp)}"] = high - low
        margins[temp] = min(-low, high)
    figures["model.margin_lnrc"] = min(margins.values())
    # the curves behind the figures, for the datasheet's plots
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    common.report(figures)


if __name__ == "__main__":
    main()
