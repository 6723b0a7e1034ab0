"""Pump current against Vctrl, per code and direction, fitted from the pump sweep."""

import bisect
import math

import numpy as np

from model.errors import ModelError
from model.ring import checked_curve

DIRECTIONS = ("up", "down")


class PumpModel:
    """Straight lines between the measured points, and beyond the ends with the end slope."""

    def __init__(self, curves):
        self.curves = curves
        self.codes = sorted(curves)
        self.lists = {code: {direction: (volts.tolist(), amps.tolist()) for direction, (volts, amps) in pair.items()}
                      for code, pair in curves.items()}

    @classmethod
    def fit(cls, sweep):
        """sweep: {code: {"up": (volts, amps), "down": (volts, amps)}}, amps as positive magnitudes"""
        if not isinstance(sweep, dict) or not sweep:
            raise ModelError("the pump sweep holds no code")
        curves = {}
        for code, pair in sweep.items():
            if not (isinstance(code, (int, np.integer)) and 1 <= code <= 15):
                raise ModelError(f"pump code {code!r} is not 1 to 15")
            if not isinstance(pair, dict) or set(pair) != set(DIRECTIONS):
                raise ModelError(f"code {code} needs exactly an up and a down curve")
            curves[int(code)] = {}
            for direction in DIRECTIONS:
                volts, amps = checked_curve(*pair[direction], f"pump code {code} {direction}", rising=False)
                if np.any(amps <= 0):
                    raise ModelError(f"pump code {code} {direction}: a current is not positive")
                curves[int(code)][direction] = (volts, amps)
        return cls(curves)

    def current(self, code, vctrl, direction):
        """|I| in A at vctrl"""
        if direction not in DIRECTIONS:
            raise ModelError(f"direction is up or down, not {direction!r}")
        if code not in self.curves:
            raise ModelError(f"pump code {code} was not swept")
        volts, amps = self.lists[code][direction]
        v = float(vctrl)
        if not math.isfinite(v):
            raise ModelError("Vctrl is not a number")
        k = min(max(bisect.bisect_right(volts, v) - 1, 0), len(volts) - 2)
        return amps[k] + (amps[k + 1] - amps[k]) / (volts[k + 1] - volts[k]) * (v - volts[k])

    def icp(self, code, vctrl):
        """(I_up + I_down) / 2"""
        return (self.current(code, vctrl, "up") + self.current(code, vctrl, "down")) / 2


class ConstantPump:
    """A pump of fixed current, for the linear loop's step response."""

    def __init__(self, icp):
        self.icp_value = float(icp)

    def current(self, code, vctrl, direction):
        return self.icp_value

    def icp(self, code, vctrl):
        return self.icp_value
