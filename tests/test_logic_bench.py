import sys
from pathlib import Path

import logic
import spicelib

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import logic_synthetic  # noqa: E402


def test_cases_run_on_synthetic_sweeps(tmp_path):
    """Two cases end to end on Icarus, on the fitted model of synthetic sweeps: the band search walks from
    code 4 to the band nearest 6.0 GHz and the loop locks."""
    corner = spicelib.corner_from_limits("tt")
    setup = logic.setup_from_sweeps(logic_synthetic.ring_sweep(), logic_synthetic.pump_sweep(), corner)
    cases = ["start_n24", "illegal_writes"]
    records, results = logic.run_cases(tmp_path, setup, cases)
    read = logic.read_records(records)
    figures, lines = logic.summary(read, logic.failed_tests(results), cases)
    assert figures == {"failures": 0, "cases": 2, "monitor_missed": 0, "monitor_false_flags": 0}, lines
    # At 25 C code 5 runs at 6.30 GHz (count 269) and code 6 at 5.77 GHz (count 246), so the walk stops
    # at code 6 and keeps it, being 10 counts off against 13.
    assert read["start_n24"]["notes"]["band"] == 6
    assert read["start_n24"]["notes"]["search_codes"] == [4, 5, 6]
