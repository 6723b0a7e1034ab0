import io

import numpy as np
import pytest

from model import Filter, Loop, ModelError, bench_rows
from model.calibration import calibrate
from model.pump import PumpModel
from model.ring import RingModel
from model.rows import window_points

VOLTS = np.arange(0.18, 0.5201, 0.01)
VOLTS_PUMP = np.linspace(0.15, 0.55, 9)


class Corner:
    vdd = 0.7


def ring_with(share_cold, share_hot, fastest=8.6e9, slow_hot=1.0):
    def bands(share, scale):
        return {band: (VOLTS, scale * fastest / 2 ** (band / 8) * (1 + share * (VOLTS - 0.35)))
                for band in range(9)}
    return RingModel.fit({0: bands(share_cold, 1.0), 105: bands(share_hot, slow_hot)})


def flat_pump(unit=2.2e-6):
    return PumpModel.fit({code: {"up": (VOLTS_PUMP, np.full(9, code * unit)),
                                 "down": (VOLTS_PUMP, np.full(9, code * unit))} for code in range(1, 16)})


@pytest.fixture(autouse=True)
def short_lock_runs(monkeypatch):
    # the loops here lock in about 0.4 us, so 2 us runs are enough and keep the tests quick
    monkeypatch.setattr("model.timedomain.LOCK_RUN", 2e-6)


def rows(ring, pump=None):
    return bench_rows(ring, pump or flat_pump(), Filter.at(), Corner, 1336, ramp_time=2e-6)


def test_window_points_every_20_mv_with_both_ends():
    points = window_points(0.7)
    assert points[0] == pytest.approx(0.21) and points[-1] == pytest.approx(0.49)
    assert np.diff(points) == pytest.approx(0.02)
    assert window_points(0.665)[-1] == pytest.approx(0.4655)


def test_flat_ring_gives_the_loop_of_its_trim():
    ring = ring_with(1.0, 1.0)
    result = rows(ring)
    expected = []
    for n in range(20, 31, 2):
        cal = calibrate(ring, n, 0.0, 0.7, 1336)
        for v in (0.21, 0.49):
            expected.append(Loop(cal.code * 2.2e-6, ring.gain(cal.band, v, 0.0), n, Filter.at()).margins())
    assert result["crossover_min_mhz"] == pytest.approx(min(c[0] for c in expected) / 1e6, rel=1e-6)
    assert result["crossover_max_mhz"] == pytest.approx(max(c[0] for c in expected) / 1e6, rel=1e-6)
    assert result["phase_margin_min_deg"] == pytest.approx(min(c[1] for c in expected), abs=1e-6)
    assert result["search_failures"] == 0 and result["ramp_slips"] == 0


@pytest.mark.parametrize("cold, hot", [(1.3, 0.8), (0.8, 1.3)])
def test_trim_at_one_end_and_loop_at_the_other(cold, hot):
    # the trim at the strong end and the loop at the weak end give the lowest crossover, whichever end
    # is strong
    result = rows(ring_with(cold, hot))
    flat = rows(ring_with(1.0, 1.0))
    ratio = result["crossover_min_mhz"] / flat["crossover_min_mhz"]
    assert ratio == pytest.approx(0.8 / 1.3, rel=0.12)
    assert result["crossover_max_mhz"] / flat["crossover_max_mhz"] == pytest.approx(1.3 / 0.8, rel=0.12)


def test_detector_gain_scales_the_pump_in_the_loop_rows_only():
    ring = ring_with(1.0, 1.0)
    flat = rows(ring)
    steep = bench_rows(ring, flat_pump(), Filter.at(), Corner, 1336, ramp_time=2e-6, detector_gain=1.4)
    double = bench_rows(ring, flat_pump(unit=1.4 * 2.2e-6), Filter.at(), Corner, 1336, ramp_time=2e-6)
    assert steep["crossover_max_mhz"] == pytest.approx(double["crossover_max_mhz"], rel=1e-9)
    assert steep["crossover_min_mhz"] > 1.2 * flat["crossover_min_mhz"]
    assert steep["ramp_phase_error_ps"] == pytest.approx(flat["ramp_phase_error_ps"], rel=1e-9)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(ModelError):
            bench_rows(ring, flat_pump(), Filter.at(), Corner, 1336, ramp_time=2e-6, detector_gain=bad)


def test_search_failures_are_counted_per_n():
    # Hot bands 20 % slow: at 105 C band 0 counts 218 for N = 30 (search fails) and 234 for N = 28, which
    # passes the search but holds 7.0 GHz too near VH.
    result = rows(ring_with(1.0, 1.0, fastest=8.0e9, slow_hot=0.8))
    assert result["search_failures"] == 2
    with pytest.raises(ModelError):
        rows(ring_with(1.0, 1.0, fastest=3e9))


def test_ramp_error_grows_with_a_faster_drift():
    log = io.StringIO()
    slow = bench_rows(ring_with(1.0, 1.0, slow_hot=0.99), flat_pump(), Filter.at(), Corner, 1336,
                      log=log, ramp_time=4e-6)
    fast = bench_rows(ring_with(1.0, 1.0, slow_hot=0.98), flat_pump(), Filter.at(), Corner, 1336,
                      ramp_time=4e-6)
    assert fast["ramp_phase_error_ps"] == pytest.approx(2 * slow["ramp_phase_error_ps"], rel=0.1)
    assert "ramp 0 to 105 C" in log.getvalue()
