import math

import numpy as np
import pytest
from scipy.linalg import expm

from model import Filter, Loop, ModelError
from model.pump import ConstantPump
from model.timedomain import LinearRing, Plant, pair_errors, step_response

TREF = 4e-9
VDD = 0.7
F0 = 24 / TREF


def difference_loop(icp, kvco, n, filter, step, cycles):
    """Detector errors of the sampled loop as a difference equation: charge Icp e_k on C2 at each reference
    edge, exact relaxation of the filter over Tref, next edge moved by kvco Tref / N times the integral of
    Vctrl over the cycle."""
    r, c1, c2 = filter.r, filter.c1, filter.c2
    a = np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    augmented = np.zeros((4, 4))
    augmented[:2, :2], augmented[:2, 2:] = a, np.eye(2)
    m = expm(augmented * TREF)
    relax, integral = m[:2, :2], m[:2, 2:]
    state, error, errors = np.zeros(2), step, []
    for _ in range(cycles):
        errors.append(error)
        state = state + np.array([icp * error / c2, 0.0])
        error -= kvco * TREF / n * (integral[0] @ state)
        state = relax @ state
    return np.array(errors)


def controls(**changes):
    return {"band": 0, "code": 1, "m": 12, "cp_en": 1, "bias_en": 1, "hold": None} | changes


def linear_plant(f0=F0, icp=18e-6, **kwargs):
    return Plant(LinearRing(f0, 6e9, 0.35), ConstantPump(icp), Filter.at(), VDD, 25.0, **kwargs)


@pytest.mark.parametrize("icp, n", [(18e-6, 24), (40e-6, 20)])
def test_step_matches_the_difference_equation(icp, n):
    loop = Loop(icp, 6e9, n, Filter.at())
    expected = difference_loop(icp, 6e9, n, Filter.at(), 20e-12, 150)
    for sign in (1, -1):
        errors = step_response(loop, sign * 20e-12, 0.0, 0.0, 150)
        assert np.max(np.abs(errors - sign * expected)) < 0.005 * 20e-12
    assert np.min(expected) < -0.1 * 20e-12


def test_initial_error_and_static_offset_are_carried():
    loop = Loop(18e-6, 6e9, 24, Filter.at())
    errors = step_response(loop, 400e-12, 0.0, 5e-12, 600)
    assert errors[0] == pytest.approx(400e-12, abs=1e-15)
    assert errors[-1] == pytest.approx(5e-12, abs=0.05e-12)


def test_initial_frequency_error_is_reproduced():
    loop = Loop(18e-6, 6e9, 24, Filter.at())
    for offset in (6e6, -3e6):
        errors = step_response(loop, 0.0, offset, 0.0, 3)
        # a ring fast by df brings the next divided edge Tref df / f earlier
        assert errors[1] - errors[0] == pytest.approx(-TREF * offset / F0, rel=0.01)


def test_free_ring_gives_its_own_count_of_edges():
    plant = linear_plant(f0=F0 * 1.01)
    plant.start(controls(cp_en=0), 0.35, 1e-9)
    edges = []
    for k in range(200):
        edges += plant.cycle(controls(cp_en=0), k * TREF)
    assert len(edges) == 202
    assert np.diff(edges) == pytest.approx(TREF / 1.01, rel=1e-9)
    plant = linear_plant()
    plant.start(controls(), 0.35, 1e-9)
    assert plant.cycle(controls(bias_en=0), 0.0) == []


def test_pump_moves_vctrl_the_right_way():
    for first_edge, sign in ((0.5e-9, 1), (-0.5e-9, -1)):
        plant = linear_plant()
        plant.start(controls(), 0.35, first_edge, time=-2e-9)
        plant.cycle(controls(), 0.0)
        # the reference leads an edge 0.5 ns late, so the pump charges; an edge 0.5 ns early discharges
        assert sign * (plant.vctrl - 0.35) > 0.1 * 18e-6 * 0.5e-9 / Filter.at().c2


def test_hold_pulls_vctrl_with_its_time_constant():
    plant = linear_plant()
    plant.start(controls(cp_en=0), 0.35, 1e-9)
    left = []
    for k in range(2000):
        plant.cycle(controls(cp_en=0, hold="high"), k * TREF)
        left.append(0.49 - plant.vctrl)
    # past the first step across R, Vctrl closes on the tap with the 0.3 us time constant
    assert left[149] / left[74] == pytest.approx(math.exp(-1), rel=0.02)
    assert plant.vctrl == pytest.approx(0.49, abs=1e-4)


@pytest.mark.parametrize("offset, vctrl, high, low", [
    (0.0, 0.50, True, False), (0.0, 0.20, False, True), (0.0, 0.35, False, False),
    (0.02, 0.48, True, False), (-0.02, 0.50, False, False), (-0.02, 0.22, False, True), (0.02, 0.20, False, False)])
def test_comparators_with_offset(offset, vctrl, high, low):
    plant = linear_plant(comparator_offset=offset)
    plant.start(controls(cp_en=0), vctrl, 1e-9)
    plant.cycle(controls(cp_en=0), 0.0)
    assert (plant.above_high, plant.below_low) == (high, low)


def test_garbled_controls_raise():
    plant = linear_plant()
    with pytest.raises(ModelError):
        plant.cycle({"band": 0, "code": 1, "m": 12}, 0.0)
    with pytest.raises(ModelError):
        plant.cycle(controls(hold="top"), 0.0)
    with pytest.raises(ModelError):
        plant.cycle(controls(m=9), 0.0)
    plant.cycle(controls(), 4e-9)
    with pytest.raises(ModelError):
        plant.cycle(controls(), 0.0)
    with pytest.raises(ModelError):
        step_response(Loop(18e-6, 6e9, 24, Filter.at()), 2.5e-9, 0.0, 0.0, 10)


class Scaled:
    """A ring whose every band runs a share faster, wrapped as a bench would wrap the fitted one."""

    def __init__(self, ring, scale):
        self.ring, self.scale = ring, scale

    def __getattr__(self, name):
        return getattr(self.ring, name)

    def frequency(self, band, vctrl, temp_c):
        return self.scale * self.ring.frequency(band, vctrl, temp_c)


def test_plant_reads_the_ring_through_its_frequency():
    plant = Plant(Scaled(LinearRing(F0, 6e9, 0.35), 1.02), ConstantPump(18e-6), Filter.at(), VDD, 25.0)
    plant.start(controls(cp_en=0), 0.35, 1e-9)
    edges = []
    for k in range(100):
        edges += plant.cycle(controls(cp_en=0), k * TREF)
    assert len(edges) == 102


class UnequalPump:
    def __init__(self, up, down):
        self.amps = {"up": up, "down": down}

    def current(self, code, vctrl, direction):
        return self.amps[direction]


@pytest.mark.parametrize("up, down, settled", [(20e-6, 18e-6, -30e-12 * 2 / 18), (18e-6, 20e-6, 30e-12 * 2 / 18)])
def test_reset_pulse_with_unequal_currents_sets_the_static_error(up, down, settled):
    # in lock the net charge of a cycle is zero: the longer pulse goes to the weaker current
    plant = Plant(LinearRing(F0, 6e9, 0.35), UnequalPump(up, down), Filter.at(), VDD, 25.0)
    plant.reset_delay = 30e-12
    plant.start(controls(), 0.35, 0.0, time=-TREF / 2)
    divided = plant.advance(controls(), 0.0)
    for k in range(1500):
        divided += plant.cycle(controls(), k * TREF)
    errors, slips = pair_errors(TREF * np.arange(1500), divided, TREF)
    assert slips == 0
    assert errors[-1] == pytest.approx(settled, abs=0.02e-12)


def drifting_ring(drift=0.04, kvco=6e9):
    """One band, f = F0 + kvco (V - 0.35) at 0 C and drift lower at 105 C, linear in both."""
    from model.ring import RingModel
    volts = np.linspace(0.1, 0.6, 11)
    cold = F0 + kvco * (volts - 0.35)
    return RingModel.fit({0: {0: (volts, cold)}, 105: {0: (volts, cold - drift * F0)}})


@pytest.mark.parametrize("start, stop", [(0, 105), (105, 0)])
def test_ramp_error_is_the_type_two_lag(start, stop):
    # A ring drifting at df/dt needs a mean pump current (C1 + C2) df/dt / kvco, so the detector holds
    # e = Tref (C1 + C2) df/dt / (kvco Icp).
    from model.timedomain import temperature_ramp
    duration = 1e-4
    error, slips = temperature_ramp(drifting_ring(), ConstantPump(18e-6), Filter.at(), VDD, 24, 0, 1,
                                    start, stop, duration=duration)
    expected = TREF * Filter.at().c1 * 21 / 20 * 0.04 * F0 / duration / (6e9 * 18e-6)
    assert slips == 0
    assert error == pytest.approx(expected, rel=0.05)


def test_lock_time_matches_the_settling_of_the_step_response():
    from model.timedomain import LOCK_BAND, lock_time
    ring = drifting_ring(drift=0.0)
    taken = lock_time(ring, ConstantPump(18e-6), Filter.at(), VDD, 0.0, 24, 0, 1, step=0.01)
    # the same loop from a ring 1 % slow against the new reference
    errors = step_response(Loop(18e-6, 6e9, 24, Filter.at(), TREF / 1.01), 0.0, -0.01 * F0, 0.0, 600)
    outside = np.nonzero(np.abs(errors) > LOCK_BAND)[0]
    assert taken == pytest.approx((outside[-1] + 1) * TREF / 1.01, abs=2 * TREF)
    assert 0.2e-6 < taken < 1.5e-6


def curved_ring():
    """Two bands with curved tuning at 0 and 105 C."""
    from model.ring import RingModel
    volts = np.linspace(-0.2, 0.9, 23)
    sweep = {}
    for temp, scale in ((0, 1.0), (105, 0.96)):
        sweep[temp] = {band: (volts, scale * F0 * (1 - 0.1 * band) * (1 + 0.8 * (volts - 0.35) - 0.3 * (volts - 0.35) ** 2))
                       for band in (0, 1)}
    return RingModel.fit(sweep)


def pumped_pump():
    from model.pump import PumpModel
    volts = np.linspace(0.19, 0.51, 9)
    return PumpModel.fit({code: {"up": (volts, code * 2e-6 * (1.1 - 0.3 * volts)),
                                 "down": (volts, code * 2e-6 * (0.9 + 0.3 * volts))} for code in (3, 5)})


@pytest.mark.parametrize("band, code, pieces, step", [(0, 3, 2, 0.0), (1, 5, 4, 0.02), (0, 5, 4, -0.03)])
def test_cycles_give_the_edges_of_cycle_to_the_last_bit(band, code, pieces, step):
    from model.timedomain import locked_plant
    edges, temps, states = [], [], []
    for batch in (False, True):
        plant, setting = locked_plant(curved_ring(), pumped_pump(), Filter.at(), VDD, 20.0, 24, band, code)
        plant.pieces = pieces
        plant.ref_period = TREF / (1 + step)
        reference = plant.ref_period * np.arange(300)
        ramp = [20.0 + 0.2 * k for k in range(reference.size)]
        divided = plant.advance(setting, 0.0)
        if batch:
            divided += plant.cycles(setting, reference, ramp)
        else:
            for edge, temp in zip(reference, ramp):
                plant.temp_c = temp
                divided += plant.cycle(setting, edge)
        edges.append(divided)
        states.append((plant.time, plant.phase, plant.vctrl, plant.zero, plant.up, plant.down, plant.temp_c,
                       plant.above_high, plant.below_low))
    assert len(edges[0]) > 290 and edges[1] == edges[0] and states[1] == states[0]
    # a step of the reference moves the loop, so the runs are not trivially at rest
    if step:
        assert np.ptp(np.diff(edges[0])) > 1e-12


def test_cycles_take_the_slow_path_with_a_hold_or_a_reset_delay():
    from model.timedomain import locked_plant
    edges = []
    for batch in (False, True):
        plant, setting = locked_plant(curved_ring(), pumped_pump(), Filter.at(), VDD, 0.0, 24, 0, 3)
        plant.reset_delay = 30e-12
        plant.ref_period = TREF / 1.01
        reference = plant.ref_period * np.arange(100)
        divided = plant.advance(setting, 0.0)
        if batch:
            divided += plant.cycles(setting, reference)
        else:
            for edge in reference:
                divided += plant.cycle(setting, edge)
        edges.append(divided)
    assert edges[1] == edges[0]


def test_cycles_refuse_garbled_input():
    from model.timedomain import locked_plant
    plant, setting = locked_plant(curved_ring(), pumped_pump(), Filter.at(), VDD, 0.0, 24, 0, 3)
    with pytest.raises(ModelError):
        plant.cycles(setting, [0.0, TREF], [0.0])
    plant.cycles(setting, [0.0, TREF])
    with pytest.raises(ModelError):
        plant.cycles(setting, [0.0])
