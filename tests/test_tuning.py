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
