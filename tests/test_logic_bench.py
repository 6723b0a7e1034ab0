import json
import sys
from pathlib import Path

import pytest

import logic
import spicelib

CASES = Path(__file__).parent / "cases"
CURVE = CASES / "dcc_curve_tt.json"
sys.path.insert(0, str(CASES))
import logic_synthetic  # noqa: E402


def test_cases_run_on_synthetic_sweeps(tmp_path):
    """Two cases end to end on Icarus, on the fitted model of synthetic sweeps: the band search walks from
    code 4 to the band nearest 6.0 GHz and the loop locks."""
    corner = spicelib.corner_from_limits("tt")
    curve = logic.read_dcc_curve(CURVE, "tt")
    setup = logic.setup_from_sweeps(logic_synthetic.ring_sweep(), logic_synthetic.pump_sweep(), corner, curve)
    cases = ["start_n24", "illegal_writes"]
    records, results = logic.run_cases(tmp_path, setup, cases)
    read = logic.read_records(records)
    figures, lines = logic.summary(read, logic.failed_tests(results), cases)
    assert figures == {"failures": 0, "cases": 2, "monitor_missed": 0, "monitor_false_flags": 0}, lines
    # At 25 C code 5 runs at 6.30 GHz (count 269) and code 6 at 5.77 GHz (count 246), so the walk stops
    # at code 6 and keeps it, being 10 counts off against 13.
    assert read["start_n24"]["notes"]["band"] == 6
    assert read["start_n24"]["notes"]["search_codes"] == [4, 5, 6]


# recorded duty curve

def test_known_curve_is_read():
    curve = logic.read_dcc_curve(CURVE, "tt")
    assert len(curve["duty_pct"]) == 128
    assert (curve["duty_pct"][0], curve["duty_pct"][64], curve["duty_pct"][127]) == (30.8, 50.0, 68.9)
    assert curve["detector_offset_pct"] == 1.4
    assert (curve["frequency_hz"], curve["input_duty_pct"]) == (7.5e9, 50.0)


def test_default_path_and_override(monkeypatch):
    corner = spicelib.corner_from_limits("tt")
    monkeypatch.delenv("NBC_DCC_CURVE", raising=False)
    assert logic.dcc_curve_path(corner) == logic.ROOT / "benches" / "recorded" / "dcc_curve_tt.json"
    monkeypatch.setenv("NBC_DCC_CURVE", str(CURVE))
    assert logic.dcc_curve_path(corner) == CURVE


def test_missing_curve_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_dcc_curve(tmp_path / "none.json", "tt")


def test_bench_fails_without_its_curve(tmp_path, monkeypatch):
    monkeypatch.delenv("NBC_DCC_CURVE", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("NBC_CORNER", "tt")
    monkeypatch.setattr(logic, "DCC_CURVE_FOLDER", tmp_path)
    with pytest.raises(logic.LogicError, match="no recorded duty curve"):
        logic.main()


def changed(key, value):
    def change(record):
        record[key] = value
        return record
    return change


def dropped(key):
    def change(record):
        del record[key]
        return record
    return change


def duty_at(code, value):
    def change(record):
        record["duty_pct"][code] = value
        return record
    return change


@pytest.mark.parametrize("change", [
    *(dropped(key) for key in logic.DCC_CURVE_KEYS),
    changed("duty_pct", list(range(40, 167))),
    changed("codes", list(range(127))),
    changed("codes", list(reversed(range(128)))),
    changed("corner", "ss"),
    changed("generated_by", ""),
    changed("frequency_hz", 7.5),
    changed("input_duty_pct", 0.5),
    changed("detector_offset_pct", "1.4"),
    changed("detector_offset_pct", float("nan")),
    changed("duty_pct", "50"),
    duty_at(3, "40.0"),
    duty_at(3, None),
    duty_at(3, True),
    duty_at(3, float("inf")),
    duty_at(3, 140.0),
    duty_at(3, 0.45),
    lambda record: [record],
])
def test_garbled_curve_fails(tmp_path, change):
    path = tmp_path / "curve.json"
    path.write_text(json.dumps(change(json.loads(CURVE.read_text()))))
    with pytest.raises(logic.LogicError):
        logic.read_dcc_curve(path, "tt")


@pytest.mark.parametrize("cut", [lambda text: "", lambda text: "{", lambda text: text[:400],
                                 lambda text: text[:-4], lambda text: "not json"])
def test_cut_curve_fails(tmp_path, cut):
    path = tmp_path / "curve.json"
    path.write_text(cut(CURVE.read_text()))
    with pytest.raises(logic.LogicError):
        logic.read_dcc_curve(path, "tt")


def write_case_curve(path=CURVE):
    duties = [round(50.0 + 0.3 * (code - 64), 3) for code in range(128)]
    record = {"generated_by": "tests/test_logic_bench.py (PYTHONPATH=benches python tests/test_logic_bench.py), "
                              "a linear test curve of 0.3 % a code, not a measurement",
              "corner": "tt", "frequency_hz": 7.5e9, "input_duty_pct": 50.0, "codes": list(range(128)),
              "duty_pct": duties, "detector_offset_pct": 1.4}
    path.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    write_case_curve()
