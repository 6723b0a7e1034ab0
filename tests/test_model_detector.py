import numpy as np
import pytest

from model import ModelError
from model.detector import DetectorModel

OFFSETS = np.array([-20, -10, -5, -4, -3, -2, 0, 2, 3, 4, 5, 10, 20]) * 1e-12


def test_linear_detector_with_unequal_sides():
    charges = np.where(OFFSETS > 0, 20e-6 * OFFSETS, 16e-6 * OFFSETS) + 3e-18
    detector = DetectorModel.fit(OFFSETS, charges)
    assert detector.gain_at(20e-12) == pytest.approx(20e-6)
    assert detector.gain_at(-20e-12) == pytest.approx(16e-6)
    assert detector.far_gain() == pytest.approx(18e-6)
    assert detector.gain_near_zero() == pytest.approx(18e-6, rel=0.05)
    assert detector.static_offset() == pytest.approx(-3e-18 / 16e-6)


def test_dead_zone_shows_near_zero():
    dead = 3e-12
    charges = 18e-6 * np.sign(OFFSETS) * np.maximum(np.abs(OFFSETS) - dead, 0) + 1e-19 * OFFSETS / 1e-12
    detector = DetectorModel.fit(OFFSETS, charges)
    assert detector.gain_near_zero() < 0.6 * detector.far_gain()
    assert detector.far_gain() == pytest.approx(18e-6 * 17 / 20, rel=0.01)


def test_garbled_detector_data_raises():
    with pytest.raises(ModelError):
        DetectorModel.fit(OFFSETS[1:-1], 18e-6 * OFFSETS[1:-1])
    with pytest.raises(ModelError):
        DetectorModel.fit(OFFSETS, 18e-6 * OFFSETS[:-1])
    with pytest.raises(ModelError):
        DetectorModel.fit(OFFSETS, np.where(OFFSETS == 0, np.nan, 18e-6 * OFFSETS))
    with pytest.raises(ModelError):
        DetectorModel.fit(OFFSETS, -18e-6 * OFFSETS).static_offset()
