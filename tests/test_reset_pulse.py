import re

import numpy as np
import pytest

import buffer
import mismatch
import spicelib
from measure import MeasureError

VDD = 0.7
TIME = np.arange(0, 400e-12, 0.5e-12)


def pulse(rise, fall, edge=6e-12):
    """Trapezoid from 0 to VDD whose edges cross VDD/2 at rise and fall."""
    return np.interp(TIME, [0, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, 1],
                     [0, 0, VDD, VDD, 0, 0])


def test_known_pulse():
    up, dn = pulse(100e-12, 130e-12), pulse(104e-12, 131e-12)
    assert buffer.overlap(TIME, up, dn, VDD / 2, 50e-12) == pytest.approx(26e-12, abs=0.01e-12)
    # dn leading gives the same overlap, from dn's fall and up's rise
    assert buffer.overlap(TIME, dn, up, VDD / 2, 50e-12) == pytest.approx(26e-12, abs=0.01e-12)
    # up rising last and falling first
    up, dn = pulse(110e-12, 128e-12), pulse(100e-12, 140e-12)
    assert buffer.overlap(TIME, up, dn, VDD / 2, 50e-12) == pytest.approx(18e-12, abs=0.01e-12)


def test_pulses_that_never_meet_fail():
    up, dn = pulse(100e-12, 120e-12), pulse(125e-12, 150e-12)
    with pytest.raises(MeasureError):
        buffer.overlap(TIME, up, dn, VDD / 2, 50e-12)


def test_output_high_at_start_fails():
    # dn's pulse is already on at the start, so the pulse after it would be read from its falling edge
    up, dn = pulse(100e-12, 130e-12), pulse(40e-12, 131e-12)
    with pytest.raises(MeasureError):
        buffer.overlap(TIME, up, dn, VDD / 2, 50e-12)


def test_garbled_waveforms_fail():
    up, dn = pulse(100e-12, 130e-12), pulse(104e-12, 131e-12)
    broken = up.copy()
    broken[300] = np.nan
    second = up + pulse(250e-12, 280e-12)
    for wave in (broken, up[:-1], second, np.zeros_like(up)):
        with pytest.raises(MeasureError):
            buffer.overlap(TIME, wave, dn, VDD / 2, 50e-12)
    with pytest.raises(MeasureError):
        buffer.overlap(TIME, up, dn, VDD / 2, 500e-12)


def test_pulse_extremes_in_both_orders():
    widths = {1: 27e-12, 2: 24e-12, 3: 31e-12}
    assert buffer.pulse_extremes(widths) == (24e-12, 2, 31e-12, 3)
    assert buffer.pulse_extremes(dict(reversed(list(widths.items())))) == (24e-12, 2, 31e-12, 3)
    assert buffer.pulse_extremes({4: 31e-12, 5: 24e-12}) == (24e-12, 5, 31e-12, 4)
    for bad in ({}, {1: float("nan"), 2: 24e-12}, {1: 0.0, 2: 24e-12}):
        with pytest.raises(MeasureError):
            buffer.pulse_extremes(bad)


def test_detector_splits_into_a_copy_a_gate():
    netlist = spicelib.netlist_text()
    text = mismatch.split_tree(netlist, "pfd", 4, "pfd_seed4")
    nominal = sum(len([line for line in mismatch.subcircuit(netlist, line.split()[-1]) if line.startswith("N")])
                  for line in mismatch.subcircuit(netlist, "pfd") if line.startswith("X"))
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == nominal
    shifts = re.findall(r"delvtrand=(\S+)", text)
    assert len(shifts) == nominal and len(set(shifts)) == nominal
    calls = [line.split()[-1] for line in mismatch.subcircuit(text, "pfd_seed4") if line.startswith("X")]
    assert len(set(calls)) == len(calls) and all(name.startswith("pfd_seed4_x") for name in calls)
    for name in calls:
        mismatch.subcircuit(text, name)
    assert re.findall(r"delvtrand=(\S+)", mismatch.split_tree(netlist, "pfd", 4, "pfd_seed4")) == shifts
    assert re.findall(r"delvtrand=(\S+)", mismatch.split_tree(netlist, "pfd", 5, "pfd_seed5")) != shifts
