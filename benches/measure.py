"""Edges, frequency, detector phase error, slips, counts, spur and power from simulated waveforms."""

import numpy as np
from scipy.optimize import minimize_scalar


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape: {t.shape} against {v.shape}")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, rising or falling, by linear interpolation between samples."""
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    share = (level - v0) / (v1 - v0)
    return t[index] + share * (t[index + 1] - t[index])


def frequency(edges, start=None, stop=None):
    """Mean frequency of the edges between start and stop: whole periods over their span."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges in the window, too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def pair_edges(reference, divided, period):
    """Detector phase error at each reference edge, as the divided edge's time less the reference edge's
    (positive while the reference leads), with the pairing fixed by the first reference edge.

    Returns (errors, slips). The errors are not wrapped, so a cycle slip shows as an error that passes half a
    period; slips counts each whole period that the error gains or loses on its way."""
    reference, divided = np.asarray(reference, dtype=float), np.asarray(divided, dtype=float)
    if reference.size < 2 or divided.size < 2:
        raise MeasureError(f"{reference.size} reference and {divided.size} divided edges, too few to pair")
    if period <= 0:
        raise MeasureError("the period must be positive")
    first = int(np.argmin(np.abs(divided - reference[0])))
    if abs(divided[first] - reference[0]) > period / 2:
        raise MeasureError("the first divided edge is more than half a period from the first reference edge")
    count = min(reference.size, divided.size - first)
    errors = divided[first:first + count] - reference[:count]
    slips = int(np.sum(np.abs(np.diff(np.round(errors / period)))))
    return errors, slips


def settled(errors, cycles=20):
    """Peak-to-peak and mean of the last cycles errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} detector errors, fewer than the {cycles} needed")
    tail = errors[-cycles:]
    return float(np.ptp(tail)), float(np.mean(tail))


def settling_time(edges, tolerance):
    """Time of the first edge from which every later period lies within tolerance of the last period."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4:
        raise MeasureError(f"{edges.size} edges, too few to see a period settle")
    periods = np.diff(edges)
    outside = np.nonzero(np.abs(periods / periods[-1] - 1) > tolerance)[0]
    return float(edges[outside[-1] + 1] if outside.size else edges[0])


def count_between(edges, start, stop):
    """Edges in [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.sum((edges >= start) & (edges < stop)))


def spur_dbc(edges, f_spur, periods_of_spur, harmonics=4):
    """Level of each sideband at f_spur of the carrier whose rising edges are given, in dBc.

    The edge times are fitted over whole periods of the spur by a quadratic in the edge count (the carrier's
    period and its drift) together with a sine and a cosine at f_spur and at its next harmonics. The excess
    phase of the tone at f_spur gives the narrow-band FM sideband. Fitted together, the quadratic and the
    tones keep apart even over one period of the spur."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("the carrier edges are garbled")
    span = periods_of_spur / f_spur
    if edges.size < 2 or edges[-1] < edges[0] + span - np.median(np.diff(edges)):
        raise MeasureError("the run is shorter than the spur window")
    edges = edges[edges < edges[0] + span]
    if edges.size < 2 * (3 + 2 * harmonics):
        raise MeasureError(f"{edges.size} carrier edges in the spur window, too few for a spur")
    index = np.arange(edges.size)
    centred = (index - index.mean()) / edges.size
    angle = 2 * np.pi * f_spur * (edges - edges[0])
    tones = [wave(h * angle) for h in range(1, harmonics + 1) for wave in (np.cos, np.sin)]
    design = np.column_stack([np.ones(edges.size), centred, centred ** 2, *tones])
    fit = np.linalg.lstsq(design, edges, rcond=None)[0]
    carrier_period = fit[1] / edges.size
    phase = 2 * np.pi * np.hypot(fit[3], fit[4]) / carrier_period
    return float(20 * np.log10(max(phase / 2, 1e-12)))


def average_power(t, v, i, start, stop):
    """Mean of v*i between start and stop, taken as power delivered by the source (ngspice gives a source's
    current flowing into its positive node, so a supply that delivers power has negative current)."""
    t, v = _checked(t, v)
    t, i = _checked(t, i)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("the power window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    p = -np.interp(grid, t, v) * np.interp(grid, t, i)
    return float(np.trapezoid(p, grid) / (stop - start))


def trajectory_difference(measured, modelled, step):
    """Largest difference of two detector-error trajectories sampled at the same reference edges, in percent
    of the step that started them."""
    measured, modelled = np.asarray(measured, dtype=float), np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape or measured.size == 0:
        raise MeasureError(f"trajectories of {measured.shape} and {modelled.shape} edges can't be compared")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise MeasureError("a trajectory holds a value that is not a number")
    if not np.isfinite(step) or step == 0:
        raise MeasureError(f"a step of {step} s can't scale the difference")
    return float(100 * np.max(np.abs(measured - modelled)) / abs(step))


def _filter_area(r, c1, c2):
    """Twice-integrated step response of the loop filter (series R and C1, shunt C2): the area under Vctrl
    from time 0 to t after a unit current switched on at 0, in V s per A."""
    total = c1 + c2
    tau = r * c1 * c2 / total
    share = c1 * tau / (total * c2)

    def area(t):
        t = np.maximum(t, 0.0)
        return t * t / (2 * total) + share * (t - tau * (1 - np.exp(-t / tau)))
    return area


def initial_frequency_error(errors, period, n, r, c1, c2, cycles=8):
    """Output frequency less n/period at the first reference edge, before the pump has acted, from the
    detector errors of the first cycles, and the product of ring gain and pump current (Hz/V times A) that
    they show. Positive: the oscillator is fast, so the divided edge comes earlier each cycle.

    Between two divided edges the oscillator runs exactly n cycles, so each divided period less the
    reference period is a constant (the frequency error) plus a gain times the area under Vctrl that the
    pump's pulses so far leave between the two edges. Each pulse is taken as the detector error wide, from
    the earlier edge of the pair, through the filter r, c1, c2. The constant and the gain are fitted."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles + 1 or cycles < 3:
        raise MeasureError(f"{errors.size} detector errors and {cycles} cycles, too few to fit")
    errors = errors[:cycles + 1]
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a detector error is not a number")
    if not (period > 0 and r > 0 and c1 > 0 and c2 > 0):
        raise MeasureError("period, resistance and capacitances must be positive")
    area = _filter_area(r, c1, c2)
    starts = np.arange(cycles + 1) * period + np.minimum(errors, 0)
    widths, signs = np.abs(errors), np.sign(errors)
    divided = np.arange(cycles + 1) * period + errors
    areas = np.zeros(cycles)
    for k in range(cycles):
        for j in range(k + 2):
            begin, end = divided[k] - starts[j], divided[k + 1] - starts[j]
            areas[k] += signs[j] * (area(end) - area(begin) - area(end - widths[j]) + area(begin - widths[j]))
    design = np.column_stack([np.ones(cycles), areas])
    scale = np.linalg.norm(design, axis=0)
    if np.any(scale == 0):
        raise MeasureError("the first cycles do not tell the frequency error from the pump's action")
    fit = np.linalg.lstsq(design / scale, np.diff(errors), rcond=None)[0] / scale
    return float(-fit[0] * n / period ** 2), float(-fit[1] * n / period)


GAIN_SCALES = (0.25, 4.0)
GAIN_GRID = 49
GAIN_FIT_EDGES = 30


def gain_scale(errors, response, scales=GAIN_SCALES, grid=GAIN_GRID):
    """Scale on the loop gain whose modelled trajectory comes nearest the measured detector errors, least
    squares over every edge. response(scale) gives the model's errors at the same edges.

    The first cycles say little about the gain, since the area under Vctrl has hardly grown, while the whole
    settling (its swing, its ringing and its decay) is set by it. The sum of squares over the trajectory can
    have a second, shallower minimum where a far-off gain lines up one swing, so the scales are walked on a
    log grid first and the best point refined between its neighbours. A best point at either end of the grid
    fails, as does a trajectory whose cost hardly moves with the gain."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < GAIN_FIT_EDGES:
        raise MeasureError(f"{errors.size} detector errors, fewer than the {GAIN_FIT_EDGES} a gain fit needs")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a detector error is not a number")

    def cost(log_scale):
        modelled = np.asarray(response(float(np.exp(log_scale))), dtype=float)
        if modelled.shape != errors.shape or not np.all(np.isfinite(modelled)):
            raise MeasureError("the model gave a garbled trajectory for the gain fit")
        return float(np.sum((modelled - errors) ** 2))

    logs = np.linspace(np.log(scales[0]), np.log(scales[1]), grid)
    costs = np.array([cost(x) for x in logs])
    best = int(np.argmin(costs))
    if costs.max() - costs.min() <= 1e-6 * costs.max():
        raise MeasureError("the trajectory does not move with the loop gain, so the gain can't be fitted")
    if best in (0, grid - 1):
        raise MeasureError(f"the best loop gain lies at the end of the fitted {scales[0]:g} to {scales[1]:g} "
                           "of the model's")
    found = minimize_scalar(cost, bounds=(logs[best - 1], logs[best + 1]), method="bounded",
                            options={"xatol": 1e-6})
    return float(np.exp(found.x if found.fun <= costs[best] else logs[best]))


def local_slope(x, y, at, span):
    """Slope of the straight line fitted to the points with x within span of at."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("the points for a slope are garbled")
    near = np.abs(x - at) <= span
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"{np.count_nonzero(near)} points within {span} of {at}, too few for a slope")
    return float(np.polyfit(x[near], y[near], 1)[0])


def duty_pct(t, v, level, start):
    """Share of the whole periods after start that v spends above level, in percent: high time over period,
    each taken from a rising edge to the next."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges after {start:.4g} s, too few for a duty cycle")
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {begin:.4g} s")
        highs.append(inside[0] - begin)
    return float(100 * np.sum(highs) / (rises[-1] - rises[0]))


def extremes(values):
    """(lowest, index, highest, index) of a list of figures, one a seed."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("the figures over the seeds are missing or garbled")
    low, high = int(np.argmin(values)), int(np.argmax(values))
    return float(values[low]), low, float(values[high]), high
