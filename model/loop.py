"""Loop filter and the charge-pump loop in the frequency domain."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from model.errors import ModelError

R_NOMINAL = 10e3
C1_NOMINAL = 11e-12
C2_NOMINAL = 0.55e-12


@dataclass
class Filter:
    """Series R and C1 from Vctrl to ground, with C2 across them."""

    r: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("r", "c1", "c2"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"filter {name} = {value} is not a positive number")

    @classmethod
    def at(cls, rscale=1.0, cscale=1.0):
        return cls(R_NOMINAL * rscale, C1_NOMINAL * cscale, C2_NOMINAL * cscale)

    @property
    def zero_hz(self):
        """fz = 1 / (2 pi R C1)"""
        return 1 / (2 * math.pi * self.r * self.c1)

    @property
    def pole_hz(self):
        """fp = (C1 + C2) / (2 pi R C1 C2)"""
        return (self.c1 + self.c2) / (2 * math.pi * self.r * self.c1 * self.c2)

    def impedance(self, s):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))"""
        s = np.asarray(s, dtype=complex)
        total = self.c1 + self.c2
        series = self.c1 * self.c2 / total
        return (1 + s * self.r * self.c1) / (s * total * (1 + s * self.r * series))

    def series_noise_gain(self, s):
        """Vctrl per volt in series with R: (1 / s C2) / (R + 1 / s C1 + 1 / s C2) = C1 / (C1 + C2 + s R C1 C2)"""
        s = np.asarray(s, dtype=complex)
        return self.c1 / (self.c1 + self.c2 + s * self.r * self.c1 * self.c2)


@dataclass
class Loop:
    """Charge-pump loop, open loop G(s) = Icp / 2 pi * Z(s) * 2 pi Kvco / s / N * exp(-s delay).

    icp is the mean of the up and down currents (A), kvco the local ring gain (Hz/V). A detector that
    samples once a reference period delays by Tref / 2 on average, so delay = Tref / 2 + extra_delay, or
    extra_delay alone with sampled False."""

    icp: float
    kvco: float
    n: float
    filter: Filter
    ref_period: float = 4e-9
    sampled: bool = True
    extra_delay: float = 0.0

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "ref_period"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"loop {name} = {value} is not a positive number")
        if not (math.isfinite(self.extra_delay) and self.extra_delay >= 0):
            raise ModelError(f"extra delay {self.extra_delay} is not a time")

    @property
    def delay(self):
        return self.ref_period / 2 * self.sampled + self.extra_delay

    def _rational(self, s):
        return self.icp / (2 * np.pi) * self.filter.impedance(s) * 2 * np.pi * self.kvco / s / self.n

    def open_loop(self, f):
        """G(j 2 pi f), with the sampling delay"""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self._rational(s) * np.exp(-s * self.delay)

    def margins(self):
        """(crossover in Hz where |G| = 1, phase margin in degrees there)

        |G| falls with f everywhere (the delay leaves it alone), so the crossover is one root of log |G|."""
        def level(log_f):
            return math.log(abs(self._rational(2j * math.pi * math.exp(log_f))))

        low, high = math.log(1.0), math.log(1e13)
        if level(low) <= 0 or level(high) >= 0:
            raise ModelError("the loop gain does not cross unity between 1 Hz and 10 THz")
        crossover = math.exp(brentq(level, low, high, xtol=1e-12, rtol=1e-13))

        # the rational part sits between -180 and -90 degrees, so its angle needs no unwrapping
        w = 2 * math.pi * crossover
        phase = math.degrees(np.angle(self._rational(1j * w))) - math.degrees(w * self.delay)
        return crossover, 180 + phase

    def _sampled_system(self):
        """(A, B) of the loop a reference cycle at a time: the pump's charge Icp e_k lands on C2 at the edge,
        the filter relaxes over Tref, and the next divided edge moves by Kvco Tref / N times the area under
        Vctrl. The state is (Vctrl, V(C1), correction so far)."""
        f, period = self.filter, self.ref_period
        a = np.array([[-1 / (f.r * f.c2), 1 / (f.r * f.c2)], [1 / (f.r * f.c1), -1 / (f.r * f.c1)]])
        augmented = np.zeros((4, 4))
        augmented[:2, :2], augmented[:2, 2:] = a, np.eye(2)
        exponential = expm(augmented * period)
        relax, area = exponential[:2, :2], exponential[:2, 2:][0]
        kick = np.array([self.icp / f.c2, 0.0])
        scale = self.kvco * period / self.n
        state = np.zeros((3, 3))
        state[:2, :2], state[2, :2], state[2, 2] = relax, scale * area, 1.0
        drive = np.concatenate([relax @ kick, [scale * area @ kick]])
        return state, drive

    def sampled_open_loop(self, f, system=None):
        """L(z) = C (z I - A)^-1 B at z = exp(j 2 pi f Tref), the exact open loop of the sampled detector
        (extra_delay left out)"""
        state, drive = system or self._sampled_system()
        z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float)) * self.ref_period)
        values = np.array([np.linalg.solve(zk * np.eye(3) - state, drive)[2] for zk in z])
        return values[0] if np.ndim(f) == 0 else values

    def sampled_margins(self):
        """(crossover in Hz, phase margin in degrees) of the exact sampled loop, below half the reference"""
        system = self._sampled_system()
        nyquist = 0.5 / self.ref_period

        def level(log_f):
            return math.log(abs(self.sampled_open_loop(math.exp(log_f), system)))

        low, high = math.log(1.0), math.log(0.999 * nyquist)
        if level(low) <= 0 or level(high) >= 0:
            raise ModelError("the sampled loop gain does not cross unity below half the reference frequency")
        crossover = math.exp(brentq(level, low, high, xtol=1e-12, rtol=1e-13))
        return crossover, 180 + math.degrees(np.angle(self.sampled_open_loop(crossover, system)))

    def _closed(self, f):
        g = self.open_loop(f)
        return g, 1 + g

    def vco_to_output(self, f):
        """1 / (1 + G)"""
        _, denominator = self._closed(f)
        return 1 / denominator

    def ref_to_output(self, f):
        """N G / (1 + G): reference, divider and detector phase to the output phase"""
        g, denominator = self._closed(f)
        return self.n * g / denominator

    def pump_to_output(self, f):
        """Output rad per A of pump noise current: Z * 2 pi Kvco / s / (1 + G)"""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        _, denominator = self._closed(f)
        return self.filter.impedance(s) * 2 * np.pi * self.kvco / s / denominator

    def filter_voltage_to_output(self, f):
        """Output rad per V in series with R: C1 / (C1 + C2 + s R C1 C2) * 2 pi Kvco / s / (1 + G)"""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        _, denominator = self._closed(f)
        return self.filter.series_noise_gain(s) * 2 * np.pi * self.kvco / s / denominator


def peak_phase_margin(c1, c2):
    """Closed-form peak of the phase margin with no delay: atan((b - 1) / (2 sqrt b)), b = 1 + C1 / C2,
    reached where the crossover sits sqrt(b) above the zero."""
    b = 1 + c1 / c2
    return math.degrees(math.atan((b - 1) / (2 * math.sqrt(b))))
