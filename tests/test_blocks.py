import math

import numpy as np
import pytest

from angleclock import blocks
from angleclock.measure import MeasureError


def admittance(frequency, r1, c1, c2):
    s = 2j * math.pi * frequency
    return s * c2 + 1 / (r1 + 1 / (s * c1))


def test_filter_values_from_known_admittance():
    r1, c1, c2 = 7748.0, 116.2e-12, 11.6e-12
    found = blocks.filter_from_admittance(300e3, admittance(300e3, r1, c1, c2), 1e9, admittance(1e9, r1, c1, c2))
    assert found == pytest.approx((r1, c1, c2), rel=1e-6)


def test_filter_values_tell_c1_from_c2():
    # C1 and C2 swapped in size must come back swapped, not as the typical filter
    r1, c1, c2 = 5000.0, 20e-12, 100e-12
    found = blocks.filter_from_admittance(300e3, admittance(300e3, r1, c1, c2), 1e9, admittance(1e9, r1, c1, c2))
    assert found == pytest.approx((r1, c1, c2), rel=1e-4)


def test_filter_without_branch_fails():
    # A bare capacitor has no R1
    with pytest.raises(MeasureError):
        blocks.filter_from_admittance(300e3, 2j * math.pi * 300e3 * 100e-12, 1e9, 2j * math.pi * 1e9 * 100e-12)


def test_lock_point_on_a_falling_table():
    volts = np.linspace(0, 1.2, 12)
    hertz = 160e6 - 140e6 * volts
    locked, slope = blocks.lock_point(volts, hertz)
    assert locked == pytest.approx(96 / 140, abs=1e-9)
    assert slope == pytest.approx(-140e6, rel=1e-9)


def test_lock_point_takes_the_segment_that_holds_it():
    volts = np.array([0.0, 0.5, 1.0])
    hertz = np.array([100e6, 70e6, 30e6])
    locked, slope = blocks.lock_point(volts, hertz)
    assert slope == pytest.approx(-80e6)
    assert locked == pytest.approx(0.5 + 6 / 80)


def test_lock_point_out_of_reach_fails():
    with pytest.raises(MeasureError):
        blocks.lock_point(np.array([0.0, 0.6, 1.2]), np.array([60e6, 50e6, 40e6]))


def test_lock_point_refuses_a_table_out_of_order():
    with pytest.raises(MeasureError):
        blocks.lock_point(np.array([1.2, 0.6, 0.0]), np.array([40e6, 60e6, 80e6]))


def test_pulse_widths_of_both_polarities():
    time = np.linspace(0, 100e-9, 100001)
    high = ((time > 20e-9) & (time < 20.3e-9)) | ((time > 60e-9) & (time < 60.5e-9))
    assert blocks.pulse_widths(time, np.where(high, 1.2, 0.0), 0.6, True, 10e-9) == pytest.approx([0.3e-9, 0.5e-9], abs=2e-12)
    assert blocks.pulse_widths(time, np.where(high, 0.0, 1.2), 0.6, False, 10e-9) == pytest.approx([0.3e-9, 0.5e-9], abs=2e-12)
    assert blocks.pulse_widths(time, np.where(high, 1.2, 0.0), 0.6, True, 40e-9) == pytest.approx([0.5e-9], abs=2e-12)


def test_pulse_that_never_ends_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        blocks.pulse_widths(time, np.where(time > 50e-9, 1.2, 0.0), 0.6, True, 0.0)


def test_pump_leakage_at_the_rails_is_taken_as_zero():
    source, sink = blocks.without_leakage([15e-6, 15e-6, -11e-9], [-5e-9, 15e-6, 15e-6])
    assert list(source) == [15e-6, 15e-6, 0.0]
    assert list(sink) == [0.0, 15e-6, 15e-6]


def test_pump_sweep_with_sign_swapped_fails():
    # A sink measured the wrong way round reads its full current negative
    with pytest.raises(MeasureError):
        blocks.without_leakage([15e-6, 15e-6], [-15e-6, -15e-6])
