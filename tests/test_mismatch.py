import re
from pathlib import Path

import numpy as np
import pytest

import buffer
import mismatch
from measure import MeasureError

CASE = (Path(__file__).parent / "cases" / "matched_block.sp").read_text()


@pytest.fixture
def units(monkeypatch):
    monkeypatch.setitem(mismatch.UNITS, "pair_block", {"Nwide": 1})


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("N")]


def test_split_repeats_the_unit_with_an_offset_each(units):
    text = mismatch.split(CASE, "pair_block", 3, "pair_block_seed3")
    found = devices(text)
    assert [words[0] for words in found] == ["Nwide_0", "Nwide_1", "Nwide_2", "Nwide_3", "Nsingle"]
    wide = dict(word.split("=") for word in found[0][6:])
    assert wide["nfin"] == "1" and float(wide["asej"]) == pytest.approx(1.08e-15)
    assert float(wide["psej"]) == pytest.approx(134e-9)
    single = dict(word.split("=") for word in found[4][6:])
    assert single["nfin"] == "2" and single["asej"] == "2.16e-15"
    shifts = [float(dict(word.split("=") for word in words[6:])["delvtrand"]) for words in found]
    assert len(set(shifts)) == 5
    assert text.splitlines()[0].startswith(".subckt pair_block_seed3 a b vdd vss")
    assert text.splitlines()[-1] == ".ends pair_block_seed3"
    assert "Cwa a vss {cwire}" in text


def test_offsets_follow_seed_and_instance(units):
    def shifts(**keys):
        return re.findall(r"delvtrand=(\S+)", mismatch.split(CASE, "pair_block", **keys))
    assert shifts(seed=1) == shifts(seed=1)
    assert shifts(seed=1) != shifts(seed=2)
    assert shifts(seed=1, instance="above") != shifts(seed=1, instance="below")


def test_offsets_have_the_stated_sigma():
    draws = np.concatenate([mismatch.offsets("comparator", seed, 400) for seed in mismatch.SEEDS])
    assert np.std(draws) == pytest.approx(10e-3, rel=0.05)
    assert abs(np.mean(draws)) < 1e-3
    assert len(mismatch.SEEDS) == 30


def test_split_refuses_what_it_cannot_split(monkeypatch):
    with pytest.raises(MeasureError):
        mismatch.split(CASE, "no_such_block", 1)
    monkeypatch.setitem(mismatch.UNITS, "pair_block", {"Nwide": 3})
    with pytest.raises(MeasureError):
        mismatch.split(CASE, "pair_block", 1)
    monkeypatch.setitem(mismatch.UNITS, "pair_block", {"Nmissing": 1})
    with pytest.raises(MeasureError):
        mismatch.split(CASE, "pair_block", 1)


def test_project_blocks_split_into_their_units():
    import spicelib
    netlist = spicelib.netlist_text()
    for block, count in (("clock_buffer", 58), ("comparator", None), ("charge_pump", None)):
        text = mismatch.split(netlist, block, 1)
        if count:
            assert len(devices(text)) == count


def test_balance_point_of_a_known_offset():
    difference = np.linspace(-0.045, 0.045, 91)
    plus = 0.5 + 2.5 * (difference - 0.0032)
    minus = 0.5 - 2.5 * (difference - 0.0032)
    assert buffer.balance_point(difference, plus, minus) == pytest.approx(0.0032, abs=1e-6)
    with pytest.raises(MeasureError):
        buffer.balance_point(difference, minus, plus)
    with pytest.raises(MeasureError):
        buffer.balance_point(difference, plus + 1.0, minus)
    with pytest.raises(MeasureError):
        buffer.balance_point(difference[:-1], plus, minus)


def test_pump_mismatch_sign():
    assert buffer.mismatch_pct(11e-6, 9e-6) == pytest.approx(20.0)
    assert buffer.mismatch_pct(9e-6, 11e-6) == pytest.approx(-20.0)


def test_preamplifier_keeps_only_its_devices():
    import spicelib
    text = mismatch.split(spicelib.netlist_text(), "comparator", 1, "comparator_above1", instance="above")
    kept = buffer.preamplifier(text)
    names = [line.split()[0] for line in kept.splitlines() if line.startswith("N")]
    assert names and all(name.startswith(buffer.PREAMPLIFIER) for name in names)
    assert any(name.startswith("Nloadn_") for name in names) and "Nlatx_0" not in names
    assert kept.splitlines()[0].startswith(".subckt comparator_above1")
    with pytest.raises(MeasureError):
        buffer.preamplifier(CASE)


def test_worst_pump_seed_in_both_orders():
    currents = {1: (11e-6, 9e-6), 2: (9e-6, 12e-6), 3: (10e-6, 10e-6)}
    seed, share = buffer.worst_mismatch(currents)
    assert seed == 2 and share == pytest.approx(-200 * 3 / 21)
    assert buffer.worst_mismatch(dict(reversed(list(currents.items())))) == (seed, share)
    assert buffer.worst_mismatch({4: (12e-6, 9e-6), 5: (9e-6, 11e-6)})[0] == 4
    with pytest.raises(MeasureError):
        buffer.worst_mismatch({})
    with pytest.raises(MeasureError):
        buffer.worst_mismatch({1: (float("nan"), 9e-6)})


def test_offset_figures_of_known_offsets():
    worst, sigma, spread = buffer.offset_figures([0.002, -0.002])
    assert worst == pytest.approx(2.0) and sigma == pytest.approx(2.0) and spread == pytest.approx(6.0)
    worst, sigma, spread = buffer.offset_figures([0.001, 0.003])
    assert worst == pytest.approx(3.0) and spread == pytest.approx(2.0 + 3.0)
    assert buffer.offset_figures([-0.005, 0.001])[0] == pytest.approx(5.0)
    assert buffer.offset_figures([0.001, -0.005])[0] == pytest.approx(5.0)
    for bad in ([], [0.001], [0.001, float("nan")]):
        with pytest.raises(MeasureError):
            buffer.offset_figures(bad)


def test_pump_spread_of_known_currents():
    # means of 9, 10 and 11 uA: a sample sigma of 1 uA on 10 uA
    currents = {1: (9e-6, 9e-6), 2: (10e-6, 10e-6), 3: (11e-6, 11e-6)}
    assert buffer.spread_pct(currents) == pytest.approx(30.0)
    assert buffer.spread_pct({1: (8e-6, 8e-6), 2: (10e-6, 10e-6), 3: (12e-6, 12e-6)}) == pytest.approx(60.0)
    doubled = {seed: (2 * up, 2 * down) for seed, (up, down) in currents.items()}
    assert buffer.spread_pct(doubled) == pytest.approx(30.0)


def test_pump_spread_takes_the_mean_of_up_and_down():
    assert buffer.spread_pct({1: (12e-6, 8e-6), 2: (10e-6, 10e-6), 3: (8e-6, 12e-6)}) == pytest.approx(0.0, abs=1e-9)
    assert buffer.spread_pct({1: (12e-6, 8e-6), 2: (9e-6, 9e-6), 3: (11e-6, 11e-6)}) == pytest.approx(30.0)


def test_pump_spread_refuses_bad_input():
    for bad in ({}, {1: (10e-6, 10e-6)}, {1: (10e-6, float("nan")), 2: (10e-6, 10e-6)},
                {1: (10e-6, -10e-6), 2: (10e-6, 10e-6)}, {1: (10e-6,), 2: (10e-6, 10e-6)}):
        with pytest.raises(MeasureError):
            buffer.spread_pct(bad)
    with pytest.raises(MeasureError):
        buffer.worst_mismatch({1: (10e-6, 0.0)})
