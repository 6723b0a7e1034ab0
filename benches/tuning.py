"""Tuning curves: the control voltage for a frequency, band choice, the two-point trim and the coverage margin."""

import numpy as np

from measure import MeasureError

LOW_EDGE = 5.0e9
HIGH_EDGE = 7.5e9
GRID_STEP = 5e6


def _curve(volts, freqs):
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2:
        raise MeasureError("a tuning curve needs two or more points of equal count")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise MeasureError("a tuning curve holds a value that is not a number")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("the frequency does not rise with Vctrl over the whole sweep")
    return volts, freqs


def voltage_for(volts, freqs, target):
    """Vctrl at which the curve reaches target, extended linearly past its ends."""
    volts, freqs = _curve(volts, freqs)
    if target <= freqs[0]:
        a, b = 0, 1
    elif target >= freqs[-1]:
        a, b = -2, -1
    else:
        return float(np.interp(target, freqs, volts))
    return float(volts[a] + (target - freqs[a]) * (volts[b] - volts[a]) / (freqs[b] - freqs[a]))


def frequency_at(volts, freqs, vctrl):
    volts, freqs = _curve(volts, freqs)
    return float(np.interp(vctrl, volts, freqs))


def cover_margin(curves, windows, low=LOW_EDGE, high=HIGH_EDGE):
    """Worst distance of Vctrl inside its window, over every frequency from low to high, for the best single
    code at every temperature together.

    curves: {temperature: {code: (volts, freqs)}}; windows: {temperature: (VL, VH)}.
    Returns (margin in volts, the frequency where it is worst, the best code there)."""
    if not curves or set(curves) != set(windows):
        raise MeasureError("tuning curves and windows must name the same temperatures")
    codes = set.intersection(*(set(per_code) for per_code in curves.values()))
    if not codes:
        raise MeasureError("no code was swept at every temperature")
    worst = (np.inf, None, None)
    for target in np.arange(low, high + GRID_STEP / 2, GRID_STEP):
        best = (-np.inf, None)
        for code in sorted(codes):
            margin = np.inf
            for temperature, per_code in curves.items():
                vl, vh = windows[temperature]
                vctrl = voltage_for(*per_code[code], target)
                margin = min(margin, vctrl - vl, vh - vctrl)
            if margin > best[0]:
                best = (margin, code)
        if best[0] < worst[0]:
            worst = (best[0], float(target), best[1])
    return worst


def nearest_band(mid_freqs, target):
    """The code whose mid-window frequency is nearest target, as the band search picks it."""
    if not mid_freqs:
        raise MeasureError("no band was measured")
    return min(mid_freqs, key=lambda code: abs(mid_freqs[code] - target))


def search_band(frequency_of, target, start=4):
    """Band search on monotonic bands (a higher code is slower): walk from start towards target until the
    frequency passes it, and take the nearer of the two codes around it. Returns (code, {code: frequency})."""
    seen = {start: frequency_of(start)}
    direction = 1 if seen[start] > target else -1
    code = start
    while 0 <= code + direction <= 8:
        code += direction
        seen[code] = frequency_of(code)
        if (seen[code] > target) != (seen[code - direction] > target):
            break
    return nearest_band(seen, target), seen


def divided_count(f_vco, n, window_cycles=512, ref_period=4e-9):
    """Divided edges in a counting window of reference cycles, as the trim counter reads them."""
    return int(np.floor(f_vco / n * window_cycles * ref_period))


def pump_code(delta_count, target):
    """The code 1..15 whose product with the count difference is nearest the trim target."""
    if delta_count <= 0:
        raise MeasureError(f"the count difference is {delta_count}, so the ring gain is not positive")
    return min(range(1, 16), key=lambda code: (abs(code * delta_count - target), code))
