import json
import math
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gwatsense import counter, mastercurve, measure, model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PERIOD = 500e-9
ORDERS = (1, 3, 5, 7, 9)
GAIN = 38e12
SEED = 0x0ACE4


@pytest.fixture(scope="module", autouse=True)
def binary():
    build = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert model.BINARY.is_file()


def parameters(temp=27.0, centre=500e6, gain=GAIN, **changes):
    # a bridge whose phase falls 0.0933 degrees a kelvin, on a straight curve of 38 MHz/uA
    amplitude = 6.6e-6 - (temp + 40) * 1.4e-6 / 165
    phase = 6.0 - 0.0933 * (temp + 40)
    currents = np.linspace(-12e-6, 12e-6, 13)
    values = dict(
        temp=temp, period=PERIOD, orders=ORDERS,
        bridge_amplitude=[amplitude * share for share in (1, 0.27, 0.1, 0.05, 0.03)],
        bridge_phase=[phase, 3 * phase - 25, 5 * phase - 40, 7 * phase - 55, 9 * phase - 70],
        buffer_gain=(1.0, 0.995, 0.99, 0.98, 0.97), buffer_phase=(-0.8, -2.4, -4.0, -5.6, -7.2),
        curve_current=currents, curve_frequency=centre + gain * currents,
        dither_steps=(-2.31e6, -4.58e6, -9.22e6), clock_delay=0.0, reference_delays=(0, 0, 0, 0),
        noise_cycles=0.0, log_rc=math.log(1.8e-7) + 3.0e-3 * (temp - 27) - 2e-6 * (temp - 27) ** 2)
    values.update(changes)
    return model.BlockParameters(**values)


def ideal_density(p, gain=GAIN):
    amplitude = np.array(p.bridge_amplitude) * p.buffer_gain
    phase = np.array(p.bridge_phase) + p.buffer_phase
    early = gain * measure.demodulate_harmonics(amplitude, phase, p.orders, p.period, p.references[0])
    late = gain * measure.demodulate_harmonics(amplitude, phase, p.orders, p.period, p.references[1])
    return measure.loop_density(early, late)


def lfsr_words(count):
    state, words = SEED, []
    for _ in range(count):
        words.append(state & 7)
        state = ((state << 3) & 0x1FFFF) | (((state >> 14) ^ (state >> 11)) & 7)
    return words


# block parameters

def test_current_is_the_sum_of_buffered_harmonics():
    p = parameters(bridge_amplitude=(2e-6, 1e-6, 0, 0, 0), bridge_phase=(30, -90, 0, 0, 0),
                   buffer_gain=(0.5, 2.0, 1, 1, 1), buffer_phase=(60, 0, 0, 0, 0))
    # at t = 0: 0.5 * 2 uA * sin(90) + 2 * 1 uA * sin(-90)
    assert p.current(0.0) == pytest.approx(1e-6 - 2e-6)
    # at a twelfth of a period the third harmonic passes through zero
    assert p.current(PERIOD / 12) == pytest.approx(1e-6 * math.sin(math.radians(120)))


@pytest.mark.parametrize("change", [
    {"bridge_amplitude": (1e-6, math.nan, 0, 0, 0)},
    {"bridge_phase": (0, 0, 0)},
    {"buffer_gain": (1, 1, 1, 1, "high")},
    {"buffer_gain": (1, 1, 0, 1, 1)},
    {"curve_frequency": None},
    {"curve_current": np.linspace(1e-6, -1e-6, 13)},
    {"orders": (1, 2, 5, 7, 9)},
    {"dither_steps": (1e6, 2e6)},
    {"reference_delays": (0, 0, 0, math.inf)},
    {"reference_delays": (0, 0, 0, 200e-9)},
    {"noise_cycles": -0.01},
    {"period": 0.0},
    {"clock_delay": "fast"},
    {"curve_word": 8},
    {"curve_word": True},
    {"log_rc": math.nan},
])
def test_block_parameters_refuse_missing_or_garbled_values(change):
    with pytest.raises(ValueError):
        parameters(**change)


# counting

def test_a_steady_ring_holds_two_edges_after_the_release():
    # 250 cycles a period from half a cycle before the first edge, under the late reference: 76
    # edges before it rises, of which 2 are held and 74 count down, then 125 with the first two
    # still down and 49 with the first two still up, so +2 in the first period and 0 after it
    p = parameters(bridge_amplitude=[0.0] * 5, curve_frequency=np.full(13, 500e6))
    result = model.run([model.Case(p, 6, dither=False, ring_phase=0.5)])[0]
    assert result.states.tolist() == [64, 66, 66, 66, 66, 66, 66]
    assert result.bits.tolist() == [1] * 6
    assert result.words.tolist() == [0] * 6


def steady_ring_states(frequencies, words, ring_phase, periods, references=(70.0, 110.0), lag=6):
    # the counter written out edge by edge for a ring that holds its frequency through each
    # period: each counted edge goes the way the reference stood two edges earlier, the count
    # leaves reset at 64 - lag, and the state that the quantizer samples is the count lag edges
    # earlier
    phase, held, late = 1 - ring_phase, 2, True
    samples, counts = [0, 0], [64 - lag] * (lag + 1)
    states = [64]
    for n in range(periods):
        reference = references[1] if late else references[0]
        bounds = [0, PERIOD * reference / 360, PERIOD * (reference + 180) / 360, PERIOD]
        for start, stop, level in zip(bounds[:-1], bounds[1:], (0, 1, 0)):
            phase += frequencies[words[n]] * (stop - start)
            edges = math.floor(phase)
            phase -= edges
            for _ in range(edges):
                if held:
                    held -= 1
                    continue
                counts.append((counts[-1] + (1 if samples[-2] else -1)) % 128)
                samples.append(level)
        state = counts[-1 - lag]
        late = state >= 64
        states.append(state)
    return states


def test_dither_steps_move_the_ring_from_the_curve_s_own_word():
    # the curve taken with every unit off (word 7); a set bit turns its unit off. The values are
    # not round, so that no edge falls on a segment's end
    steps = (-2.3107e6, -4.5813e6, -9.2231e6)
    p = parameters(bridge_amplitude=[0.0] * 5, curve_frequency=np.full(13, 499.3137e6), dither_steps=steps,
                   curve_word=7)
    frequencies = [499.3137e6 - sum(step for bit, step in enumerate(steps) if not (word >> bit) & 1)
                   for word in range(8)]
    result = model.run([model.Case(p, 300, ring_phase=0.2317)])[0]
    expected = steady_ring_states(frequencies, lfsr_words(300), 0.2317, 300)
    assert result.states.tolist() == expected
    assert len(set(np.diff(expected[1:]))) > 3


@pytest.mark.parametrize("reference, gain", [(70.0, GAIN), (110.0, GAIN), (70.0, -GAIN)])
def test_counts_follow_the_demodulated_current(reference, gain):
    # both references alike, so every period counts K * 4 a / (k w) * cos(k ref + phi) on average
    p = parameters(27.0, gain=gain, references=(reference, reference))
    amplitude = np.array(p.bridge_amplitude) * p.buffer_gain
    phase = np.array(p.bridge_phase) + p.buffer_phase
    expected = gain * measure.demodulate_harmonics(amplitude, phase, ORDERS, PERIOD, reference)
    result = model.run([model.Case(p, 20000)])[0]
    counts = (np.diff(result.states) + 64) % 128 - 64
    assert counts[1:].mean() == pytest.approx(expected, abs=0.03)


def test_clock_delay_moves_the_count_as_a_later_current():
    # a ring seen 1 ns late counts as references 0.72 degrees early
    p = parameters(27.0, references=(70.0, 70.0))
    delayed = replace(p, clock_delay=1e-9)
    early = replace(p, references=(70.0 - 0.72, 70.0 - 0.72))
    results = model.run([model.Case(case, 20000) for case in (delayed, early, p)])
    counts = [((np.diff(result.states) + 64) % 128 - 64)[1:].mean() for result in results]
    assert counts[0] == pytest.approx(counts[1], abs=0.03)
    assert counts[0] - counts[2] > 0.5


def test_a_shifter_delay_that_follows_the_current():
    # an extra delay the same at every current acts as clock_delay does, and one that grows as
    # the current falls moves each toggle of the reference by its own amount
    p = parameters(27.0, references=(70.0, 70.0))
    currents = (-12e-6, 0.0, 12e-6)
    flat = replace(p, delay_current=np.array(currents), delay_extra=np.full(3, 1e-9))
    delayed = replace(p, clock_delay=1e-9)
    slowing = replace(p, delay_current=currents, delay_extra=(0.5e-9, 0.0, -0.5e-9))
    results = model.run([model.Case(case, 20000) for case in (flat, delayed, slowing, p)])
    counts = [((np.diff(result.states) + 64) % 128 - 64)[1:].mean() for result in results]
    assert counts[0] == pytest.approx(counts[1], abs=0.03)
    # an edge seen x(t) late moves a toggle of the reference by f(t) x(t) cycles, which counts
    # twice, up at the rise and down at the fall
    rise, fall = (PERIOD * degrees / 360 for degrees in (70.0, 250.0))
    extra = lambda t: -0.5e-9 / 12e-6 * p.current(t)
    frequency = lambda t: 500e6 + GAIN * p.current(t)
    expected = 2 * (frequency(rise) * extra(rise) - frequency(fall) * extra(fall))
    assert counts[2] - counts[3] == pytest.approx(expected, abs=0.05)
    assert abs(expected) > 0.3
    with pytest.raises(ValueError):
        replace(p, delay_current=(1e-6, 0.0, 2e-6), delay_extra=(0.0, 0.0, 0.0))
    with pytest.raises(ValueError):
        replace(p, delay_current=currents, delay_extra=(0.0, 0.0))
    with pytest.raises(ValueError):
        replace(p, delay_current=currents, delay_extra=(0.0, 0.0, PERIOD / 3))


def test_dither_words_and_codes_are_the_rtl_s():
    p = parameters(27.0)
    result = model.run([model.Case(p, 6500)])[0]
    assert result.words.tolist() == lfsr_words(6500)
    assert result.bits.tolist() == (result.states[1:] >= 64).astype(int).tolist()
    # the decimator adds the bit before each edge; the first edge after the release adds the reset bit (1)
    before = np.concatenate([[1], result.bits])
    assert result.code_instants.tolist() == [2000, 4000, 6000]
    assert result.codes[0] == before[:2000].sum()
    assert result.codes[1] == before[2000:4000].sum()
    quiet = model.run([model.Case(p, 100, dither=False)])[0]
    assert quiet.words.tolist() == [0] * 100


def test_truncation_shows_without_dither_at_a_simple_fraction():
    # the ring's centre at 250 1/2 drive cycles, 60 C: whole edges lock the undithered code about
    # 12 LSB off the ideal loop, while the dithered one lands within an LSB of it
    p = parameters(60.0, centre=501e6)
    ideal = model.CODE_PERIODS * ideal_density(p)
    quiet, dithered = model.run([model.Case(p, 40000, dither=dither) for dither in (False, True)])
    quiet_codes = model.settled_codes(quiet)
    dithered_code = model.settled_codes(dithered).mean()
    assert abs(dithered_code - ideal) < 1.0
    assert abs(quiet_codes.mean() - ideal) > 5.0
    assert abs(quiet_codes.mean() - dithered_code) > 5.0
    assert np.ptp(quiet_codes) <= 1


def test_noise_estimate_is_a_random_walk_of_the_ring_phase():
    # one reference, no loop: the counts of 100 periods spread by the noise times 10, here 40
    p = parameters(27.0, references=(70.0, 70.0), noise_cycles=4.0)
    result = model.run([model.Case(p, 40000, dither=False)])[0]
    assert result.noise_cycles_estimate == 4.0
    counts = (np.diff(result.states) + 64) % 128 - 64
    blocks = counts[:40000].reshape(-1, 100).sum(axis=1)
    assert blocks.std() == pytest.approx(40.0, rel=0.15)


def test_the_binary_refuses_a_garbled_input(tmp_path):
    source = tmp_path / "input.txt"
    model.write_input([model.Case(parameters(), 10)], source)
    text = source.read_text()
    for bad in (text.replace("period 5e-07", "period garbage"), text.replace("curve 13", "curve 14"),
                text.replace("clock_delay 0.0", "clock_delay"), text[: len(text) // 2]):
        source.write_text(bad)
        done = subprocess.run([str(model.BINARY), f"+input={source}", f"+output={tmp_path / 'out.txt'}"],
                              capture_output=True, text=True)
        assert done.returncode != 0


def test_a_cut_output_is_refused(tmp_path):
    cases = [model.Case(parameters(), 100)]
    model.run(cases, folder=tmp_path)
    output = tmp_path / "model_output.txt"
    lines = output.read_text().split("\n")
    output.write_text("\n".join(lines[:3] + lines[4:]))
    with pytest.raises(ValueError):
        model.read_output(output, cases)


def test_a_current_beyond_the_curve_is_refused():
    p = parameters(27.0, bridge_amplitude=(20e-6, 0, 0, 0, 0))
    with pytest.raises(ValueError, match="beyond the curve"):
        model.run([model.Case(p, 10)])


# replay

def test_replay_of_the_model_s_own_run_agrees_exactly():
    p = parameters(27.0)
    lengths = PERIOD * (1 + 1e-7 * np.sin(np.arange(40)))
    result = model.run([model.Case(p, 40, noise=False, ring_phase=0.3, lengths=lengths)])[0]
    record = {"period": PERIOD, "ring_phase": 0.3, "states": result.states.tolist(),
              "dither": result.words.tolist() + [0],
              "drive_edges": np.concatenate([[0.0], np.cumsum(lengths)]).tolist()}
    again = model.replay(record, p)
    assert again.states.tolist() == result.states.tolist()
    assert again.difference == 0.0
    assert again.density == counter.period_counts(result.states).density


def test_replay_of_a_channel_record_uses_its_dither_words():
    record = json.loads((CASES / "replay_ff_125C.json").read_text())
    p = parameters(125.0)
    again = model.replay(record, p)
    assert again.counts.size == len(record["states"]) - 1
    assert again.channel_density == pytest.approx(counter.period_counts(record["states"]).density)
    assert again.difference == pytest.approx(again.density - again.channel_density)
    assert model.model_difference(record, p) == again.difference

    changed = dict(record, dither=[0] * len(record["dither"]))
    with pytest.raises(ValueError, match="dither words"):
        model.replay(changed, p)
    for key in ("states", "ring_phase", "drive_edges"):
        with pytest.raises(ValueError):
            model.replay({name: value for name, value in record.items() if name != key}, p)
    with pytest.raises(ValueError):
        model.replay(dict(record, period=400e-9), p)
    with pytest.raises(ValueError):
        model.replay(dict(record, ring_phase="late"), p)


# analysis

def test_density_reversals_count_steps_that_fail_to_rise():
    temps = model.SWEEP
    rising = np.linspace(0.3, 0.8, len(temps))
    assert model.density_reversals(temps, rising) == 0
    broken = rising.copy()
    broken[5] = broken[4]
    broken[20] = broken[19] - 0.01
    assert model.density_reversals(temps, broken) == 2
    assert model.density_reversals(temps, rising[::-1]) == len(temps) - 1
    with pytest.raises(ValueError, match="not over"):
        model.density_reversals(temps[:-1], rising[:-1])
    with pytest.raises(ValueError):
        model.density_reversals(temps, rising[:-1])
    with pytest.raises(ValueError):
        model.density_reversals(temps, np.where(rising > 0.5, np.nan, rising))


def test_resolution_takes_the_worst_temperature():
    rng = np.random.default_rng(3)
    temps = np.array([-40.0, -35.0, -30.0, -25.0])
    # 2.5 codes a kelvin everywhere; spreads of 1 and 2 codes
    means = 700 + 2.5 * (temps + 40)
    base = rng.standard_normal(400)
    base = (base - base.mean()) / base.std(ddof=1)
    for spreads in ((1, 2, 1, 1), (1, 1, 2, 1)):
        codes = [mean + spread * base for mean, spread in zip(means, spreads)]
        result = model.resolution_c(temps, codes)
        assert result.worst == pytest.approx(0.8)
        assert result.temp == temps[spreads.index(2)]
    with pytest.raises(ValueError):
        model.resolution_c(temps, [[700.0]] * 4)
    with pytest.raises(ValueError):
        model.resolution_c(temps, [means[0] + base] * 3)


def test_peak_excursion_is_the_largest_of_all_runs():
    low, high = [64, 19, 25, 70], [64, 90, 50]
    assert model.peak_excursion([low, high]) == 45
    assert model.peak_excursion([high, low]) == 45
    assert model.peak_excursion([[64, 70, 58], [64, 100]]) == 36
    with pytest.raises(ValueError):
        model.peak_excursion([[64, 128]])
    with pytest.raises(ValueError):
        model.peak_excursion([])


def log_rc_at(temps):
    return math.log(1.8e-7) + 3.0e-3 * (temps - 27) + 4e-6 * (temps - 27) ** 2


def density_of(log_rc):
    # density against ln(RC) alone, bowed
    x = log_rc - math.log(1.8e-7)
    return 0.5 + 0.9 * x - 0.4 * x ** 2


def master_curve():
    temps = np.array(model.SWEEP)
    return model.MasterCurve(temps, density_of(log_rc_at(temps)), log_rc_at(temps)), temps


def test_two_point_trim_removes_offset_and_gain():
    master, temps = master_curve()
    # a die that reads 0.97 T + 1.5 through the master curve
    die = density_of(log_rc_at(0.97 * temps + 1.5))
    assert abs(model.two_point_error(master, temps, die).worst) < 0.01
    # a bow of 0.0005 / K^2 about 42.5 C: the line through -15 and 100 C leaves +1.75 C at the
    # ends and -1.65 C in the middle
    bowed = density_of(log_rc_at(temps + 0.0005 * (temps - 42.5) ** 2))
    result = model.two_point_error(master, temps, bowed)
    assert result.worst == pytest.approx(0.0005 * (82.5 ** 2 - 57.5 ** 2), abs=0.02)
    assert result.temp in (-40.0, 125.0)
    flipped = density_of(log_rc_at(temps - 0.0005 * (temps - 42.5) ** 2))
    assert model.two_point_error(master, temps, flipped).worst == pytest.approx(-result.worst, abs=0.02)
    with pytest.raises(ValueError, match="trim temperature"):
        model.two_point_error(master, temps, die, trims=(-12.0, 100.0))
    with pytest.raises(ValueError):
        model.two_point_error(master, temps[:-3], die[:-3])
    with pytest.raises(ValueError):
        model.two_point_error(master, temps, np.where(temps > 50, np.nan, die))


def test_one_point_trim_carries_an_rc_offset_through_the_master():
    master, temps = master_curve()
    # 1 % more RC is a shift of ln(1.01) on the bridge's own axis, which one trim takes out
    die = density_of(log_rc_at(temps) + math.log(1.01))
    errors = model.one_point_error(master, temps, die).errors
    assert np.abs(errors[:-1]).max() < 1e-3
    # at 125 C the die reads 3.3 K past the master's end, where it is carried on as a line
    assert abs(errors[-1]) < 0.03
    # a shift of 2 K is not an RC error: trimmed at 30 C it leaves 2 (1 - s(31) / s(T)), with the
    # master's ln(RC) slope s(T) = 3.0e-3 + 8e-6 (T - 27), so -0.46 C at -40 C and +0.40 C at 125 C
    shifted = density_of(log_rc_at(temps + 2.0))
    result = model.one_point_error(master, temps, shifted)
    slope = 3.0e-3 + 8e-6 * (temps - 27)
    assert result.worst == pytest.approx(2 * (1 - 3.032e-3 / slope[0]), abs=0.01)
    assert result.temp == -40.0
    assert result.errors[-1] == pytest.approx(2 * (1 - 3.032e-3 / slope[-1]), abs=0.01)
    with pytest.raises(ValueError):
        model.one_point_error(master, temps, die, trim=31.0)


def test_master_curve_file_round_trip_and_refusals(tmp_path):
    master, _ = master_curve()
    path = tmp_path / "master.txt"
    model.write_master(master, path, "a test")
    assert path.read_text().splitlines()[0].startswith("# generated by a test")
    again = model.read_master(path)
    assert again.temps == master.temps
    assert np.allclose(again.density, master.density, atol=1e-7)
    path.write_text(path.read_text().replace("\n0.00 ", "\n0.00 x "))
    with pytest.raises(ValueError):
        model.read_master(path)
    with pytest.raises(ValueError, match="rise"):
        model.MasterCurve((0, 1, 2), (0.1, 0.3, 0.2), (0, 1, 2))
    with pytest.raises(ValueError):
        model.MasterCurve((0, 1, 2), (0.1, 0.2, 0.3), (0, 1, 1))


def test_master_curve_generator_on_synthetic_blocks(tmp_path):
    temps = np.arange(-40.0, 126.0, 15.0)
    curve = mastercurve.generate(lambda temp: parameters(temp, noise_cycles=0.003), temps, periods=8000)
    assert curve.temps == tuple(temps)
    assert np.all(np.diff(curve.density) > 0)
    expected = [ideal_density(parameters(temp)) for temp in temps]
    assert np.allclose(curve.density, expected, atol=0.004)
    with pytest.raises(ValueError, match="log_rc"):
        mastercurve.generate(lambda temp: parameters(temp, log_rc=None), temps, periods=100)


def test_master_curve_generator_writes_its_file(tmp_path, monkeypatch, capsys):
    # the generator's entry point, with a stand-in for the model bench's block parameters
    import sys
    import types

    bench = types.ModuleType("gwatsense.benches.model")
    bench.block_parameters = lambda corner: (lambda temp: parameters(temp, noise_cycles=0.003))
    monkeypatch.setitem(sys.modules, "gwatsense.benches.model", bench)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    environment = {"SIGNOFF_CORNER": "tt_1p20V_27C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(model, "MASTER", tmp_path / "master_curve.txt")
    monkeypatch.setattr(mastercurve, "PERIODS", 4000)
    mastercurve.main()
    lines = (tmp_path / "master_curve.txt").read_text().splitlines()
    assert lines[0].startswith("# generated by python3 -m gwatsense.mastercurve")
    assert len(model.read_master(tmp_path / "master_curve.txt").temps) == len(model.SWEEP)
    assert "points = 34" in capsys.readouterr().out

    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(SystemExit):
        mastercurve.main()
