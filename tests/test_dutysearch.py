import re
from pathlib import Path

import pytest

import dutysearch

CASES = Path(__file__).parent / "cases"
RTL = Path(__file__).resolve().parent.parent / "rtl" / "nbc_duty.sv"


def linear(start, slope):
    return [round(start + slope * code, 2) for code in range(128)]


def test_linear_curve_exact_codes():
    # 41.05 % at code 0, 0.15 % a code: 50.9 % trips above code 65, 49.1 % above code 53
    curve = dutysearch.read_curve(CASES / "duty_curve.csv")
    assert curve == linear(41.05, 0.15)
    assert curve[0] == 41.05 and curve[127] == 60.1
    result = dutysearch.replay(curve, 50.9, 49.1)
    assert (result["code_low"], result["code_high"], result["code"]) == (65, 53, 59)
    assert result["duty"] == pytest.approx(49.9)
    assert not result["failed"]
    assert dutysearch.replay(curve, 50.0, 50.0)["code"] == 59


def test_chop_sign_swap_swaps_the_codes():
    curve = dutysearch.read_curve(CASES / "duty_curve.csv")
    result = dutysearch.replay(curve, 49.1, 50.9)
    assert (result["code_low"], result["code_high"], result["code"]) == (53, 65, 59)


def test_search_lands_below_the_trip_point_for_every_threshold():
    curve = linear(20.0, 0.5)
    for code in range(1, 127):
        threshold = curve[code] + 0.25
        assert dutysearch.search(dutysearch.decider(curve, threshold)) == code


def test_search_visits_seven_codes_from_the_centre():
    tried = []
    dutysearch.search(lambda code: tried.append(code) or False)
    assert tried == [64, 96, 112, 120, 124, 126, 127]
    tried.clear()
    assert dutysearch.search(lambda code: tried.append(code) or True) == 0
    assert tried == [64, 32, 16, 8, 4, 2, 1]
    assert dutysearch.SEARCH_CYCLES == 1792


def test_rounded_mean():
    assert dutysearch.mean_code(53, 65) == 59
    assert dutysearch.mean_code(53, 66) == 60
    assert dutysearch.mean_code(66, 53) == 60
    assert dutysearch.mean_code(0, 127) == 64


def test_end_codes_fail_and_apply_the_centre():
    curve = linear(41.05, 0.15)
    result = dutysearch.replay(curve, 30.0, 50.0)
    assert (result["code_low"], result["code_high"], result["code"], result["failed"]) == (0, 59, 64, True)
    assert result["duty"] == pytest.approx(50.65)
    result = dutysearch.replay(curve, 50.0, 70.0)
    assert (result["code_low"], result["code_high"], result["code"], result["failed"]) == (59, 127, 64, True)
    assert [dutysearch.failed(code) for code in (0, 1, 126, 127)] == [True, False, False, True]


def test_tracking_holds_when_the_decisions_disagree():
    assert dutysearch.track_step(65, 53, False, True) == (65, 53)
    assert dutysearch.track_step(65, 53, True, False) == (65, 53)
    assert dutysearch.track_step(65, 53, True, True) == (64, 52)
    assert dutysearch.track_step(65, 53, False, False) == (66, 54)
    assert dutysearch.track_step(127, 0, False, False) == (127, 1)
    assert dutysearch.track_step(127, 0, True, True) == (126, 0)


def test_tracking_follows_a_drift_beyond_the_offset():
    curve = linear(41.05, 0.15)
    result = dutysearch.replay(curve, 50.9, 49.1)
    drifted = [duty + 3.0 for duty in curve]
    low, high = dutysearch.track(drifted, 50.9, 49.1, result["code_low"], result["code_high"], 40)[-1]
    assert (low, high) == (51, 39)
    assert drifted[dutysearch.mean_code(low, high)] == pytest.approx(50.8)


def literal_tracking(curve, threshold_low, threshold_high, code_low, code_high, periods):
    """Each phase's code steps on its own decision at the applied mean, with no hold."""
    for _ in range(periods):
        applied = dutysearch.mean_code(code_low, code_high)
        code_low = min(max(code_low + (-1 if curve[applied] > threshold_low else 1), 0), 127)
        applied = dutysearch.mean_code(code_low, code_high)
        code_high = min(max(code_high + (-1 if curve[applied] > threshold_high else 1), 0), 127)
    return code_low, code_high


def test_literal_tracking_walks_the_codes_apart():
    # the chop-high code reaches 0 in 28 periods, and the applied code then follows chop low alone
    curve = linear(44.85, 0.15)
    result = dutysearch.replay(curve, 50.9, 49.1)
    assert (result["code_low"], result["code_high"], result["code"]) == (40, 28, 34)
    assert literal_tracking(curve, 50.9, 49.1, 40, 28, 28) == (68, 0)
    low, high = literal_tracking(curve, 50.9, 49.1, 40, 28, 256)
    assert (low, high) == (80, 0)
    assert curve[dutysearch.mean_code(low, high)] == pytest.approx(50.85)
    assert dutysearch.track(curve, 50.9, 49.1, 40, 28, 256)[-1] == (40, 28)


def test_constants_match_the_rtl():
    text = RTL.read_text()
    found = {name: re.findall(rf"\b{name}\s*=\s*(?:7'd)?(\d+)\s*;", text)
             for name in ("CENTRE", "WAIT_CYCLES", "TRACK_CYCLES")}
    assert found == {"CENTRE": [str(dutysearch.CENTRE)], "WAIT_CYCLES": [str(dutysearch.WAIT_CYCLES)],
                     "TRACK_CYCLES": [str(dutysearch.TRACK_CYCLES)]}


def test_missing_curve_fails(tmp_path):
    with pytest.raises(dutysearch.DutySearchError):
        dutysearch.read_curve(tmp_path / "none.csv")


def header_at(lines):
    return next(k for k, line in enumerate(lines) if not line.startswith("#"))


@pytest.mark.parametrize("change", [
    lambda lines, h: lines[:h] + lines[h + 1:],
    lambda lines, h: lines[:h + 80],
    lambda lines, h: lines[:h + 10] + ["8,47.0"] + lines[h + 11:],
    lambda lines, h: lines[:h + 10] + ["9,abc"] + lines[h + 11:],
    lambda lines, h: lines[:h + 10] + ["9"] + lines[h + 11:],
    lambda lines, h: lines[:h + 10] + ["9,47.0,1"] + lines[h + 11:],
    lambda lines, h: lines[:h + 10] + ["9,nan"] + lines[h + 11:],
    lambda lines, h: lines[:h + 10] + ["9,147.0"] + lines[h + 11:],
    lambda lines, h: lines + ["128,60.25"],
    lambda lines, h: [],
])
def test_garbled_curve_fails(tmp_path, change):
    lines = (CASES / "duty_curve.csv").read_text().splitlines()
    path = tmp_path / "curve.csv"
    path.write_text("\n".join(change(lines, header_at(lines))) + "\n")
    with pytest.raises(dutysearch.DutySearchError):
        dutysearch.read_curve(path)


def test_replay_needs_every_code():
    with pytest.raises(dutysearch.DutySearchError):
        dutysearch.replay(linear(41.05, 0.15)[:127], 50.0, 50.0)


def write_case_curve(path=CASES / "duty_curve.csv"):
    rows = [f"{code},{duty:.2f}" for code, duty in enumerate(linear(41.05, 0.15))]
    path.write_text("# Generated by tests/test_dutysearch.py (PYTHONPATH=benches python tests/test_dutysearch.py): 41.05 % at code 0, 0.15 % a code\n"
                    "code,duty_percent\n" + "\n".join(rows) + "\n")


if __name__ == "__main__":
    write_case_curve()
