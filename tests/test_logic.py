import json
from pathlib import Path

import pytest

import logic
import loopsetup

CASES = Path(__file__).parent / "cases"
NAMES = ["start_n20", "offset_plus_0p5", "temperature_ramp", "manual_band0"]


def test_rtl_trim_target_matches_benches():
    assert logic.rtl_trim_target() == loopsetup.TRIM_TARGET


def test_rtl_trim_target_needs_exactly_one(tmp_path):
    twice = tmp_path / "twice.sv"
    twice.write_text("localparam logic [15:0] TRIM_TARGET_RESET = 16'd1336;\n"
                     "localparam logic [15:0] TRIM_TARGET_RESET = 16'd1200;\n")
    with pytest.raises(logic.LogicError):
        logic.rtl_trim_target(twice)
    none = tmp_path / "none.sv"
    none.write_text("localparam logic [15:0] SEARCH_LIMIT_RESET = 16'd31;\n")
    with pytest.raises(logic.LogicError):
        logic.rtl_trim_target(none)
    with pytest.raises(logic.LogicError):
        logic.rtl_trim_target(tmp_path / "missing.sv")


def test_rtl_trim_target_reads_the_value(tmp_path):
    path = tmp_path / "one.sv"
    path.write_text("    localparam logic [15:0] TRIM_TARGET_RESET  = 16'd1200;\n")
    assert logic.rtl_trim_target(path) == 1200


def test_summary_counts_every_miss():
    records = logic.read_records(CASES / "logic_records.jsonl")
    failed = logic.failed_tests(CASES / "logic_results.xml")
    assert failed == {"manual_band0"}
    figures, lines = logic.summary(records, failed, NAMES + ["reset_in_calibration"])
    # two failed checks, one failed check, one case stopped, one case that never ran
    assert figures == {"failures": 5, "cases": 3, "monitor_missed": 1, "monitor_false_flags": 2}
    assert any("reset_in_calibration did not run" in line for line in lines)
    assert any("manual_band0 stopped" in line for line in lines)


def test_summary_of_a_clean_run():
    records = {name: {"case": name, "finished": True, "error": "", "checks": [{"check": "x", "ok": True}],
                      "monitor_missed": 0, "monitor_false_flags": 0, "notes": {}} for name in NAMES}
    figures, lines = logic.summary(records, set(), NAMES)
    assert figures == {"failures": 0, "cases": 4, "monitor_missed": 0, "monitor_false_flags": 0}
    assert lines == []


def test_case_failed_only_in_cocotb_counts():
    records = {"start_n20": {"case": "start_n20", "finished": True, "error": "", "checks": [],
                             "monitor_missed": 0, "monitor_false_flags": 0, "notes": {}}}
    figures, _ = logic.summary(records, {"start_n20"}, ["start_n20"])
    assert figures["failures"] == 1 and figures["cases"] == 0


def test_records_of_unknown_cases_raise():
    records = logic.read_records(CASES / "logic_records.jsonl")
    with pytest.raises(logic.LogicError):
        logic.summary(records, set(), ["start_n20"])


def test_garbled_or_missing_records_raise(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_records(tmp_path / "none.jsonl")
    garbled = tmp_path / "garbled.jsonl"
    garbled.write_text('{"case": "start_n20", "finished": true, "checks": [{"check": "locks", "ok": "yes"}],'
                       ' "monitor_missed": 0, "monitor_false_flags": 0}\n')
    with pytest.raises(logic.LogicError):
        logic.read_records(garbled)
    cut = tmp_path / "cut.jsonl"
    cut.write_text((CASES / "logic_records.jsonl").read_text()[:150])
    with pytest.raises(logic.LogicError):
        logic.read_records(cut)
    record = json.loads((CASES / "logic_records.jsonl").read_text().splitlines()[0])
    twice = tmp_path / "twice.jsonl"
    twice.write_text(json.dumps(record) + "\n" + json.dumps(record) + "\n")
    with pytest.raises(logic.LogicError):
        logic.read_records(twice)


def test_garbled_or_missing_results_raise(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.failed_tests(tmp_path / "none.xml")
    cut = tmp_path / "cut.xml"
    cut.write_text((CASES / "logic_results.xml").read_text()[:200])
    with pytest.raises(logic.LogicError):
        logic.failed_tests(cut)
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites name='results'></testsuites>")
    with pytest.raises(logic.LogicError):
        logic.failed_tests(empty)



# legal walks of the search for each pick, and a walk that must fail: a code two steps faster where one exists
WALKS = {
    0: ([4, 3, 2, 1, 0], [4, 3, 2, 1, 0, 1]),
    1: ([4, 3, 2, 1, 0], [4, 3, 2, 1, 2]),
    2: ([4, 3, 2, 1], [4, 3, 2, 1, 0]),
    3: ([4, 3, 2], [4, 3, 2, 1]),
    4: ([4, 5], [4, 3, 2]),
    5: ([4, 5, 6], [4, 3, 4, 5]),
    6: ([4, 5, 6], [4, 3, 4, 5, 6]),
    7: ([4, 5, 6, 7, 8], [4, 3, 4, 5, 6, 7]),
    8: ([4, 5, 6, 7, 8], [4, 3, 4, 5, 6, 7, 8]),
}


@pytest.mark.parametrize("band", range(9))
def test_search_walk_check_can_fail_for_every_band(band):
    legal, wrong = WALKS[band]
    assert logic.search_walk_problem(legal, band) is None
    assert logic.search_walk_problem([4] + legal, band) is None
    problem = logic.search_walk_problem(wrong, band)
    assert problem is not None
    if band >= 2:
        assert "faster" in problem


def test_search_walk_check_by_hand():
    assert logic.search_walk_problem([4, 5, 6], 5) is None
    assert logic.search_walk_problem([4, 3, 2], 3) is None
    assert logic.search_walk_problem([4, 3, 2, 1], 3).startswith("visits code 1")
    assert logic.search_walk_problem([5, 6], 6) == "starts at 5"
    assert logic.search_walk_problem([], 4) == "no code visited"
    assert logic.search_walk_problem([4], 4) is None
    assert logic.search_walk_problem([4], 5) is not None
    assert logic.search_walk_problem([4, 5, 6, 7], 5) is not None


def settle_records(*times):
    return {f"case{k}": {"notes": {} if time is None else {"dcc_settle_us": time}} for k, time in enumerate(times)}


def test_dcc_settle_takes_the_longest_in_either_order():
    assert logic.dcc_settle_us(settle_records(6.148, 7.5, None)) == 7.5
    assert logic.dcc_settle_us(settle_records(7.5, 6.148)) == 7.5


def test_dcc_settle_without_a_search_fails_the_row():
    assert logic.dcc_settle_us(settle_records(None, None)) == 1000
    with pytest.raises(logic.LogicError):
        logic.dcc_settle_us(settle_records("6.1"))
