import numpy as np
import pytest

import dutydetector
import spicelib
from measure import MeasureError

VMID = 0.35
LEVEL = np.linspace(VMID - 0.045, VMID + 0.045, 91)


def outputs(threshold, chop, gain=2.5):
    """Preamplifier outputs (ampp, ampn) that balance at threshold, with the swap that chop sets."""
    gap = gain * (LEVEL - threshold)
    if chop == "high":
        gap = -gap
    return 0.55 + gap / 2, 0.55 - gap / 2


def sweep(cases):
    """Raw-file vectors of a sweep, from {seed: (threshold chop low, threshold chop high)}."""
    data = {"v(level)": LEVEL.copy()}
    for seed, pair in cases.items():
        for chop, threshold in zip(dutydetector.CHOPS, pair):
            plus, minus = outputs(threshold, chop)
            data[f"v(xdetector_{chop}{seed}.xcomparator.ampp)"] = plus
            data[f"v(xdetector_{chop}{seed}.xcomparator.ampn)"] = minus
    return data


CASES = {4: (VMID + 3.2e-3, VMID - 2.0e-3), 9: (VMID - 1.1e-3, VMID + 1.5e-3)}


def test_sweep_known_answer():
    found = dutydetector.parse_sweep(sweep(CASES), [4, 9])
    assert set(found) == {4, 9}
    for seed, pair in CASES.items():
        assert found[seed] == pytest.approx(pair, abs=1e-6)


def test_swapped_chop_sign_fails():
    data = sweep(CASES)
    plus, minus = outputs(CASES[4][1], "low")
    data["v(xdetector_high4.xcomparator.ampp)"] = plus
    data["v(xdetector_high4.xcomparator.ampn)"] = minus
    with pytest.raises(MeasureError):
        dutydetector.parse_sweep(data, [4, 9])
    plus, minus = outputs(CASES[9][0], "low")
    with pytest.raises(MeasureError):
        dutydetector.flip_level(LEVEL, minus, plus, "low")


def test_missing_or_garbled_sweep_fails():
    for change in ("no level", "no seed", "nan", "short", "no crossing", "two crossings"):
        data = sweep(CASES)
        name = "v(xdetector_low9.xcomparator.ampp)"
        if change == "no level":
            del data["v(level)"]
        elif change == "no seed":
            del data[name]
        elif change == "nan":
            data[name][40] = np.nan
        elif change == "short":
            data[name] = data[name][:-3]
        elif change == "no crossing":
            data[name] = data[name] + 1.0
        else:
            data[name] = 0.55 + 0.1 * np.cos(80 * (LEVEL - VMID))
        with pytest.raises(MeasureError):
            dutydetector.parse_sweep(data, [4, 9])
    with pytest.raises(MeasureError):
        dutydetector.parse_sweep(sweep(CASES), [4, 5])


def test_decides_high_by_chop():
    pair = (VMID + 3e-3, VMID - 2e-3)
    level = VMID + 1e-3
    assert dutydetector.decides_high(level, pair, 0) is False
    assert dutydetector.decides_high(level, pair, "low") is False
    assert dutydetector.decides_high(level, pair, True) is True
    assert dutydetector.decides_high(level, pair, "high") is True
    assert dutydetector.decides_high(VMID + 4e-3, pair, 0) is True
    assert dutydetector.decides_high(VMID - 3e-3, pair, 1) is False
    assert dutydetector.decides_high(level, {1: pair, 2: (VMID, VMID)}, 0) == {1: False, 2: True}
    for bad in ((pair, 2), (pair, "both"), ((VMID,), 0), ((VMID, np.nan), 0), ({}, 0)):
        with pytest.raises(MeasureError):
            dutydetector.decides_high(level, *bad)


def test_offset_figures_known_answer():
    found = {1: (VMID + 2e-3, VMID - 2e-3), 2: (VMID - 1e-3, VMID + 1e-3), 3: (VMID + 4.5e-3, VMID - 3.5e-3)}
    figures = dutydetector.offset_figures(found, VMID, 0.7)
    assert figures["offset_worst_mv"] == pytest.approx(4.5)
    assert figures["offset_worst_seed"] == 3
    offsets = np.array([2.0, -1.0, 4.0])
    sigma = np.std(offsets, ddof=1)
    assert figures["offset_sigma_mv"] == pytest.approx(sigma)
    assert figures["offset_3sigma_mv"] == pytest.approx(abs(offsets.mean()) + 3 * sigma)
    assert figures["pair_worst_mv"] == pytest.approx(0.5)
    assert figures["pair_worst_seed"] == 3
    assert figures["pair_mean_mv"] == pytest.approx(0.5 / 3)
    assert figures["offset_worst_pct"] == pytest.approx(4.5e-3 / 0.7 * 100)


def test_worst_in_both_orders():
    found = {1: (VMID + 1e-3, VMID - 1e-3), 2: (VMID - 2e-3, VMID + 6e-3), 3: (VMID + 5e-3, VMID - 4e-3)}
    for order in (found, dict(reversed(list(found.items())))):
        figures = dutydetector.offset_figures(order, VMID, 0.7)
        assert figures["offset_worst_mv"] == pytest.approx(6.0) and figures["offset_worst_seed"] == 2
        assert figures["pair_worst_mv"] == pytest.approx(2.0) and figures["pair_worst_seed"] == 2
        assert dutydetector.worst_seeds(order, VMID, 2) == [2, 3]


def test_offset_figures_refuse_garbled_input():
    for bad in ({}, {1: (VMID, VMID)}, {1: (VMID, VMID), 2: (VMID, None)}, {1: (VMID,), 2: (VMID, VMID)},
                [(VMID, VMID), (VMID, VMID)]):
        with pytest.raises(MeasureError):
            dutydetector.offset_figures(bad, VMID, 0.7)


def test_read_decisions_known_answer():
    vdd = 0.7
    time = np.linspace(0, 7e-9, 701)
    first = dutydetector.CLOCK_FALL + 0.2e-9
    second = first + dutydetector.CLOCK_PERIOD
    high_then_low = np.where(time < first, 0.0, np.where(time < second, vdd, 0.0))
    data = {"time": time, "v(out0)": high_then_low, "v(out1)": vdd - high_then_low}
    assert dutydetector.read_decisions(data, 2, vdd) == [[True, False], [False, True]]
    with pytest.raises(MeasureError):
        dutydetector.read_decisions(data, 3, vdd)
    with pytest.raises(MeasureError):
        dutydetector.read_decisions(dict(data, **{"v(out1)": np.full_like(time, vdd / 2)}), 2, vdd)
    with pytest.raises(MeasureError):
        dutydetector.read_decisions({key: value[:400] for key, value in data.items()}, 2, vdd)


def test_sweep_detector_keeps_the_balance_devices():
    netlist = spicelib.netlist_text()
    text = dutydetector.sweep_detector(netlist, 3)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("N")]
    assert any(name.startswith("Nprep_") for name in names) and any(name.startswith("Nlpinp") for name in names)
    assert not any(name.startswith(("Nlatx", "Ninp", "Nsel", "Nout", "Ndec")) for name in names)
    assert all("delvtrand=" in line for line in text.splitlines() if line.startswith("N"))
    assert ".subckt duty_detector_seed3_xcomparator " in text and ".subckt duty_detector_seed3 " in text
    assert text == dutydetector.sweep_detector(netlist, 3) != dutydetector.sweep_detector(netlist, 4)


def test_netlist_from_text_or_path(tmp_path):
    text = spicelib.netlist_text()
    path = tmp_path / "cells.sp"
    path.write_text(text)
    assert dutydetector.netlist_of(text) == text
    assert dutydetector.netlist_of(path) == text == dutydetector.netlist_of(str(path))
    with pytest.raises(MeasureError):
        dutydetector.netlist_of(tmp_path / "missing.sp")
