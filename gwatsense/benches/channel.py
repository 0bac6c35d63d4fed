import concurrent.futures
import json
import resource
from typing import NamedTuple

import numpy as np

from gwatsense import counter, measure, model, spiceio
from gwatsense.benches import blocks, common, reduced, ring

PERIOD = 500e-9
EDGE = 100e-12
RAMP = 0.5e-6
RELEASE = 1.2e-6
DIVIDER = 128
TRIM_RAMP = 0.2e-6
# vbp and the bridge arms settle for about 2 us after the supply ramp, and the pin is read after that
TRIM_SETTLE = 2.0e-6
TRIM_WINDOW = 0.7e-6
TRIM_TARGET = 500e6
TRIM_TEMP = 27.0
PERIODS = 7
SYNC = 2
DISCARD = 2
STATE_SETTLE = 60e-12
DITHER_DELAY = 100e-9
LIBRARY = common.ROOT / "build" / "cosim" / "conversion_loop_cosim.so"
CELLS = ("spice/channel.spice",)
PORTS = ("vdd 0 drive ref_early ref_late ibias trim0 trim1 trim2 trim3 trim4 trim5 reset_n trim_mode "
         "bitstream code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code_valid fault")


def fixture(code, trim_mode):
    # every input through a real source impedance, with real edges; the supply ramps up with no
    # initial conditions
    ramp = TRIM_RAMP if trim_mode else RAMP
    lines = [f"vsupply supply 0 pwl(0 0 {ramp:g} {{vdd}})", "rsupply supply vdd 1"]
    if trim_mode:
        # the drive rests low, so the ring runs at its centre with no bridge current
        lines += ["vdrive drive_source 0 0", "vearly early_source 0 0", "vlate late_source 0 0",
                  f"vreset reset_source 0 pwl(0 0 {TRIM_RAMP / 2:g} 0 {TRIM_RAMP / 2 + EDGE:g} {{vdd}})"]
    else:
        width = PERIOD / 2 - EDGE
        for name, degrees in (("drive", 0), ("early", 70), ("late", 110)):
            delay = PERIOD * degrees / 360
            lines.append(f"v{name} {name}_source 0 pulse(0 {{vdd}} {delay:g} {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})")
        lines.append(f"vreset reset_source 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + EDGE:g} {{vdd}})")
    lines += ["rdrive drive_source drive 500", "rearly early_source ref_early 500",
              "rlate late_source ref_late 500", "rreset reset_source reset_n 1k"]
    lines += ["ibias ibias 0 10u", "rbias ibias 0 10meg", "cbias ibias 0 50f"]
    for bit in range(6):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"vtrim{bit} trim{bit}_source 0 {level}", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    lines += [f"vmode mode_source 0 {'{vdd}' if trim_mode else '0'}", "rmode mode_source trim_mode 1k"]
    lines += [f"xchannel {PORTS} channel"]
    lines += ["cbitstream bitstream 0 20f"] + [f"ccode{bit} code{bit} 0 20f" for bit in range(11)]
    lines += ["ccode_valid code_valid 0 20f", "cfault fault 0 20f"]
    return "\n".join(lines) + "\n"


def trim_deck(corner, code):
    stop = TRIM_SETTLE + TRIM_WINDOW
    return common.prologue(corner, TRIM_TEMP, extra=CELLS) + fixture(code, True) + f"""
{common.TRANSIENT_OPTIONS}
.control
save v(bitstream)
tran 50p {stop:g} uic
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(bitstream)
.endc
"""


def centre_frequency(folder, vdd):
    # in trim mode the bitstream is the counter msb, which toggles every DIVIDER / 2 cco cycles
    data = spiceio.read_wrdata(folder / "trim.txt")
    t, bits = data["time"], data["v(bitstream)"]
    keep = t >= TRIM_SETTLE
    edges = np.sort(np.concatenate([measure.crossings(t[keep], bits[keep], 0.5 * vdd, rising=rising)
                                    for rising in (True, False)]))
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} bitstream edges in the trim window of {folder}")
    return (DIVIDER / 2) * (len(edges) - 1) / (edges[-1] - edges[0])


def trim(corner):
    # the centre is found from the bitstream pin alone, as it would be on silicon
    rounds = iter(range(100))
    measured = {}

    def probe(codes):
        number = next(rounds)
        jobs = {code: (corner.folder / f"trim_{number}_code{code}", "channel trim step", trim_deck(corner, code),
                       None, {"conversion_loop_cosim.so": LIBRARY}) for code in codes if code not in measured}
        common.run_all(jobs)
        measured.update({code: centre_frequency(job[0], corner.vdd) for code, job in jobs.items()})
        return [measured[code] for code in codes]

    # a probe costs about 3.5 CPU minutes, so the pin is read first at the code that the ring, dac
    # and buffer alone trim to, which is kept when it lies within half the dac's step there of the
    # target; otherwise the search goes on from the codes around it
    found = ring.trim(corner, TRIM_TEMP, guess=blocks.probe_guess(corner, TRIM_TEMP))
    step = abs(found.frequencies[found.code - 1] - found.frequencies[found.code + 1]) / 2
    if abs(probe([found.code])[0] - TRIM_TARGET) <= step / 2:
        return found.code, measured[found.code]
    return measure.trim_interpolate(probe, TRIM_TARGET, bits=6, falling=True, spread=1, guess=found.code)


def run_deck(corner, temp, code, periods):
    stop = RELEASE + (periods + SYNC + 1) * PERIOD
    high = f"{0.5 * corner.vdd:.4g}"
    state = " + ".join(f"{1 << bit}*(v(xchannel.state{bit}) gt {high})" for bit in range(7))
    dither = " + ".join(f"{1 << bit}*(v(xchannel.dither_cell{bit}) gt {high})" for bit in range(3))
    nodes = " ".join([f"v(xchannel.state{bit})" for bit in range(7)] + [f"v(xchannel.dither_cell{bit})" for bit in range(3)])
    return common.prologue(corner, temp, extra=CELLS) + fixture(code, False) + f"""
{common.TRANSIENT_OPTIONS}
.control
save v(drive) v(bitstream) v(vdd) i(vsupply) v(xchannel.cco_clk) {nodes}
tran 50p {stop:g} uic
let state = {state}
let dither = {dither}
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(drive) v(bitstream) i(vsupply) v(xchannel.cco_clk) state dither
.endc
"""


def timed_run(job):
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    common.run(*job)
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start


class Run(NamedTuple):
    density: float
    seconds: float
    data: dict
    record: counter.PeriodCounts
    ring_phase: float
    folder: object
    bits: np.ndarray


def replay_record(folder, corner, temp, code, data):
    # counter state at every sampling instant, the dither word of every period and the ring's
    # phase at the release, kept in the run folder for a replay of the same periods
    t, drive, clock = data["time"], data["v(drive)"], data["v(xchannel.cco_clk)"]
    level = 0.5 * corner.vdd
    drive_edges = measure.crossings(t, drive, level)
    clock_edges = measure.crossings(t, clock, level)
    # the counter leaves 64 after the SYNC-th drive edge past the reset release
    release = drive_edges[drive_edges > RELEASE][SYNC - 1]
    instants = drive_edges[drive_edges >= release]
    states = counter.codes_at(t, data["state"], clock_edges, instants[1:], STATE_SETTLE)
    states = np.concatenate([[counter.MIDDLE], states])
    words = counter.codes_at(t, data["dither"], drive_edges, instants + DITHER_DELAY, STATE_SETTLE, bits=3)
    record = counter.period_counts(states)
    phase = counter.ring_phase(release, clock_edges)
    (folder / "replay.json").write_text(json.dumps({
        "corner": corner.name, "temp": temp, "trim_code": code, "period": PERIOD,
        "release": float(release), "ring_phase": phase,
        "drive_edges": instants.tolist(), "states": states.tolist(), "dither": words.tolist(),
        "clock_edges": clock_edges[clock_edges >= release].tolist(),
    }, indent=1) + "\n")
    return states, record, phase


def densities(corner, code, temps, periods):
    jobs = {temp: (corner.folder / f"run_{temp:g}C", "channel run", run_deck(corner, temp, code, periods),
                   None, {"conversion_loop_cosim.so": LIBRARY}) for temp in temps}
    seconds = common.parallel(timed_run, jobs)
    results = {}
    for temp, job in jobs.items():
        data = spiceio.read_wrdata(job[0] / "channel.txt")
        t, drive, bits = data["time"], data["v(drive)"], data["v(bitstream)"]
        keep = t >= RELEASE
        # the quantizer updates at the drive's rising edge, so sample half a period later; the
        # release takes SYNC drive edges
        sampled = measure.sample_bits(t[keep], bits[keep], t[keep], drive[keep], 0.5 * corner.vdd, PERIOD / 2)
        sampled = sampled[SYNC:SYNC + periods]
        if len(sampled) < periods:
            raise ValueError(f"{len(sampled)} periods sampled at {temp:g} C, expected {periods}")
        states, record, phase = replay_record(job[0], corner, temp, code, data)
        msb = (states[1:periods + 1] >= counter.MIDDLE).astype(int)
        if not np.array_equal(msb, sampled):
            raise ValueError(f"bitstream and counter msb disagree at {temp:g} C: {sampled} against {msb}")
        results[temp] = Run(measure.density(sampled, discard=DISCARD), seconds[temp], data, record, phase, job[0],
                            np.asarray(sampled))
    return results


def agreement(found, runs):
    # the model replays each run from its release state, ring phase and dither words, with block
    # parameters from this corner at the channel's own trim code
    figures, differences = {}, {}
    for temp, run in runs.items():
        tag = common.tag(temp)
        replay = model.replay(run.folder / "replay.json", blocks.parameters(found, temp))
        differences[tag] = abs(replay.difference)
        figures[f"channel.model_density_{tag}"] = replay.density
        figures[f"channel.model_difference_{tag}"] = replay.difference
        figures[f"channel.model_bits_{tag}"] = float(np.mean(replay.bits[:PERIODS]))
        figures[f"channel.bits_{tag}"] = float(np.mean(run.bits))
        figures[f"channel.count_difference_{tag}"] = int(np.max(np.abs(replay.counts - run.record.counts)))
    figures["channel.model_difference"] = measure.worst(differences, "max")[1]
    return figures


def main():
    corner = common.corner_from_environment()
    # the drawn bridge's fingers and units merged (gwatsense.reduce; checked by the reduction bench)
    corner, _ = reduced.reduced_corner(corner)
    code, centre = trim(corner)
    temps = [-40.0, 125.0] + ([27.0] if corner.process == "tt" else [])

    # the model's block benches go beside the transistor runs, in a process of their own at the
    # lowest priority, so that they take only what the runs leave
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, initializer=common.lower_priority) as pool:
        blocks_job = pool.submit(blocks.measure_blocks, corner, None, code)
        results = densities(corner, code, temps, PERIODS)
        found = blocks_job.result()

    figures = {"channel.trim_code": code, "channel.centre_mhz": centre / 1e6, "channel.periods": PERIODS}
    for temp, run in results.items():
        tag = common.tag(temp)
        figures[f"channel.density_{tag}"] = run.density
        figures[f"channel.counts_early_{tag}"] = run.record.early_mean
        figures[f"channel.counts_late_{tag}"] = run.record.late_mean
        figures[f"channel.loop_density_{tag}"] = run.record.density
        figures[f"channel.excursion_{tag}"] = run.record.excursion
        figures[f"channel.ring_phase_{tag}"] = run.ring_phase
        figures[f"channel.cpu_s_{tag}"] = run.seconds
    if 27.0 in results:
        figures["channel.density_room"] = results[27.0].density
    figures["channel.density_rise"] = results[125.0].density - results[-40.0].density
    figures["channel.loop_density_rise"] = results[125.0].record.density - results[-40.0].record.density
    figures["channel.excursion_counts"] = max(run.record.excursion for run in results.values())
    figures.update(agreement(found, results))
    common.report(figures)


if __name__ == "__main__":
    main()
