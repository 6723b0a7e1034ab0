import tomllib
from pathlib import Path

import numpy as np
import pytest

import loop_tt
import measure
from measure import MeasureError
from model.loop import Filter

ICP, KVCO = 17.6e-6, 6e9
FILTER = Filter.at()
STATIC = 1.5e-12


def run_at(scale, freq_error=4e6, cycles=100):
    """The model's own step response at N = 24 with Icp Kvco at scale of the fit, standing in for a run"""
    start = np.full(cycles, 400e-12)
    return loop_tt.model_errors(start, ICP, KVCO, FILTER, freq_error, STATIC, scale)


def fitted(errors):
    freq_error, _ = loop_tt.first_cycles(errors, FILTER)
    _, static = measure.settled(errors)
    return loop_tt.gain_ratio(errors, ICP, KVCO, FILTER, freq_error, static)


@pytest.mark.parametrize("freq_error", [4e6, -6e6])
def test_a_loop_at_0_7_of_the_gain_fails_the_ratio_but_not_the_agreement(freq_error):
    errors = run_at(0.7, freq_error)
    ratio = fitted(errors)
    assert ratio == pytest.approx(0.7, rel=0.02)
    # below the row's 0.9, while the trajectories stay within the 20 % of the agreement row
    assert ratio < 0.9
    freq, _ = loop_tt.first_cycles(errors, FILTER)
    unscaled = loop_tt.model_errors(errors, ICP, KVCO, FILTER, freq, measure.settled(errors)[1])
    assert measure.trajectory_difference(errors, unscaled, 400e-12) < 20


@pytest.mark.parametrize("scale", [1.0, 1.3])
def test_the_ratio_follows_the_loop_gain(scale):
    assert fitted(run_at(scale)) == pytest.approx(scale, rel=0.02)


def test_a_lag_step_fits_alike():
    start = np.full(100, -300e-12)
    errors = loop_tt.model_errors(start, ICP, KVCO, FILTER, -2e6, STATIC, 1.2)
    assert fitted(errors) == pytest.approx(1.2, rel=0.02)


def test_short_or_garbled_runs_fail():
    errors = run_at(1.0)
    with pytest.raises(MeasureError):
        fitted(errors[:25])
    with pytest.raises(MeasureError):
        fitted(np.where(np.arange(100) == 50, np.nan, errors))
    with pytest.raises(MeasureError):
        loop_tt.gain_ratio(errors[:, None], ICP, KVCO, FILTER, 4e6, STATIC)


def test_a_gain_beyond_the_fitted_range_fails():
    with pytest.raises(MeasureError):
        fitted(run_at(6.0))


def wander_limit():
    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff/ninebandclock.limits.toml").read_text())
    (row,) = [spec for spec in limits["spec"] if spec.get("figure") == "loop_tt.settled_wander_ps"]
    return row["max"] * 1e-12


def test_the_run_outlasts_the_slow_mode():
    # pump current and ring gain of the loop at tt, and no frequency error to hasten the tail
    errors = loop_tt.model_errors(np.full(loop_tt.CYCLES + 1, loop_tt.STEP), 15.5e-6, 6.32e9, FILTER, 0.0, 0.0)
    wander, _ = measure.settled(errors)
    assert wander < wander_limit()

    # the tail decays by e in 21.1 cycles, so a run 20 cycles shorter leaves 2.58 times the wander
    shorter, _ = measure.settled(errors[:-20])
    assert shorter / wander == pytest.approx(np.exp(20 / 21.1), rel=0.05)


def test_compare_prints_the_agreement_and_returns_the_ratio(monkeypatch, tmp_path, capsys):
    import loopsetup
    import spicelib

    # flat pump and a straight ring of 6 GHz/V round the lock voltage, as the block sweeps would give them
    volts = np.linspace(0.19, 0.51, 33)
    monkeypatch.setattr(loop_tt.blocks, "pump_sweep", lambda folder, corner, codes: {
        code: {direction: (volts, np.full(volts.size, ICP)) for direction in ("up", "down")} for code in codes})
    monkeypatch.setattr(loop_tt.blocks, "ring_sweep", lambda folder, corner, temps, bands: {
        temps[0]: {bands[0]: (volts, 6.0e9 + KVCO * (volts - 0.35))}})
    corner = spicelib.Corner("tt", "tt", 0.7, 25, {"rscale": 1, "cscale": 1, "cwire": 0.15e-15})
    cal = loopsetup.Calibration(loopsetup.Setting(n=24, band=5, code=7), lock_volts=0.35)
    errors = run_at(1.25)
    with open(tmp_path / "log.txt", "w") as log:
        ratio = loop_tt.compare(tmp_path, corner, cal, errors, measure.settled(errors)[1], log)
    assert ratio == pytest.approx(1.25, rel=0.02)
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert printed["model_pump_ua"] == pytest.approx(17.6) and printed["model_kvco_ghz_per_v"] == pytest.approx(6)
    assert printed["initial_frequency_error_mhz"] == pytest.approx(4, abs=1.0)
    assert 5 < printed["agreement_pct"] < 20
    assert (tmp_path / "model_errors.csv").exists()
    assert "loop gain" in (tmp_path / "log.txt").read_text()
