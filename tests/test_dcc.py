import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dcc  # noqa: E402
import dutysearch  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import spicelib  # noqa: E402

PERIOD = 200e-12


def square(duty_pct, cycles=6, delay=30e-12, points=400):
    """A 0/1 clock sampled finely: rising at delay + k period, high for duty_pct of a period."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = ((time - delay) % PERIOD) / PERIOD
    wave = ((phase < duty_pct / 100) & (time >= delay)).astype(float)
    return time, wave


# pulse duty

def test_pulse_duty_known_answer():
    time, wave = square(43.0)
    assert dcc.pulse_duty(time, wave, 0.5, 2 * PERIOD + 30e-12, PERIOD) == pytest.approx(43.0, abs=0.3)


def test_pulse_duty_tells_high_from_low():
    time, wave = square(70.0)
    assert dcc.pulse_duty(time, wave, 0.5, 2 * PERIOD + 30e-12, PERIOD) == pytest.approx(70.0, abs=0.3)
    assert dcc.pulse_duty(time, 1 - wave, 0.5, 2 * PERIOD + 30e-12 + 0.7 * PERIOD, PERIOD) == \
        pytest.approx(30.0, abs=0.3)


def test_swallowed_pulse_reads_its_level():
    time = np.linspace(0, 6 * PERIOD, 2401)
    assert dcc.pulse_duty(time, np.zeros_like(time), 0.5, 2 * PERIOD, PERIOD) == 0.0
    assert dcc.pulse_duty(time, np.ones_like(time), 0.5, 2 * PERIOD, PERIOD) == 100.0


def test_pulse_outside_the_run_fails():
    time, wave = square(50.0)
    with pytest.raises(measure.MeasureError):
        dcc.pulse_duty(time, wave, 0.5, 5.9 * PERIOD, PERIOD)


def test_garbled_wave_fails():
    time, wave = square(50.0)
    wave[100] = np.nan
    with pytest.raises(measure.MeasureError):
        dcc.pulse_duty(time, wave, 0.5, 2 * PERIOD, PERIOD)


def test_latency_known_answer():
    time, wave = square(50.0, delay=0.175 * PERIOD + 47e-12)
    assert dcc.latency(time, wave, 0.5, PERIOD) == pytest.approx(47e-12, abs=1e-12)


# curves

CODES = (0, 8, 63, 64, 127)


def test_largest_step_in_both_orders():
    # 0.5 % a code from 0 to 8, then 1 % from 63 to 64
    first = [30.0, 34.0, 45.0, 46.0, 61.5]
    assert dcc.largest_step(CODES, first) == pytest.approx(1.0)
    second = [30.0, 38.0, 45.0, 45.5, 60.0]
    assert dcc.largest_step(CODES, second) == pytest.approx(1.0)


def test_largest_step_counts_a_fall():
    assert dcc.largest_step((10, 11, 12), [50.0, 49.0, 49.5]) == pytest.approx(1.0)
    assert dcc.largest_step((10, 11, 12), [50.0, 50.5, 48.5]) == pytest.approx(2.0)


def test_falling_steps_are_counted():
    assert dcc.falling_steps(CODES, [30.0, 34.0, 46.5, 46.0, 62.0]) == 1
    assert dcc.falling_steps(CODES, [30.0, 34.0, 45.5, 46.0, 62.0]) == 0
    assert dcc.falling_steps(CODES, [34.0, 30.0, 46.5, 46.0, 62.0]) == 2


def test_curve_figures_refuse_garbled_input():
    for function in (dcc.falling_steps, dcc.largest_step, dcc.ranges):
        with pytest.raises(dcc.CurveError):
            function(CODES, [30.0, 34.0, 46.0, 62.0])
        with pytest.raises(dcc.CurveError):
            function(CODES, [30.0, 34.0, float("nan"), 46.0, 62.0])
        with pytest.raises(dcc.CurveError):
            function((0, 8, 64, 63, 127), [30.0, 34.0, 45.5, 46.0, 62.0])


def test_ranges_known_answer():
    low, high = dcc.ranges(CODES, [30.0, 34.0, 45.5, 46.0, 62.5])
    assert (low, high) == (pytest.approx(16.0), pytest.approx(16.5))
    with pytest.raises(dcc.CurveError):
        dcc.ranges((0, 8, 127), [30.0, 34.0, 62.0])


def test_detector_offsets_in_both_orders():
    vdd = 0.7
    levels = {1: (0.35 * 1.02, 0.35 * 0.99), 2: (0.35 * 1.0, 0.35 * 1.0)}
    worst, mean = dcc.detector_offsets(levels, vdd)
    assert worst == pytest.approx(1.0)
    assert mean == pytest.approx(0.25)
    swapped = {1: levels[2], 2: (0.35 * 0.99, 0.35 * 1.02)}
    assert dcc.detector_offsets(swapped, vdd) == (pytest.approx(1.0), pytest.approx(0.25))


def test_detector_offsets_refuse_garbled_input():
    with pytest.raises(dcc.CurveError):
        dcc.detector_offsets({}, 0.7)
    with pytest.raises(dcc.CurveError):
        dcc.detector_offsets({1: (0.35,)}, 0.7)


# deck

def test_input_source_has_the_duty_between_mid_crossings():
    text = dcc.input_source(40, PERIOD, 0.7)
    words = [float(word) for word in re.findall(r"[-+]?\d[\d.]*(?:e[-+]?\d+)?", text)]
    _, high, _, rise, fall, width, period = words
    assert high == 0.7 and period == PERIOD
    assert (rise / 2 + width + fall / 2) / period == pytest.approx(0.40)
    held = dcc.input_source(40, PERIOD, 0.7, lead=20e-12)
    assert re.search(r"pulse\(0 0\.7 (\S+) ", held)[1] == "2.000000e-11"
    assert held.split()[3:] == text.split()[3:]


def test_code_sources_step_through_the_codes():
    lines = dcc.code_sources((0, 64, 127), PERIOD, 0.7)
    assert len(lines) == 7
    top = [float(word) for word in re.search(r"pwl\((.*)\)", lines[6])[1].split()]
    levels = top[1::2]
    assert levels[0] == 0 and levels[-1] == pytest.approx(0.7)
    low = [float(word) for word in re.search(r"pwl\((.*)\)", lines[0])[1].split()]
    assert low[1::2][-1] == pytest.approx(0.7) and low[1::2][2] == 0


def test_averaged_offsets_are_the_mean_of_the_split_units():
    netlist = spicelib.netlist_text()
    whole = mismatch.averaged(netlist, "clock_buffer", 7, "buffer7")
    split = mismatch.split(netlist, "clock_buffer", 7, "buffer7")
    units = [float(line.split("delvtrand=")[1]) for line in split.splitlines() if line.startswith("Nstage4p")]
    merged = [line for line in whole.splitlines() if line.startswith("Nstage4p")]
    assert len(units) == 13 and len(merged) == 1
    assert float(merged[0].split("delvtrand=")[1]) == pytest.approx(np.mean(units), abs=1e-8)


def test_averaged_keeps_every_adjuster_device_whole():
    netlist = spicelib.netlist_text()
    whole = mismatch.averaged(netlist, "dcc_adjust", 3, "adjust3")
    devices = [line for line in whole.splitlines() if line.startswith("N")]
    assert len(devices) == len([line for line in mismatch.subcircuit(netlist, "dcc_adjust") if line.startswith("N")])
    assert all("delvtrand=" in line and "$" not in line for line in devices)


def test_latency_longer_than_a_period():
    time, wave = square(50.0, delay=0.175 * PERIOD + PERIOD + 13e-12)
    assert dcc.latency(time, wave, 0.5, PERIOD) == pytest.approx(PERIOD + 13e-12, abs=1e-12)


def test_latency_of_a_silent_output_fails():
    time, _ = square(50.0)
    with pytest.raises(measure.MeasureError):
        dcc.latency(time, np.zeros_like(time), 0.5, PERIOD)


# code sequence

def sequence_duties(first=46.0, middle=46.0, after_top=46.0, last=46.0):
    duties = dict(zip(dcc.CODES, np.linspace(30.0, 62.0, len(dcc.CODES))))
    along = [first] + [duties[code] for code in dcc.CODES] + [after_top, last]
    along[1 + dcc.CODES.index(dcc.CENTRE)] = middle
    return along


def test_settled_codes_known_answer():
    duties, spread = dcc.settled_codes(sequence_duties(45.0, 46.2, 48.0, 46.05))
    assert len(duties) == len(dcc.CODES)
    assert duties[0] == pytest.approx(30.0) and duties[-1] == pytest.approx(62.0)
    assert duties[dcc.CODES.index(dcc.CENTRE)] == pytest.approx(46.2)
    assert spread == pytest.approx(0.15)


def test_settle_spread_in_both_orders():
    assert dcc.settled_codes(sequence_duties(last=46.5))[1] == pytest.approx(0.5)
    assert dcc.settled_codes(sequence_duties(middle=46.5))[1] == pytest.approx(0.5)
    # the first pulse, from the operating point, and the one after the top code are left out
    assert dcc.settled_codes(sequence_duties(first=47.0, after_top=49.0))[1] == 0


def test_settled_codes_refuse_garbled_input():
    along = sequence_duties()
    with pytest.raises(dcc.CurveError):
        dcc.settled_codes(along[:-1])
    along[3] = float("nan")
    with pytest.raises(dcc.CurveError):
        dcc.settled_codes(along)
    with pytest.raises(dcc.CurveError):
        dcc.settled_codes(sequence_duties(), sequence=(0, *dcc.CODES, 64, 64))
    with pytest.raises(dcc.CurveError):
        dcc.settled_codes([46.0, 30.0, 62.0, 46.0, 46.0], sequence=(32, 0, 63, 32, 32), codes=(0, 63))
    assert dcc.settled_codes([46.0, 30.0, 46.1, 62.0, 47.0, 46.0], sequence=(32, 0, 32, 63, 32, 32),
                             codes=(0, 32, 63))[1] == pytest.approx(0.1)


def test_codes_move_once_a_hold_between_measured_pulses():
    # the measured pulse enters at 2.0 of its hold and falls at 2.6 with a 60 % input
    for period in (1 / 5.0e9, 1 / 7.5e9):
        lines = dcc.code_sources(dcc.SEQUENCE, period, 0.7)
        points = [float(word) for line in lines for word in re.search(r"pwl\((.*)\)", line)[1].split()[::2]]
        moves = np.asarray(sorted(set(points))[1:]) / period
        assert moves.size == 2 * (len(dcc.SEQUENCE) - 1)
        assert np.allclose(np.diff(moves[::2]), dcc.CODE_CYCLES)
        phase = moves % dcc.CODE_CYCLES
        assert np.all(phase > 0.7) and np.all(phase < 0.9)


def test_sequence_measures_each_pulse_once():
    time, wave = square(50.0, cycles=dcc.CODE_CYCLES * len(dcc.SEQUENCE) + 1, delay=0.175 * PERIOD + 20e-12)
    curves = dcc.measured_curves({"time": time, "v(fclk1)": wave}, [1], dcc.SEQUENCE, PERIOD, 1.0)
    assert len(curves[1]) == len(dcc.SEQUENCE)
    assert curves[1] == [pytest.approx(50.0, abs=0.3)] * len(dcc.SEQUENCE)
    short = time <= dcc.CODE_CYCLES * len(dcc.SEQUENCE) * PERIOD - 0.5 * PERIOD
    with pytest.raises(measure.MeasureError):
        dcc.measured_curves({"time": time[short], "v(fclk1)": wave[short]}, [1], dcc.SEQUENCE, PERIOD, 1.0)


def test_sequence_output_of_a_missing_instance_fails():
    time, wave = square(50.0, cycles=dcc.CODE_CYCLES * len(dcc.SEQUENCE) + 1)
    with pytest.raises(spicelib.SimulationError):
        dcc.measured_curves({"time": time, "v(fclk2)": wave}, [1], dcc.SEQUENCE, PERIOD, 1.0)


# detector offsets as duty

def test_worst_comparator_offset_keeps_its_sign_in_both_orders():
    vdd = 0.7
    # seed 1: offset (50.6 - 49.4) / 2 = +0.6 %, seed 2: (49.0 - 50.8) / 2 = -0.9 %
    levels = {1: (0.506 * vdd, 0.494 * vdd), 2: (0.490 * vdd, 0.508 * vdd)}
    assert dcc.worst_comparator_offset(levels, vdd) == pytest.approx(-0.9)
    swapped = {1: levels[2], 2: levels[1]}
    assert dcc.worst_comparator_offset(swapped, vdd) == pytest.approx(-0.9)
    flipped = {seed: (high, low) for seed, (low, high) in levels.items()}
    assert dcc.worst_comparator_offset(flipped, vdd) == pytest.approx(0.9)


def test_worst_comparator_offset_refuses_garbled_input():
    with pytest.raises(dcc.CurveError):
        dcc.worst_comparator_offset({}, 0.7)
    with pytest.raises(dcc.CurveError):
        dcc.worst_comparator_offset({1: (0.35, float("nan"))}, 0.7)


def test_worst_duty_in_both_orders():
    assert dcc.worst_duty([49.5, 51.8, 47.0]) == pytest.approx(47.0)
    assert dcc.worst_duty([47.0, 51.8, 49.5]) == pytest.approx(47.0)
    assert dcc.worst_duty([53.5, 51.8, 47.0]) == pytest.approx(53.5)
    with pytest.raises(dcc.CurveError):
        dcc.worst_duty([])
    with pytest.raises(dcc.CurveError):
        dcc.worst_duty([50.0, float("nan")])


# search steps

def test_trial_codes_follow_the_binary_search():
    assert dcc.trial_code([]) == (64, False)
    assert dcc.trial_code([True]) == (32, False)
    assert dcc.trial_code([False]) == (96, False)
    assert dcc.trial_code([False, True]) == (80, False)
    assert dcc.trial_code([True] * 7) == (0, True)
    assert dcc.trial_code([False] * 7) == (127, True)
    with pytest.raises(dcc.CurveError):
        dcc.trial_code([False] * 8)


def test_trial_codes_visit_what_the_replay_visits():
    curve = [40.0 + 0.16 * code for code in range(128)]
    for threshold in (41.0, 47.3, 50.05, 59.9):
        visited = []
        final = dutysearch.search(lambda code: visited.append(code) or curve[code] > threshold)
        made = []
        for code in visited:
            assert dcc.trial_code(made) == (code, False)
            made.append(curve[code] > threshold)
        assert dcc.trial_code(made) == (final, True)


def test_applied_code_is_the_rounded_mean_or_the_centre():
    assert dcc.applied_code(60, 67) == 64
    assert dcc.applied_code(67, 60) == 64
    assert dcc.applied_code(60, 66) == 63
    assert dcc.applied_code(0, 70) == 64
    assert dcc.applied_code(70, 127) == 64


# held-code decks

def test_held_deck_wires_each_code_to_the_rails():
    netlist = spicelib.netlist_text()
    corner = spicelib.corner_from_limits("tt")
    text, stop = dcc.held_deck(corner, netlist, 5.0e9, [(3, 40, 5), (3, 60, 126)], 140e-12)
    first = re.search(r"(?m)^xadjust0 (.*)$", text)[1].split()
    second = re.search(r"(?m)^xadjust1 (.*)$", text)[1].split()
    # the held adjuster takes the complement of the code
    assert first[2:9] == ["0", "vdd", "0", "vdd", "vdd", "vdd", "vdd"]
    assert second[2:9] == ["vdd", "0", "0", "0", "0", "0", "0"]
    assert first[-1] == "dcc_adjust_held_seed3_code5" and "rsource1 source60 in1" in text
    assert text.count(".subckt dcc_adjust_held_seed3_code126 ") == 1
    assert text.count(".subckt clock_buffer_seed3 ") == 1
    assert stop == pytest.approx((0.275 + dcc.FALL_ROOM) * 200e-12 + 140e-12 + dcc.LATENCY_MARGIN)
    assert "vclock40 source40 0 pulse(0 0.7 2.000000e-11 " in text
    assert re.search(r"(?m)^\.options .*\bnoopiter\b", text)
    with pytest.raises(dcc.CurveError):
        dcc.held_deck(corner, netlist, 5.0e9, [(3, 40, 128)], 140e-12)
    with pytest.raises(dcc.CurveError):
        dcc.held_deck(corner, netlist, 5.0e9, [], 140e-12)


def test_held_adjuster_keeps_the_devices_that_set_the_weights():
    netlist = spicelib.netlist_text()
    whole = mismatch.averaged(netlist, "dcc_adjust", 3)
    held = dcc.held_adjuster(netlist, 3, 5)
    devices = [line.split() for line in held.splitlines() if line.startswith("N")]
    assert len(devices) == sum(line.startswith("N") for line in whole.splitlines()) - 3 * dcc.BITS
    assert held.splitlines()[0].split()[2:] == ["in", "out", *[f"codeb{bit}" for bit in range(7)], "vdd", "vss"]
    # code 5: bits 0 and 2 drive their code node high through the pmos device, every other bit low
    drivers = {words[1]: words[5][:4] for words in devices if words[1].startswith("code")}
    assert drivers == {"code0": "pmos", "code1": "nmos", "code2": "pmos", "code3": "nmos", "code4": "nmos",
                       "code5": "nmos", "code6": "nmos"}
    # every device left keeps its own offset
    offsets = {line.split()[0]: line.split()[-1] for line in whole.splitlines() if line.startswith("N")}
    assert all(offsets[words[0]] == words[-1] for words in devices)
    assert not any(words[2].startswith("c") and words[2][1:].isdigit() for words in devices)


def test_held_adjuster_refuses_an_adjuster_of_another_shape():
    netlist = spicelib.netlist_text()
    with pytest.raises(dcc.CurveError):
        dcc.held_adjuster(netlist.replace("Ncodebn3 codeb3 c3", "Ncodebn3 codeb3 c2"), 3, 5)
    with pytest.raises(dcc.CurveError):
        dcc.held_adjuster(re.sub(r"(?m)^(\.subckt dcc_adjust in out) c0", r"\1 cx", netlist), 3, 5)


def test_held_duty_reads_the_first_pulse_after_the_lead_in():
    # the input rises after a tenth of a period: a first pulse of 45 %, then 30 %
    assert dcc.held_pulse(PERIOD) == (0.1, 0) and dcc.held_pulse(1 / 7.5e9) == (0.0, 1)
    delay = 0.275 * PERIOD + 60e-12
    time = np.linspace(0, 4 * PERIOD, 4001)
    phase = (time - delay) / PERIOD
    wave = (((phase >= 0) & (phase < 0.45)) | ((phase >= 1) & (phase % 1 < 0.30))).astype(float)
    assert dcc.held_duty(time, wave, 0.5, PERIOD, 60e-12) == pytest.approx(45.0, abs=0.2)
    assert dcc.held_duty(time, 1 - wave, 0.5, PERIOD, 60e-12 + 0.45 * PERIOD) == pytest.approx(55.0, abs=0.2)
    halved = (((phase >= 0) & (phase < 0.225)) | ((phase >= 1) & (phase % 1 < 0.30))).astype(float)
    assert dcc.held_duty(time, halved, 0.5, PERIOD, 60e-12) == pytest.approx(22.5, abs=0.2)
    # a pulse a period late is not taken for the read one
    late = ((phase >= 1) & (phase % 1 < 0.30)).astype(float)
    assert dcc.held_duty(time, late, 0.5, PERIOD, 60e-12) == 0.0
    # a swallowed pulse reads the level the output stayed at
    assert dcc.held_duty(time, np.ones_like(time), 0.5, PERIOD, 60e-12) == 100.0
    assert dcc.held_duty(time[:1300], wave[:1300], 0.5, PERIOD, 60e-12) == pytest.approx(45.0, abs=0.2)
    with pytest.raises(dcc.CurveError):
        dcc.held_duty(time[:1000], wave[:1000], 0.5, PERIOD, 60e-12)


def test_held_duties_need_every_instance():
    time, wave = square(45.0, cycles=4, delay=0.275 * PERIOD + 60e-12)
    runs = [(1, 50, 64), (2, 50, 64)]
    with pytest.raises(spicelib.SimulationError):
        dcc.held_duties({"time": time, "v(fclk0)": wave}, runs, PERIOD, 1.0, 60e-12)
    other = square(60.0, 4, delay=0.275 * PERIOD + 60e-12)[1]
    found = dcc.held_duties({"time": time, "v(fclk0)": wave, "v(fclk1)": other}, runs, PERIOD, 1.0, 60e-12)
    assert found == {runs[0]: pytest.approx(45.0, abs=0.3), runs[1]: pytest.approx(60.0, abs=0.3)}


# the searches on a known curve

FOLLOWS = {"low": False, "high": False}
DELAYS = {5.0e9: 140e-12, 7.5e9: 135e-12}

def synthetic_duty(seed, frequency, duty, code):
    """A seed's curve: 0.3 % a code, centred on the input's duty plus a seed's shift."""
    return duty + 0.3 * (code - 64) + 0.2 * (seed - 2) + (0.5 if frequency > 6e9 else 0.0)


@pytest.fixture
def fake_runs(monkeypatch):
    decks = []

    def run_held(folder, corner, netlist, frequency, runs, delay, name, title):
        decks.append((name, len(runs)))
        return {run: synthetic_duty(run[0], frequency, run[1], run[2]) for run in runs}

    monkeypatch.setattr(dcc, "run_held", run_held)
    return decks


def test_searches_end_where_the_replay_ends(fake_runs, tmp_path):
    thresholds = {1: (50.95, 49.15), 2: (49.45, 50.25), 3: (50.05, 50.05)}
    with open(tmp_path / "log.txt", "w") as log:
        measured, ends = dcc.searches(tmp_path, None, "", (1, 2, 3), thresholds, FOLLOWS, DELAYS, log)
    assert len(fake_runs) == 2 * dcc.BITS + 2
    assert fake_runs[0] == ("step1_5p0ghz", 9)
    for (seed, frequency, duty), pair in ends.items():
        curve = [synthetic_duty(seed, frequency, duty, code) for code in range(128)]
        replay = dutysearch.replay(curve, *thresholds[seed])
        assert pair == (replay["code_low"], replay["code_high"])
        value, failed, code, falls, step = dcc.case_result(measured, seed, frequency, duty, pair, thresholds[seed],
                                                           FOLLOWS)
        assert (value, failed, code) == (pytest.approx(replay["duty"]), replay["failed"], replay["code"])
        assert falls == 0 and step == pytest.approx(0.3)
    # seed 1 at 40 % and 5.0 GHz: 50.95 % trips above code 101, 49.15 % above code 95, so 98 at 50.0 %
    assert ends[1, 5.0e9, 40] == (101, 95)
    assert dcc.case_result(measured, 1, 5.0e9, 40, ends[1, 5.0e9, 40], thresholds[1], FOLLOWS)[0] == pytest.approx(50.0)


def test_a_failed_search_reads_its_worst_duty(fake_runs, tmp_path):
    # a detector that always decides high drives both searches to code 0
    thresholds = {1: (-1.0, -1.0)}
    with open(tmp_path / "log.txt", "w") as log:
        measured, ends = dcc.searches(tmp_path, None, "", (1,), thresholds, FOLLOWS, DELAYS, log)
    assert ends[1, 5.0e9, 50] == (0, 0)
    value, failed, code, falls, step = dcc.case_result(measured, 1, 5.0e9, 50, ends[1, 5.0e9, 50], thresholds[1],
                                                       FOLLOWS)
    assert failed and code == 64 and falls is None and step is None
    assert value == pytest.approx(synthetic_duty(1, 5.0e9, 50, 1))
    # the centre code was run at step 1 and its neighbours are not run, so no applied deck is needed
    assert not any(name.startswith("applied") for name, _ in fake_runs)
    assert {code for (_, _, _, code) in measured} == {64, 32, 16, 8, 4, 2, 1}


def test_case_result_refuses_a_search_the_replay_disagrees_with(fake_runs, tmp_path):
    thresholds = {1: (50.9, 49.1)}
    with open(tmp_path / "log.txt", "w") as log:
        measured, ends = dcc.searches(tmp_path, None, "", (1,), thresholds, FOLLOWS, DELAYS, log)
    with pytest.raises(dcc.CurveError):
        dcc.case_result(measured, 1, 5.0e9, 40, ends[1, 5.0e9, 40], (49.1, 50.9), FOLLOWS)


def test_curve_record_keys():
    corner = spicelib.corner_from_limits("tt")
    record = dcc.curve_record(corner, "make dcc_sweep", [50.0] * 128, -0.7)
    assert list(record) == ["generated_by", "corner", "frequency_hz", "input_duty_pct", "codes", "duty_pct",
                            "detector_offset_pct"]
    assert record["codes"] == list(range(128)) and record["frequency_hz"] == 5e9 and record["corner"] == "tt"


def test_a_turned_chop_runs_its_search_to_an_end(fake_runs, tmp_path):
    thresholds = {1: (50.95, 49.15)}
    turned = {"low": False, "high": True}
    with open(tmp_path / "log.txt", "w") as log:
        measured, ends = dcc.searches(tmp_path, None, "", (1,), thresholds, turned, DELAYS, log)
    for (seed, frequency, duty), pair in ends.items():
        assert pair[1] in (0, 127)
        value, failed, code, _, _ = dcc.case_result(measured, seed, frequency, duty, pair, thresholds[seed], turned)
        assert failed and code == 64 and abs(value - 50) > 5


# chop senses

def check_cases(found, margin=3e-3):
    return [(seed, chop, found[seed][index] + sign * margin) for seed in found
            for index, chop in enumerate(dcc.CHOPS) for sign in (1, -1)]


def test_chop_senses_follow_or_turn():
    found = {4: (0.351, 0.349)}
    cases = check_cases(found)
    follows = [[True, True], [False, False], [True, True], [False, False]]
    assert dcc.chop_senses(cases, follows, found) == {"low": False, "high": False}
    high_turned = [[True, True], [False, False], [False, False], [True, True]]
    assert dcc.chop_senses(cases, high_turned, found) == {"low": False, "high": True}
    low_turned = [[False, False], [True, True], [True, True], [False, False]]
    assert dcc.chop_senses(cases, low_turned, found) == {"low": True, "high": False}


def test_chop_senses_refuse_a_detector_no_threshold_describes():
    found = {4: (0.351, 0.349)}
    cases = check_cases(found)
    stuck = [[True, True], [True, True], [True, True], [False, False]]
    with pytest.raises(dcc.CurveError):
        dcc.chop_senses(cases, stuck, found)
    with pytest.raises(dcc.CurveError):
        dcc.chop_senses(cases[:2], [[True, True], [False, False]], found)
    with pytest.raises(dcc.CurveError):
        dcc.chop_senses(cases, [[True, True]] * 3, found)
    with pytest.raises(dcc.CurveError):
        dcc.chop_senses(cases, [[True, True], [False, False], [], [False, False]], found)


# the sweep's table

def test_sweep_row_known_answer():
    import dcc_sweep
    curve = [40.0 + 0.16 * code for code in range(128)]
    row = dcc_sweep.summary_row(5.0e9, 3, curve, (50.05, 49.85))
    # 0.16 % of 200 ps is 0.32 ps a code; 50.05 % trips above code 62, 49.85 % above code 61
    assert row == ["5.0", "3", "20.48", "20.16", "0.320", "0", "62", "61", "62", "49.920", "no"]
    assert dcc_sweep.summary_row(7.5e9, None, curve, None)[:2] == ["7.5", "nominal"]
    assert dcc_sweep.summary_row(7.5e9, None, curve, None)[-1] == "-"
    with pytest.raises(dcc.CurveError):
        dcc_sweep.summary_row(5.0e9, 3, curve[:-1], (50.0, 50.0))


def test_sweep_frequencies():
    import dcc_sweep
    assert dcc_sweep.frequencies([]) == [5.0e9, 7.5e9]
    assert dcc_sweep.frequencies(["5.0"]) == [5.0e9]
    assert dcc_sweep.frequencies(["7.5", "5"]) == [5.0e9, 7.5e9]
    for wrong in (["7.5"], ["6.0"], ["5.0", "abc"]):
        with pytest.raises((dcc.CurveError, ValueError)):
            dcc_sweep.frequencies(wrong)
