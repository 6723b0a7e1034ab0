from pathlib import Path

import numpy as np
import pytest

import spicelib
from spicelib import SimulationError

CASES = Path(__file__).parent / "cases"
RC_DECK = (CASES / "rc_step.sp").read_text()


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    corner = spicelib.corner_from_limits("tt")
    spicelib.run(folder, "rc", RC_DECK, corner, stop_time=6e-9)
    return folder


def test_run_reports_itself(tmp_path, capfd):
    corner = spicelib.corner_from_limits("tt")
    spicelib.run(tmp_path, "rc", RC_DECK, corner, stop_time=6e-9)
    lines = capfd.readouterr().err.splitlines()
    assert lines[0] == "ngspice rc: started"
    assert lines[-1].startswith("ngspice rc: done, ") and "time points" in lines[-1]
    name, points, cpu = spicelib.RUNS[-1]
    # 6 ns at 10 ps is 600 steps, and the step at 1 ns adds some
    assert name == "rc" and 600 <= points < 1200 and cpu >= 0


def test_progress_reads_the_last_whole_line():
    tail = (CASES / "ngspice_progress.log").read_bytes()
    assert spicelib.reached_time(tail) == pytest.approx(2.04031e-9)
    assert spicelib.reached_time(b"Doing analysis at TEMP = 25\n") is None


def test_time_points_of_a_log():
    assert spicelib.time_points("No. of Data Rows : 301\nTransient timepoints = 618\n") == 618
    assert spicelib.time_points("No. of Data Rows : 301\n") is None


def test_rc_step_has_its_time_constant(rc_run):
    data = spicelib.read_raw(rc_run / "rc.raw")
    t, out = data["time"], data["v(out)"]
    # 1 kohm and 1 pF: 63 % of 0.7 V one nanosecond after the step at 1 ns
    assert np.interp(2e-9, t, out) == pytest.approx(0.7 * (1 - np.exp(-1)), abs=0.01)
    assert data["v(in)"][-1] == pytest.approx(0.7)


def test_cut_raw_file_fails(rc_run, tmp_path):
    blob = (rc_run / "rc.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:len(blob) // 2])
    with pytest.raises(SimulationError, match="cut short"):
        spicelib.read_raw(tmp_path / "cut.raw")


def test_garbled_raw_header_fails(rc_run, tmp_path):
    blob = (rc_run / "rc.raw").read_bytes().replace(b"No. Points:", b"No. Pints:")
    (tmp_path / "bad.raw").write_bytes(blob)
    with pytest.raises(SimulationError):
        spicelib.read_raw(tmp_path / "bad.raw")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no raw file"):
        spicelib.read_raw(tmp_path / "none.raw")


def test_text_raw_file_fails(tmp_path):
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(SimulationError):
        spicelib.read_raw(tmp_path / "text.raw")


def test_aborted_run_with_exit_zero_fails():
    log = "Doing analysis\ntran simulation(s) aborted\nninebandclock run complete\n"
    with pytest.raises(SimulationError, match="aborted"):
        spicelib.check_log(log, 0)


def test_timestep_too_small_fails():
    with pytest.raises(SimulationError):
        spicelib.check_log("Error: Timestep too small; time = 1e-9\n", 0)


def test_log_without_end_mark_fails():
    with pytest.raises(SimulationError, match="end mark"):
        spicelib.check_log("Doing analysis at TEMP = 25\n", 0)


def test_nonzero_exit_fails():
    with pytest.raises(SimulationError, match="exited"):
        spicelib.check_log("ninebandclock run complete\n", 1)


def test_run_that_stops_early_fails(tmp_path):
    corner = spicelib.corner_from_limits("tt")
    with pytest.raises(SimulationError, match="stopped at"):
        spicelib.run(tmp_path, "short", RC_DECK.replace(".tran 10p 6n", ".tran 10p 3n"), corner, stop_time=6e-9)


def test_unknown_corner_fails():
    with pytest.raises(SimulationError):
        spicelib.corner_from_limits("nokit")


def test_figure_refuses_nan(capsys):
    with pytest.raises(SimulationError):
        spicelib.figure("x", float("nan"))
    spicelib.figure("y", 1.5)
    assert capsys.readouterr().out == "y = 1.5\n"


def test_last_figures_print_the_figure_then_cpu(capsys):
    spicelib.last_figures("agreement_pct", lambda: 1.25, "the comparison")
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "agreement_pct = 1.25" and lines[1].startswith("cpu_minutes = ")


def test_a_failed_last_figure_still_prints_cpu_and_fails(capsys):
    def broken():
        raise ValueError("no model")

    spicelib.figure("wander_ps", 0.5)
    with pytest.raises(spicelib.SimulationError, match="the comparison failed"):
        spicelib.last_figures("agreement_pct", broken, "the comparison")
    printed = capsys.readouterr().out
    assert "wander_ps = 0.5" in printed and "cpu_minutes = " in printed and "agreement_pct" not in printed


def test_printed_value_must_appear_once():
    log = "i(vprobe_up1) = 1.750931e-05\ni(vprobe_up12) = -2.5e-06\n"
    assert spicelib.printed(log, "i(vprobe_up1)") == pytest.approx(1.750931e-05)
    assert spicelib.printed(log, "i(vprobe_up12)") == pytest.approx(-2.5e-06)
    with pytest.raises(spicelib.SimulationError):
        spicelib.printed(log, "i(vprobe_up2)")
    with pytest.raises(spicelib.SimulationError):
        spicelib.printed(log + log, "i(vprobe_up1)")
