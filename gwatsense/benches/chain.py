import concurrent.futures
from typing import NamedTuple

import numpy as np

from gwatsense import measure, model, spiceio
from gwatsense.benches import blocks, channel, common, reduced, ring

SUPPLIES = (1.08, 1.32)
TRIM_SUPPLY = 1.20
TRIM_TEMP = 27.0
PERIODS = 4
MODEL_PERIODS = 2 * model.DISCARD + 20 * model.CODE_PERIODS
SEED = 1
# the model's balance density this far either side of the bench temperature gives the slope that
# turns a density into kelvin
SLOPE_SPAN = 10.0
SENSES = {"wien_bridge": "bridge", "current_buffer": "buffer"}
# each stage's output, as the counter would read it
OUTPUTS = ("bridge", "buffer", "taps", "clock")
STAGES = {"drive": (None, "bridge"), "buffer": ("bridge", "buffer"), "ring": ("buffer", "taps"),
          "shifter": ("taps", "clock")}


def probed_channel(channel_text, netlist_text):
    # the channel with a zero-volt source at the bridge's output and one at the buffer's, whose
    # currents are the first two stages' outputs
    return spiceio.sense_outputs(channel_text, netlist_text, SENSES)


SAVED = ("v(drive)", "v(ref_early)", "v(ref_late)", "i(v.xchannel.vsense_bridge)", "i(v.xchannel.vsense_buffer)",
         "v(xchannel.tap_a)", "v(xchannel.tap_b)", "v(xchannel.cco_clk)", "v(xchannel.vbp)")


def run_deck(corner, temp, code, vdd):
    stop = channel.RELEASE + (PERIODS + channel.SYNC + 1) * channel.PERIOD
    nodes = " ".join(SAVED)
    return common.prologue(corner, temp, vdd) + ".include channel_probed.sp\n" + channel.fixture(code, False) + f"""
{common.TRANSIENT_OPTIONS}
.control
save {nodes}
tran 50p {stop:g} uic
set wr_singlescale
set wr_vecnames
wrdata chain.txt {nodes}
.endc
"""


class Chain(NamedTuple):
    densities: dict
    shifter_ps: float
    lag_ps: float
    vbp_mv: float
    vbp_deg: float
    bridge_deg: float
    buffer_deg: float


def analyse(folder, vdd):
    data = spiceio.read_wrdata(folder / "chain.txt")
    t = data["time"]
    level = 0.5 * vdd
    drive = measure.crossings(t, data["v(drive)"], level)
    start = drive[drive > channel.RELEASE][channel.SYNC - 1]
    bounds = drive[drive >= start][:PERIODS + 1]
    if bounds.size < PERIODS + 1:
        raise ValueError(f"{bounds.size - 1} whole periods in {folder}, expected {PERIODS}")
    references = {name: (measure.crossings(t, data[f"v({name})"], level, rising=True),
                         measure.crossings(t, data[f"v({name})"], level, rising=False))
                  for name in ("ref_early", "ref_late")}
    bridge = data["i(v.xchannel.vsense_bridge)"]
    buffer = data["i(v.xchannel.vsense_buffer)"]
    difference = data["v(xchannel.tap_a)"] - data["v(xchannel.tap_b)"]
    taps = measure.crossings(t, difference, 0.0)
    clock = measure.crossings(t, data["v(xchannel.cco_clk)"], level)
    cumulative = {"bridge": lambda p: measure.trace_integral(t, bridge, p),
                  "buffer": lambda p: measure.trace_integral(t, buffer, p),
                  "taps": lambda p: measure.edge_phase(taps, p),
                  "clock": lambda p: measure.edge_phase(clock, p)}

    # each output demodulated over the same periods under both references, as the counter counts
    # the clock; the density at which the two balance does not depend on the stage's gain
    densities = {}
    for name in OUTPUTS:
        early, late = (float(np.mean(measure.switched_counts(cumulative[name], bounds, *references[reference])))
                       for reference in ("ref_early", "ref_late"))
        densities[name] = measure.balance_density(early, late)

    # the shifter's delay from each crossing of the differential taps to the clock edge after it
    inside = clock[(clock >= bounds[0]) & (clock <= bounds[-1])]
    crossings = np.sort(np.concatenate([taps, measure.crossings(t, difference, 0.0, rising=False)]))
    shifter = float(np.mean(inside - crossings[np.searchsorted(crossings, inside) - 1]))

    # fundamentals fitted with one constant a dither interval; the ring's lag from its cycles
    phases = {name: measure.interval_harmonics(t, values, channel.PERIOD, bounds, (1,))[1][0]
              for name, values in (("bridge", bridge), ("buffer", buffer))}
    lag = measure.cycle_lag(t, buffer, difference, channel.PERIOD, bounds)
    vbp = measure.interval_harmonics(t, data["v(xchannel.vbp)"], channel.PERIOD, bounds, (1,))
    return Chain(densities=densities, shifter_ps=1e12 * shifter, lag_ps=1e12 * lag,
                 vbp_mv=1e3 * float(vbp[0][0]), vbp_deg=float(vbp[1][0]),
                 bridge_deg=float(phases["bridge"]), buffer_deg=wrap(phases["buffer"] - phases["bridge"]))


def wrap(degrees):
    return float((degrees + 180) % 360 - 180)


def stage_moves(chains, slope):
    # each stage's own move from the lowest to the highest supply, in kelvin of the balance
    # density's slope; the stages add up to the chain's move at the clock
    if not slope > 0:
        raise ValueError(f"the balance density does not rise with temperature (slope {slope:.3g} a kelvin)")
    low, high = chains[min(chains)], chains[max(chains)]
    change = {name: high.densities[name] - low.densities[name] for name in OUTPUTS}
    moves = {stage: (change[output] - (change[source] if source else 0.0)) / slope
             for stage, (source, output) in STAGES.items()}
    moves["chain"] = change["clock"] / slope
    return moves


def model_chain(corner, code, temp):
    """The model of the same chain: block parameters at each supply with the code found at 1.2 V,
    the logic's own paths left out as in the transistor run. Each source's share is the move less
    the move with that source's parameters at the highest supply taken from the lowest, every run
    from the same seed."""
    low, high = min(SUPPLIES), max(SUPPLIES)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SUPPLIES)) as pool:
        futures = {vdd: pool.submit(blocks.measure_blocks, corner, vdd, code) for vdd in SUPPLIES}
        found = {vdd: future.result() for vdd, future in futures.items()}
    sets = {low: found[low], high: found[high]}
    sets.update({source: blocks.held(found[high], found[low], source) for source in blocks.SOURCES})
    keys = list(sets)
    parameters = [blocks.parameters(sets[key], temp) for key in keys]
    runs = model.run([model.Case(entry, MODEL_PERIODS, seed=SEED) for entry in parameters])
    density = {key: model.bit_density(run) for key, run in zip(keys, runs)}
    balance = {key: blocks.loop_density(entry) for key, entry in zip(keys, parameters)}

    edges = max(temp - SLOPE_SPAN, model.SPAN[0]), min(temp + SLOPE_SPAN, model.SPAN[1])
    slope = float(np.mean([(blocks.loop_density(blocks.parameters(found[vdd], edges[1]))
                            - blocks.loop_density(blocks.parameters(found[vdd], edges[0]))) / (edges[1] - edges[0])
                           for vdd in SUPPLIES]))
    return density, balance, slope


def main():
    corner = common.corner_from_environment()
    # the drawn bridge's fingers and units merged (gwatsense.reduce; checked by the reduction bench)
    corner, _ = reduced.reduced_corner(corner)
    temp = corner.temp
    netlist = corner.netlist.read_text()
    probed = probed_channel((common.ROOT / channel.CELLS[0]).read_text(), netlist)

    # the ring is trimmed at 1.2 V by probes on the ring, dac and buffer, and keeps that code
    found = ring.trim(corner, TRIM_TEMP, vdd=TRIM_SUPPLY, guess=blocks.probe_guess(corner, TRIM_TEMP, TRIM_SUPPLY))
    code = found.code

    # the model's block benches go beside the transistor runs at the lowest priority
    jobs = {vdd: (corner.folder / f"chain_{vdd:.2f}V", "analog chain over supply", run_deck(corner, temp, code, vdd),
                  {"channel_probed.sp": probed}, {"conversion_loop_cosim.so": channel.LIBRARY}) for vdd in SUPPLIES}
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, initializer=common.lower_priority) as pool:
        modelled = pool.submit(model_chain, corner, code, temp)
        common.run_all(jobs)
        density, balance, slope = modelled.result()
    chains = {vdd: analyse(jobs[vdd][0], vdd) for vdd in SUPPLIES}
    moves = stage_moves(chains, slope)

    low, high = min(SUPPLIES), max(SUPPLIES)
    model_move = (density[high] - density[low]) / slope
    figures = {"chain.trim_code": code, "chain.temp_c": temp, "chain.slope_per_k": slope}
    for stage, move in moves.items():
        figures[f"chain.{stage}_c"] = move
    figures["chain.sensitivity_c_per_v"] = abs(moves["chain"]) / (high - low)
    figures["chain.model_move_c"] = model_move
    figures["chain.model_balance_move_c"] = (balance[high] - balance[low]) / slope
    for source in blocks.SOURCES:
        figures[f"chain.model_{source}_c"] = (density[high] - density[source]) / slope
    figures["chain.agreement_c"] = abs(moves["chain"] - model_move)
    for vdd, chain in chains.items():
        tag = f"{vdd:.2f}".replace(".", "p")
        figures[f"chain.density_{tag}"] = chain.densities["clock"]
        figures[f"chain.model_density_{tag}"] = density[vdd]
        figures[f"chain.shifter_ps_{tag}"] = chain.shifter_ps
        figures[f"chain.ring_lag_ps_{tag}"] = chain.lag_ps
        figures[f"chain.bridge_deg_{tag}"] = chain.bridge_deg
        figures[f"chain.buffer_deg_{tag}"] = chain.buffer_deg
        figures[f"chain.vbp_ripple_mv_{tag}"] = chain.vbp_mv
        figures[f"chain.vbp_ripple_deg_{tag}"] = chain.vbp_deg
    common.report(figures)


if __name__ == "__main__":
    main()
