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


def test_reference_deck_holds_every_seed_with_its_own_copy(corner):
    netlist = spicelib.netlist_text()
    state = {"vbp": 0.34, "vbn": 0.33, "bias_en": 0.7, "ref_gate": 0.3}
    text = vco.reference_deck(corner, netlist, 0, state)
    assert ".temp 0" in text
    for seed in (1, 30):
        assert re.search(rf"(?m)^xbias{seed} vctrl bias_en vbp{seed} vbn{seed} vdd 0 vco_bias_seed{seed}$", text)
        # the copy is the ring's pmos starve device on this seed's vbp, its drain held at mid-supply
        assert re.search(rf"(?m)^Ncopy{seed} drain{seed} vbp{seed} vdd vdd pmos_slvt l=80n nfin=144 ", text)
        assert re.search(rf"(?m)^vdrain{seed} drain{seed} 0 \{{vdd/2\}}$", text)
        assert f"v(xbias{seed}.ref_gate)=0.3" in text and f"v(vbp{seed})=0.34" in text
    assert "bias_en)=" not in text
    assert text.count(".subckt vco_bias_seed") == 30
    # each seed's bias carries offsets of its own
    first = re.search(r"(?m)^Nn_div .*delvtrand=(\S+)", text.split(".subckt vco_bias_seed2 ")[0])[1]
    second = re.search(r"(?m)^Nn_div .*delvtrand=(\S+)", text.split(".subckt vco_bias_seed2 ")[1])[1]
    assert first != second


def test_starve_copy_needs_the_ring_device():
    with pytest.raises(spicelib.SimulationError):
        vco.starve_copy(".subckt ring_stage in out vbp vbn vdd vss\n.ends ring_stage", "vbp1", 1)
