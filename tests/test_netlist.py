import json

import pytest

import netlist

CASES = netlist.ROOT / "tests" / "cases"


def test_logic_outputs_come_from_flops(tmp_path):
    assert netlist.check(netlist.rtl_sources(), netlist.TOP, netlist.REGISTERED_OUTPUTS, tmp_path) == []


def test_decoded_outputs_are_flagged(tmp_path):
    problems = netlist.check([CASES / "decoded_output.sv"], "decoded_output", ["hold_mid", "cp_en", "locked"],
                             tmp_path)
    assert [problem.split(":")[0] for problem in problems] == ["hold_mid", "cp_en"]


def fake_netlist(path, port_bits, cell_type="$_DFF_P_", pin="Q"):
    module = {"ports": {"out": {"direction": "output", "bits": port_bits}, "clk": {"direction": "input",
                                                                                   "bits": [2]}},
              "cells": {"store": {"type": cell_type, "port_directions": {"C": "input", "D": "input", pin: "output"},
                                  "connections": {"C": [2], "D": [4], pin: [3]}}}}
    path.write_text(json.dumps({"modules": {"top": module}}))
    return path


def test_bits_tied_or_undriven_are_flagged(tmp_path):
    path = fake_netlist(tmp_path / "n.json", [3, "0", 7])
    assert netlist.unregistered_bits(path, "top", ["out"]) == ["out[1]: tied to 0", "out[2]: no cell drives it"]
    assert netlist.unregistered_bits(fake_netlist(tmp_path / "q.json", [3]), "top", ["out"]) == []
    latch = fake_netlist(tmp_path / "l.json", [3], cell_type="$_DLATCH_P_")
    assert netlist.unregistered_bits(latch, "top", ["out"]) == ["out: driven by $_DLATCH_P_ store"]


def test_missing_or_garbled_input_fails(tmp_path):
    path = fake_netlist(tmp_path / "n.json", [3])
    with pytest.raises(netlist.NetlistError):
        netlist.unregistered_bits(path, "top", ["nothing"])
    with pytest.raises(netlist.NetlistError):
        netlist.unregistered_bits(path, "top", ["clk"])
    with pytest.raises(netlist.NetlistError):
        netlist.unregistered_bits(path, "top", [])
    with pytest.raises(netlist.NetlistError):
        netlist.unregistered_bits(path, "other", ["out"])
    with pytest.raises(netlist.NetlistError):
        netlist.unregistered_bits(tmp_path / "none.json", "top", ["out"])
    cut = tmp_path / "cut.json"
    cut.write_text(path.read_text()[:60])
    with pytest.raises(netlist.NetlistError):
        netlist.unregistered_bits(cut, "top", ["out"])
    with pytest.raises(netlist.NetlistError):
        netlist.check([tmp_path / "missing.sv"], "top", ["out"], tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlist.NetlistError):
        netlist.synthesise([CASES / "decoded_output.sv"], "decoded_output", tmp_path / "n.json")
