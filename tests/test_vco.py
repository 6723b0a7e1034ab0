import re
from pathlib import Path

import numpy as np
import pytest

import spicelib
import vco


@pytest.fixture
def corner():
    return spicelib.Corner("tt", "tt", 0.7, 25, {"rscale": 1, "cscale": 1, "cwire": 0.15e-15})


def test_push_deck_moves_every_supply_and_holds_vctrl(corner):
    bias = {"vbp": 0.34, "vbn": 0.33, "bias_en": 0.71, "xbias.ref_gate": 0.3}
    text, stop = vco.push_deck(corner, 4, 105, 0.01, bias, 10e9)
    assert "{vdd}" not in text
    assert ".param dsupply=0.01" in text
    assert re.search(r"(?m)^vsupply vdd 0 \{vdd\+dsupply\}$", text)
    # every logic level that is high sits on the moved supply
    assert re.search(r"(?m)^vbias_en s_bias_en 0 \{vdd\+dsupply\}$", text)
    assert re.search(r"(?m)^vvctrl vctrl 0 0\.35$", text)
    assert "v(n2)=0.71" in text and "v(xbias.ref_gate)=0.3" in text
    assert ".temp 105" in text
    assert stop == pytest.approx((vco.PUSH_SETTLE_CYCLES + vco.PUSH_CYCLES) / 10e9)


def test_push_points_straddle_the_supply_at_mid_window(corner):
    points = vco.push_points(corner)
    assert [label for label, _, _ in points] == ["low", "high"]
    assert [offset for _, _, offset in points] == [-vco.PUSH_STEP, vco.PUSH_STEP]
    assert all(vctrl == pytest.approx(0.35) for _, vctrl, _ in points)


def test_push_timing_counts_periods_of_the_ring():
    step, settle, stop = vco.push_timing(10e9)
    assert settle == pytest.approx(0.2e-9)
    assert stop == pytest.approx(0.415e-9)
    # 50 steps a cycle with the headroom for the raised supply
    assert step == pytest.approx(0.1e-9 / 53)
    step, settle, stop = vco.push_timing(2.5e9)
    assert (settle, stop) == (pytest.approx(0.8e-9), pytest.approx(1.66e-9))
    assert step == pytest.approx(0.4e-9 / 53)


def test_push_timing_without_a_frequency_fails():
    from measure import MeasureError
    for frequency in (0.0, float("nan"), -1e9):
        with pytest.raises(MeasureError):
            vco.push_timing(frequency)


def test_fixed_timing_keeps_the_sweep_of_code_0():
    step, spans = vco.fixed_timing(0)
    assert step == pytest.approx(1.6e-12)
    assert spans[0] == (0.0, pytest.approx(0.6e-9), pytest.approx(1.4e-9))
    assert spans[1] == (pytest.approx(1.4e-9), pytest.approx(1.6e-9), pytest.approx(2.2e-9))
    assert spans[-1][2] == pytest.approx(7.8e-9)
    step, spans = vco.fixed_timing(2, vco.LONG)
    assert step == pytest.approx(1.6e-12 * 1.09 ** 2)
    assert spans[1][2] - spans[1][0] == pytest.approx(2.4e-9 * 1.09 ** 2)


def test_planned_timing_counts_periods_at_each_point():
    freqs = np.linspace(4e9, 8e9, len(vco.SHARES))
    step, spans = vco.planned_timing(freqs)
    # 50 steps a cycle at the fastest point, less the plan's headroom
    assert step == pytest.approx(1 / (50 * 1.02 * 8e9))
    start, settled, stop = spans[0]
    assert (start, settled, stop) == (0.0, pytest.approx(0.75e-9), pytest.approx(1.2875e-9))
    start, settled, stop = spans[-1]
    assert settled - start == pytest.approx(1.5 / 8e9)
    assert stop - settled == pytest.approx(2.15 / 8e9)
    assert all(a[2] == b[0] for a, b in zip(spans, spans[1:]))
    _, stretched = vco.planned_timing(freqs, vco.LONG)
    assert stretched[-1][2] - stretched[-1][1] == pytest.approx(3 * 2.15 / 8e9)


def test_last_period_reads_the_latest_whole_period_in_the_window():
    edges = np.array([0.0, 100e-12, 200e-12, 290e-12, 390e-12])
    assert vco.last_period(edges, 50e-12, 300e-12) == pytest.approx(1 / 90e-12)
    assert vco.last_period(edges, 150e-12, 400e-12) == pytest.approx(10e9)
    # a window that holds one edge gives no period
    assert vco.last_period(edges, 150e-12, 250e-12) is None
    assert vco.last_period(edges[:1], 0.0, 1e-9) is None
    from measure import MeasureError
    for garbled in (edges[::-1], np.array([0.0, 100e-12, float("nan")]), np.array([0.0, 0.0, 1e-10])):
        with pytest.raises(MeasureError):
            vco.last_period(garbled, 0.0, 1e-9)


def test_pushed_frequencies_read_a_period_after_the_settle(corner, monkeypatch):
    names = []
    monkeypatch.setattr(vco.spicelib, "run", lambda folder, name, *args, **kwargs: names.append(name))
    rings = {"low": 9.8e9, "high": 10.2e9}

    def raw(path):
        _, stop = vco.push_deck(corner, 4, 0, 0.0, {}, 10e9)
        time = np.linspace(0, stop, 4001)
        # 15 % slower over the first 2.5 cycles, as if the ring were still starting
        frequency = rings[path.stem.split("_")[-1]]
        phase = frequency * time + np.where(time < 2.5e-10, 0.15 * frequency * (2.5e-10 - time), 0.0)
        return {"time": time, "v(fclk)": 0.35 + 0.3 * np.sin(2 * np.pi * phase)}

    monkeypatch.setattr(vco.spicelib, "read_raw", raw)
    low, high = vco.pushed_frequencies(Path("."), corner, 4, 0, {"low": {}, "high": {}}, 10e9)
    assert names == ["push_c4_t0_low", "push_c4_t0_high"]
    assert low == pytest.approx(9.8e9, rel=1e-3)
    assert high == pytest.approx(10.2e9, rel=1e-3)
    # a ring that never runs gives no period to read
    monkeypatch.setattr(vco.spicelib, "read_raw", lambda path: {"time": np.linspace(0, 1e-9, 101),
                                                                "v(fclk)": np.zeros(101)})
    from measure import MeasureError
    with pytest.raises(MeasureError):
        vco.pushed_frequencies(Path("."), corner, 4, 0, {"low": {}, "high": {}}, 10e9)


def test_planned_timing_refuses_garbled_frequencies():
    from measure import MeasureError
    for freqs in ([5e9] * 8, [5e9] * 8 + [float("nan")], [5e9] * 8 + [0.0], [[5e9] * 9]):
        with pytest.raises(MeasureError):
            vco.planned_timing(freqs)


def test_planned_freqs_follow_the_codes_before():
    volts = np.array(vco.SHARES) * 0.7
    cold = {0: (volts, np.full(9, 10e9)), 1: (volts, np.full(9, 9e9))}
    curves = {0: cold, 105: {}}
    # code 2 goes on at the ratio of codes 0 and 1
    assert vco.planned_freqs(curves, 0, 2) == pytest.approx(np.full(9, 8.1e9))
    assert vco.planned_freqs({0: {0: cold[0]}}, 0, 1) == pytest.approx(np.full(9, 10e9 / vco.FIRST_RATIO))
    # code 0 when hot from code 0 cold, and nothing for the first code of all
    assert vco.planned_freqs(curves, 105, 0) == pytest.approx(np.full(9, 10e9))
    assert vco.planned_freqs({0: {}}, 0, 0) is None


def test_staircase_holds_each_share_over_its_span(corner):
    _, spans = vco.planned_timing(np.full(9, 10e9))
    text = vco.staircase(corner, spans)
    values = [float(v) for v in text[4:-1].split()]
    times, levels = values[2::2], values[3::2]
    assert levels[::2] == pytest.approx([share * 0.7 for share in vco.SHARES])
    assert times[-1] == pytest.approx(spans[-1][2])


def test_release_time_finds_the_fast_start_falling():
    time = np.linspace(0, 100e-9, 1001)
    enable = np.where(time > 1e-9, 0.7, 0.0)
    fast = np.where((time > 1.2e-9) & (time < 45e-9), 0.7, 0.0)
    data = {"time": time, "v(bias_en)": enable, "v(xbias.fast)": fast}
    assert vco.release_time(data, 0.35) == pytest.approx(44e-9, abs=0.2e-9)
    from measure import MeasureError
    with pytest.raises(MeasureError):
        vco.release_time(data | {"v(xbias.fast)": np.where(time > 1.2e-9, 0.7, 0.0)}, 0.35)
    with pytest.raises(MeasureError):
        vco.release_time(data | {"v(xbias.fast)": np.zeros_like(time)}, 0.35)


def test_reference_deck_holds_every_seed_with_its_own_copy(corner):
    netlist = spicelib.netlist_text()
    state = {"vbp": 0.34, "vbn": 0.33, "bias_en": 0.7, "ref_gate": 0.3, "xbias.ref_filt": 0.35}
    text = vco.reference_deck(corner, netlist, 0, state)
    # bias nodes named as in the oscillator deck land inside each seed's own bias
    assert "v(xbias1.ref_filt)=0.35" in text and ".xbias." not in text
    assert ".temp 0" in text
    for seed in (1, 30):
        assert re.search(rf"(?m)^xbias{seed} vctrl bias_en vbp{seed} vbn{seed} vdd 0 vco_bias_seed{seed}$", text)
        # the copy is the ring's pmos starve device on this seed's vbp, its drain held at mid-supply
        assert re.search(rf"(?m)^Ncopy{seed} drain{seed} vbp{seed} vdd vdd pmos_slvt l=80n nfin=144 ", text)
        assert re.search(rf"(?m)^vdrain{seed} drain{seed} 0 \{{vdd/2\}}$", text)
        assert f"v(xbias{seed}.ref_gate)=0.3" in text and f"v(vbp{seed})=0.34" in text
    assert "bias_en)=" not in text
    assert text.count(".subckt vco_bias_seed") == 30
    # each seed's bias carries offsets of its own
    first = re.search(r"(?m)^Nn_div .*delvtrand=(\S+)", text.split(".subckt vco_bias_seed2 ")[0])[1]
    second = re.search(r"(?m)^Nn_div .*delvtrand=(\S+)", text.split(".subckt vco_bias_seed2 ")[1])[1]
    assert first != second


def test_starve_copy_needs_the_ring_device():
    with pytest.raises(spicelib.SimulationError):
        vco.starve_copy(".subckt ring_stage in out vbp vbn vdd vss\n.ends ring_stage", "vbp1", 1)


def test_sweep_runs_again_when_short_of_edges_or_steps(corner, monkeypatch):
    names = []
    monkeypatch.setattr(vco.spicelib, "run", lambda folder, name, *args, **kwargs: names.append(name))
    monkeypatch.setattr(vco.loopsetup, "oscillator_deck", lambda *args, **kwargs: [])
    fast = list(np.full(9, 20e9))
    answers = {"c3_t0": [None] + fast[1:], "c3_t0_long": fast, "c3_t0_fine": list(np.full(9, 10e9))}
    monkeypatch.setattr(vco, "read_sweep", lambda folder, name, corner, spans: (answers[name], (0.21, 0.49)))
    volts, freqs, window = vco.sweep(None, corner, 3, 0, {}, np.full(9, 10e9))
    # a point short of edges stretches the dwell; 20 GHz on a plan for 10 GHz is too coarse a step
    assert names == ["c3_t0", "c3_t0_long", "c3_t0_fine"]
    assert freqs == pytest.approx(np.full(9, 10e9))
    assert window == (0.21, 0.49)
    names.clear()
    answers = {"c3_t0": [None] * 9, "c3_t0_long": [None] * 9}
    from measure import MeasureError
    with pytest.raises(MeasureError):
        vco.sweep(None, corner, 3, 0, {}, None)
    assert names == ["c3_t0", "c3_t0_long"]
