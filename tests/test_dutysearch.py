import re
from pathlib import Path

import pytest

import dutysearch

CASES = Path(__file__).parent / "cases"
RTL = Path(__file__).resolve().parent.parent / "rtl" / "nbc_duty.sv"


def linear(start, slope):
    return [start + slope * code for code in range(64)]


def test_linear_curve_exact_codes():
    # 41.05 % at code 0, 0.3 % a code: 50.9 % trips above code 32, 49.1 % above code 26
    curve = dutysearch.read_curve(CASES / "duty_curve.csv")
    assert curve[0] == 41.05 and curve[63] == 59.95
    result = dutysearch.replay(curve, 50.9, 49.1)
    assert (result["code_low"], result["code_high"], result["code"]) == (32, 26, 29)
    assert result["duty"] == pytest.approx(49.75)
    assert not result["failed"]
    assert dutysearch.replay(curve, 50.0, 50.0)["code"] == 29


def test_chop_sign_swap_swaps_the_codes():
    curve = dutysearch.read_curve(CASES / "duty_curve.csv")
    result = dutysearch.replay(curve, 49.1, 50.9)
    assert (result["code_low"], result["code_high"], result["code"]) == (26, 32, 29)


def test_search_lands_below_the_trip_point_for_every_threshold():
    curve = linear(20.0, 1.0)
    for code in range(1, 63):
        threshold = curve[code] + 0.5
        assert dutysearch.search(dutysearch.decider(curve, threshold)) == code


def test_rounded_mean():
    assert dutysearch.mean_code(26, 32) == 29
    assert dutysearch.mean_code(26, 33) == 30
    assert dutysearch.mean_code(33, 26) == 30
    assert dutysearch.mean_code(0, 63) == 32


def test_end_codes_set_failed():
    curve = linear(41.05, 0.3)
    assert dutysearch.replay(curve, 30.0, 50.0)["code_low"] == 0
    assert dutysearch.replay(curve, 30.0, 50.0)["failed"]
    assert dutysearch.replay(curve, 50.0, 70.0)["code_high"] == 63
    assert dutysearch.replay(curve, 50.0, 70.0)["failed"]
    assert [dutysearch.failed(code) for code in (0, 1, 62, 63)] == [True, False, False, True]


def test_tracking_holds_when_the_decisions_disagree():
    assert dutysearch.track_step(32, 26, False, True) == (32, 26)
    assert dutysearch.track_step(32, 26, True, False) == (32, 26)
    assert dutysearch.track_step(32, 26, True, True) == (31, 25)
    assert dutysearch.track_step(32, 26, False, False) == (33, 27)
    assert dutysearch.track_step(63, 0, False, False) == (63, 1)
    assert dutysearch.track_step(63, 0, True, True) == (62, 0)


def test_tracking_follows_a_drift_beyond_the_offset():
    curve = linear(41.05, 0.3)
    result = dutysearch.replay(curve, 50.9, 49.1)
    drifted = [duty + 3.0 for duty in curve]
    low, high = dutysearch.track(drifted, 50.9, 49.1, result["code_low"], result["code_high"], 40)[-1]
    assert (low, high) == (25, 19)
    assert drifted[dutysearch.mean_code(low, high)] == pytest.approx(50.65)


def literal_tracking(curve, threshold_low, threshold_high, code_low, code_high, periods):
    """Each phase's code steps on its own decision at the applied mean, with no hold."""
    for _ in range(periods):
        applied = dutysearch.mean_code(code_low, code_high)
        code_low = min(max(code_low + (-1 if curve[applied] > threshold_low else 1), 0), 63)
        applied = dutysearch.mean_code(code_low, code_high)
        code_high = min(max(code_high + (-1 if curve[applied] > threshold_high else 1), 0), 63)
    return code_low, code_high


def test_literal_tracking_walks_the_codes_apart():
    # the chop-high code reaches 0 in 14 periods, and the applied code then follows chop low alone
    curve = linear(44.65, 0.3)
    result = dutysearch.replay(curve, 50.9, 49.1)
    assert (result["code_low"], result["code_high"], result["code"]) == (20, 14, 17)
    assert literal_tracking(curve, 50.9, 49.1, 20, 14, 14) == (34, 0)
    low, high = literal_tracking(curve, 50.9, 49.1, 20, 14, 128)
    assert (low, high) == (40, 0)
    assert curve[dutysearch.mean_code(low, high)] == pytest.approx(50.65)
    assert dutysearch.track(curve, 50.9, 49.1, 20, 14, 128)[-1] == (20, 14)


def test_constants_match_the_rtl():
    text = RTL.read_text()
    found = {name: re.findall(rf"\b{name}\s*=\s*(?:6'd)?(\d+)\s*;", text)
             for name in ("CENTRE", "WAIT_CYCLES", "TRACK_CYCLES")}
    assert found == {"CENTRE": [str(dutysearch.CENTRE)], "WAIT_CYCLES": [str(dutysearch.WAIT_CYCLES)],
                     "TRACK_CYCLES": [str(dutysearch.TRACK_CYCLES)]}


def test_missing_curve_fails(tmp_path):
    with pytest.raises(dutysearch.DutySearchError):
        dutysearch.read_curve(tmp_path / "none.csv")


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: lines[:40],
    lambda lines: lines[:10] + ["8,47.0"] + lines[11:],
    lambda lines: lines[:10] + ["9,abc"] + lines[11:],
    lambda lines: lines[:10] + ["9"] + lines[11:],
    lambda lines: lines[:10] + ["9,47.0,1"] + lines[11:],
    lambda lines: lines[:10] + ["9,nan"] + lines[11:],
    lambda lines: lines[:10] + ["9,147.0"] + lines[11:],
    lambda lines: lines + ["64,60.25"],
    lambda lines: [],
])
def test_garbled_curve_fails(tmp_path, change):
    lines = (CASES / "duty_curve.csv").read_text().splitlines()
    path = tmp_path / "curve.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(dutysearch.DutySearchError):
        dutysearch.read_curve(path)


def test_replay_needs_every_code():
    with pytest.raises(dutysearch.DutySearchError):
        dutysearch.replay(linear(41.05, 0.3)[:63], 50.0, 50.0)
