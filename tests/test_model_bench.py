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


def ring_freqs(band):
    """Nine bands 9 % apart, 6.08 GHz at mid-window on band 4 (count 259 at N = 24), gain 0.9 f a volt."""
    return 8.6e9 / 2 ** (band / 8) * (1 + 0.9 * (VOLTS - 0.35))


def ramp_run(folder, corner, band, temperature, bias, step=blocks.RING_STEP):
    return ring_freqs(band), 0.01, step


def pump_sweep(folder, corner, codes=range(1, 16)):
    return {code: {direction: (VOLTS.copy(), np.full(VOLTS.size, code * 2.2e-6)) for direction in ("up", "down")}
            for code in codes}


def detector_charge(folder, corner, offsets, code, vctrl=None, log=None, warm_cycles=2, closing_zero=True,
                    start=blocks.DETECTOR_START, tail=0.0):
    offsets = np.asarray(offsets, dtype=float)
    return offsets, code * 2.2e-6 * offsets


def rows(ring, pump, filter, corner, trim_target, log=None, detector_gain=1.0):
    return {name: detector_gain for name in bench.ROWS}


@pytest.fixture
def stand_ins(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.blocks, "ramp_run", ramp_run)
    monkeypatch.setattr(bench.loopsetup, "bias_start", lambda folder, corner, vctrl, temperature: {})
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


def failing_ring(folder, corner, band, temperature, bias, step=blocks.RING_STEP):
    raise spicelib.SimulationError("ngspice exited with 1")


def falling_ring(folder, corner, band, temperature, bias, step=blocks.RING_STEP):
    freqs, split, step = ramp_run(folder, corner, band, temperature, bias, step)
    return (freqs[::-1] if band == 5 and temperature == 0 else freqs), split, step


def wrong_way_pump(folder, corner, codes=range(1, 16)):
    sweep = pump_sweep(folder, corner, codes)
    first = min(sweep)
    sweep[first]["down"] = (VOLTS, -sweep[first]["down"][1])
    return sweep


@pytest.mark.parametrize("name, stand_in", [("ramp_run", failing_ring), ("ramp_run", falling_ring),
                                            ("pump_sweep", wrong_way_pump)])
def test_a_failed_block_or_fit_exits_non_zero(stand_ins, monkeypatch, capsys, name, stand_in):
    monkeypatch.setattr(bench.blocks, name, stand_in)
    with pytest.raises(SystemExit) as exit:
        spicelib.main_guard(bench.guarded)
    assert exit.value.code != 0
    assert "bench failed" in capsys.readouterr().out


def test_a_dead_zone_shows_in_the_figure(stand_ins, monkeypatch, capsys):
    def dead(folder, corner, offsets, code, vctrl=None, log=None, **options):
        offsets = np.asarray(offsets, dtype=float)
        return offsets, 1e-6 * np.sign(offsets) * np.maximum(np.abs(offsets) - 1e-12, 0)

    monkeypatch.setattr(bench.blocks, "detector_charge", dead)
    bench.guarded()
    assert figures(capsys.readouterr().out)["detector_gain_error_pct"] == pytest.approx(100 * (1 - 0.5 / 0.95))


def test_bench_finds_the_model_package_not_itself():
    assert bench.RingModel.__module__ == "model.ring"
    assert blocks.ramp_run is not None


def test_a_missing_row_fails(stand_ins, monkeypatch):
    monkeypatch.setattr(bench, "bench_rows", lambda *args, **kwargs: {"crossover_min_mhz": 5.0})
    with pytest.raises(SystemExit) as exit:
        spicelib.main_guard(bench.guarded)
    assert exit.value.code != 0


def test_the_loop_rows_carry_the_gain_near_zero(stand_ins, monkeypatch, capsys):
    # half again as much charge a picosecond within 5 ps of zero: slope 1.5 k there, (20 + 2.5) / 20 k at
    # 20 ps, so the loop sees 1.5 / 1.125 of the pump's gain
    def steep(folder, corner, offsets, code, vctrl=None, log=None, **options):
        offsets = np.asarray(offsets, dtype=float)
        return offsets, 1e-6 * (offsets + 0.5 * np.clip(offsets, -5e-12, 5e-12))

    monkeypatch.setattr(bench.blocks, "detector_charge", steep)
    bench.guarded()
    printed = figures(capsys.readouterr().out)
    assert printed["detector_gain_ratio"] == pytest.approx(4 / 3, rel=1e-3)
    assert printed["crossover_max_mhz"] == pytest.approx(4 / 3, rel=1e-3)


def test_every_row_is_printed_when_some_n_fails_to_calibrate(stand_ins, monkeypatch, capsys):
    # hot bands 20 % slow, so N = 30 can't calibrate at 105 C; short ramp and lock runs keep it quick
    def slow_hot_ring(folder, corner, band, temperature, bias, step=blocks.RING_STEP):
        freqs, split, step = ramp_run(folder, corner, band, temperature, bias, step)
        return (8.0 / 8.6 * 0.8 * freqs if temperature == 105 else freqs), split, step

    monkeypatch.setattr(bench.blocks, "ramp_run", slow_hot_ring)
    monkeypatch.setattr(bench, "bench_rows", functools.partial(bench_rows, ramp_time=2e-6))
    monkeypatch.setattr("model.timedomain.LOCK_RUN", 2e-6)
    bench.guarded()
    printed = figures(capsys.readouterr().out)
    assert set(bench.ROWS) <= set(printed)
    assert printed["search_failures"] >= 1
    assert printed["crossover_min_mhz"] == 0 and printed["crossover_min_spread_mhz"] == 0
    assert printed["crossover_max_mhz"] == pytest.approx(250) and printed["phase_margin_min_spread_deg"] == 0
    assert printed["ramp_slips"] >= 1 and printed["lock_time_us"] == pytest.approx(2.0)


def test_only_the_bands_that_the_searches_reach_are_swept(stand_ins, monkeypatch, tmp_path):
    runs = []

    def counted(folder, corner, band, temperature, bias, step=blocks.RING_STEP):
        runs.append((band, temperature))
        return ramp_run(folder, corner, band, temperature, bias, step)

    monkeypatch.setattr(bench.blocks, "ramp_run", counted)
    ring = bench.measure_blocks(tmp_path, CORNER, None)[0]
    # N = 20 searches from band 4 up to band 7 (counts 311, 285, 261, 240), N = 30 down to band 1 (269)
    assert sorted(set(runs)) == [(band, temperature) for band in range(1, 8) for temperature in (0, 105)]
    assert len(runs) == len(set(runs))
    assert ring.frequency(5, 0.35, 50) == pytest.approx(ring_freqs(5)[16])
    assert ring.bands == list(range(1, 8))


def test_a_band_outside_the_ring_fails(tmp_path):
    ring = bench.SweptRing(tmp_path, CORNER)
    with pytest.raises(bench.ModelError):
        ring.frequency(9, 0.35, 0)


def test_first_step_keeps_fifty_steps_a_cycle_of_the_fastest_band_it_can_be():
    assert bench.first_step({}, 4, 0.0) == blocks.RING_STEP
    # the other end of the same band
    step = bench.first_step({(4, 0.0): 8.0e9}, 4, 105.0)
    assert step == pytest.approx(1 / (50 * 1.02 * 8.0e9), rel=1e-3) and step <= 1 / (50 * 8.0e9)
    # a faster band from the slower one below it, and a slower band from the faster one above it
    assert bench.first_step({(4, 0.0): 8.0e9, (6, 0.0): 6.8e9}, 3, 0.0) == pytest.approx(
        1 / (50 * 1.02 * 8.0e9 * 1.15), rel=1e-3)
    assert bench.first_step({(4, 0.0): 8.0e9, (2, 105.0): 9.0e9}, 6, 0.0) == pytest.approx(
        1 / (50 * 1.02 * 8.0e9 / 1.06 ** 2), rel=1e-3)


def test_a_coarse_step_that_fails_runs_again_at_the_ring_step(stand_ins, monkeypatch, tmp_path):
    steps = []

    def stiff(folder, corner, band, temperature, bias, step=blocks.RING_STEP):
        steps.append(step)
        if step > blocks.RING_STEP:
            raise spicelib.SimulationError("timestep too small")
        return ramp_run(folder, corner, band, temperature, bias, step)

    monkeypatch.setattr(bench.blocks, "ramp_run", stiff)
    ring = bench.SweptRing(tmp_path, CORNER)
    ring.fastest = {(4, 0.0): 5e9}
    ring.frequency(4, 0.35, 105)
    # both ends of band 4, each first at its own coarse step and then again at the ring step
    assert len(steps) == 4 and min(steps[0::2]) > blocks.RING_STEP and steps[1::2] == [blocks.RING_STEP] * 2


def test_detector_runs_one_warm_cycle_and_no_closing_zero(stand_ins, monkeypatch, tmp_path):
    seen = {}

    def spy(folder, corner, offsets, code, vctrl=None, log=None, **options):
        seen.update(options)
        return detector_charge(folder, corner, offsets, code, vctrl, log)

    monkeypatch.setattr(bench.blocks, "detector_charge", spy)
    bench.measure_blocks(tmp_path, CORNER, None)
    assert seen == {"warm_cycles": 1, "closing_zero": False, "start": pytest.approx(1.1e-9),
                    "tail": pytest.approx(0.9e-9)}
    errors = blocks.detector_errors(bench.OFFSETS, seen["warm_cycles"], seen["closing_zero"])
    assert errors.size == 10 and errors[0] == 0 and errors[-1] == 20e-12


def test_pump_is_swept_at_the_trimmed_codes_only(stand_ins, monkeypatch, tmp_path):
    asked = []

    def spy(folder, corner, codes=range(1, 16)):
        asked.append(list(codes))
        return pump_sweep(folder, corner, codes)

    monkeypatch.setattr(bench.blocks, "pump_sweep", spy)
    _, pump, code, _, _ = bench.measure_blocks(tmp_path, CORNER, None)
    # the synthetic bands share one gain in shares of f, so every N and end trims to code 9
    assert asked == [[9]] and code == 9 and pump.codes == [9]
