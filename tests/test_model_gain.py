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
