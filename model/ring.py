"""Ring frequency against Vctrl per band, fitted from the sweeps at the two temperature ends."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.errors import ModelError


def checked_curve(x, y, what, rising=True):
    """Two one-dimensional arrays of equal length, finite, x strictly rising, y rising if asked."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ModelError(f"{what}: needs three or more points in two arrays of equal length, "
                         f"got shapes {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{what}: holds a value that is not a number")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{what}: the same Vctrl appears twice")
    if rising and np.any(np.diff(y) <= 0):
        raise ModelError(f"{what}: does not rise with Vctrl over the whole sweep")
    return x, y


class Curve:
    """f(V) through the measured points, monotonic cubic (PCHIP) inside the sweep and straight beyond its
    ends with the end slope. The local gain is its derivative."""

    def __init__(self, volts, freqs, what="curve"):
        self.volts, self.freqs = checked_curve(volts, freqs, what)
        if self.freqs[0] <= 0:
            raise ModelError(f"{what}: frequency {self.freqs[0]} is not positive")
        self.spline = PchipInterpolator(self.volts, self.freqs, extrapolate=False)
        self.slope = self.spline.derivative()
        self.ends = (float(self.slope(self.volts[0])), float(self.slope(self.volts[-1])))

    def frequency(self, vctrl):
        v = np.asarray(vctrl, dtype=float)
        low, high = self.volts[0], self.volts[-1]
        inside = self.spline(np.clip(v, low, high))
        below = self.freqs[0] + self.ends[0] * (v - low)
        above = self.freqs[-1] + self.ends[1] * (v - high)
        return np.where(v < low, below, np.where(v > high, above, inside))

    def gain(self, vctrl):
        v = np.asarray(vctrl, dtype=float)
        low, high = self.volts[0], self.volts[-1]
        inside = self.slope(np.clip(v, low, high))
        return np.where(v < low, self.ends[0], np.where(v > high, self.ends[1], inside))


class RingModel:
    """Per band and temperature end, f(Vctrl) fitted by Curve; linear in temperature between the ends."""

    def __init__(self, curves):
        self.curves = curves
        self.temps = sorted(curves)
        self.bands = sorted(curves[self.temps[0]])

    @classmethod
    def fit(cls, sweep):
        """sweep: {temp_c: {band: (volts, freqs)}}, two or more temperatures holding the same bands."""
        if not isinstance(sweep, dict) or len(sweep) < 2:
            raise ModelError("the ring sweep needs two or more temperatures")
        bands = None
        curves = {}
        for temp_c, per_band in sweep.items():
            if not math.isfinite(float(temp_c)) or not per_band:
                raise ModelError(f"temperature {temp_c!r} has no bands")
            if bands is None:
                bands = set(per_band)
            elif set(per_band) != bands:
                raise ModelError("the temperatures of the ring sweep hold different bands")
            curves[float(temp_c)] = {band: Curve(*pair, what=f"band {band} at {temp_c} C")
                                     for band, pair in per_band.items()}
        return cls(curves)

    def bracket(self, temp_c):
        """(cold end, hot end, weight of the hot end) around temp_c"""
        temp_c = float(temp_c)
        temps = self.temps
        if not (temps[0] - 1e-9 <= temp_c <= temps[-1] + 1e-9):
            raise ModelError(f"{temp_c} C lies outside the measured {temps[0]:g} to {temps[-1]:g} C")
        index = 0
        while index < len(temps) - 2 and temp_c > temps[index + 1]:
            index += 1
        cold, hot = temps[index], temps[index + 1]
        return cold, hot, (temp_c - cold) / (hot - cold)

    def _curves(self, band):
        if band not in self.curves[self.temps[0]]:
            raise ModelError(f"band {band} was not swept")
        return [self.curves[temp][band] for temp in self.temps]

    def frequency(self, band, vctrl, temp_c):
        """f = (1 - w) f_cold(V) + w f_hot(V), w = (T - T_cold) / (T_hot - T_cold), in Hz"""
        self._curves(band)
        cold, hot, weight = self.bracket(temp_c)
        result = ((1 - weight) * self.curves[cold][band].frequency(vctrl)
                  + weight * self.curves[hot][band].frequency(vctrl))
        return float(result) if np.ndim(result) == 0 else result

    def gain(self, band, vctrl, temp_c):
        """Kvco = df / dV, in Hz/V"""
        self._curves(band)
        cold, hot, weight = self.bracket(temp_c)
        result = ((1 - weight) * self.curves[cold][band].gain(vctrl)
                  + weight * self.curves[hot][band].gain(vctrl))
        return float(result) if np.ndim(result) == 0 else result
