import numpy as np
import pytest

import blocks
import spicelib
from measure import MeasureError

CORNER = spicelib.Corner("tt", "tt", 0.7, 25, {"rscale": 1, "cscale": 1, "cwire": 0.15e-15})
START, TURN, STOP = 0.5e-9, 3.0e-9, 5.5e-9
BOTTOM, TOP = 0.15, 0.55


def triangle(t):
    """Vctrl of the ramp run: flat, up to TOP at TURN, back down to BOTTOM."""
    return np.interp(t, [0, START, TURN, STOP], [BOTTOM, BOTTOM, TOP, BOTTOM])


def ring(curve, lag=0.0, steps=4e5):
    """Clock whose frequency follows curve(Vctrl) with the Vctrl of lag seconds ago."""
    t = np.linspace(0, STOP, int(steps))
    freq = curve(triangle(t - lag))
    phase = np.concatenate([[0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(t))])
    return t, 0.35 - 0.35 * np.cos(2 * np.pi * phase), triangle(t)


def linear(v):
    return 6e9 * (1 + 1.0 * (v - 0.35))


def test_grid_spans_the_window_with_its_reach():
    grid = blocks.sweep_grid(CORNER)
    assert grid[0] == pytest.approx(0.19)
    assert grid[-1] == pytest.approx(0.51)
    assert np.max(np.diff(grid)) <= 0.02 + 1e-12


def test_ramp_gives_the_curve_and_its_double():
    grid = blocks.sweep_grid(CORNER)
    for scale in (1, 2):
        t, clock, vctrl = ring(lambda v: scale * linear(v))
        freqs, split = blocks.ramp_curve(t, clock, vctrl, 0.35, TURN, grid)
        assert freqs == pytest.approx(scale * linear(grid), rel=2e-4)
        assert split < 1e-3


def test_up_and_down_cancel_a_lag():
    grid = blocks.sweep_grid(CORNER)
    t, clock, vctrl = ring(linear, lag=100e-12)
    freqs, split = blocks.ramp_curve(t, clock, vctrl, 0.35, TURN, grid)
    assert freqs == pytest.approx(linear(grid), rel=5e-4)
    # 160 mV/ns for 100 ps is 16 mV either way, largest as a share at the bottom of the grid
    assert split == pytest.approx(0.016 * 6e9 / linear(grid[0]), rel=0.05)


def test_a_falling_curve_fails():
    grid = blocks.sweep_grid(CORNER)
    t, clock, vctrl = ring(lambda v: linear(0.7 - v))
    with pytest.raises(MeasureError):
        blocks.ramp_curve(t, clock, vctrl, 0.35, TURN, grid)


def test_periods_of_both_edges_in_time_order():
    t = np.linspace(0, 1e-9, 100001)
    clock = 0.35 - 0.35 * np.cos(2 * np.pi * 5e9 * t)
    mids, volts, freqs = blocks.ramp_periods(t, clock, np.full(t.size, 0.3), 0.35)
    assert np.all(np.diff(mids) > 0)
    assert freqs == pytest.approx(np.full(freqs.size, 5e9), rel=1e-6)
    assert np.diff(mids) == pytest.approx(np.full(mids.size - 1, 0.1e-9), rel=1e-5)
    assert volts == pytest.approx(np.full(volts.size, 0.3))


def test_a_sweep_short_of_the_window_fails():
    grid = blocks.sweep_grid(CORNER)
    volts = np.linspace(0.25, 0.6, 50)
    with pytest.raises(MeasureError):
        blocks.one_way(volts, linear(volts), grid)
    volts = np.linspace(0.1, 0.6, 50)
    assert blocks.one_way(volts, linear(volts), grid) == pytest.approx(linear(grid))


def test_a_gap_in_the_periods_fails():
    grid = blocks.sweep_grid(CORNER)
    volts = np.concatenate([np.linspace(0.1, 0.3, 30), np.linspace(0.33, 0.6, 30)])
    with pytest.raises(MeasureError):
        blocks.one_way(volts, linear(volts), grid)


def test_turn_outside_the_run_fails():
    grid = blocks.sweep_grid(CORNER)
    t, clock, vctrl = ring(linear)
    with pytest.raises(MeasureError):
        blocks.ramp_curve(t, clock, vctrl, 0.35, 2 * STOP, grid)


@pytest.mark.parametrize("change", ["nan", "short"])
def test_garbled_vctrl_fails(change):
    t, clock, vctrl = ring(linear, steps=2e4)
    vctrl = vctrl.copy()
    if change == "nan":
        vctrl[100] = np.nan
    else:
        vctrl = vctrl[:-1]
    with pytest.raises(MeasureError):
        blocks.ramp_periods(t, clock, vctrl, 0.35)


def test_a_stalled_clock_fails():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(MeasureError):
        blocks.ramp_periods(t, np.zeros(t.size), np.full(t.size, 0.3), 0.35)


# pump sweep

def pump_data(codes, unit=2.2e-6):
    volts = np.linspace(0.19, 0.51, 65)
    data = {"v(vctrl)": volts}
    for code in codes:
        data[f"i(vprobe_up{code})"] = code * unit * (1 - 0.1 * (volts - 0.35))
        data[f"i(vprobe_down{code})"] = -code * unit * (1 + 0.1 * (volts - 0.35))
    return data


def test_pump_currents_as_magnitudes():
    result = blocks.pump_currents(pump_data([1, 8]), [1, 8])
    volts, up = result[8]["up"]
    _, down = result[8]["down"]
    assert up[np.argmin(np.abs(volts - 0.35))] == pytest.approx(17.6e-6)
    assert down[0] == pytest.approx(8 * 2.2e-6 * (1 - 0.016))
    assert result[1]["up"][1][0] == pytest.approx(2.2e-6 * 1.016)


def test_pump_current_the_wrong_way_fails():
    data = pump_data([4])
    data["i(vprobe_up4)"] = -data["i(vprobe_up4)"]
    with pytest.raises(MeasureError):
        blocks.pump_currents(data, [4])
    data = pump_data([4])
    data["i(vprobe_down4)"][10] = 1e-9
    with pytest.raises(MeasureError):
        blocks.pump_currents(data, [4])


def test_pump_code_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        blocks.pump_currents(pump_data([1]), [1, 2])
    data = pump_data([3])
    data["i(vprobe_up3)"] = data["i(vprobe_up3)"][:-1]
    with pytest.raises(MeasureError):
        blocks.pump_currents(data, [3])
    with pytest.raises(MeasureError):
        blocks.pump_currents({"i(vprobe_up3)": np.ones(3)}, [3])


def test_pump_deck_names_every_probe_and_the_codes_bits():
    deck = blocks.pump_deck(CORNER, [1, 10])
    assert "xpump_up10 high low low high low high low high high vref" in deck
    assert "xpump_down1 low high high low high low low low high vref" in deck
    assert deck.count("vprobe_") == 4
    with pytest.raises(spicelib.SimulationError):
        blocks.pump_deck(CORNER, [0])


# detector charge

def test_charge_of_pulses_in_each_cycle():
    period = 4e-9
    edges = 2e-9 + period * np.arange(4)
    t = np.linspace(0, 2e-9 + 4 * period, 400001)
    current = np.zeros(t.size)
    widths = [20e-12, 10e-12, -30e-12, 0]
    for edge, width in zip(edges, widths):
        inside = (t >= edge) & (t < edge + abs(width))
        current[inside] = np.sign(width) * 20e-6
    charges = blocks.cycle_charges(t, current, edges)
    assert charges == pytest.approx([400e-18, 200e-18, -600e-18, 0], abs=2e-18)


def test_charge_window_outside_the_run_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        blocks.cycle_charges(t, np.zeros(t.size), [0.5e-9, 4.5e-9])
    with pytest.raises(MeasureError):
        blocks.cycle_charges(t, np.zeros(t.size), [6e-9, 9e-9])
    with pytest.raises(MeasureError):
        blocks.cycle_charges(t, np.zeros(t.size), [5e-9])
    garbled = np.zeros(t.size)
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        blocks.cycle_charges(t, garbled, [2e-9, 6e-9])


def test_error_sequence_warms_up_and_ends_on_zero():
    errors = blocks.detector_errors([5e-12, -5e-12])
    assert list(errors) == [0.0] * blocks.WARM_CYCLES + [5e-12, -5e-12, 0.0]


def test_edge_train_delays_each_rising_edge():
    text = blocks.edge_train(2e-9, [0, 3e-12], 4e-9, 0.7)
    values = [float(x) for x in text[4:-1].split()]
    times = values[0::2]
    assert times[1] == pytest.approx(2e-9)
    assert times[5] == pytest.approx(6.003e-9)
    assert np.all(np.diff(times) > 0)



def test_detector_deck_starts_and_stops_where_asked():
    errors = blocks.detector_errors([5e-12, -5e-12], 1, False)
    deck, stop = blocks.detector_deck(CORNER, errors, 7, 0.35)
    assert stop == pytest.approx(2e-9 + 3 * 4e-9)
    deck, stop = blocks.detector_deck(CORNER, errors, 7, 0.35, start=1.1e-9, tail=0.9e-9)
    assert stop == pytest.approx(1.1e-9 + 3 * 4e-9 - 0.9e-9)
    assert f".tran 1e-12 {stop:.6e}" in deck
    reference = next(line for line in deck.splitlines() if line.startswith("vref_clock"))
    times = [float(x) for x in reference.split("pwl(")[1][:-1].split()[0::2]]
    # first rising edge at the start, then every period
    assert times[1] == pytest.approx(1.1e-9) and times[5] == pytest.approx(5.1e-9)
    # the last cycle is still read in full from a run that ends there
    edges = np.array([times[1], times[5], times[9]]) + 10e-12
    t = np.linspace(0, stop, 20001)
    assert blocks.cycle_charges(t, np.zeros(t.size), edges) == pytest.approx([0, 0, 0])


OFFSETS = np.array([-20, -10, -5, -3, -2, 0, 2, 3, 5, 10, 20]) * 1e-12


def linear_charge(gain=1e-6, offset=0.0):
    return OFFSETS, offset + gain * OFFSETS


def test_linear_detector_has_no_gain_error():
    assert blocks.gain_error_pct(*linear_charge()) == pytest.approx(0, abs=1e-9)
    # a constant offset and a factor of 2 in gain leave it alone too
    assert blocks.gain_error_pct(*linear_charge(2e-6, 3e-18)) == pytest.approx(0, abs=1e-9)


def test_dead_zone_shows_at_small_errors():
    offsets = OFFSETS
    # no charge within 1 ps of zero, full gain outside it
    charges = 1e-6 * np.sign(offsets) * np.maximum(np.abs(offsets) - 1e-12, 0)
    # at 2 ps half the gain is lost, at 20 ps a twentieth: (1/2) / (19/20) - 1
    assert blocks.gain_error_pct(offsets, charges) == pytest.approx(100 * (1 - 0.5 / 0.95))


def test_worst_side_in_either_order():
    lead = 1e-6 * OFFSETS
    lead[OFFSETS == 3e-12] *= 0.7
    lag = 1e-6 * OFFSETS
    lag[OFFSETS == -2e-12] *= 0.6
    assert blocks.gain_error_pct(OFFSETS, lead) == pytest.approx(30)
    assert blocks.gain_error_pct(OFFSETS, lag) == pytest.approx(40)
    both = lead.copy()
    both[OFFSETS == -2e-12] *= 0.6
    assert blocks.gain_error_pct(OFFSETS, both) == pytest.approx(40)
    both = lag.copy()
    both[OFFSETS == 3e-12] *= 0.5
    assert blocks.gain_error_pct(OFFSETS, both) == pytest.approx(50)


def test_each_side_against_its_own_large_gain():
    # down current 10 % short of up: no dead zone, so no error
    charges = np.where(OFFSETS > 0, 1e-6, 0.9e-6) * OFFSETS
    assert blocks.gain_error_pct(OFFSETS, charges) == pytest.approx(0, abs=1e-9)


def test_swapped_sign_fails():
    with pytest.raises(MeasureError):
        blocks.gain_error_pct(*linear_charge(-1e-6))


@pytest.mark.parametrize("drop", [0, 20e-12, -20e-12, 2e-12])
def test_missing_error_fails(drop):
    keep = np.abs(OFFSETS - drop) > 1e-15
    offsets, charges = OFFSETS[keep], 1e-6 * OFFSETS[keep]
    if drop == 2e-12:
        keep = (offsets != 3e-12) & (offsets != 5e-12)
        offsets, charges = offsets[keep], charges[keep]
    with pytest.raises(MeasureError):
        blocks.gain_error_pct(offsets, charges)


def test_garbled_charge_fails():
    offsets, charges = linear_charge()
    charges = charges.copy()
    charges[3] = np.nan
    with pytest.raises(MeasureError):
        blocks.gain_error_pct(offsets, charges)
    with pytest.raises(MeasureError):
        blocks.gain_error_pct(offsets, charges[:-1])


@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_pump_sweep_reaches_past_both_ends(vdd):
    corner = spicelib.Corner("x", "tt", vdd, 25, {"rscale": 1, "cscale": 1, "cwire": 0.15e-15})
    words = next(line for line in blocks.pump_deck(corner, [1]).splitlines() if line.startswith("dc ")).split()
    start, stop, step = (float(word) for word in words[2:])
    points = np.arange(start, stop, step)
    assert start == pytest.approx(0.3 * vdd - 0.02)
    assert points[-1] >= 0.7 * vdd + 0.02 - 1e-9
    assert points[-1] < 0.7 * vdd + 0.02 + step


def test_ring_step_keeps_fifty_steps_a_cycle():
    assert blocks.ring_step(6e9) == blocks.RING_STEP
    assert blocks.ring_step(10e9) == pytest.approx(2e-12)
    step = blocks.ring_step(14.2e9)
    assert step < 2e-12
    assert 1 / (14.2e9 * step) >= 50
    assert 1 / (14.2e9 * step) < 50.5
    with pytest.raises(MeasureError):
        blocks.ring_step(0.0)


def test_detector_gain_ratio_carries_the_gain_near_zero():
    # half again as much charge a picosecond within 5 ps of zero: slope 1.5 k, and (20 + 2.5) / 20 k at 20 ps
    charges = 1e-6 * (OFFSETS + 0.5 * np.clip(OFFSETS, -5e-12, 5e-12))
    assert blocks.detector_gain_ratio(OFFSETS, charges) == pytest.approx(4 / 3, rel=1e-9)
    assert blocks.detector_gain_ratio(OFFSETS, 1e-6 * OFFSETS) == pytest.approx(1.0)


@pytest.mark.parametrize("offsets, charges", [
    (OFFSETS[1:-1], 1e-6 * OFFSETS[1:-1]),                     # stops at 10 ps
    (OFFSETS, -1e-6 * OFFSETS),                                # falls with the error
    (OFFSETS, np.where(OFFSETS == 0, np.nan, 1e-6 * OFFSETS)),  # a charge is missing
])
def test_detector_gain_ratio_fails_on_a_garbled_run(offsets, charges):
    with pytest.raises(blocks.MeasureError):
        blocks.detector_gain_ratio(offsets, charges)
