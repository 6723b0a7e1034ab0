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


def ring_with(share_cold, share_hot, fastest=8.6e9, slow_hot=1.0, slow_cold=1.0):
    def bands(share, scale):
        return {band: (VOLTS, scale * fastest / 2 ** (band / 8) * (1 + share * (VOLTS - 0.35)))
                for band in range(9)}
    return RingModel.fit({0: bands(share_cold, slow_cold), 105: bands(share_hot, slow_hot)})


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


LOOP_ROWS = ("crossover_min_mhz", "crossover_max_mhz", "phase_margin_min_deg", "sampled_margin_min_deg",
             "crossover_min_spread_mhz", "crossover_max_spread_mhz", "phase_margin_min_spread_deg",
             "sampled_margin_min_spread_deg")


@pytest.mark.parametrize("ring_args, failing", [
    # hot bands 20 % slow: N = 28 and 30 fail at 105 C, the last N
    ({"fastest": 8.0e9, "slow_hot": 0.8}, [(28, 105.0), (30, 105.0)]),
    # hot bands 30 % fast: N = 20 fails at 105 C, the first N
    ({"slow_hot": 1.3}, [(20, 105.0)]),
    # cold bands 30 % fast: N = 20 fails at 0 C, the first end
    ({"slow_cold": 1.3}, [(20, 0.0)]),
])
def test_a_failed_calibration_fails_every_loop_row(ring_args, failing):
    ring = ring_with(1.0, 1.0, **ring_args)
    for n in range(20, 31, 2):
        for end in (0.0, 105.0):
            assert calibrate(ring, n, end, 0.7, 1336).failed == ((n, end) in failing)
    log = io.StringIO()
    result = bench_rows(ring, flat_pump(), Filter.at(), Corner, 1336, log=log, ramp_time=2e-6)

    # every other case locks well inside the rows, so only the failed case can fail them
    assert result["search_failures"] == len({n for n, _ in failing})
    for name in ("crossover_min_mhz", "crossover_min_spread_mhz"):
        assert result[name] == 0.0
    for name in ("crossover_max_mhz", "crossover_max_spread_mhz"):
        assert result[name] == pytest.approx(250.0)
    for name in ("phase_margin_min_deg", "sampled_margin_min_deg", "phase_margin_min_spread_deg",
                 "sampled_margin_min_spread_deg"):
        assert result[name] == 0.0
    assert result["ramp_phase_error_ps"] == pytest.approx(4000.0)
    assert result["ramp_slips"] == len(failing)
    assert result["lock_time_us"] == pytest.approx(2.0)
    assert log.getvalue().count("calibration failed") == len(failing)


def test_rows_of_a_clean_ring_stay_inside_the_failed_figures():
    result = rows(ring_with(1.0, 1.0))
    assert 3 < result["crossover_min_mhz"] < result["crossover_max_mhz"] < 15
    assert result["phase_margin_min_deg"] > 45 and result["ramp_slips"] == 0
    assert result["ramp_phase_error_ps"] < 1 and result["lock_time_us"] < 1


def crossover(icp, kvco, n, filter):
    """|G| = Icp Kvco |Z(jw)| / (w N) = 1, from the filter's own impedance on a fine grid"""
    f = np.geomspace(1e5, 1e9, 400001)
    w = 2 * np.pi * f
    total = filter.c1 + filter.c2
    z = (1 + 1j * w * filter.r * filter.c1) / (1j * w * total * (1 + 1j * w * filter.r * filter.c1 * filter.c2 / total))
    gain = icp * kvco * np.abs(z) / (w * n)
    return float(np.interp(0.0, -np.log(gain), f))


def test_pump_at_0_9_lowers_the_crossover_of_a_known_loop():
    filter = Filter.at()
    for icp, kvco, n in ((17.6e-6, 6e9, 24), (8e-6, 4e9, 30), (40e-6, 6e9, 20)):
        nominal = crossover(icp, kvco, n, filter)
        expected = crossover(0.9 * icp, kvco, n, filter) / nominal
        assert Loop(icp, kvco, n, filter).margins()[0] == pytest.approx(nominal, rel=1e-4)
        assert Loop(0.9 * icp, kvco, n, filter).margins()[0] / nominal == pytest.approx(expected, rel=1e-4)
        # above the zero and below the pole the crossover follows the pump almost in proportion
        assert 0.86 < expected < 0.93


@pytest.mark.parametrize("unit, weaker_is_worse", [(1.0e-6, True), (4.0e-6, False)])
def test_spread_rows_are_the_loop_at_0_9_and_1_1_of_the_pump(unit, weaker_is_worse):
    ring = ring_with(1.3, 0.8)
    result = rows(ring, flat_pump(unit))
    weak, strong = rows(ring, flat_pump(0.9 * unit)), rows(ring, flat_pump(1.1 * unit))
    assert result["crossover_min_spread_mhz"] == pytest.approx(weak["crossover_min_mhz"], rel=1e-9)
    assert result["crossover_max_spread_mhz"] == pytest.approx(strong["crossover_max_mhz"], rel=1e-9)
    assert result["crossover_min_spread_mhz"] < 0.93 * result["crossover_min_mhz"]
    assert result["crossover_max_spread_mhz"] > 1.07 * result["crossover_max_mhz"]

    # a loop crossing near the zero loses margin with less pump, one near the pole with more
    worse, better = (weak, strong) if weaker_is_worse else (strong, weak)
    assert worse["phase_margin_min_deg"] < better["phase_margin_min_deg"]
    assert result["phase_margin_min_spread_deg"] == pytest.approx(worse["phase_margin_min_deg"], abs=1e-9)
    assert result["sampled_margin_min_spread_deg"] == pytest.approx(worse["sampled_margin_min_deg"], abs=1e-9)
    assert result["phase_margin_min_spread_deg"] < result["phase_margin_min_deg"]
