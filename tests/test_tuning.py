import numpy as np
import pytest

import tuning
from measure import MeasureError

VOLTS = np.linspace(0.1, 0.6, 11)


def bands(centre_at_mid, kvco_share=1.0, step=2 ** (1 / 8)):
    """Nine linear bands, code 0 fastest, each f = fc (1 + kvco_share (V - 0.35))."""
    return {code: (VOLTS, centre_at_mid / step ** code * (1 + kvco_share * (VOLTS - 0.35))) for code in range(9)}


def test_voltage_for_a_linear_curve():
    freqs = 6e9 * (1 + (VOLTS - 0.35))
    assert tuning.voltage_for(VOLTS, freqs, 6e9) == pytest.approx(0.35)
    assert tuning.voltage_for(VOLTS, freqs, 6.6e9) == pytest.approx(0.45)
    # past the sweep the end segment is extended
    assert tuning.voltage_for(VOLTS, freqs, 6e9 * 1.5) == pytest.approx(0.85)


def test_falling_or_garbled_curve_fails():
    with pytest.raises(MeasureError):
        tuning.voltage_for(VOLTS, 6e9 * (1 - VOLTS), 6e9)
    with pytest.raises(MeasureError):
        tuning.voltage_for(VOLTS, np.full(11, np.nan), 6e9)
    with pytest.raises(MeasureError):
        tuning.voltage_for(VOLTS[:3], [1e9, 2e9], 6e9)


def test_cover_margin_of_a_known_band_plan():
    # With code 0 centred on 7.5 GHz the worst frequency lies between two bands, where both need a travel of
    # 1 - 2 / (1 + 2^(1/8)) = 4.33 % of Vctrl's 1 V a unit: 140 - 43.3 mV from the window's edge.
    curves = {0: bands(7.5e9), 105: bands(7.5e9)}
    windows = {0: (0.21, 0.49), 105: (0.21, 0.49)}
    margin, where, code = tuning.cover_margin(curves, windows)
    assert margin == pytest.approx(0.0967, abs=0.0005)
    # with half the Kvco each band needs twice the travel
    curves = {0: bands(7.5e9, 0.5), 105: bands(7.5e9, 0.5)}
    assert tuning.cover_margin(curves, windows)[0] == pytest.approx(0.0534, abs=0.0005)


def test_cover_margin_takes_the_worse_temperature_in_either_order():
    cold, hot = bands(8.27e9), bands(8.27e9 * 0.96)
    windows = {0: (0.21, 0.49), 105: (0.21, 0.49)}
    alone = tuning.cover_margin({0: cold}, {0: windows[0]})[0]
    both = tuning.cover_margin({0: cold, 105: hot}, windows)[0]
    swapped = tuning.cover_margin({105: cold, 0: hot}, {105: windows[105], 0: windows[0]})[0]
    assert both == pytest.approx(swapped)
    assert both < alone


def test_a_band_plan_too_slow_for_the_top_is_negative():
    curves = {25: bands(6.5e9)}
    margin, where, code = tuning.cover_margin(curves, {25: (0.21, 0.49)})
    assert margin < 0
    assert where == pytest.approx(7.5e9)
    assert code == 0


def test_cover_margin_needs_matching_temperatures():
    with pytest.raises(MeasureError):
        tuning.cover_margin({0: bands(8e9)}, {105: (0.21, 0.49)})


def test_nearest_band():
    mids = {code: 8.27e9 / 2 ** (code / 8) for code in range(9)}
    assert tuning.nearest_band(mids, 6.0e9) == 4
    assert tuning.nearest_band(mids, 8.3e9) == 0
    with pytest.raises(MeasureError):
        tuning.nearest_band({}, 6e9)


@pytest.mark.parametrize("target", [4.0e9, 4.9e9, 5.5e9, 6.0e9, 6.3e9, 7.5e9, 8.3e9, 9e9])
def test_band_walk_agrees_with_a_full_search(target):
    mids = {code: 8.27e9 / 2 ** (code / 8) for code in range(9)}
    asked = []

    def measure(code):
        asked.append(code)
        return mids[code]

    code, seen = tuning.search_band(measure, target)
    assert code == tuning.nearest_band(mids, target)
    assert len(asked) == len(set(asked)) <= 6


def test_divided_count():
    # 6.0 GHz over 24 is 250 MHz, so 512 reference cycles hold 512 divided edges
    assert tuning.divided_count(6.0e9, 24) == 512
    assert tuning.divided_count(6.0e9, 12) == 1024


def test_pump_code_two_point_rule():
    assert tuning.pump_code(144, 8 * 144) == 8
    assert tuning.pump_code(72, 8 * 144) == 15
    assert tuning.pump_code(288, 8 * 144) == 4
    assert tuning.pump_code(1000, 8 * 144) == 1
    with pytest.raises(MeasureError):
        tuning.pump_code(0, 1152)
    with pytest.raises(MeasureError):
        tuning.pump_code(-10, 1152)


def test_search_margin_of_a_known_plan():
    # Code 4 sits on 6.0 GHz at 0 C and 5 % lower at 105 C. Started hot, N = 24 counts 243 on code 4 and 265 on
    # code 3, so the search takes code 3, which needs 0.35 + (6.0 / 6.543 - 1) V at 0 C, 57.0 mV above VL.
    # Started cold it takes code 4, which holds 6.0 GHz at 105 C 87.4 mV below VH.
    step = 2 ** (1 / 8)
    curves = {0: bands(6e9 * step ** 4), 105: bands(0.95 * 6e9 * step ** 4)}
    windows = {0: (0.21, 0.49), 105: (0.21, 0.49)}
    margin, n, start, code = tuning.search_margin(curves, windows, dividers=[24])
    assert margin == pytest.approx(0.0570, abs=0.0002)
    assert (n, start, code) == (24, 105, 3)
    swapped = tuning.search_margin({105: curves[0], 0: curves[105]}, windows, dividers=[24])
    assert swapped[0] == pytest.approx(margin)
    assert swapped[2] == 0


def test_search_margin_over_every_divider_is_the_worst():
    step = 2 ** (1 / 8)
    curves = {0: bands(6e9 * step ** 4), 105: bands(0.95 * 6e9 * step ** 4)}
    windows = {0: (0.21, 0.49), 105: (0.21, 0.49)}
    every = tuning.search_margin(curves, windows)[0]
    assert every <= tuning.search_margin(curves, windows, dividers=[24])[0]
    # a plan far too slow for the top leaves Vctrl past VH
    slow = {0: bands(6e9), 105: bands(0.95 * 6e9)}
    assert tuning.search_margin(slow, windows)[0] < 0


def test_search_margin_garbled_input_fails():
    curves = {0: bands(7.5e9), 105: bands(7.5e9)}
    with pytest.raises(MeasureError):
        tuning.search_margin({0: curves[0]}, {0: (0.21, 0.49)})
    with pytest.raises(MeasureError):
        tuning.search_margin(curves, {0: (0.21, 0.49), 25: (0.21, 0.49)})
    with pytest.raises(MeasureError):
        tuning.search_margin(curves, {0: (0.49, 0.21), 105: (0.21, 0.49)})
    broken = {0: curves[0], 105: {**curves[105], 2: (VOLTS, np.full(11, np.nan))}}
    with pytest.raises(MeasureError):
        tuning.search_margin(broken, {0: (0.21, 0.49), 105: (0.21, 0.49)})
    missing = {0: curves[0], 105: {code: curves[105][code] for code in range(8)}}
    with pytest.raises(MeasureError):
        tuning.search_margin(missing, {0: (0.21, 0.49), 105: (0.21, 0.49)})


def test_band_drift_takes_the_worst_code_in_either_order():
    cold = bands(8e9)
    hot = {code: (volts, freqs * (0.96 if code != 5 else 0.93)) for code, (volts, freqs) in cold.items()}
    windows = {0: (0.21, 0.49), 105: (0.21, 0.49)}
    assert tuning.band_drift({0: cold, 105: hot}, windows) == (pytest.approx(0.07), 5)
    assert tuning.band_drift({105: hot, 0: cold}, windows) == (pytest.approx(0.07), 5)
    faster = {code: (volts, freqs * (1.05 if code == 1 else 1.0)) for code, (volts, freqs) in cold.items()}
    assert tuning.band_drift({0: cold, 105: faster}, windows) == (pytest.approx(0.05), 1)
    with pytest.raises(MeasureError):
        tuning.band_drift({0: cold}, {0: windows[0]})


def test_gain_ratios_of_a_bent_curve():
    volts = np.array([0.14, 0.21, 0.28, 0.35, 0.42, 0.49, 0.56])
    # slope 1 below 0.35 V and 2 above it: the two-point slope is 1.5
    freqs = 5e9 + 1e9 * np.where(volts < 0.35, volts, 0.35 + 2 * (volts - 0.35))
    low, high = tuning.gain_ratios(volts, freqs, (0.21, 0.49))
    assert low == pytest.approx(1 / 1.5)
    assert high == pytest.approx(2 / 1.5)
    assert tuning.gain_ratios(VOLTS, 6e9 * (1 + VOLTS - 0.35), (0.21, 0.49)) == (pytest.approx(1), pytest.approx(1))
    # 0.7 * 0.7 V lands a hair below VH = 0.49 V, which must not leave a sliver of a segment with no slope
    shares = np.array([0.24, 0.3, 0.5, 0.7, 0.76]) * 0.7
    assert tuning.gain_ratios(shares, 6e9 * (1 + shares - 0.35), (0.21, 0.49)) == (pytest.approx(1), pytest.approx(1))


def test_gain_ratios_need_the_whole_window():
    with pytest.raises(MeasureError):
        tuning.gain_ratios(VOLTS, 6e9 * (1 + VOLTS - 0.35), (0.05, 0.49))
    with pytest.raises(MeasureError):
        tuning.gain_ratios(VOLTS, np.full(11, np.nan), (0.21, 0.49))


def test_two_point_gain():
    assert tuning.two_point_gain(VOLTS, 6e9 * (1 + 0.8 * (VOLTS - 0.35)), (0.21, 0.49)) == pytest.approx(0.8)


def test_two_point_kvco_in_hertz_per_volt():
    freqs = 6e9 * (1 + (VOLTS - 0.35))
    assert tuning.two_point_kvco(VOLTS, freqs, (0.21, 0.49)) == pytest.approx(6e9)
    with pytest.raises(MeasureError):
        tuning.two_point_kvco(VOLTS, freqs, (0.49, 0.21))


def test_supply_pushing_of_a_known_ring():
    # 150 MHz for 20 mV of supply is 7.5 GHz/V, 0.9375 of an 8 GHz/V Kvco
    assert tuning.supply_pushing(6.80e9, 6.95e9, 0.01, 8e9) == pytest.approx(0.9375)
    # a ring that slows with the supply counts the same
    assert tuning.supply_pushing(6.95e9, 6.80e9, 0.01, 8e9) == pytest.approx(0.9375)
    # twice the step gives half the ratio, twice the Kvco half again
    assert tuning.supply_pushing(6.80e9, 6.95e9, 0.02, 8e9) == pytest.approx(0.46875)
    assert tuning.supply_pushing(6.80e9, 6.95e9, 0.01, 16e9) == pytest.approx(0.46875)


def test_supply_pushing_garbled_input_fails():
    for args in ((np.nan, 6.9e9, 0.01, 8e9), (6.8e9, 6.9e9, 0.0, 8e9), (6.8e9, 6.9e9, 0.01, -8e9),
                 (0.0, 6.9e9, 0.01, 8e9), (6.8e9, 6.9e9, 0.01, np.inf)):
        with pytest.raises(MeasureError):
            tuning.supply_pushing(*args)


def test_worst_pushing_in_both_orders():
    low_first = {(0, 3): 0.4, (105, 7): 0.9}
    high_first = {(105, 7): 0.9, (0, 3): 0.4}
    assert tuning.worst_pushing(low_first) == (0.9, 105, 7)
    assert tuning.worst_pushing(high_first) == (0.9, 105, 7)


def test_worst_pushing_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        tuning.worst_pushing({})
    with pytest.raises(MeasureError):
        tuning.worst_pushing({(0, 1): 0.5, (0, 2): np.nan})


def test_gain_temperature_ratios_of_known_gains():
    cold = {0: 1.0e9, 1: 2.0e9}
    hot = {0: 0.7e9, 1: 2.4e9}
    assert tuning.gain_temperature_ratios(cold, hot) == pytest.approx((0.7, 1.2))
    # swapped ends give the inverse ratios, not the same ones
    assert tuning.gain_temperature_ratios(hot, cold) == pytest.approx((1 / 1.2, 1 / 0.7))


def test_gain_temperature_ratios_garbled_input_fails():
    with pytest.raises(MeasureError):
        tuning.gain_temperature_ratios({0: 1e9}, {1: 1e9})
    with pytest.raises(MeasureError):
        tuning.gain_temperature_ratios({}, {})
    with pytest.raises(MeasureError):
        tuning.gain_temperature_ratios({0: 1e9}, {0: float("nan")})
    with pytest.raises(MeasureError):
        tuning.gain_temperature_ratios({0: -1e9}, {0: 1e9})


def test_spread_of_known_currents():
    # mean 100, sample sigma 2
    assert tuning.spread_sigma_pct([98.0, 100.0, 102.0]) == pytest.approx(2.0)
    assert tuning.spread_sigma_pct([102.0, 100.0, 98.0]) == pytest.approx(2.0)
    assert tuning.spread_sigma_pct([196.0, 200.0, 204.0]) == pytest.approx(2.0)


def test_spread_garbled_input_fails():
    for bad in ([], [1.0], [1.0, float("nan")], [1.0, -1.0], [[1.0, 2.0]], ["a", "b"]):
        with pytest.raises(MeasureError):
            tuning.spread_sigma_pct(bad)
