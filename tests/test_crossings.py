import pytest

import crossings
from crossings import ResultError


def result_text(crossing="ss_cold", bench="vco", code=0, output="cover_margin_mv = 71.25\ncpu_minutes = 9.5\n",
                tail=""):
    process, vdd, temp, scale = crossings.CROSSINGS[crossing]
    text = (f"crossing: {crossing}\nbench: {bench}\nprocess: {process}\nvdd: {vdd:g}\ntemp: {temp:g}\n"
            f"rscale: {scale:g}\ncscale: {scale:g}\ncwire: 1.5e-16\ncommit: 774d4f2\nexit: {code}\n"
            f"wall_minutes: 10.40\ncpu_minutes: 9.60\ndeck_header: matches (38 decks)\n--- stdout\n{output}")
    return text + (f"--- stderr tail\n{tail}" if tail else "")


def place(runs, crossing, bench, text):
    folder = runs / crossing / bench
    folder.mkdir(parents=True)
    (folder / "result.txt").write_text(text)
    return folder / "result.txt"


def test_figure_is_read_and_tabled(tmp_path):
    path = place(tmp_path, "ss_cold", "vco", result_text())
    result = crossings.read_result(path)
    assert result["exit"] == 0 and result["cpu_minutes"] == pytest.approx(9.6)
    assert result["figures"] == {"cover_margin_mv": 71.25, "cpu_minutes": 9.5}

    text = crossings.table_text(crossings.read_runs(tmp_path))
    assert "at commit 774d4f2" in text
    row = next(line for line in text.splitlines() if line.startswith("cover_margin_mv"))
    assert row.split() == ["cover_margin_mv", "71.25"]
    assert "Not run at ff_hot_low, ff_passives_high, ss_passives_low." in text
    assert "No run of model or buffer is recorded." in text
    note = crossings.paragraph(crossings.DECK_NOTES["vco"])[0]
    assert "duty adjuster" in crossings.DECK_NOTES["vco"]
    assert text.index("cover_margin_mv") < text.index(note)


def test_failed_run_is_kept_with_its_last_lines(tmp_path):
    output = "crossover_min_mhz = 2.81\nbench failed: the calibration at N = 24 and 0 C fails\n"
    tail = "Traceback (most recent call last):\nModelError: search failed\n"
    place(tmp_path, "ff_hot_low", "model", result_text("ff_hot_low", "model", 1, output, tail))
    place(tmp_path, "ss_cold", "model", result_text("ss_cold", "model", 0, "crossover_min_mhz = 3.5\n"))
    result = crossings.read_runs(tmp_path)["model"]["ff_hot_low"]
    assert result["exit"] == 1 and result["figures"] == {"crossover_min_mhz": 2.81}
    assert result["failure"][0].startswith("bench failed: the calibration")
    assert result["failure"][-1] == "ModelError: search failed"

    text = crossings.table_text(crossings.read_runs(tmp_path))
    status = next(line for line in text.splitlines() if line.startswith("exit status"))
    assert status.split() == ["exit", "status", "0", "1,", "failed"]
    assert "The run at ff_hot_low failed with exit status 1" in text
    assert "   ModelError: search failed" in text
    assert "duty adjuster" not in text


@pytest.mark.parametrize("text", [
    "",
    result_text().replace("--- stdout\n", ""),
    result_text().replace("exit: 0\n", ""),
    result_text().replace("exit: 0", "exit: zero"),
    result_text().replace("wall_minutes: 10.40", "wall_minutes: long"),
    result_text().replace("crossing: ss_cold", "crossing: tt"),
    result_text().replace("bench: vco", "bench vco"),
    result_text(output="cover_margin_mv = 71.25 mV\n"),
    result_text(output="cover_margin_mv = \n"),
    result_text(output=""),
    result_text(output="bench failed: no raw file\n"),
])
def test_garbled_result_fails(tmp_path, text):
    path = place(tmp_path, "ss_cold", "vco", text)
    with pytest.raises(ResultError):
        crossings.read_result(path)
    with pytest.raises(ResultError):
        crossings.read_runs(tmp_path)


def test_missing_result_file_fails(tmp_path):
    place(tmp_path, "ss_cold", "vco", result_text())
    (tmp_path / "ss_cold" / "model").mkdir()
    with pytest.raises(ResultError, match="no result file"):
        crossings.read_runs(tmp_path)


def test_result_in_the_wrong_folder_fails(tmp_path):
    place(tmp_path, "ff_hot_low", "vco", result_text())
    with pytest.raises(ResultError, match="holds the result of vco at ss_cold"):
        crossings.read_runs(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(ResultError, match="no runs"):
        crossings.read_runs(tmp_path / "absent")


def test_every_crossing_sets_its_own_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.sp")
    env = crossings.corner_environment("ff_hot_low", tmp_path)
    assert (env["SIGNOFF_PROCESS"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]) == ("ff", "0.665", "105")
    assert env["SIGNOFF_RSCALE"] == env["SIGNOFF_CSCALE"] == "0.8" and env["SIGNOFF_CWIRE"] == "1.5e-16"
    assert "SIGNOFF_HEADER" not in env and "SIGNOFF_NETLIST" not in env
    assert crossings.expected_header("ff_hot_low")[0] == "7nm_FF.pm"


def test_deck_with_another_corner_is_caught(tmp_path):
    header = "* c0_t0 at ss_cold\n.include models/7nm_SS.pm\n.temp 0\n.param vdd=0.665\n"
    passives = ".param rscale=1.2\n.param cscale=1.2\n.param cwire=1.5e-16\n"
    (tmp_path / "c0_t0.sp").write_text(header + passives + ".subckt ring_stage in out\n.temp 105\n")
    assert crossings.check_decks("ss_cold", tmp_path) == "matches (1 decks)"
    (tmp_path / "c1_t0.sp").write_text(header.replace("0.665", "0.7") + passives + ".subckt ring_stage in out\n")
    assert crossings.check_decks("ss_cold", tmp_path) == "c1_t0.sp lacks .param vdd=0.665"
    (tmp_path / "empty").mkdir()
    assert crossings.check_decks("ss_cold", tmp_path / "empty") == "no deck written"
