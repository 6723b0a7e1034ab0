import numpy as np
import pytest

from model import ModelError
from model.pump import PumpModel
from model.ring import RingModel

VOLTS = np.arange(0.19, 0.5101, 0.02)


def quadratic(f0, k, curvature):
    return f0 + k * (VOLTS - 0.35) + curvature * (VOLTS - 0.35) ** 2


def ring_sweep():
    cold = {band: (VOLTS, quadratic(8e9 / 1.09 ** band, 9e9, 8e9)) for band in range(3)}
    hot = {band: (VOLTS, quadratic(7.6e9 / 1.09 ** band, 6e9, -5e9)) for band in range(3)}
    return {0: cold, 105: hot}


def test_ring_frequency_and_gain_at_the_ends():
    ring = RingModel.fit(ring_sweep())
    for v in (0.21, 0.3, 0.37, 0.49):
        assert ring.frequency(1, v, 0) == pytest.approx(8e9 / 1.09 + 9e9 * (v - 0.35) + 8e9 * (v - 0.35) ** 2, rel=1e-4)
        assert ring.gain(1, v, 0) == pytest.approx(9e9 + 16e9 * (v - 0.35), rel=0.01)
        assert ring.gain(1, v, 105) == pytest.approx(6e9 - 10e9 * (v - 0.35), rel=0.01)


def test_ring_is_linear_in_temperature():
    ring = RingModel.fit(ring_sweep())
    for temp in (26.25, 78.75):
        weight = temp / 105
        expected = (1 - weight) * ring.frequency(2, 0.33, 0) + weight * ring.frequency(2, 0.33, 105)
        assert ring.frequency(2, 0.33, temp) == pytest.approx(expected)
    assert ring.gain(0, 0.35, 52.5) == pytest.approx(7.5e9, rel=0.01)


def test_ring_extends_straight_past_the_sweep():
    ring = RingModel.fit(ring_sweep())
    top = VOLTS[-1]
    slope = ring.gain(0, top, 0)
    assert ring.frequency(0, top + 0.05, 0) == pytest.approx(ring.frequency(0, top, 0) + 0.05 * slope)
    assert ring.gain(0, top + 0.05, 0) == pytest.approx(slope)


def test_ring_refuses_garbled_sweeps():
    good = ring_sweep()
    with pytest.raises(ModelError):
        RingModel.fit({0: good[0]})
    nan = {0: dict(good[0]), 105: good[105]}
    freqs = quadratic(8e9, 9e9, 0).copy()
    freqs[4] = np.nan
    nan[0][0] = (VOLTS, freqs)
    with pytest.raises(ModelError):
        RingModel.fit(nan)
    folded = {0: dict(good[0]), 105: good[105]}
    freqs = quadratic(8e9, 9e9, 0).copy()
    freqs[4] = freqs[6]
    folded[0][0] = (VOLTS, freqs)
    with pytest.raises(ModelError):
        RingModel.fit(folded)
    short = {0: dict(good[0]), 105: good[105]}
    short[0][0] = (VOLTS, quadratic(8e9, 9e9, 0)[:-1])
    with pytest.raises(ModelError):
        RingModel.fit(short)
    unequal = {0: good[0], 105: {0: good[105][0]}}
    with pytest.raises(ModelError):
        RingModel.fit(unequal)
    ring = RingModel.fit(good)
    with pytest.raises(ModelError):
        ring.frequency(0, 0.35, 120)
    with pytest.raises(ModelError):
        ring.frequency(7, 0.35, 0)


def pump_sweep():
    volts = np.linspace(0.15, 0.55, 21)
    return {code: {"up": (volts, code * (2.2e-6 - 1e-6 * (volts - 0.35))),
                   "down": (volts, code * (2.0e-6 + 2e-6 * (volts - 0.35)))} for code in range(1, 16)}


def test_pump_current_per_code_and_direction():
    pump = PumpModel.fit(pump_sweep())
    assert pump.current(8, 0.30, "up") == pytest.approx(8 * (2.2e-6 + 0.05e-6))
    assert pump.current(8, 0.30, "down") == pytest.approx(8 * (2.0e-6 - 0.1e-6))
    assert pump.current(3, 0.45, "down") == pytest.approx(3 * 2.2e-6)
    assert pump.icp(5, 0.35) == pytest.approx(5 * 2.1e-6)
    assert pump.current(1, 0.60, "up") == pytest.approx(2.2e-6 - 0.25e-6)


def test_pump_refuses_garbled_sweeps():
    bad = pump_sweep()
    bad[4] = {"up": bad[4]["up"]}
    with pytest.raises(ModelError):
        PumpModel.fit(bad)
    bad = pump_sweep()
    bad[0] = bad.pop(1)
    with pytest.raises(ModelError):
        PumpModel.fit(bad)
    bad = pump_sweep()
    volts, amps = bad[2]["down"]
    bad[2]["down"] = (volts, -amps)
    with pytest.raises(ModelError):
        PumpModel.fit(bad)
    bad = pump_sweep()
    volts, amps = bad[2]["up"]
    bad[2]["up"] = (volts, np.where(volts > 0.4, np.nan, amps))
    with pytest.raises(ModelError):
        PumpModel.fit(bad)
    pump = PumpModel.fit({8: pump_sweep()[8]})
    with pytest.raises(ModelError):
        pump.current(7, 0.35, "up")
    with pytest.raises(ModelError):
        pump.current(8, 0.35, "sideways")
