"""The reduction bench: the bridge with the buffer as its load, from the full netlist and from
its reduction (gwatsense.benches.reduced), in one .ac sweep at each end of the range."""
from gwatsense.benches import common, drive, reduced

# the ends of the range, where the bridge's phase is read
TEMPS = (-40.0, 125.0)


def check(corner, small):
    """The bridge with the buffer as its load, full and reduced, from one .ac sweep at each end of
    the range: the largest phase difference at 2 MHz in degrees and in C (with the bridge's own
    slope), and the largest difference in magnitude in per cent."""
    jobs = {}
    for temp in TEMPS:
        for label, version in (("full", corner), ("reduced", small)):
            jobs[(label, temp)] = (corner.folder / f"reduce_check_{label}_{common.tag(temp)}",
                                   "bridge admittance", drive.admittance(version, temp))
    common.run_all(jobs)
    readings = {key: drive.admittance_at(job[0], 1 / drive.PERIOD) for key, job in jobs.items()}
    slope = abs(readings[("full", TEMPS[1])][1] - readings[("full", TEMPS[0])][1]) / (TEMPS[1] - TEMPS[0])
    if not slope > 0:
        raise ValueError("the bridge's phase does not move with temperature")
    phase = max(abs(readings[("reduced", temp)][1] - readings[("full", temp)][1]) for temp in TEMPS)
    gain = max(abs(readings[("reduced", temp)][0] / readings[("full", temp)][0] - 1) for temp in TEMPS)
    return {"reduction.phase_deg": phase, "reduction.error_c": phase / slope, "reduction.gain_pct": 100 * gain}


def main():
    corner = common.corner_from_environment()
    common.lower_priority()
    small, counts = reduced.reduced_corner(corner)
    figures = {f"reduction.{name.replace(' ', '_')}": count for name, count in sorted(counts.items())}
    figures.update(check(corner, small))
    common.report(figures)


if __name__ == "__main__":
    main()
