from pathlib import Path

import pytest

import datasheet_tables
from datasheet_tables import TableError

CASES = Path(__file__).parent / "cases"
LIMITS = """
[[spec]]
name = "coverage"
figure = "vco.cover_margin_mv"
min = 60
unit = "mV"
[[spec]]
name = "reference_spur"
figure = "loop_short.spur_dbc"
max = -35
unit = "dBc"
[[spec]]
name = "coverage_2x"
figure = "vco.cover_margin_mv"
min = 60
stretch = true
[[spec]]
name = "reference_spur_2x"
figure = "loop_short.spur_dbc"
max = -35
stretch = true
"""


def test_margins_both_ways():
    assert datasheet_tables.margin(66.6, 60, None) == pytest.approx(6.6)
    assert datasheet_tables.margin(-62.9, None, -35) == pytest.approx(27.9)
    assert datasheet_tables.margin(-30.0, None, -35) == pytest.approx(-5.0)
    assert datasheet_tables.margin(16.0, 3, 15) == pytest.approx(-1.0)


def test_worst_in_both_orders():
    assert datasheet_tables.worst([70.0, 65.0], 60, None) == 65.0
    assert datasheet_tables.worst([65.0, 70.0], 60, None) == 65.0
    assert datasheet_tables.worst([-50.0, -60.0], None, -35) == -50.0
    assert datasheet_tables.worst([-60.0, -50.0], None, -35) == -50.0


def test_table_of_known_values():
    values = datasheet_tables.read_values(CASES / "wire_values.csv")
    text = datasheet_tables.wire_table(values, datasheet_tables.rows(LIMITS), "abc1234")
    assert "abc1234" in text
    assert "     - 66.6 (+6.6), vco" in text
    assert "     - 65.8 (+5.8), vco" in text
    assert "     - -61.7 (+26.7), loop_short" in text
    assert text.index("* - coverage") < text.index("* - reference_spur")


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(TableError):
        datasheet_tables.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\ncoverage,tt,n/a,mV,schematic\n")
    with pytest.raises(TableError):
        datasheet_tables.read_values(bad)
    other = tmp_path / "other.csv"
    other.write_text("name,corner\ncoverage,tt\n")
    with pytest.raises(TableError):
        datasheet_tables.read_values(other)
    lacking = tmp_path / "lacking.csv"
    lacking.write_text("row,where,value,unit,netlist\ncoverage,tt,84.4,mV,schematic\n")
    with pytest.raises(TableError):
        datasheet_tables.wire_table(datasheet_tables.read_values(lacking), datasheet_tables.rows(LIMITS), "abc1234")


BEGIN, END = datasheet_tables.WIRE_MARKERS


def test_table_goes_between_the_markers():
    document = f"Intro\n\n{BEGIN}\n\nold table\n\n{END}\n\nAfter\n"
    placed = datasheet_tables.placed(document, "new table\n")
    assert "old table" not in placed and "new table" in placed
    assert placed.startswith("Intro") and placed.endswith("After\n")
    assert datasheet_tables.placed(placed, "newer\n").count("newer") == 1
    for broken in ("no markers\n", f"{END}\n{BEGIN}\n", document + BEGIN):
        with pytest.raises(TableError):
            datasheet_tables.placed(broken, "new table\n")


PROJECT = """
[[spec]]
name = "detector_gain"
figure = "model.detector_gain_error_pct"
max = 20
unit = "%"
out_of_reach = ["one", "two", "three"]
[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
"""


def results_cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 8]]


def test_results_pick_the_worst_corner_in_both_orders():
    limits = datasheet_tables.rows(LIMITS, PROJECT)
    values = {("coverage", "tt"): [84.4], ("coverage", "ss"): [66.6], ("coverage", "ff"): [79.4],
              ("reference_spur", "tt"): [-64.3], ("reference_spur", "ss"): [-62.2],
              ("detector_gain", "tt"): [17.9], ("detector_gain", "ff"): [23.3]}
    text = datasheet_tables.results_table(values, limits, {"detector_gain", "flow_route"}, "abc1234")
    assert results_cells(text, "coverage") == [">= 60 mV", "66.6 mV", "+6.6", "ss", "vco", "schematic", "met"]
    assert results_cells(text, "reference_spur")[:4] == ["<= -35 dBc", "-62.2 dBc", "+27.2", "ss"]
    values[("coverage", "tt")], values[("coverage", "ss")] = [66.6], [84.4]
    text = datasheet_tables.results_table(values, limits, {"detector_gain", "flow_route"}, "abc1234")
    assert results_cells(text, "coverage")[1:4] == ["66.6 mV", "+6.6", "tt"]
    assert results_cells(text, "detector_gain (project row)") == ["<= 20 %", "23.3 %", "-3.3", "ff", "model",
                                                                  "model", "missed, out of reach after three tries"]
    assert results_cells(text, "flow_route (project row)")[-1] == "not built"
    assert "coverage_2x" not in text and "abc1234" in text


def test_results_without_values_or_source_fail():
    limits = datasheet_tables.rows(LIMITS, PROJECT)
    values = {("coverage", "tt"): [84.4], ("reference_spur", "tt"): [-64.3], ("detector_gain", "tt"): [17.9]}
    with pytest.raises(TableError, match="flow_route"):
        datasheet_tables.results_table(values, limits, set(), "abc1234")
    limits["coverage"] = (60, None, "mV", "nobench", False, False, False)
    with pytest.raises(TableError, match="nobench"):
        datasheet_tables.results_table(values, limits, {"flow_route"}, "abc1234")


def test_pending_row_of_a_bench_not_built_has_no_source():
    limits = datasheet_tables.rows(LIMITS, PROJECT)
    limits["flow_route"] = (None, 0, "", "nobench", False, False, True)
    values = {("coverage", "tt"): [84.4], ("reference_spur", "tt"): [-64.3], ("detector_gain", "tt"): [17.9]}
    text = datasheet_tables.results_table(values, limits, {"flow_route"}, "abc1234")
    assert results_cells(text, "flow_route (project row)")[-3:] == ["nobench", "--", "not built"]
    values[("flow_route", "tt")] = [0]
    with pytest.raises(TableError, match="nobench"):
        datasheet_tables.results_table(values, limits, {"flow_route"}, "abc1234")


def test_pending_rows_read_only_row_keys():
    text = ("ninebandclock:spec:detector_gain   18 % at tt\nfault_layout   not built\n"
            "oscillator_drift   2.2 %\n\nninebandclock:spec:search_replica   1 at ss\n")
    assert datasheet_tables.pending_rows(text) == {"detector_gain", "search_replica"}


def test_deck_note_stands_in_its_row_alone():
    limits = datasheet_tables.rows(LIMITS + """
[[spec]]
name = "search_margin"
figure = "vco.search_margin_mv"
min = 60
unit = "mV"
[[spec]]
name = "search_margin_2x"
figure = "vco.search_margin_mv"
min = 60
stretch = true
""")
    values = {("coverage", "tt"): [84.4], ("coverage_2x", "tt"): [83.6], ("reference_spur", "tt"): [-64.3],
              ("reference_spur_2x", "tt"): [-63.1], ("search_margin", "ff"): [76.5],
              ("search_margin_2x", "ff"): [73.4]}
    note = datasheet_tables.DECK_NOTES["search_margin"]
    assert "duty adjuster" in note and "61.4 mV" in note
    results = datasheet_tables.results_table(values, limits, set(), "abc1234")
    assert results_cells(results, "search_margin")[-1] == f"met, {note}"
    assert results_cells(results, "coverage")[-1] == "met"
    wires = datasheet_tables.wire_table(values, limits, "abc1234")
    assert f"   * - search_margin, {note}" in wires.splitlines()
    assert "   * - coverage" in wires.splitlines()
    assert wires.count(note) == 1 and results.count(note) == 1
