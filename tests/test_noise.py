import numpy as np
import pytest

import noise
from measure import MeasureError

CARRIER = 6e9
LOW, HIGH = 10e3, 125e6
OFFSETS = np.logspace(np.log10(LOW), np.log10(HIGH), 41)


# integration

def test_flat_spectrum_integrates_to_its_closed_form():
    level = 1e-12
    expected = np.sqrt(2 * level * (HIGH - LOW)) / (2 * np.pi * CARRIER)
    got = noise.rms_jitter(OFFSETS, np.full_like(OFFSETS, level), CARRIER, LOW, HIGH)
    assert got == pytest.approx(expected, rel=1e-9)
    # -120 dBc/Hz over 125 MHz at 6 GHz is 0.42 ps
    assert got * 1e12 == pytest.approx(0.4193, abs=1e-3)


def test_inverse_square_spectrum_integrates_to_its_closed_form():
    # L = 1e-7 at 1 MHz falling as 1/f^2: integral is A (1/LOW - 1/HIGH)
    area = 1e-7 * 1e12
    expected = np.sqrt(2 * area * (1 / LOW - 1 / HIGH)) / (2 * np.pi * CARRIER)
    got = noise.rms_jitter(OFFSETS, area / OFFSETS ** 2, CARRIER, LOW, HIGH)
    assert got == pytest.approx(expected, rel=1e-9)


def test_integration_limits_are_cut_inside_a_wider_sweep():
    wide = np.logspace(3, 9, 61)
    got = noise.rms_jitter(wide, np.full_like(wide, 1e-12), CARRIER, LOW, HIGH)
    assert got == pytest.approx(np.sqrt(2e-12 * (HIGH - LOW)) / (2 * np.pi * CARRIER), rel=1e-9)


def test_a_quadrupled_spectrum_doubles_the_jitter():
    base = noise.rms_jitter(OFFSETS, 1e-4 / OFFSETS, CARRIER, LOW, HIGH)
    assert noise.rms_jitter(OFFSETS, 4e-4 / OFFSETS, CARRIER, LOW, HIGH) == pytest.approx(2 * base)


def test_garbled_or_short_spectrum_fails():
    with pytest.raises(MeasureError):
        noise.rms_jitter(OFFSETS, np.full_like(OFFSETS, np.nan), CARRIER, LOW, HIGH)
    with pytest.raises(MeasureError):
        noise.rms_jitter(OFFSETS[5:], np.full(36, 1e-12), CARRIER, LOW, HIGH)
    with pytest.raises(MeasureError):
        noise.rms_jitter(OFFSETS, np.zeros_like(OFFSETS), CARRIER, LOW, HIGH)
    with pytest.raises(MeasureError):
        noise.rms_jitter(OFFSETS[::-1], np.full_like(OFFSETS, 1e-12), CARRIER, LOW, HIGH)
    with pytest.raises(MeasureError):
        noise.rms_jitter([], [], CARRIER, LOW, HIGH)


# sensitivity to phase noise

def test_sinusoidal_isf_with_white_current_gives_the_closed_form():
    # Gamma = cos x has Gamma_rms^2 = 1/2, so L = S / (4 q^2 (2 pi f)^2)
    points = 64
    gamma = np.cos(2 * np.pi * np.arange(points) / points)
    density, q_max = 4e-24, 10e-15
    got = noise.ring_phase_noise(OFFSETS, gamma, np.full(points, density), np.zeros(points), q_max)
    expected = density / (4 * q_max ** 2 * (2 * np.pi * OFFSETS) ** 2)
    assert got == pytest.approx(expected, rel=1e-12)
    # at 1 MHz: 4e-24 / (4e-28 * 3.948e13) = 2.53e-10, -96.0 dBc/Hz
    at_1mhz = noise.ring_phase_noise([1e6], gamma, np.full(points, density), np.zeros(points), q_max)
    assert float(noise.dbc(at_1mhz[0])) == pytest.approx(-95.96, abs=0.02)


def test_doubled_isf_quadruples_and_doubled_density_doubles_the_noise():
    points = 32
    gamma = 0.3 * np.sin(2 * np.pi * np.arange(points) / points) + 0.05
    white, flicker = np.full(points, 1e-24), np.full(points, 1e-18)
    base = noise.ring_phase_noise(OFFSETS, gamma, white, flicker, 5e-15)
    assert noise.ring_phase_noise(OFFSETS, 2 * gamma, white, flicker, 5e-15) == pytest.approx(4 * base)
    assert noise.ring_phase_noise(OFFSETS, gamma, 2 * white, 2 * flicker, 5e-15) == pytest.approx(2 * base)


def test_flicker_upconverts_through_the_mean_of_the_isf_only():
    points = 32
    phase = 2 * np.pi * np.arange(points) / points
    flicker = np.full(points, 1e-18)
    odd = noise.ring_phase_noise(OFFSETS, np.cos(phase), np.zeros(points), flicker, 1e-14)
    assert np.max(odd) < 1e-20
    # Gamma_dc = 0.1: L = 0.01 K / (f 2 q^2 (2 pi f)^2)
    got = noise.ring_phase_noise(OFFSETS, np.cos(phase) + 0.1, np.zeros(points), flicker, 1e-14)
    assert got == pytest.approx(0.01 * 1e-18 / OFFSETS / (2e-28 * (2 * np.pi * OFFSETS) ** 2), rel=1e-9)


def test_flicker_of_separate_devices_adds_in_power():
    # one device conducts while Gamma is +1 and another while it is -1: taken as one source they would cancel,
    # but they are independent, so each gives (0.5 sqrt K)^2
    points = 40
    gamma = np.r_[np.ones(20), -np.ones(20)]
    rising = np.r_[np.full(20, 4e-18), np.zeros(20)]
    falling = rising[::-1]
    got = noise.ring_phase_noise(OFFSETS, gamma, np.zeros(points), np.vstack([rising, falling]), 1e-14)
    expected = 2 * 0.25 * 4e-18 / OFFSETS / (2e-28 * (2 * np.pi * OFFSETS) ** 2)
    assert got == pytest.approx(expected, rel=1e-9)
    single = noise.ring_phase_noise(OFFSETS, gamma, np.zeros(points), rising + falling, 1e-14)
    assert np.max(single) < 1e-9 * np.max(got)


def test_cyclostationary_noise_weights_the_isf_where_it_flows():
    # noise only in the half cycle where Gamma is +1 counts, not the half where it is 0
    points = 40
    gamma = np.r_[np.ones(20), np.zeros(20)]
    on_peak = noise.ring_phase_noise(OFFSETS, gamma, np.r_[np.full(20, 2e-24), np.zeros(20)], np.zeros(points), 1e-14)
    off_peak = noise.ring_phase_noise(OFFSETS, gamma, np.r_[np.zeros(20), np.full(20, 2e-24)], np.zeros(points), 1e-14)
    assert np.max(off_peak) == 0
    assert on_peak == pytest.approx(1e-24 / (2e-28 * (2 * np.pi * OFFSETS) ** 2))


def test_mismatched_or_garbled_noise_inputs_fail():
    with pytest.raises(MeasureError):
        noise.ring_phase_noise(OFFSETS, np.ones(8), np.ones(7), np.ones(8), 1e-14)
    with pytest.raises(MeasureError):
        noise.ring_phase_noise(OFFSETS, np.ones(8), -np.ones(8), np.ones(8), 1e-14)
    with pytest.raises(MeasureError):
        noise.ring_phase_noise(OFFSETS, np.full(8, np.nan), np.ones(8), np.ones(8), 1e-14)
    with pytest.raises(MeasureError):
        noise.ring_phase_noise(OFFSETS, np.ones(8), np.ones(8), np.ones((2, 7)), 1e-14)
    with pytest.raises(MeasureError):
        noise.ring_phase_noise(OFFSETS, np.ones(8), np.ones(8), np.full((2, 8), np.nan), 1e-14)


# sensitivity from edge shifts

def kicked_ring(steps, period=1 / 6e9, spacing=4, phases=None):
    """Edges of a ring whose phase steps by steps (cycles, positive earlier) at kicks spaced spacing cycles."""
    count = len(steps)
    phases = np.linspace(0.05, 0.95, count) if phases is None else np.asarray(phases)
    kicks = (10 + spacing * np.arange(count) + phases) * period
    clean = np.arange(10 + spacing * count + 2) * period
    lead = np.zeros_like(clean)
    for time, step in zip(kicks, steps):
        lead[clean > time] += step * period
    return kicks, clean - lead, clean, clean[-1] + period / 2, phases


def test_edge_shifts_give_each_kick_its_step_and_phase():
    steps = np.array([1e-3, -2e-3, 5e-4, 3e-3, -1e-4])
    kicks, kicked, clean, stop, phases = kicked_ring(steps)
    got_phases, got_steps = noise.kick_response(kicks, kicked, clean, stop)
    assert got_steps == pytest.approx(steps, abs=1e-12)
    # phases are read on the kicked run's edges, which lead by the steps so far
    assert got_phases == pytest.approx(phases + np.r_[0, np.cumsum(steps)[:-1]], abs=1e-9)


def test_steps_are_read_at_the_last_edge_before_the_next_kick():
    # two cycles apart, the first edge after each kick has moved by only half its step
    steps = np.array([2e-3, -1e-3, 4e-3, 1e-3])
    kicks, kicked, clean, stop, _ = kicked_ring(steps, spacing=2, phases=[0.2, 0.4, 0.6, 0.8])
    unsettled = kicked.copy()
    for time, step in zip(kicks, steps):
        first = np.searchsorted(clean, time)
        unsettled[first] += 0.5 * step / 6e9
    _, got = noise.kick_response(kicks, unsettled, clean, stop)
    assert got == pytest.approx(steps, abs=1e-12)


def test_clean_edges_continue_at_their_own_period():
    period = 1 / 5.97e9
    edges = 3e-12 + period * np.arange(10)
    # the first edges of a starting ring come late, and only the last ones set the period
    edges[:3] += [2e-12, 0.5e-12, 0.1e-12]
    continued, got = noise.continued_edges(edges, 5, 40 * period)
    assert got == pytest.approx(period, rel=1e-9)
    assert continued[:10] == pytest.approx(edges, abs=1e-18)
    assert continued[10:] == pytest.approx(3e-12 + period * np.arange(10, 40), abs=1e-18)
    assert continued[-1] < 40 * period


def test_too_few_or_garbled_clean_edges_fail():
    edges = np.arange(10) / 6e9
    with pytest.raises(MeasureError):
        noise.continued_edges(edges[:3], 5, 1e-9)
    with pytest.raises(MeasureError):
        noise.continued_edges(edges[::-1], 5, 1e-9)
    with pytest.raises(MeasureError):
        noise.continued_edges(np.where(edges > 1e-9, np.nan, edges), 5, 3e-9)
    with pytest.raises(MeasureError):
        noise.continued_edges(edges, 5, edges[-1])


def test_late_edges_read_as_negative_sensitivity():
    kicks, kicked, clean, stop, _ = kicked_ring([-2e-3, -2e-3])
    _, got = noise.kick_response(kicks, kicked, clean, stop)
    assert np.all(got < 0)
    gamma = noise.isf(got, 80e-18, 8e-15)
    # 2 pi * 2e-3 * 100
    assert gamma == pytest.approx([-1.2566, -1.2566], abs=1e-3)


def test_isf_on_grid_and_its_moments():
    phases = (np.arange(16) + 0.5) / 16
    gamma = np.cos(2 * np.pi * phases) + 0.2
    grid = noise.on_grid(phases, gamma, 24)
    assert grid.size == 24
    assert noise.gamma_dc(grid) == pytest.approx(0.2, abs=0.01)
    assert noise.gamma_rms(grid) == pytest.approx(np.sqrt(0.5 + 0.04), abs=0.02)
    # samples out of order and past a whole cycle land in the same place
    assert noise.on_grid(phases[::-1] + 1, gamma[::-1], 24) == pytest.approx(grid)


def test_slipped_or_garbled_edges_fail():
    kicks, kicked, clean, stop, _ = kicked_ring([1e-3, 1e-3])
    with pytest.raises(MeasureError):
        noise.kick_response(kicks, kicked[:-1], clean, stop)
    bad = kicked.copy()
    bad[12] = np.nan
    with pytest.raises(MeasureError):
        noise.kick_response(kicks, bad, clean, stop)
    with pytest.raises(MeasureError):
        noise.kick_response(kicks[::-1], kicked, clean, stop)
    with pytest.raises(MeasureError):
        noise.kick_response([], kicked, clean, stop)
    with pytest.raises(MeasureError):
        noise.isf([1e-3], 0.0, 8e-15)
    with pytest.raises(MeasureError):
        noise.on_grid([0.1, 0.1, 0.5], [1, 2, 3], 8)



# frequency from the sensitivity

def test_constant_current_on_a_constant_sensitivity_gives_its_frequency_shift():
    # 0.5 x 2 uA / (2 pi x 5 fC) = 31.83 MHz, and the same current drawn out of the node slows the ring as much
    gamma = np.full(24, 0.5)
    assert noise.isf_frequency_shift(gamma, np.full(24, 2e-6), 5e-15) == pytest.approx(31.8310e6, rel=1e-5)
    assert noise.isf_frequency_shift(gamma, np.full(24, -2e-6), 5e-15) == pytest.approx(-31.8310e6, rel=1e-5)


def test_frequency_shift_agrees_with_the_kicks_that_measured_the_sensitivity():
    # a kick of 80 aC steps the phase by 1e-3 cycles, so 1 uA is 12.5e9 such kicks a second, 12.5 MHz, whatever
    # q_max the sensitivity was scaled by
    for q_max in (3e-15, 8e-15):
        gamma = noise.isf(np.full(16, 1e-3), 80e-18, q_max)
        assert noise.isf_frequency_shift(gamma, np.full(16, 1e-6), q_max) == pytest.approx(12.5e6, rel=1e-9)


def test_frequency_shift_weights_the_current_where_the_ring_is_sensitive():
    phase = 2 * np.pi * np.arange(24) / 24
    gamma = np.cos(phase)
    # in phase: mean of cos^2 is 1/2; in quadrature: nothing
    assert noise.isf_frequency_shift(gamma, 4e-6 * np.cos(phase), 2e-15) == pytest.approx(2e-6 / (4e-15 * np.pi))
    assert noise.isf_frequency_shift(gamma, 4e-6 * np.sin(phase), 2e-15) == pytest.approx(0, abs=1e-3)
    # a current only where Gamma is negative slows the ring
    assert noise.isf_frequency_shift(gamma, np.where(gamma < 0, 1e-6, 0.0), 2e-15) < 0


def test_garbled_frequency_shift_inputs_fail():
    gamma = np.full(24, 0.5)
    current = np.full(24, 1e-6)
    for args in ((gamma, current[:12], 5e-15), (gamma, np.r_[current[:-1], np.nan], 5e-15),
                 (np.r_[gamma[:-1], np.inf], current, 5e-15), (gamma, current, 0.0), (gamma, current, -5e-15),
                 (gamma, current, np.nan), ([0.5], [1e-6], 5e-15), ([], [], 5e-15)):
        with pytest.raises(MeasureError):
            noise.isf_frequency_shift(*args)


# device noise and loop-side densities

def test_white_and_flicker_fit_recovers_both_terms():
    freqs = np.logspace(3, 8, 26)
    white, flicker = noise.white_and_flicker(freqs, 1e-24 + 3e-18 / freqs)
    assert white == pytest.approx(1e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)
    white, flicker = noise.white_and_flicker(freqs, np.full(26, 2e-24))
    assert (white, flicker) == pytest.approx((2e-24, 0), abs=1e-30)


def test_garbled_noise_spectrum_fails():
    with pytest.raises(MeasureError):
        noise.white_and_flicker([1e3, 1e4], [1e-24, np.nan])
    with pytest.raises(MeasureError):
        noise.white_and_flicker([1e3, 1e4], [1e-24, 0.0])
    with pytest.raises(MeasureError):
        noise.white_and_flicker([1e3], [1e-24])


def test_resistor_and_edge_jitter_densities():
    # 10 kOhm at 25 C: 12.8 nV/rtHz
    assert np.sqrt(noise.resistor_density(10e3, 25)) == pytest.approx(12.83e-9, rel=1e-3)
    # white edge jitter on every edge of a 250 MHz reference, unshaped: the phase density integrated over
    # the Nyquist band gives back the jitter
    density = noise.edge_jitter_density(1e-12, 4e-9)
    assert np.sqrt(density * 125e6) / (2 * np.pi / 4e-9) == pytest.approx(1e-12)


def test_frequency_noise_and_shaping():
    offsets = np.array([1e5, 1e6])
    # 1 kHz^2/Hz of frequency noise: L = S_f / (2 f^2)
    assert noise.frequency_noise(offsets, [1e6, 1e6]) == pytest.approx([5e-5, 5e-7])
    assert noise.through([1e-8, 1e-8], [2, 0.5j]) == pytest.approx([4e-8, 2.5e-9])
    assert noise.shaped([2e-20, 2e-20], [1e6, 1e5]) == pytest.approx([1e-8, 1e-10])
    with pytest.raises(MeasureError):
        noise.frequency_noise(offsets, [np.nan, 1.0])


def test_kick_step_gives_the_node_capacitance():
    # 30 aC on 4 fF is a 7.5 mV step that decays over 20 ps
    time = np.arange(0, 200e-12, 0.5e-12)
    clean = np.full_like(time, 0.1)
    kicked = clean.copy()
    for start in (50e-12, 120e-12):
        after = time >= start + 2e-12
        kicked[after] += 7.5e-3 * np.exp(-(time[after] - start - 2e-12) / 20e-12)
        ramp = (time >= start) & (time < start + 2e-12)
        kicked[ramp] += 7.5e-3 * (time[ramp] - start) / 2e-12
    got = noise.kick_capacitance(time, kicked, clean, [50e-12, 120e-12], 2.5e-12, 30e-18)
    assert got == pytest.approx([4e-15, 4e-15], rel=0.01)


def test_kick_that_did_not_land_fails():
    time = np.arange(0, 100e-12, 0.5e-12)
    flat = np.full_like(time, 0.3)
    with pytest.raises(MeasureError):
        noise.kick_capacitance(time, flat, flat, [40e-12], 2.5e-12, 30e-18)
    with pytest.raises(MeasureError):
        noise.kick_capacitance(time, flat, flat, [99e-12], 2.5e-12, 30e-18)
    with pytest.raises(MeasureError):
        noise.kick_capacitance(time, flat[:-1], flat, [40e-12], 2.5e-12, 30e-18)


def test_gain_agreement_of_matching_gains():
    assert noise.gain_agreement(7.23e9, 7.40e9) == pytest.approx(0.977, abs=1e-3)
    assert noise.gain_agreement(8.0e9, 8.0e9) == pytest.approx(1.0)


def test_gain_agreement_catches_a_factor_of_two_or_a_sign():
    for path_gain in (3.7e9, 14.8e9, -7.4e9):
        with pytest.raises(MeasureError):
            noise.gain_agreement(path_gain, 7.4e9)


def test_gain_agreement_garbled_input_fails():
    for args in ((np.nan, 7.4e9), (7.4e9, 0.0), (7.4e9, np.inf)):
        with pytest.raises(MeasureError):
            noise.gain_agreement(*args)


def test_phase_slip_of_kicks_on_and_off_the_carrier():
    intended = (np.arange(16) + 0.5) / 16
    # a common offset, wrapped past the end of the cycle, is no slip
    assert noise.phase_slip((intended + 0.9) % 1.0, intended) == pytest.approx(0.0, abs=1e-12)
    # a ring 1 % slow slips 0.03 cycle from kick to kick over three cycles between kicks
    drifted = (intended - 0.03 * np.arange(16)) % 1.0
    assert noise.phase_slip(drifted, intended) == pytest.approx(0.225, abs=1e-9)
    # one kick 0.05 cycle late, in either order of the arrays' roles
    late = intended.copy()
    late[5] += 0.05
    assert noise.phase_slip(late, intended) == pytest.approx(0.05 * 15 / 16, abs=1e-4)
    assert noise.phase_slip(intended, late) == pytest.approx(0.05 * 15 / 16, abs=1e-4)


def test_phase_slip_garbled_input_fails():
    with pytest.raises(MeasureError):
        noise.phase_slip([0.1, 0.2], [0.1])
    with pytest.raises(MeasureError):
        noise.phase_slip([0.1, float("nan")], [0.1, 0.2])
