"""Tuning curves: the control voltage for a frequency, band choice, the two-point trim and the coverage margin."""

import numpy as np

from measure import MeasureError

LOW_EDGE = 5.0e9
HIGH_EDGE = 7.5e9
GRID_STEP = 5e6
GAIN_GAP = 5e-3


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


def _pair_of_temperatures(curves, windows):
    if set(curves) != set(windows) or len(curves) < 2:
        raise MeasureError("a replay needs curves and windows at the same two or more temperatures")
    for temperature, (vl, vh) in windows.items():
        if not (np.isfinite(vl) and np.isfinite(vh) and vl < vh):
            raise MeasureError(f"the window at {temperature} C is not a rising pair of voltages")


def mid_frequencies(curves, windows, temperature):
    vl, vh = windows[temperature]
    return {code: frequency_at(*curve, 0.5 * (vl + vh)) for code, curve in curves[temperature].items()}


def search_margin(curves, windows, dividers=range(20, 31, 2), search_cycles=256, ref_period=4e-9):
    """Band search replayed at each temperature on the measured curves, and the worst Vctrl margin inside the
    window at every other temperature for the band it picks.

    The search compares divided counts at mid-window against search_cycles, walking from code 4 as the
    control logic does. Returns (margin in volts, N, start temperature, code)."""
    _pair_of_temperatures(curves, windows)
    worst = (np.inf, None, None, None)
    for start in curves:
        mids = mid_frequencies(curves, windows, start)
        for n in dividers:
            counts = {code: divided_count(f, n, search_cycles, ref_period) for code, f in mids.items()}
            if set(counts) != set(range(9)):
                raise MeasureError(f"the replay needs all nine codes at {start} C")
            code, _ = search_band(counts.get, search_cycles)
            target = n / ref_period
            for other in curves:
                if other == start:
                    continue
                vl, vh = windows[other]
                vctrl = voltage_for(*curves[other][code], target)
                margin = min(vctrl - vl, vh - vctrl)
                if margin < worst[0]:
                    worst = (margin, n, start, code)
    return worst


def band_drift(curves, windows):
    """Largest change of a code's mid-window frequency from the coldest to the hottest temperature, as a share
    of the cold one. Returns (drift, code)."""
    _pair_of_temperatures(curves, windows)
    cold, hot = min(curves), max(curves)
    low, high = mid_frequencies(curves, windows, cold), mid_frequencies(curves, windows, hot)
    if set(low) != set(high):
        raise MeasureError("the two temperatures hold different codes")
    return max((abs(high[code] / low[code] - 1), code) for code in sorted(low))


def gain_ratios(volts, freqs, window):
    """Smallest and largest local Kvco across the window (segments between the window's ends and the sweep
    points inside it) over the two-point Kvco between the window's ends."""
    volts, freqs = _curve(volts, freqs)
    vl, vh = window
    if not (volts[0] <= vl < vh <= volts[-1]):
        raise MeasureError("the sweep does not span the window")
    # a sweep point within GAIN_GAP of a window end would make a segment too short to give a slope
    inside = volts[(volts > vl + GAIN_GAP) & (volts < vh - GAIN_GAP)]
    grid = np.concatenate(([vl], inside, [vh]))
    values = np.interp(grid, volts, freqs)
    two_point = (values[-1] - values[0]) / (vh - vl)
    local = np.diff(values) / np.diff(grid) / two_point
    return float(local.min()), float(local.max())


def two_point_gain(volts, freqs, window):
    """Two-point Kvco over the window, in shares of the mid-window frequency per volt."""
    vl, vh = window
    low, high, mid = (frequency_at(volts, freqs, v) for v in (vl, vh, 0.5 * (vl + vh)))
    return (high - low) / (vh - vl) / mid


def two_point_kvco(volts, freqs, window):
    """Two-point Kvco over the window, in Hz per volt."""
    vl, vh = window
    if not vl < vh:
        raise MeasureError("the window is not a rising pair of voltages")
    return (frequency_at(volts, freqs, vh) - frequency_at(volts, freqs, vl)) / (vh - vl)


def supply_pushing(freq_low, freq_high, supply_step, kvco):
    """Frequency change per volt of supply, from runs at supply_step below and above the nominal supply, over
    kvco (Hz per volt). The magnitude is returned, since a ring pushed down by the supply moves the loop as far
    as one pushed up."""
    values = np.array([freq_low, freq_high, supply_step, kvco], dtype=float)
    if not np.all(np.isfinite(values)) or min(freq_low, freq_high) <= 0:
        raise MeasureError("supply pushing needs two positive frequencies and finite values")
    if supply_step <= 0 or kvco <= 0:
        raise MeasureError("supply pushing needs a positive supply step and a positive Kvco")
    return abs(freq_high - freq_low) / (2 * supply_step) / kvco


def worst_pushing(ratios):
    """The largest of {(temperature, code): ratio}. Returns (ratio, temperature, code)."""
    if not ratios:
        raise MeasureError("no supply pushing was measured")
    for key, ratio in ratios.items():
        if not np.isfinite(ratio) or ratio < 0:
            raise MeasureError(f"supply pushing at {key} is {ratio}")
    (temperature, code), ratio = max(ratios.items(), key=lambda item: item[1])
    return float(ratio), temperature, code


def gain_temperature_ratios(cold, hot):
    """Smallest and largest two-point Kvco at the hot end over the same code's at the cold end, from
    {code: Kvco} at each end."""
    if not cold or set(cold) != set(hot):
        raise MeasureError("the two temperatures hold different codes")
    ratios = []
    for code in sorted(cold):
        low, high = float(cold[code]), float(hot[code])
        if not (np.isfinite(low) and np.isfinite(high)) or low <= 0 or high <= 0:
            raise MeasureError(f"code {code} has a Kvco that is not a positive number")
        ratios.append(high / low)
    return min(ratios), max(ratios)


def spread_sigma_pct(currents):
    """Sample standard deviation over the mean of currents (one a seed), in percent."""
    try:
        values = np.asarray(currents, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the currents are garbled: {error}") from None
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("a spread needs two or more currents")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a current is missing, not a number or not flowing")
    return float(100 * np.std(values, ddof=1) / np.mean(values))
