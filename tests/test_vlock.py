import numpy as np
import pytest

from angleclock.measure import MeasureError
from angleclock.vlock import next_centre, through_three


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


def test_next_window_moves_toward_the_target():
    # The ff_cold crossing's fine points: 59.12 to 49.55 MHz over 0.900 to 0.980 V, above the lock point
    fine = np.array([0.90, 0.94, 0.98])
    values = np.array([59.12e6, 54.3e6, 49.55e6])
    centre = next_centre(fine, values, 64e6)
    assert centre < fine[0]
    assert centre == pytest.approx(0.94 + (64e6 - 54.3e6) / ((49.55e6 - 59.12e6) / 0.08), abs=1e-12)


def test_next_window_refuses_a_rising_curve():
    with pytest.raises(MeasureError):
        next_centre(np.array([0.5, 0.54, 0.58]), np.array([60e6, 62e6, 63e6]), 64e6)
