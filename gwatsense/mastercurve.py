import math

import numpy as np

from gwatsense import model
from gwatsense.benches import common

PERIODS = 40000
SEED = 1
PERIOD = 500e-9


def generate(parameters_at, temps=model.SWEEP, periods=PERIODS, seed=SEED):
    parameters = [parameters_at(float(temp)) for temp in temps]
    if any(entry.log_rc is None for entry in parameters):
        raise ValueError("the master curve needs the bridge's log_rc at every temperature")
    runs = model.sweep(parameters, periods, seed)
    density = [model.bit_density(run) for run in runs]
    return model.MasterCurve(temps, density, [entry.log_rc for entry in parameters])


def main():
    # imported here, so the generator and its tests do not need the block benches
    from gwatsense.benches import model as bench

    corner = common.corner_from_environment()
    if corner.process != "tt" or corner.seed:
        raise SystemExit(f"the master curve is made at the typical corner and nominal sample, not {corner.name}"
                         f"{' sample ' + corner.seed if corner.seed else ''}")
    parameters_at = bench.block_parameters(corner)
    period = parameters_at(model.SWEEP[0]).period
    if not math.isclose(period, PERIOD, rel_tol=1e-9):
        raise SystemExit(f"the master curve is made at 2 MHz, the block parameters hold {1e-6 / period:g} MHz")
    curve = generate(parameters_at, periods=PERIODS)
    model.write_master(curve, model.MASTER, f"python3 -m gwatsense.mastercurve (make master) from the model at "
                       f"{corner.name}, nominal sample, RC nominal, 2 MHz, {PERIODS} periods a temperature")
    slope = np.gradient(curve.density, curve.temps)
    common.report({"master.points": len(curve.temps), "master.density_m40": curve.density[0],
                   "master.density_125": curve.density[-1], "master.least_slope_per_k": float(slope.min())})


if __name__ == "__main__":
    main()
