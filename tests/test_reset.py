import pytest

import reset
import spicelib

CLEAN = "reset_tb checks 13917\nreset_tb unknown 0\nreset_tb done\n"
TWO = ("reset_tb unknown output dac at 44000 ps\nreset_tb unknown output reg_rdata at 48000 ps\n"
       "reset_tb checks 100\nreset_tb unknown 2\nreset_tb done\n")


def test_clean_log():
    assert reset.parse_log(CLEAN) == (13917, 0, [])


def test_unknown_outputs_are_counted_and_named():
    assert reset.parse_log(TWO) == (100, 2, ["dac", "reg_rdata"])


@pytest.mark.parametrize("text", [
    "",
    "reset_tb checks 13917\nreset_tb unknown 0\n",
    "reset_tb checks 13917\nreset_tb done\n",
    "reset_tb checks 0\nreset_tb unknown 0\nreset_tb done\n",
    "reset_tb checks 10\nreset_tb unknown 1\nreset_tb done\n",
    "reset_tb checks 10\nreset_tb unknown x\nreset_tb done\n",
])
def test_cut_or_garbled_log_fails(text):
    with pytest.raises(spicelib.SimulationError):
        reset.parse_log(text)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spicelib.SimulationError):
        reset.run(tmp_path)


def test_icarus_finds_an_output_left_unknown(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in reset.RTL:
        text = (reset.ROOT / "rtl" / name).read_text()
        if name == "nbc_sequencer.sv":
            assert text.count("dac                <= 4'd8;") == 1
            text = text.replace("dac                <= 4'd8;", "dac                <= 4'bxxxx;")
        (rtl / name).write_text(text)
    # the in_use register reads dac back
    checks, unknown, names = reset.parse_log(reset.run(tmp_path, rtl))
    assert (unknown, names) == (2, ["dac", "reg_rdata"]) and checks > 10000
    checks, unknown, names = reset.parse_log(reset.run(tmp_path))
    assert (unknown, names) == (0, [])


def test_icarus_finds_an_output_unknown_only_in_reset(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in reset.RTL:
        text = (reset.ROOT / "rtl" / name).read_text()
        if name == "ninebandclock_logic.sv":
            line = "if (!rst_sync_n) comparator_en <= 1'b0;"
            assert text.count(line) == 1
            text = text.replace(line, "if (!rst_sync_n) comparator_en <= 1'bx;")
        (rtl / name).write_text(text)
    checks, unknown, names = reset.parse_log(reset.run(tmp_path, rtl))
    assert (unknown, names) == (1, ["comparator_en"])
