"""Impulse sensitivity, phase noise and rms jitter: the arithmetic of the jitter estimate."""

import numpy as np
from scipy.optimize import nnls

from measure import MeasureError

BOLTZMANN = 1.380649e-23


def _finite(name, values, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise MeasureError(f"{name}: {values.size} values where at least {minimum} are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not a number")
    return values


# impulse sensitivity from edge shifts

def edge_shift(kicked, clean, times):
    """Phase lead of the kicked run over the clean one at each of times, in seconds: clean less kicked at the last
    clean edge before that time, paired by index."""
    kicked, clean = _finite("kicked edges", kicked, 3), _finite("clean edges", clean, 3)
    if kicked.size != clean.size:
        raise MeasureError(f"{kicked.size} kicked edges against {clean.size} clean ones, so a kick slipped an edge")
    lead = clean - kicked
    shifts = []
    for time in np.atleast_1d(times):
        before = np.nonzero(clean < time)[0]
        if before.size == 0:
            raise MeasureError(f"no edge before {time:.4g} s")
        shifts.append(lead[before[-1]])
    return np.array(shifts)


def continued_edges(edges, fit_count, stop):
    """Edges of a free-running clean run, continued up to stop at the period of a least-squares line through its
    last fit_count edges. Returns (edges, period)."""
    edges = _finite("clean edges", edges, 2)
    if fit_count < 2 or edges.size < fit_count or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{edges.size} clean edges in order are too few for a period from {fit_count}")
    index = np.arange(edges.size)
    period, start = np.polyfit(index[-fit_count:], edges[-fit_count:], 1)
    if not (np.isfinite(period) and period > 0) or stop <= edges[-1]:
        raise MeasureError("the clean edges give no period, or stop is not past them")
    more = np.arange(edges.size, edges.size + int((stop - edges[-1]) / period) + 2)
    extra = start + period * more
    return np.concatenate([edges, extra[extra < stop]]), float(period)


def kick_response(kick_times, kicked, clean, stop):
    """Phase step of each kick, in cycles (positive: the edges move earlier), and the phase of the kick in
    cycles after the nearest earlier edge of the kicked run. Each step is read from the last edge before the next
    kick (stop for the last), against the last edge before the kick itself."""
    kick_times = _finite("kick times", kick_times)
    clean = _finite("clean edges", clean, 3)
    if np.any(np.diff(kick_times) <= 0):
        raise MeasureError("kick times are not in order")
    if kick_times[0] <= clean[1] or stop <= kick_times[-1]:
        raise MeasureError("the kicks do not lie between the second clean edge and the end of the run")
    period = np.median(np.diff(clean))
    marks = np.append(kick_times, stop)
    shifts = edge_shift(kicked, clean, marks)
    steps = np.diff(shifts) / period
    kicked = _finite("kicked edges", kicked, 3)
    last = np.searchsorted(kicked, kick_times) - 1
    phases = (kick_times - kicked[last]) / period % 1.0
    return phases, steps


def phase_slip(measured, intended):
    """Largest departure (cycles) of the kicks' measured phases from their intended ones, once the common offset is
    taken out. A ring off the frequency that timed the kicks slips by a share of a cycle from kick to kick."""
    measured, intended = _finite("measured phases", measured, 2), _finite("intended phases", intended, 2)
    if measured.size != intended.size:
        raise MeasureError("measured and intended phases differ in length")
    offsets = (measured - intended + 0.5) % 1.0 - 0.5
    centre = np.angle(np.mean(np.exp(2j * np.pi * offsets))) / (2 * np.pi)
    return float(np.max(np.abs((offsets - centre + 0.5) % 1.0 - 0.5)))


def kick_capacitance(time, kicked, clean, kick_times, pulse, charge):
    """Capacitance of a node from the voltage step each kick of charge makes on it: charge over the largest rise of
    kicked less clean within the pulse, from its value at the kick. Both traces are on the same time points, and
    clean is the node as it would run without the kick. The node discharges a little during the pulse, so this
    reads slightly high."""
    time, kicked, clean = _finite("time", time, 2), _finite("kicked node", kicked, 2), _finite("clean node", clean, 2)
    if not time.size == kicked.size == clean.size:
        raise MeasureError("the kicked and clean traces differ in their time points")
    difference = kicked - clean
    kick_times = _finite("kick times", kick_times)
    if kick_times[0] < time[0] or kick_times[-1] + pulse > time[-1] or pulse <= 0 or charge <= 0:
        raise MeasureError("a kick lies outside the run, or the pulse or charge is not positive")
    result = []
    for start in kick_times:
        inside = (time >= start) & (time <= start + pulse)
        rise = difference[inside].max() - np.interp(start, time, difference)
        if rise <= 0:
            raise MeasureError(f"the kick at {start:.4g} s did not raise its node")
        result.append(charge / rise)
    return np.array(result)


def isf(steps, charge, q_max):
    """Impulse sensitivity at each kick from its phase step in cycles: Gamma = 2 pi dphi q_max / dq."""
    steps = _finite("phase steps", steps)
    if charge == 0 or q_max <= 0:
        raise MeasureError("the kick charge must be nonzero and q_max positive")
    return 2 * np.pi * steps * q_max / charge


def on_grid(phases, values, points):
    """Periodic linear interpolation of samples at phases (cycles) onto points equal steps of a cycle."""
    phases, values = _finite("phases", phases, 3) % 1.0, _finite("values", values, 3)
    if phases.size != values.size:
        raise MeasureError("phases and values differ in length")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("two samples share a phase")
    grid = np.arange(points) / points
    return np.interp(grid, phases, values, period=1.0)


def gamma_rms(gamma):
    return float(np.sqrt(np.mean(_finite("isf", gamma) ** 2)))


def gamma_dc(gamma):
    return float(np.mean(_finite("isf", gamma)))


# frequency from the impulse sensitivity

def isf_frequency_shift(gamma, current, q_max):
    """Frequency shift (Hz) of a ring from a current into one node (A, positive into the node as the kicks inject
    it), both sampled at equal steps of one cycle: the cycle mean of Gamma i over 2 pi q_max. A current per volt
    of a bias net gives the ring's gain to that net (Hz/V)."""
    gamma, current = _finite("isf", gamma, 2), _finite("current", current, 2)
    if gamma.size != current.size:
        raise MeasureError("sensitivity and current are sampled at different points of the cycle")
    if not np.isfinite(q_max) or q_max <= 0:
        raise MeasureError("q_max must be positive")
    return float(np.mean(gamma * current) / (2 * np.pi * q_max))


# device noise

def white_and_flicker(freqs, density):
    """Fit of a current-noise density (A^2/Hz) to white + flicker / f, each term at least zero, with every
    point weighted by its own size. Returns (white A^2/Hz, flicker A^2)."""
    freqs, density = _finite("frequencies", freqs, 2), _finite("density", density, 2)
    if freqs.size != density.size or np.any(freqs <= 0) or np.any(density <= 0):
        raise MeasureError("the noise density needs positive frequencies and values of one length")
    terms = np.column_stack([np.ones_like(freqs), 1 / freqs]) / density[:, None]
    (white, flicker), _ = nnls(terms, np.ones_like(freqs))
    return float(white), float(flicker)


def resistor_density(resistance, temp_c):
    """Thermal voltage noise of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * resistance


# phase noise, as L(f) in 1/Hz (dBc/Hz through dbc)

def ring_phase_noise(offsets, gamma, white, flicker, q_max):
    """Free-running phase noise of one node from its sensitivity and the noise of its devices, each sampled at
    equal steps of one cycle (cyclostationary). White noise enters through the mean of Gamma^2 S. Flicker holds
    one row of K (S = K / f) a device, or a single row, and each device upconverts through the mean of
    Gamma sqrt(K) over the cycle, added in power over devices. L = that / (2 q_max^2 (2 pi f)^2)."""
    offsets = _finite("offsets", offsets)
    gamma = _finite("isf", gamma, 2)
    white = _finite("white density", white, 2)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if not gamma.size == white.size == flicker.shape[1] or flicker.ndim != 2:
        raise MeasureError("sensitivity and noise are sampled at different points of the cycle")
    if not np.all(np.isfinite(flicker)) or np.any(white < 0) or np.any(flicker < 0) or q_max <= 0:
        raise MeasureError("a noise density is negative or not a number, or q_max is not positive")
    effective_white = np.mean(gamma ** 2 * white)
    effective_flicker = np.sum(np.mean(gamma * np.sqrt(flicker), axis=1) ** 2)
    return (effective_white + effective_flicker / offsets) / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2)


def frequency_noise(offsets, density):
    """Phase noise of a frequency-noise density (Hz^2/Hz, one-sided)."""
    return _finite("frequency noise", density) / (2 * _finite("offsets", offsets) ** 2)


def through(noise, transfer):
    """Phase noise at the output of phase noise L(f) through a transfer of phase."""
    return np.abs(transfer) ** 2 * _finite("phase noise", noise)


def shaped(density, transfer):
    """Phase noise at the output of a one-sided density (unit^2/Hz) through a transfer in rad per unit."""
    return np.abs(transfer) ** 2 * _finite("density", density) / 2


def edge_jitter_density(sigma_t, ref_period):
    """One-sided phase density (rad^2/Hz at the reference) of white edge jitter sigma_t on every reference edge."""
    if sigma_t < 0 or ref_period <= 0:
        raise MeasureError("edge jitter and reference period must be positive")
    return 2 * (2 * np.pi * sigma_t / ref_period) ** 2 * ref_period


def dbc(values):
    return 10 * np.log10(np.asarray(values, dtype=float))


# integration

def rms_jitter(offsets, noise, carrier, low, high):
    """rms jitter in seconds of L(f) (1/Hz, single sideband) from low to high: sqrt(2 integral L df) / (2 pi f0).
    Each interval between samples is taken as a power law, so flat and 1/f^n spectra integrate exactly."""
    offsets, noise = _finite("offsets", offsets, 2), _finite("phase noise", noise, 2)
    if offsets.size != noise.size or np.any(np.diff(offsets) <= 0) or np.any(noise <= 0):
        raise MeasureError("the spectrum needs rising offsets and positive values of one length")
    if not offsets[0] <= low < high <= offsets[-1] * (1 + 1e-12):
        raise MeasureError(f"the spectrum from {offsets[0]:.3g} to {offsets[-1]:.3g} Hz does not cover "
                           f"{low:.3g} to {high:.3g} Hz")
    inside = (offsets > low) & (offsets < high)
    grid = np.concatenate([[low], offsets[inside], [high]])
    levels = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(noise)))
    f1, f2, s1, s2 = grid[:-1], grid[1:], levels[:-1], levels[1:]
    ratio = np.log(f2 / f1)
    slope = np.log(s2 / s1) / ratio
    power = slope + 1
    with np.errstate(divide="ignore", invalid="ignore"):
        parts = np.where(np.abs(power) < 1e-9, s1 * f1 * ratio, s1 * f1 / power * np.expm1(power * ratio))
    return float(np.sqrt(2 * parts.sum()) / (2 * np.pi * carrier))


# The ring's gains to its bias nets, weighted by the bias block's transfer from Vctrl, must give back the Kvco
# of the transient run. The kept ring agreed within 3 %, so 15 % either way still catches a wrong net or sign.
GAIN_TOLERANCE = 1.15


def gain_agreement(path_gain, kvco, tolerance=GAIN_TOLERANCE):
    """Ratio of the gain from Vctrl through the bias nets to the transient Kvco (both Hz/V). Fails outside
    1/tolerance to tolerance."""
    values = np.array([path_gain, kvco], dtype=float)
    if not np.all(np.isfinite(values)) or kvco <= 0:
        raise MeasureError("the gain check needs a finite gain and a positive Kvco")
    ratio = path_gain / kvco
    if not 1 / tolerance <= ratio <= tolerance:
        raise MeasureError(f"the bias nets give {path_gain / 1e9:.3f} GHz/V against a Kvco of {kvco / 1e9:.3f} GHz/V")
    return float(ratio)
