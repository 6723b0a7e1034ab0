import re

import numpy as np
import pytest

import buffer
import mismatch
import spicelib
from measure import MeasureError

ERRORS = np.array([-10e-12, 0.0, 10e-12])
GAIN = 20e-6


def test_known_crossing_between_the_errors():
    charges = GAIN * (ERRORS - 3e-12)
    assert buffer.zero_charge_error(ERRORS, charges) == (pytest.approx(3e-12, abs=1e-16), True)
    charges = GAIN * (ERRORS + 4.5e-12)
    assert buffer.zero_charge_error(ERRORS, charges) == (pytest.approx(-4.5e-12, abs=1e-16), True)


def test_crossing_uses_the_bracketing_pair():
    # gain of 30 uA near zero and 20 uA beyond, as the detector gives
    charges = np.array([-0.18e-15, 0.03e-15, 0.23e-15])
    found, inside = buffer.zero_charge_error(ERRORS, charges)
    assert found == pytest.approx(-0.03e-15 / 21e-6, abs=1e-16) and inside
    found, inside = buffer.zero_charge_error(ERRORS, np.array([-0.23e-15, -0.03e-15, 0.18e-15]))
    assert found == pytest.approx(10e-12 * 0.03 / 0.21, abs=1e-16) and inside


def test_crossing_on_a_point():
    assert buffer.zero_charge_error(ERRORS, GAIN * ERRORS)[0] == pytest.approx(0.0, abs=1e-18)
    assert buffer.zero_charge_error(ERRORS, GAIN * (ERRORS + 10e-12)) == (pytest.approx(-10e-12, abs=1e-16), True)
    assert buffer.zero_charge_error(ERRORS, GAIN * (ERRORS - 10e-12)) == (pytest.approx(10e-12, abs=1e-16), True)


def test_crossing_outside_the_errors_lies_beyond_them():
    found, inside = buffer.zero_charge_error(ERRORS, GAIN * (ERRORS - 14e-12))
    assert found == pytest.approx(14e-12, abs=1e-16) and not inside
    found, inside = buffer.zero_charge_error(ERRORS, GAIN * (ERRORS + 16e-12))
    assert found == pytest.approx(-16e-12, abs=1e-16) and not inside
    # a flatter outer pair still puts it past the end error
    found, inside = buffer.zero_charge_error(ERRORS, np.array([0.05e-15, 0.35e-15, 0.55e-15]))
    assert found < ERRORS[0] and not inside


def test_charge_falling_with_the_error_fails():
    with pytest.raises(MeasureError):
        buffer.zero_charge_error(ERRORS, -GAIN * (ERRORS - 3e-12))
    with pytest.raises(MeasureError):
        buffer.zero_charge_error(ERRORS, np.array([-0.1e-15, 0.2e-15, 0.1e-15]))


def test_garbled_input_fails():
    for errors, charges in ((ERRORS, GAIN * ERRORS[:2]), (ERRORS[:1], GAIN * ERRORS[:1]),
                            (ERRORS, np.array([-0.2e-15, np.nan, 0.2e-15])),
                            (np.array([-10e-12, np.inf, 10e-12]), GAIN * ERRORS),
                            (ERRORS[::-1], GAIN * ERRORS), ([], []),
                            (np.array([-10e-12, 0.0, 0.0]), np.array([-0.2e-15, 0.0, 0.1e-15]))):
        with pytest.raises(MeasureError):
            buffer.zero_charge_error(errors, charges)


def test_largest_offset_in_both_orders():
    offsets = {1: -6e-12, 2: 4e-12, 3: 0.5e-12}
    assert buffer.largest_offset(offsets) == (1, -6e-12)
    assert buffer.largest_offset(dict(reversed(list(offsets.items())))) == (1, -6e-12)
    assert buffer.largest_offset({4: 6e-12, 5: -4e-12}) == (4, 6e-12)
    assert buffer.largest_offset({5: -4e-12, 4: 6e-12}) == (4, 6e-12)
    for bad in ({}, {1: float("nan"), 2: 1e-12}):
        with pytest.raises(MeasureError):
            buffer.largest_offset(bad)


def test_pace_source_puts_a_corner_every_step_in_each_window():
    text = buffer.pace_source([(1e-9, 1.01e-9), (3e-9, 3.005e-9)], 1e-12)
    words = text.removeprefix("pwl(").removesuffix(")").split()
    times = np.array([float(word) for word in words[0::2]])
    assert times.size == 1 + 11 + 6
    assert np.all(np.diff(times) > 0)
    assert np.allclose(np.diff(times[1:12]), 1e-12)
    own = buffer.pace_source([(1e-9, 1.01e-9, 2e-12), (3e-9, 3.008e-9, 4e-12)], 1e-12)
    times = np.array([float(word) for word in own.removeprefix("pwl(").removesuffix(")").split()[0::2]])
    assert times.size == 1 + 6 + 3 and np.allclose(np.diff(times[1:7]), 2e-12)
    assert np.allclose(np.diff(times[7:]), 4e-12)


def corner():
    return spicelib.corner_from_limits("tt")


def test_offset_deck_paces_every_edge_and_steps_coarsely_between():
    deck, stop = buffer.offset_deck(corner(), spicelib.netlist_text(), "nominal")
    assert re.search(r"(?m)^\.tran 2e-12 1\.300000e-08 0 5e-11$", deck)
    pace = re.search(r"(?m)^vpace pace 0 (pwl\(.*\))$", deck)[1]
    times = np.array([float(word) for word in pace.removeprefix("pwl(").removesuffix(")").split()[0::2]])
    # 140 ps at each rising edge, a corner every 2 ps, and 60 ps at each falling edge, one every 4 ps
    assert times.size == 1 + 3 * (71 + 16)
    for edge in 1e-9 + 4e-9 * np.arange(3):
        for start, stop_at, step in ((edge - 10e-12, edge + 130e-12, 2e-12), (edge + 1.99e-9, edge + 2.05e-9, 4e-12)):
            inside = times[(times >= start - 1e-15) & (times <= stop_at + 1e-15)]
            assert np.allclose(np.diff(inside), step)
            assert inside[0] == pytest.approx(start, abs=1e-15) and inside[-1] == pytest.approx(stop_at, abs=1e-15)


def test_duty_deck_runs_four_cycles_at_100_steps():
    deck, stop = buffer.duty_deck(corner(), spicelib.netlist_text())
    period = 1 / 7.5e9
    assert stop == pytest.approx(4 * period)
    assert re.search(r"(?m)^\.tran 1\.3333e-12 5\.333333e-10 0 1\.3333e-12$", deck)
    assert len(re.findall(r"(?m)^xbuffer\d+ ", deck)) == len(mismatch.SEEDS)


def duty_wave(time, delay, period, high, first_high=None):
    """A 0.7 V clock high for high of each period with 15 ps edges, off until delay; the first cycle may
    stay high for first_high instead."""
    phase = np.mod(time - delay, period)
    cycle = np.floor((time - delay) / period)
    width = np.where(cycle == 0, high if first_high is None else first_high, high)
    wave = np.clip(np.minimum(phase, width - phase + 15e-12) / 15e-12, 0, 1) * 0.7
    wave[time < delay] = 0
    return wave


def test_settled_duty_leaves_out_the_first_cycle_wherever_it_falls():
    period = 1 / 7.5e9
    time = np.arange(0, 4 * period + 1e-15, period / buffer.DUTY_STEPS)
    # a first cycle 3 % longer than the rest, and the first edge either side of one period
    for delay in (0.2 * period, 0.75 * period, 1.03 * period):
        wave = duty_wave(time, delay, period, 0.52 * period, first_high=0.55 * period)
        assert buffer.settled_duty(time, wave, 0.35) == pytest.approx(52, abs=0.05)
    assert buffer.settled_duty(time, duty_wave(time, 0.5 * period, period, 0.47 * period), 0.35) == \
        pytest.approx(47, abs=0.05)


def test_settled_duty_needs_a_whole_period_after_the_first_cycle():
    period = 1 / 7.5e9
    time = np.arange(0, 4 * period + 1e-15, period / buffer.DUTY_STEPS)
    for wave in (duty_wave(time, 2.1 * period, period, 0.5 * period), np.zeros_like(time)):
        with pytest.raises(MeasureError):
            buffer.settled_duty(time, wave, 0.35)


def test_offset_deck_drives_the_seeds_pump_from_its_detector():
    deck, stop = buffer.offset_deck(corner(), spicelib.netlist_text(), "seed7")
    assert ".subckt pfd_seed7 ref div up upb dn dnb vdd vss" in deck
    assert ".subckt charge_pump_seed7 " in deck
    assert re.search(r"(?m)^xpfd ref div up upb dn dnb vdd 0 pfd_seed7$", deck)
    assert re.search(r"(?m)^xpump up upb dn dnb d0 d1 d2 d3 cp_en vref out vdd 0 charge_pump_seed7$", deck)
    # every pump device carries an offset, and no unit is split out
    pump = mismatch.subcircuit(deck, "charge_pump_seed7")
    nominal = [line for line in mismatch.subcircuit(spicelib.netlist_text(), "charge_pump") if line.startswith("N")]
    devices = [line for line in pump if line.startswith("N")]
    assert len(devices) == len(nominal) and all("delvtrand=" in line for line in devices)
    assert stop == pytest.approx(buffer.OFFSET_START + 3 * 4e-9)
    nominal_deck, _ = buffer.offset_deck(corner(), spicelib.netlist_text(), "nominal")
    assert re.search(r"(?m)^xpump .* charge_pump$", nominal_deck) and "delvtrand" not in nominal_deck


def test_pump_deck_steps_through_codes_and_levels():
    deck = buffer.pump_deck(corner(), spicelib.netlist_text(), 7)
    assert deck.count(".subckt charge_pump_seed7 ") == 1
    assert re.search(r"(?m)^xpump up upb upb up d0 d1 d2 d3 high vref out vdd 0 charge_pump_seed7$", deck)
    assert "dc vsteer 0 0.7 0.7 vselect 0 8 1" in deck
    assert buffer.pump_points(corner()) == [(code, pytest.approx(share * 0.7)) for code in (4, 8, 15)
                                            for share in (0.3, 0.5, 0.7)]


def sweep_data(points, currents, order):
    """Vectors of a pump sweep in the given order of (point index, direction)."""
    data = {name: [] for name in ("v(steer)", "v(held)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "i(vprobe)")}
    for index, direction in order:
        code, vctrl = points[index]
        up, down = currents[index]
        data["v(steer)"].append(0.7 if direction == "up" else 0.0)
        data["v(held)"].append(vctrl)
        for bit in range(4):
            data[f"v(d{bit})"].append(0.7 * ((code >> bit) & 1))
        data["i(vprobe)"].append(up if direction == "up" else -down)
    return {name: np.array(values) for name, values in data.items()}


def test_sweep_currents_reads_every_point_whatever_the_order():
    points = buffer.pump_points(corner())
    currents = [(10e-6 + k * 1e-7, 11e-6 - k * 1e-7) for k in range(len(points))]
    order = [(k, direction) for direction in ("down", "up") for k in range(len(points))]
    for sequence in (order, order[::-1]):
        found = buffer.sweep_currents(sweep_data(points, currents, sequence), corner())
        assert list(found) == points
        assert found[points[4]] == pytest.approx(currents[4])
        assert found[points[8]] == pytest.approx(currents[8])


def test_sweep_currents_refuses_missing_doubled_or_garbled_points():
    points = buffer.pump_points(corner())
    currents = [(10e-6, 11e-6)] * len(points)
    order = [(k, direction) for k in range(len(points)) for direction in ("down", "up")]
    with pytest.raises(MeasureError):
        buffer.sweep_currents(sweep_data(points, currents, order[:-1]), corner())
    with pytest.raises(MeasureError):
        buffer.sweep_currents(sweep_data(points, currents, order + order[:1]), corner())
    data = sweep_data(points, currents, order)
    data["i(vprobe)"][3] = np.nan
    with pytest.raises(MeasureError):
        buffer.sweep_currents(data, corner())
    data = sweep_data(points, currents, order)
    del data["v(d2)"]
    with pytest.raises(MeasureError):
        buffer.sweep_currents(data, corner())
    data = sweep_data(points, currents, order)
    data["v(held)"] = data["v(held)"] + 0.01
    with pytest.raises(MeasureError):
        buffer.sweep_currents(data, corner())


def test_worst_point_over_seeds_codes_and_levels_in_both_orders():
    currents = {(1, 8, 0.35): (10e-6, 10.2e-6), (1, 15, 0.49): (10e-6, 10.9e-6), (2, 4, 0.21): (10.5e-6, 10e-6)}
    expected = ((1, 15, 0.49), pytest.approx(-200 * 0.9 / 20.9))
    assert buffer.worst_mismatch(currents) == expected
    assert buffer.worst_mismatch(dict(reversed(list(currents.items())))) == expected
