"""Synthetic ring and pump sweeps in the shape of the block benches' results, for the logic bench's tests."""

import numpy as np


def ring_sweep(vdd=0.7, code0_hz=9.8e9, temps=(0, 105)):
    """Nine bands 2^(1/8) apart, gain 1.0 f per volt around mid-window, 4 % slower at 105 C."""
    volts = np.linspace(0.3 * vdd - 0.02, 0.7 * vdd + 0.02, 31)
    sweep = {}
    for temp in temps:
        sweep[temp] = {}
        for band in range(9):
            centre = code0_hz * 2 ** (-band / 8) * (1 - 0.04 * temp / 105)
            sweep[temp][band] = (volts.copy(), centre * (1 + (volts - 0.5 * vdd)))
    return sweep


def pump_sweep(vdd=0.7, unit=2.2e-6):
    """Every code 1 to 15, up 3 % stronger than down, flat across the window."""
    volts = np.linspace(0.3 * vdd - 0.02, 0.7 * vdd + 0.02, 5)
    return {code: {"up": (volts.copy(), np.full(volts.size, 1.015 * unit * code)),
                   "down": (volts.copy(), np.full(volts.size, 0.985 * unit * code))} for code in range(1, 16)}
