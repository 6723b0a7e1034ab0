from pathlib import Path

import numpy as np
import pytest

import loopsetup
import measure
import spicelib
from spicelib import SimulationError


def test_levels_of_a_setting():
    levels = loopsetup.Setting(n=24, band=3, code=8, hold="hold_mid").levels()
    assert [levels[f"b{k}"] for k in range(8)] == [1, 1, 1, 0, 0, 0, 0, 0]
    assert [levels[f"d{k}"] for k in range(4)] == [0, 0, 0, 1]
    # M = 12 is 1100 in binary
    assert [levels[f"m{k}"] for k in range(4)] == [0, 0, 1, 1]
    assert (levels["hold_low"], levels["hold_mid"], levels["hold_high"]) == (0, 1, 0)
    assert [levels[f"dcc{k}"] for k in range(7)] == [0, 0, 0, 0, 0, 0, 1]
    assert (levels["chop"], levels["comparator_en"]) == (0, 1)
    assert levels["cp_en"] == 1 and levels["bias_en"] == 1


def test_duty_code_bits_and_range():
    levels = loopsetup.Setting(n=24, duty=101).levels()
    assert [levels[f"dcc{k}"] for k in range(7)] == [1, 0, 1, 0, 0, 1, 1]
    with pytest.raises(spicelib.SimulationError):
        loopsetup.Setting(n=24, duty=128).levels()
    with pytest.raises(spicelib.SimulationError):
        loopsetup.Setting(n=24, duty=-1).levels()


def test_every_input_port_has_a_level():
    assert set(loopsetup.INPUTS) == set(loopsetup.Setting(n=24).levels())


def test_odd_or_out_of_range_n_is_refused():
    corner = None
    for n in (25, 18, 32):
        with pytest.raises(SimulationError):
            loopsetup.core_deck(loopsetup.Setting(n=n), 1e-9, 3e-12, corner, 10e-9)


def test_initial_error_check():
    loopsetup.check_initial_error(395e-12, 400e-12)
    loopsetup.check_initial_error(-430e-12, -400e-12)
    for measured in (350e-12, 445e-12, -400e-12):
        with pytest.raises(SimulationError):
            loopsetup.check_initial_error(measured, 400e-12)
    loopsetup.check_initial_error(-4.8e-12, 0.0, scale=100e-12)
    with pytest.raises(SimulationError):
        loopsetup.check_initial_error(20e-12, 0.0, scale=100e-12)
    with pytest.raises(SimulationError):
        loopsetup.check_initial_error(0.0, 0.0)


def first_error(snap, true_next_div, step):
    """The reference edges that the deck would make from the snapshot, against the divider's real edges."""
    delay = loopsetup.delay_for_step(snap, step)
    reference = delay + loopsetup.REF_EDGE / 2 + np.arange(5) * loopsetup.REF_PERIOD
    divided = true_next_div + np.arange(5) * loopsetup.REF_PERIOD
    errors, _ = measure.pair_edges(reference, divided, loopsetup.REF_PERIOD)
    return errors[0]


def test_a_true_snapshot_gives_the_intended_step():
    snap = loopsetup.Snapshot({}, 1.012e-9)
    for step in (400e-12, -100e-12):
        assert first_error(snap, 1.012e-9, step) == pytest.approx(step)


def test_a_snapshot_off_the_intended_step_fails_the_run():
    # the snapshot says the next divided edge is 100 ps earlier than the divider really gives it
    snap = loopsetup.Snapshot({}, 0.912e-9)
    measured = first_error(snap, 1.012e-9, 400e-12)
    assert measured == pytest.approx(500e-12)
    with pytest.raises(SimulationError, match="off the intended"):
        loopsetup.check_initial_error(measured, 400e-12)


def instance_line(text, name):
    lines = [line.split() for line in text.splitlines() if line.split() and line.split()[0] == name]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0]


def test_bias_run_names_its_blocks_as_pll_core_does():
    """The bias run's node names become .ic entries under xcore, so each of its blocks must sit on the same
    nets as in pll_core, with only the ground named differently."""
    core = (Path(__file__).parents[1] / "spice" / "pll_core.sp").read_text()
    deck = loopsetup.bias_deck(loopsetup.Setting(n=24, band=2, code=10), 0.3129, {"xbias.gr": 0.41, "vbp": 0.35})
    for name in ("xpump", "xladder", "xhold", "xbias"):
        ours = ["vss" if net == "0" else net for net in instance_line(deck, name)]
        assert ours == instance_line(core, name)
    assert "vvctrl vctrl 0 0.3129" in deck
    assert ".ic v(xbias.gr)=0.41 v(vbp)=0.35" in deck
    # code 10 on the pump, the detector idle: up and dn low, their complements high
    for name, level in (("d0", "0"), ("d1", "{vdd}"), ("d3", "{vdd}"), ("up", "0"), ("upb", "{vdd}"),
                        ("dn", "0"), ("dnb", "{vdd}"), ("cp_en", "{vdd}")):
        assert f"v{name} {name} 0 {level}" in deck


def test_node_voltages_keep_the_circuit_nodes_only():
    time = np.array([0.0, 1e-9, 2e-9])
    data = {"time": time, "v(xcore.n1)": np.array([0.0, 0.2, 0.6]), "v(xcore.xpump.mid)": np.full(3, 0.3),
            "v(vdd)": np.full(3, 0.7), "v(s_ref)": np.full(3, 0.7), "v(ref)": np.full(3, 0.7),
            "v(xcore.xring.n#internal)": np.ones(3), "i(vsupply)": np.ones(3), "v(cp_en)": np.zeros(3)}
    values = loopsetup.node_voltages(data, 1.5e-9, {"vdd", "ref", "cp_en"})
    assert values == {"xcore.n1": pytest.approx(0.4), "xcore.xpump.mid": pytest.approx(0.3)}
    assert loopsetup.node_voltages(data, 2e-9, set())["ref"] == pytest.approx(0.7)


def test_node_voltages_of_a_run_without_nodes_fail():
    with pytest.raises(SimulationError):
        loopsetup.node_voltages({"time": np.arange(3.0), "i(vsupply)": np.ones(3)}, 1.0, set())


def test_from_rest_lowers_the_filter_by_its_kick(monkeypatch):
    monkeypatch.setattr(loopsetup.spicelib, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(loopsetup.spicelib, "read_raw",
                        lambda path: {"time": np.array([0.0, 2e-11]), "v(xbias.ref_filt)": np.array([0.3650, 0.3645])})
    corner = spicelib.corner_from_limits("tt")
    state = {"xbias.ref_filt": 0.3630, "xbias.ref_gate": 0.3631, "vbp": 0.35}
    started = loopsetup.from_rest(Path("."), corner, 0, state, 0.35)
    assert started["xbias.ref_filt"] == pytest.approx(0.3630 - 1.5e-3)
    assert started["vbp"] == 0.35 and state["xbias.ref_filt"] == 0.3630
    with pytest.raises(SimulationError, match="ref_filt"):
        loopsetup.from_rest(Path("."), corner, 0, {"vbp": 0.35}, 0.35)


def test_oscillator_deck_puts_the_adjuster_on_n2_only_when_asked():
    plain = loopsetup.oscillator_deck(4, source="0.35")
    assert "xbuffer n2 fclk vdd 0 clock_buffer" in plain
    assert not any(line.startswith("xdcc") for line in plain)
    carried = loopsetup.oscillator_deck(4, source="0.35", adjuster=True)
    assert "xdcc n2 adjusted dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 vdd 0 dcc_adjust" in carried
    assert "xbuffer adjusted fclk vdd 0 clock_buffer" in carried
    # centre code 64: only the top bit high
    assert "vdcc6 s_dcc6 0 {vdd}" in carried
    assert all(f"vdcc{k} s_dcc{k} 0 0" in carried for k in range(6))
