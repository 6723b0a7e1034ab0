"""Detector and pump together: charge into Vctrl a reference cycle against phase error."""

import numpy as np

from model.errors import ModelError
from model.ring import checked_curve

NEAR_ZERO = 5e-12
FAR = 20e-12


class DetectorModel:
    """Q(e) through the measured points, e the divided edge less the reference edge (positive: the
    reference leads and the pump charges)."""

    def __init__(self, offsets, charges):
        self.offsets, self.charges = offsets, charges

    @classmethod
    def fit(cls, offsets, charges):
        offsets, charges = checked_curve(offsets, charges, "detector charge", rising=False)
        if offsets[0] > -FAR + 1e-15 or offsets[-1] < FAR - 1e-15:
            raise ModelError("the detector charge must reach -20 ps and +20 ps")
        if np.count_nonzero(np.abs(offsets) <= NEAR_ZERO + 1e-15) < 3:
            raise ModelError("the detector charge needs three or more errors within 5 ps of zero")
        return cls(offsets, charges)

    def charge(self, error):
        return float(np.interp(error, self.offsets, self.charges))

    def gain_near_zero(self):
        """Least-squares slope dQ/de over the errors within 5 ps of zero, in C/s (amperes)"""
        near = np.abs(self.offsets) <= NEAR_ZERO + 1e-15
        return float(np.polyfit(self.offsets[near], self.charges[near], 1)[0])

    def gain_at(self, error):
        """(Q(e) - Q(0)) / e, in C/s"""
        if error == 0:
            raise ModelError("the gain at zero error is the slope, gain_near_zero")
        return (self.charge(error) - self.charge(0.0)) / error

    def far_gain(self):
        """Mean of the gains at -20 and +20 ps"""
        return (self.gain_at(-FAR) + self.gain_at(FAR)) / 2

    def static_offset(self):
        """Phase error at which a cycle's charge is zero, where the loop settles"""
        sign = np.sign(self.charges)
        change = np.nonzero(np.diff(sign) > 0)[0]
        if self.charges[0] >= 0 or self.charges[-1] <= 0 or change.size != 1:
            raise ModelError("the detector charge does not cross zero once from negative to positive")
        k = change[0]
        e0, e1, q0, q1 = self.offsets[k], self.offsets[k + 1], self.charges[k], self.charges[k + 1]
        return float(e0 - q0 * (e1 - e0) / (q1 - q0))
