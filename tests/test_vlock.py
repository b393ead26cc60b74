import numpy as np
import pytest

from angleclock.measure import MeasureError
from angleclock.vlock import through_three


def test_parabola_through_three_points_meets_the_target():
    points = np.array([0.24, 0.60, 0.96])
    curve = lambda volts: 160e6 - 250e6 * volts + 80e6 * volts ** 2
    lock = through_three(points, curve(points), 64e6)
    assert curve(lock) == pytest.approx(64e6, rel=1e-9)
    assert 0.24 < lock < 0.96


def test_straight_line_is_exact():
    points = np.array([0.5, 0.55, 0.6])
    values = 64e6 - 140e6 * (points - 0.53)
    assert through_three(points, values, 64e6) == pytest.approx(0.53, abs=1e-9)


def test_target_out_of_reach_fails():
    points = np.array([0.5, 0.55, 0.6])
    values = np.array([40e6, 38e6, 36e6])
    with pytest.raises(MeasureError):
        through_three(points, values, 64e6)
