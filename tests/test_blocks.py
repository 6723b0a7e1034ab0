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
