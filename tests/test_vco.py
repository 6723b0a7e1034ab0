import re

import pytest

import spicelib
import vco


@pytest.fixture
def corner():
    return spicelib.Corner("tt", "tt", 0.7, 25, {"rscale": 1, "cscale": 1, "cwire": 0.15e-15})


def test_push_deck_moves_every_supply_and_holds_vctrl(corner):
    bias = {"vbp": 0.34, "vbn": 0.33, "bias_en": 0.71, "xbias.ref_gate": 0.3}
    text, stop = vco.push_deck(corner, 4, 105, 0.01, bias, 10e9)
    assert "{vdd}" not in text
    assert ".param dsupply=0.01" in text
    assert re.search(r"(?m)^vsupply vdd 0 \{vdd\+dsupply\}$", text)
    # every logic level that is high sits on the moved supply
    assert re.search(r"(?m)^vbias_en s_bias_en 0 \{vdd\+dsupply\}$", text)
    assert re.search(r"(?m)^vvctrl vctrl 0 0\.35$", text)
    assert "v(n2)=0.71" in text and "v(xbias.ref_gate)=0.3" in text
    assert ".temp 105" in text
    assert stop == pytest.approx((vco.PUSH_SETTLE + vco.PUSH_MEASURE) * vco.GROWTH ** 4)


def test_push_points_straddle_the_supply_at_mid_window(corner):
    points = vco.push_points(corner)
    assert [label for label, _, _ in points] == ["low", "high"]
    assert [offset for _, _, offset in points] == [-vco.PUSH_STEP, vco.PUSH_STEP]
    assert all(vctrl == pytest.approx(0.35) for _, vctrl, _ in points)


def test_push_timing_covers_a_slow_ring():
    step, settle, stop = vco.push_timing(4, 10e9)
    assert settle == pytest.approx(vco.PUSH_SETTLE * vco.GROWTH ** 4)
    assert stop == pytest.approx((vco.PUSH_SETTLE + vco.PUSH_MEASURE) * vco.GROWTH ** 4)
    # at 2.5 GHz code 8 gets six periods to settle and six to be timed
    step, settle, stop = vco.push_timing(8, 2.5e9)
    assert settle == pytest.approx(2.4e-9)
    assert stop == pytest.approx(4.8e-9)
    assert step == pytest.approx(vco.STEP * vco.GROWTH ** 8)


def test_push_timing_without_a_frequency_fails():
    from measure import MeasureError
    for frequency in (0.0, float("nan"), -1e9):
        with pytest.raises(MeasureError):
            vco.push_timing(4, frequency)
