import math

import control
import numpy as np
import pytest
from scipy.optimize import brentq

from model import Filter, Loop, ModelError
from model.loop import peak_phase_margin

TREF = 4e-9


def rational(loop):
    s = control.tf("s")
    f = loop.filter
    series = f.c1 * f.c2 / (f.c1 + f.c2)
    return loop.icp * loop.kvco / loop.n * (1 + s * f.r * f.c1) / (s ** 2 * (f.c1 + f.c2) * (1 + s * f.r * series))


def icp_for(ratio, filter, kvco=6e9, n=24):
    """Pump current that puts the crossover ratio times above the zero, by bisection on the model."""
    target = ratio * filter.zero_hz
    return math.exp(brentq(lambda x: Loop(math.exp(x), kvco, n, filter, sampled=False).margins()[0] - target,
                           math.log(1e-7), math.log(1e-2)))


def test_filter_values_scale():
    f = Filter.at(1.2, 0.8)
    assert (f.r, f.c1, f.c2) == pytest.approx((12e3, 8.8e-12, 0.44e-12))
    assert f.pole_hz / f.zero_hz == pytest.approx(21)


def test_impedance_limits():
    f = Filter.at()
    low = 2j * np.pi * 1.0
    assert f.impedance(low) == pytest.approx(1 / (low * (f.c1 + f.c2)), rel=1e-6)
    high = 2j * np.pi * 1e12
    assert f.impedance(high) == pytest.approx(1 / (high * f.c2), rel=1e-3)


def test_margins_match_python_control():
    for icp, n in ((18e-6, 24), (5e-6, 30), (40e-6, 20)):
        loop = Loop(icp, 6e9, n, Filter.at(), sampled=False)
        _, pm, _, wc = control.margin(rational(loop))
        crossover, margin = loop.margins()
        assert crossover == pytest.approx(wc / (2 * math.pi), rel=1e-6)
        assert margin == pytest.approx(pm, abs=1e-4)


def test_peak_is_the_closed_form_at_sqrt21():
    f = Filter.at()
    assert peak_phase_margin(f.c1, f.c2) == pytest.approx(65.38, abs=0.01)
    at_peak = Loop(icp_for(math.sqrt(21), f), 6e9, 24, f, sampled=False).margins()[1]
    assert at_peak == pytest.approx(65.38, abs=0.01)
    for ratio in (math.sqrt(21) / 2, math.sqrt(21) * 2):
        assert Loop(icp_for(ratio, f), 6e9, 24, f, sampled=False).margins()[1] < at_peak - 5


def test_sampling_delay_costs_half_a_period():
    f = Filter.at()
    sampled = Loop(18e-6, 6e9, 24, f)
    bare = Loop(18e-6, 6e9, 24, f, sampled=False)
    (fc, pm), (fc0, pm0) = sampled.margins(), bare.margins()
    assert fc == pytest.approx(fc0)
    assert pm0 - pm == pytest.approx(360 * fc * TREF / 2, rel=1e-6)
    g, g0 = sampled.open_loop(fc), bare.open_loop(fc)
    assert g / g0 == pytest.approx(np.exp(-2j * np.pi * fc * TREF / 2))


@pytest.mark.parametrize("icp, n", [(18e-6, 24), (40e-6, 20)])
def test_sampled_loop_is_the_alias_sum_of_the_continuous_one(icp, n):
    # The loop's impulse response starts at zero with zero slope (three poles, one zero), so sampling it
    # at the edges gives the sum of the continuous open loop over every alias of f.
    loop = Loop(icp, 6e9, n, Filter.at())
    bare = Loop(icp, 6e9, n, Filter.at(), sampled=False)
    aliases = np.arange(-20000, 20001) / TREF
    for f in (0.3e6, 3e6, 10e6, 60e6):
        expected = np.sum(bare.open_loop(f + aliases))
        assert loop.sampled_open_loop(f) == pytest.approx(expected, rel=1e-4)


def test_sampled_loop_lies_between_the_bare_and_delayed_models():
    # The exact sampled loop loses far less than Tref / 2 here (0.6 of 4.9 deg at 6.8 MHz), because C2
    # spreads the pump's charge over about a period; the half-period delay of the model is the bound.
    f = Filter.at()
    for icp, n in ((18e-6, 24), (40e-6, 20), (8e-6, 30)):
        crossover, exact = Loop(icp, 6e9, n, f).sampled_margins()
        fc, delayed = Loop(icp, 6e9, n, f).margins()
        _, bare = Loop(icp, 6e9, n, f, sampled=False).margins()
        assert crossover == pytest.approx(fc, rel=0.02)
        assert delayed < exact < bare
    assert Loop(18e-6, 6e9, 24, f).sampled_margins()[1] == pytest.approx(64.80, abs=0.01)


def test_noise_transfer_limits():
    f = Filter.at()
    loop = Loop(18e-6, 6e9, 24, f)
    assert abs(loop.ref_to_output(1e3)) == pytest.approx(24, rel=1e-3)
    assert abs(loop.vco_to_output(1e3)) < 1e-4
    assert abs(loop.vco_to_output(1e9)) == pytest.approx(1, rel=0.01)
    assert abs(loop.pump_to_output(1e3)) == pytest.approx(2 * math.pi * 24 / 18e-6, rel=1e-3)
    # far above the crossover the resistor's noise reaches Vctrl through C1 / (C1 + C2 + s R C1 C2)
    high = 1e9
    expected = 1 / (2 * math.pi * high * f.r * f.c2) * 6e9 / high
    assert abs(loop.filter_voltage_to_output(high)) == pytest.approx(expected, rel=0.02)


def test_garbled_values_raise():
    with pytest.raises(ModelError):
        Filter(float("nan"), 1e-12, 1e-13)
    with pytest.raises(ModelError):
        Filter(1e4, -1e-12, 1e-13)
    with pytest.raises(ModelError):
        Loop(-1e-6, 6e9, 24, Filter.at())
    with pytest.raises(ModelError):
        Loop(18e-6, float("inf"), 24, Filter.at())
    with pytest.raises(ModelError):
        Loop(1e-30, 1.0, 24, Filter.at()).margins()
