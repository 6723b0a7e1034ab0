from pathlib import Path

import pytest

import wire_table
from wire_table import TableError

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
    assert wire_table.margin(66.6, 60, None) == pytest.approx(6.6)
    assert wire_table.margin(-62.9, None, -35) == pytest.approx(27.9)
    assert wire_table.margin(-30.0, None, -35) == pytest.approx(-5.0)
    assert wire_table.margin(16.0, 3, 15) == pytest.approx(-1.0)


def test_worst_in_both_orders():
    assert wire_table.worst([70.0, 65.0], 60, None) == 65.0
    assert wire_table.worst([65.0, 70.0], 60, None) == 65.0
    assert wire_table.worst([-50.0, -60.0], None, -35) == -50.0
    assert wire_table.worst([-60.0, -50.0], None, -35) == -50.0


def test_table_of_known_values():
    values = wire_table.read_values(CASES / "wire_values.csv")
    text = wire_table.table(values, wire_table.rows(LIMITS), "abc1234")
    assert "abc1234" in text
    assert "     - 66.6 (+6.6), vco" in text
    assert "     - 65.8 (+5.8), vco" in text
    assert "     - -61.7 (+26.7), loop_short" in text
    assert text.index("* - coverage") < text.index("* - reference_spur")


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(TableError):
        wire_table.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\ncoverage,tt,n/a,mV,schematic\n")
    with pytest.raises(TableError):
        wire_table.read_values(bad)
    other = tmp_path / "other.csv"
    other.write_text("name,corner\ncoverage,tt\n")
    with pytest.raises(TableError):
        wire_table.read_values(other)
    lacking = tmp_path / "lacking.csv"
    lacking.write_text("row,where,value,unit,netlist\ncoverage,tt,84.4,mV,schematic\n")
    with pytest.raises(TableError):
        wire_table.table(wire_table.read_values(lacking), wire_table.rows(LIMITS), "abc1234")


def test_table_goes_between_the_markers():
    document = f"Intro\n\n{wire_table.BEGIN}\n\nold table\n\n{wire_table.END}\n\nAfter\n"
    placed = wire_table.placed(document, "new table\n")
    assert "old table" not in placed and "new table" in placed
    assert placed.startswith("Intro") and placed.endswith("After\n")
    assert wire_table.placed(placed, "newer\n").count("newer") == 1
    for broken in ("no markers\n", f"{wire_table.END}\n{wire_table.BEGIN}\n", document + wire_table.BEGIN):
        with pytest.raises(TableError):
            wire_table.placed(broken, "new table\n")
