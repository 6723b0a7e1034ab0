import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dcc  # noqa: E402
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

CODES = (0, 8, 31, 32, 63)


def test_full_curve_interpolates_between_measured_codes():
    curve = dcc.full_curve(CODES, [30.0, 34.0, 45.5, 46.0, 62.0])
    assert len(curve) == 64
    assert curve[4] == pytest.approx(32.0)
    assert curve[32] == pytest.approx(46.0)


def test_full_curve_refuses_a_falling_curve():
    with pytest.raises(dcc.CurveError):
        dcc.full_curve(CODES, [30.0, 34.0, 46.5, 46.0, 62.0])


def test_full_curve_refuses_garbled_input():
    with pytest.raises(dcc.CurveError):
        dcc.full_curve(CODES, [30.0, 34.0, 46.0, 62.0])
    with pytest.raises(dcc.CurveError):
        dcc.full_curve(CODES, [30.0, 34.0, float("nan"), 46.0, 62.0])
    with pytest.raises(dcc.CurveError):
        dcc.full_curve((1, 8, 31, 32, 63), [30.0, 34.0, 45.5, 46.0, 62.0])


def test_largest_step_in_both_orders():
    # 0.5 % a code from 0 to 8, then 1 % from 31 to 32
    first = [30.0, 34.0, 45.0, 46.0, 61.5]
    assert dcc.largest_step(CODES, first) == pytest.approx(1.0)
    second = [30.0, 38.0, 45.0, 45.5, 60.0]
    assert dcc.largest_step(CODES, second) == pytest.approx(1.0)


def test_falling_steps_are_counted():
    assert dcc.falling_steps(CODES, [30.0, 34.0, 46.5, 46.0, 62.0]) == 1
    assert dcc.falling_steps(CODES, [30.0, 34.0, 45.5, 46.0, 62.0]) == 0


def test_ranges_known_answer():
    low, high = dcc.ranges(CODES, [30.0, 34.0, 45.5, 46.0, 62.5])
    assert (low, high) == (pytest.approx(16.0), pytest.approx(16.5))
    with pytest.raises(dcc.CurveError):
        dcc.ranges((0, 8, 63), [30.0, 34.0, 62.0])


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


def test_code_sources_step_through_the_codes():
    lines = dcc.code_sources((0, 32, 63), PERIOD, 0.7)
    assert len(lines) == 6
    top = [float(word) for word in re.search(r"pwl\((.*)\)", lines[5])[1].split()]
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

def sequence_duties(first=46.0, middle=46.0, last=46.0):
    duties = dict(zip(dcc.CODES, np.linspace(30.0, 62.0, len(dcc.CODES))))
    along = [first] + [duties[code] for code in dcc.CODES] + [last]
    along[1 + dcc.CODES.index(dcc.CENTRE)] = middle
    return along


def test_settled_codes_known_answer():
    duties, spread = dcc.settled_codes(sequence_duties(45.0, 46.2, 46.05))
    assert len(duties) == len(dcc.CODES)
    assert duties[0] == pytest.approx(30.0) and duties[-1] == pytest.approx(62.0)
    assert duties[dcc.CODES.index(dcc.CENTRE)] == pytest.approx(46.2)
    assert spread == pytest.approx(0.15)


def test_settle_spread_in_both_orders():
    assert dcc.settled_codes(sequence_duties(46.0, 46.0, 46.5))[1] == pytest.approx(0.5)
    assert dcc.settled_codes(sequence_duties(46.0, 46.5, 46.0))[1] == pytest.approx(0.5)
    # the first pulse, from the operating point, is left out
    assert dcc.settled_codes(sequence_duties(47.0, 46.0, 46.0))[1] == 0


def test_settled_codes_refuse_garbled_input():
    along = sequence_duties()
    with pytest.raises(dcc.CurveError):
        dcc.settled_codes(along[:-1])
    along[3] = float("nan")
    with pytest.raises(dcc.CurveError):
        dcc.settled_codes(along)
    with pytest.raises(dcc.CurveError):
        dcc.settled_codes(sequence_duties(), sequence=(0, *dcc.CODES, 32))
    with pytest.raises(dcc.CurveError):
        dcc.settled_codes([46.0, 30.0, 62.0, 46.0], sequence=(32, 0, 63, 32), codes=(0, 63))
    assert dcc.settled_codes([46.0, 30.0, 46.1, 62.0, 46.0], sequence=(32, 0, 32, 63, 32),
                             codes=(0, 32, 63))[1] == pytest.approx(0.1)


def test_codes_move_once_a_hold_between_measured_pulses():
    # the measured pulse enters at 1.0 of its hold and falls at 1.6 with a 60 % input
    for period in (1 / 5.0e9, 1 / 7.5e9):
        lines = dcc.code_sources(dcc.SEQUENCE, period, 0.7)
        points = [float(word) for line in lines for word in re.search(r"pwl\((.*)\)", line)[1].split()[::2]]
        moves = np.asarray(sorted(set(points))[1:]) / period
        assert moves.size == 2 * (len(dcc.SEQUENCE) - 1)
        phase = moves % dcc.CODE_CYCLES
        assert np.all(phase > 0.7) and np.all(phase < 0.9)


def test_sequence_measures_each_pulse_once():
    time, wave = square(50.0, cycles=2 * len(dcc.SEQUENCE) + 1, delay=0.175 * PERIOD + 20e-12)
    curves = dcc.measured_curves({"time": time, "v(fclk1)": wave}, [1], dcc.SEQUENCE, PERIOD, 1.0)
    assert len(curves[1]) == len(dcc.SEQUENCE)
    assert curves[1] == [pytest.approx(50.0, abs=0.3)] * len(dcc.SEQUENCE)
    short = time <= 2 * len(dcc.SEQUENCE) * PERIOD - 0.5 * PERIOD
    with pytest.raises(measure.MeasureError):
        dcc.measured_curves({"time": time[short], "v(fclk1)": wave[short]}, [1], dcc.SEQUENCE, PERIOD, 1.0)
