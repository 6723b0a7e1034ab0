import functools
import importlib.util
from pathlib import Path

import numpy as np
import pytest

import blocks
import spicelib
from model.rows import bench_rows

PATH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", PATH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CORNER = spicelib.Corner("tt", "tt", 0.7, 25, {"rscale": 1, "cscale": 1, "cwire": 0.15e-15})
VOLTS = np.linspace(0.19, 0.51, 33)


def ring_sweep(folder, corner, temps=(0, 105), bands=range(9), log=None):
    """Nine bands 9 % apart, 6.08 GHz at mid-window on band 4 (count 259 at N = 24), gain 0.9 f a volt."""
    return {temp: {band: (VOLTS.copy(), 8.6e9 / 2 ** (band / 8) * (1 + 0.9 * (VOLTS - 0.35)))
                   for band in bands} for temp in temps}


def pump_sweep(folder, corner, codes=range(1, 16)):
    return {code: {direction: (VOLTS.copy(), np.full(VOLTS.size, code * 2.2e-6)) for direction in ("up", "down")}
            for code in codes}


def detector_charge(folder, corner, offsets, code, vctrl=None, log=None):
    offsets = np.asarray(offsets, dtype=float)
    return offsets, code * 2.2e-6 * offsets


def rows(ring, pump, filter, corner, trim_target, log=None, detector_gain=1.0):
    return {name: detector_gain for name in bench.ROWS}


@pytest.fixture
def stand_ins(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.blocks, "ring_sweep", ring_sweep)
    monkeypatch.setattr(bench.blocks, "pump_sweep", pump_sweep)
    monkeypatch.setattr(bench.blocks, "detector_charge", detector_charge)
    monkeypatch.setattr(bench, "bench_rows", rows)
    monkeypatch.setattr(bench.spicelib, "current_corner", lambda: CORNER)
    monkeypatch.setattr(bench.spicelib, "work_folder", lambda name: tmp_path)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_figures_of_a_clean_run(stand_ins, capsys):
    bench.guarded()
    printed = figures(capsys.readouterr().out)
    assert set(bench.ROWS) | {"detector_gain_error_pct", "detector_code", "cpu_minutes"} <= set(printed)
    assert printed["detector_gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_detector_code_from_the_trim_at_the_corner(stand_ins, tmp_path):
    ring, _, code, offsets, _ = bench.measure_blocks(tmp_path, CORNER, None)
    # band 4, taps 0.21 and 0.49 V: 6.08 GHz (1 -+ 0.126) counts 453 and 584, and 1170 / 131 is nearest 9
    assert code == 9
    assert offsets == pytest.approx(bench.OFFSETS)


def failing_ring(folder, corner, temps=(0, 105), bands=range(9), log=None):
    raise spicelib.SimulationError("ngspice exited with 1")


def falling_ring(folder, corner, temps=(0, 105), bands=range(9), log=None):
    sweep = ring_sweep(folder, corner, temps, bands)
    sweep[0][3] = (VOLTS, sweep[0][3][1][::-1])
    return sweep


def wrong_way_pump(folder, corner, codes=range(1, 16)):
    sweep = pump_sweep(folder, corner, codes)
    sweep[5]["down"] = (VOLTS, -sweep[5]["down"][1])
    return sweep


@pytest.mark.parametrize("name, stand_in", [("ring_sweep", failing_ring), ("ring_sweep", falling_ring),
                                            ("pump_sweep", wrong_way_pump)])
def test_a_failed_block_or_fit_exits_non_zero(stand_ins, monkeypatch, capsys, name, stand_in):
    monkeypatch.setattr(bench.blocks, name, stand_in)
    with pytest.raises(SystemExit) as exit:
        spicelib.main_guard(bench.guarded)
    assert exit.value.code != 0
    assert "bench failed" in capsys.readouterr().out


def test_a_dead_zone_shows_in_the_figure(stand_ins, monkeypatch, capsys):
    def dead(folder, corner, offsets, code, vctrl=None, log=None):
        offsets = np.asarray(offsets, dtype=float)
        return offsets, 1e-6 * np.sign(offsets) * np.maximum(np.abs(offsets) - 1e-12, 0)

    monkeypatch.setattr(bench.blocks, "detector_charge", dead)
    bench.guarded()
    assert figures(capsys.readouterr().out)["detector_gain_error_pct"] == pytest.approx(100 * (1 - 0.5 / 0.95))


def test_bench_finds_the_model_package_not_itself():
    assert bench.RingModel.__module__ == "model.ring"
    assert blocks.ring_sweep is not None


def test_a_missing_row_fails(stand_ins, monkeypatch):
    monkeypatch.setattr(bench, "bench_rows", lambda *args, **kwargs: {"crossover_min_mhz": 5.0})
    with pytest.raises(SystemExit) as exit:
        spicelib.main_guard(bench.guarded)
    assert exit.value.code != 0


def test_the_loop_rows_carry_the_gain_near_zero(stand_ins, monkeypatch, capsys):
    # half again as much charge a picosecond within 5 ps of zero: slope 1.5 k there, (20 + 2.5) / 20 k at
    # 20 ps, so the loop sees 1.5 / 1.125 of the pump's gain
    def steep(folder, corner, offsets, code, vctrl=None, log=None):
        offsets = np.asarray(offsets, dtype=float)
        return offsets, 1e-6 * (offsets + 0.5 * np.clip(offsets, -5e-12, 5e-12))

    monkeypatch.setattr(bench.blocks, "detector_charge", steep)
    bench.guarded()
    printed = figures(capsys.readouterr().out)
    assert printed["detector_gain_ratio"] == pytest.approx(4 / 3, rel=1e-3)
    assert printed["crossover_max_mhz"] == pytest.approx(4 / 3, rel=1e-3)


def test_every_row_is_printed_when_some_n_fails_to_calibrate(stand_ins, monkeypatch, capsys):
    # hot bands 20 % slow, so N = 30 can't calibrate at 105 C; short ramp and lock runs keep it quick
    def slow_hot_ring(folder, corner, temps=(0, 105), bands=range(9), log=None):
        sweep = ring_sweep(folder, corner, temps, bands)
        if 105 in sweep:
            sweep[105] = {band: (volts, 8.0 / 8.6 * 0.8 * freqs) for band, (volts, freqs) in sweep[105].items()}
        return sweep

    monkeypatch.setattr(bench.blocks, "ring_sweep", slow_hot_ring)
    monkeypatch.setattr(bench, "bench_rows", functools.partial(bench_rows, ramp_time=2e-6))
    monkeypatch.setattr("model.timedomain.LOCK_RUN", 2e-6)
    bench.guarded()
    printed = figures(capsys.readouterr().out)
    assert set(bench.ROWS) <= set(printed)
    assert printed["search_failures"] >= 1
    assert printed["crossover_min_mhz"] == 0 and printed["crossover_min_spread_mhz"] == 0
    assert printed["crossover_max_mhz"] == pytest.approx(250) and printed["phase_margin_min_spread_deg"] == 0
    assert printed["ramp_slips"] >= 1 and printed["lock_time_us"] == pytest.approx(2.0)
