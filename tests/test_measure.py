import numpy as np
import pytest

import measure
from measure import MeasureError


def sine(frequency, cycles, steps=50):
    """Starts at its low peak, so it rises through mid-level a quarter period in."""
    t = np.linspace(0, cycles / frequency, cycles * steps + 1)
    return t, 0.35 - 0.35 * np.cos(2 * np.pi * frequency * t)


def test_rising_crossings_of_a_sine():
    t, v = sine(6e9, 20)
    rises = measure.crossings(t, v, 0.35, "rise")
    assert rises == pytest.approx((np.arange(20) + 0.25) / 6e9, abs=0.05e-12)


def test_falling_edge_is_half_a_period_later():
    t, v = sine(6e9, 20)
    falls = measure.crossings(t, v, 0.35, "fall")
    assert falls[0] == pytest.approx(0.75 / 6e9, abs=0.05e-12)


def test_frequency_of_a_sine_and_of_its_double():
    for f in (5e9, 10e9):
        t, v = sine(f, 40)
        assert measure.frequency(measure.crossings(t, v, 0.35)) == pytest.approx(f, rel=1e-6)


def test_frequency_window():
    edges = np.concatenate([np.arange(10) * 1e-9, 10e-9 + np.arange(1, 11) * 0.5e-9])
    assert measure.frequency(edges, start=10.1e-9) == pytest.approx(2e9)
    assert measure.frequency(edges, stop=9.5e-9) == pytest.approx(1e9)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9, 2e-9])


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, np.nan], [0, 1, 0]),
    ([0, 2, 1], [0, 1, 0]),
    ([0], [0]),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5)


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "up")


def test_phase_error_sign_and_size():
    period = 4e-9
    reference = np.arange(30) * period + 1e-9
    late = 400e-12 * np.exp(-np.arange(30) / 5)
    errors, slips = measure.pair_edges(reference, reference + late, period)
    assert errors == pytest.approx(late, abs=1e-18)
    assert slips == 0
    errors, _ = measure.pair_edges(reference, reference - late, period)
    assert errors[0] == pytest.approx(-400e-12)


def test_pairing_skips_an_early_divided_edge():
    period = 4e-9
    reference = np.arange(10) * period + 5e-9
    divided = np.concatenate([[1.2e-9], reference + 100e-12])
    errors, slips = measure.pair_edges(reference, divided, period)
    assert errors == pytest.approx(np.full(10, 100e-12))
    assert slips == 0


def test_a_slow_divider_slips_once():
    period = 4e-9
    reference = np.arange(40) * period
    divided = np.arange(40) * period * 1.04
    _, slips = measure.pair_edges(reference, divided, period)
    # 40 cycles 4 % slow: the error grows to 1.56 periods, so it passes half and one and a half periods
    assert slips == 2


def test_first_divided_edge_far_off_fails():
    with pytest.raises(MeasureError):
        measure.pair_edges([10e-9, 14e-9, 18e-9], [2e-9, 6e-9], 4e-9)


def test_settled_wander_and_mean():
    errors = np.concatenate([np.full(30, 50e-12), 10e-12 + 1e-12 * (-1) ** np.arange(20)])
    wander, mean = measure.settled(errors)
    assert wander == pytest.approx(2e-12)
    assert mean == pytest.approx(10e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        measure.settled(errors[:10])


def test_count_between():
    edges = np.arange(0, 100) * 1e-9
    assert measure.count_between(edges, 10e-9, 20e-9) == 10


def fm_edges(carrier, beta, f_spur, cycles, offset=0.0, drift=0.0, second=0.0):
    """Rising edges of a carrier whose phase is beta sin(2 pi f_spur t) + second sin(4 pi f_spur t + 1), with a
    small offset and drift."""
    edges, t = [], 0.0
    period = 1 / carrier
    for k in range(cycles):
        # solve 2 pi carrier t + phase(t) = 2 pi k by a few fixed-point steps
        for _ in range(8):
            phase = beta * np.sin(2 * np.pi * f_spur * t) + second * np.sin(4 * np.pi * f_spur * t + 1)
            t = (k - phase / (2 * np.pi)) * period
        edges.append(t * (1 + offset) + drift * t * t)
    return np.array(edges)


@pytest.mark.parametrize("beta, expected", [(0.01, -46.02), (0.02, -40.0)])
def test_spur_of_a_known_modulation(beta, expected):
    edges = fm_edges(6e9, beta, 250e6, 6 * 24 * 10 + 24)
    assert measure.spur_dbc(edges, 250e6, 6) == pytest.approx(expected, abs=0.2)


def test_spur_ignores_frequency_offset_and_drift():
    edges = fm_edges(6e9, 0.01, 250e6, 6 * 24 * 10 + 24, offset=1e-3, drift=2e3)
    assert measure.spur_dbc(edges, 250e6, 6) == pytest.approx(-46.02, abs=0.3)


@pytest.mark.parametrize("periods", [1, 2])
def test_spur_over_one_or_two_periods(periods):
    edges = fm_edges(6e9, 0.01, 250e6, 24 * periods + 1, offset=1e-3, drift=2e3, second=0.02)
    assert measure.spur_dbc(edges, 250e6, periods) == pytest.approx(-46.02, abs=0.3)
    edges = fm_edges(6e9, 0.02, 250e6, 24 * periods + 1, drift=-2e3, second=0.005)
    assert measure.spur_dbc(edges, 250e6, periods) == pytest.approx(-40.0, abs=0.3)


def test_spur_of_garbled_edges_fails():
    edges = fm_edges(6e9, 0.01, 250e6, 100)
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.where(np.arange(100) == 50, np.nan, edges), 250e6, 2)
    with pytest.raises(MeasureError):
        measure.spur_dbc(edges[::-1], 250e6, 2)


def test_spur_of_a_clean_carrier_is_low():
    edges = fm_edges(6e9, 0.0, 250e6, 6 * 24 * 10 + 24)
    assert measure.spur_dbc(edges, 250e6, 6) < -150


def test_spur_window_longer_than_run_fails():
    edges = fm_edges(6e9, 0.01, 250e6, 100)
    with pytest.raises(MeasureError):
        measure.spur_dbc(edges, 250e6, 6)


def test_power_of_a_supply():
    t = np.linspace(0, 10e-9, 1001)
    v = np.full_like(t, 0.7)
    i = -1e-3 * (1 + 0.5 * np.sin(2 * np.pi * 1e9 * t))
    assert measure.average_power(t, v, i, 0, 10e-9) == pytest.approx(0.7e-3, rel=1e-4)
    assert measure.average_power(t, v, -i, 0, 10e-9) == pytest.approx(-0.7e-3, rel=1e-4)


def test_power_window_outside_run_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.average_power(t, t * 0 + 0.7, t * 0, 5e-9, 20e-9)


def test_settling_time_of_a_chirp():
    # periods fall from 400 ps towards 200 ps; the first within 2 % of the last settles the run
    periods = 200e-12 * (1 + np.exp(-np.arange(60) / 5))
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    first = next(k for k in range(60) if all(abs(periods[k:] / periods[-1] - 1) <= 0.02))
    assert measure.settling_time(edges, 0.02) == pytest.approx(edges[first])
    # a looser tolerance settles earlier, and twice as loose is not the same time
    assert measure.settling_time(edges, 0.04) < measure.settling_time(edges, 0.02)


def test_settling_time_needs_edges():
    with pytest.raises(MeasureError):
        measure.settling_time([0, 1e-9, 2e-9], 0.02)


def test_trajectory_difference_is_the_worst_edge():
    measured = np.array([400e-12, 200e-12, 50e-12, 0.0])
    modelled = np.array([400e-12, 240e-12, 40e-12, -4e-12])
    assert measure.trajectory_difference(measured, modelled, 400e-12) == pytest.approx(10.0)
    assert measure.trajectory_difference(modelled, measured, 400e-12) == pytest.approx(10.0)
    # the worst edge late in the run as well as early, and a lag step scales alike
    assert measure.trajectory_difference(measured[::-1], modelled[::-1], -400e-12) == pytest.approx(10.0)
    assert measure.trajectory_difference(measured, measured, 400e-12) == 0.0


@pytest.mark.parametrize("measured, modelled, step", [
    ([1e-12, 2e-12], [1e-12], 400e-12),
    ([1e-12, np.nan], [1e-12, 2e-12], 400e-12),
    ([], [], 400e-12),
    ([1e-12], [1e-12], 0.0),
])
def test_garbled_trajectories_fail(measured, modelled, step):
    with pytest.raises(MeasureError):
        measure.trajectory_difference(measured, modelled, step)


def pump_loop(step, freq_error, cycles=10, icp=20e-6, kvco=3e9, n=24, period=4e-9, r=10e3, c1=11e-12, c2=0.55e-12,
              dt=0.25e-12):
    """Detector errors of a charge-pump loop stepped finely in time: a detector of two flip-flops, a pump of
    icp, the filter r, c1, c2 and an oscillator of kvco that starts freq_error off n / period."""
    f_vco = n / period
    outer = inner = 0.0
    # from half a period ahead of the first reference edge, so that a lag's first pulse is whole
    t = -period / 2
    phase = (t - step) * f_vco
    up = down = False
    errors, next_ref, next_div = [], 0, 0
    while next_div < cycles:
        if t >= next_ref * period - 1e-18:
            up, next_ref = True, next_ref + 1
        freq = f_vco + freq_error + kvco * outer
        if phase + freq * dt >= next_div * n:
            errors.append(t + (next_div * n - phase) / freq - next_div * period)
            down, next_div = True, next_div + 1
        if up and down:
            up = down = False
        through = (outer - inner) / r
        outer += dt * (icp * (up - down) - through) / c2
        inner += dt * through / c1
        phase += freq * dt
        t += dt
    return np.array(errors)


FILTER = (10e3, 11e-12, 0.55e-12)


@pytest.mark.parametrize("freq_error", [5e6, -5e6, 20e6])
def test_initial_frequency_error_of_a_known_loop(freq_error):
    errors = pump_loop(400e-12, freq_error, kvco=6e9)
    found, gain = measure.initial_frequency_error(errors, 4e-9, 24, *FILTER)
    assert found == pytest.approx(freq_error, abs=0.3e6)
    assert gain == pytest.approx(6e9 * 20e-6, rel=0.02)


def test_initial_frequency_error_of_a_lag_and_a_slow_ring():
    errors = pump_loop(-300e-12, -8e6, kvco=2e9)
    found, gain = measure.initial_frequency_error(errors, 4e-9, 24, *FILTER)
    assert found == pytest.approx(-8e6, abs=0.3e6)
    assert gain == pytest.approx(2e9 * 20e-6, rel=0.02)


def test_initial_frequency_error_needs_its_cycles():
    errors = pump_loop(400e-12, 0.0)
    with pytest.raises(MeasureError):
        measure.initial_frequency_error(errors[:5], 4e-9, 24, *FILTER)
    with pytest.raises(MeasureError):
        measure.initial_frequency_error(np.where(np.arange(10) == 3, np.nan, errors), 4e-9, 24, *FILTER)
    with pytest.raises(MeasureError):
        measure.initial_frequency_error(errors, 4e-9, 24, 0.0, 11e-12, 0.55e-12)
    # a loop whose pump never acts can't show its gain apart from the frequency error
    with pytest.raises(MeasureError):
        measure.initial_frequency_error(np.zeros(10), 4e-9, 24, *FILTER)


def test_local_slope_of_a_bent_curve():
    volts = np.linspace(0.19, 0.51, 17)
    freqs = 6e9 + 4e9 * (volts - 0.35) - 10e9 * (volts - 0.35) ** 2
    # the slope of the parabola at 0.30 V is 4 + 20 * 0.05 = 5 GHz/V
    assert measure.local_slope(volts, freqs, 0.30, 0.04) == pytest.approx(5e9, rel=1e-6)
    assert measure.local_slope(volts[::-1], freqs[::-1], 0.40, 0.04) == pytest.approx(3e9, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.local_slope(volts, freqs, 0.30, 0.01)
    with pytest.raises(MeasureError):
        measure.local_slope(volts, freqs[:-1], 0.30, 0.04)


def square(duty, period=133.333e-12, cycles=6, edge=10e-12, steps=400):
    """Trapezoid from 0 to 0.7 V whose mid-level crossings are duty of a period apart."""
    t = np.linspace(0, cycles * period, cycles * steps + 1)
    phase = np.mod(t, period)
    high = duty * period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - high + edge / 2) / edge, 0, 1)
    return t, 0.7 * np.where(phase < period - edge / 2, rise - fall, (phase - period + edge / 2) / edge)


def test_duty_of_known_trapezoids():
    for duty in (0.40, 0.50, 0.53):
        t, v = square(duty)
        assert measure.duty_pct(t, v, 0.35, 50e-12) == pytest.approx(100 * duty, abs=0.02)


def test_duty_of_the_inverse_is_the_complement():
    t, v = square(0.46)
    assert measure.duty_pct(t, 0.7 - v, 0.35, 50e-12) == pytest.approx(54.0, abs=0.02)


def test_duty_needs_whole_periods():
    t, v = square(0.5, cycles=2)
    with pytest.raises(MeasureError):
        measure.duty_pct(t, v, 0.35, 150e-12)
    with pytest.raises(MeasureError):
        measure.duty_pct(t, np.full_like(t, 0.7), 0.35, 0.0)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.duty_pct(t, garbled, 0.35, 0.0)


def test_extremes_in_both_orders():
    assert measure.extremes([48.0, 51.5, 49.0]) == (48.0, 0, 51.5, 1)
    assert measure.extremes([49.0, 51.5, 48.0]) == (48.0, 2, 51.5, 1)
    assert measure.extremes([51.5, 48.0]) == (48.0, 1, 51.5, 0)
    for bad in ([], [50.0, float("nan")]):
        with pytest.raises(MeasureError):
            measure.extremes(bad)


def ringing(scale, edges=60):
    """A damped swing whose rate and decay both follow the scale"""
    k = np.arange(edges)
    return 400e-12 * np.exp(-0.04 * scale * k) * np.cos(0.15 * np.sqrt(scale) * k)


@pytest.mark.parametrize("scale", [0.55, 1.0, 1.7])
def test_gain_scale_of_a_known_trajectory(scale):
    assert measure.gain_scale(ringing(scale), ringing) == pytest.approx(scale, rel=1e-4)


def test_gain_scale_fails_on_a_bad_trajectory():
    with pytest.raises(MeasureError):
        measure.gain_scale(ringing(1.0)[:20], lambda scale: ringing(scale, 20))
    with pytest.raises(MeasureError):
        measure.gain_scale(np.where(np.arange(60) == 7, np.inf, ringing(1.0)), ringing)
    # a model that gives the wrong number of edges, or one that does not move with the gain
    with pytest.raises(MeasureError):
        measure.gain_scale(ringing(1.0), lambda scale: ringing(scale, 59))
    with pytest.raises(MeasureError):
        measure.gain_scale(ringing(1.0), lambda scale: ringing(1.0))
    # a trajectory at 8 times the model's gain lies past the grid
    with pytest.raises(MeasureError):
        measure.gain_scale(ringing(8.0), ringing)
