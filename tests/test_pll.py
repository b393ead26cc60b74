import numpy as np
import pytest

from angleclock import pll
from angleclock.measure import MeasureError

STEP = 20e-12


def clock(frequencies, stop, vdd=1.2):
    """A square wave whose frequency follows frequencies(t), built from its phase."""
    time = np.arange(0, stop, STEP)
    phase = np.cumsum(frequencies(time)) * STEP
    return time, vdd * (np.mod(phase, 1.0) < 0.5)


def reference(time, vdd=1.2):
    return vdd * (np.mod(time - 5e-9, 125e-9) < 62.5e-9)


def test_frequency_step_settles_at_the_step():
    time, clk = clock(lambda t: np.where(t < 3e-6, 80e6, 64e6), 6e-6)
    settled = pll.settling(time, clk, reference(time), 1.2, 0.0)
    assert settled.settled_at == pytest.approx(3.005e-6, abs=126e-9)
    assert settled.frequency[-1] == pytest.approx(64e6, rel=1e-3)


def test_clock_that_starts_late_is_counted_from_its_first_edge():
    time, clk = clock(lambda t: np.where(t < 0.3e-6, 0.0, np.where(t < 2e-6, 90e6, 64e6)), 5e-6)
    settled = pll.settling(time, clk, reference(time), 1.2, 0.0)
    assert settled.windows[0] > 0.3e-6
    assert settled.frequency[0] == pytest.approx(90e6, rel=0.02)
    assert settled.settled_at == pytest.approx(2.005e-6, abs=126e-9)


def test_clock_that_stops_never_settles():
    time, clk = clock(lambda t: np.where(t < 4e-6, 64e6, 0.0), 6e-6)
    with pytest.raises(MeasureError):
        pll.settling(time, clk, reference(time), 1.2, 0.0)


def test_half_rate_clock_never_settles():
    time, clk = clock(lambda t: np.full(t.shape, 32e6), 3e-6)
    with pytest.raises(MeasureError):
        pll.settling(time, clk, reference(time), 1.2, 0.0)


def test_enable_must_rise_once():
    time = np.linspace(0, 1e-6, 1001)
    en = 1.2 * (time > 0.1e-6)
    assert pll.enable_time(time, en, 1.2) == pytest.approx(0.1e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        pll.enable_time(time, 1.2 * (np.mod(time, 0.4e-6) > 0.2e-6), 1.2)


# LOCK DETECTOR OUTPUT

def detector(rise, fall=None, stop=30e-6, vdd=1.2):
    """lock high from rise (until fall), with 50 ps edges on a 10 ps grid."""
    time = np.arange(0, stop, 10e-12)
    lock = np.clip((time - rise) / 50e-12, 0, 1)
    if fall is not None:
        lock = np.minimum(lock, np.clip(1 - (time - fall) / 50e-12, 0, 1))
    return time, vdd * lock


def test_lock_rise_after_enable():
    time, lock = detector(12.5e-6)
    assert pll.lock_rise(time, lock, 1.2, 0.1e-6) == pytest.approx(12.5e-6 + 25e-12, abs=1e-12)


def test_lock_fall_is_not_taken_for_a_rise():
    time, lock = detector(5e-6, 20e-6)
    assert pll.lock_fall(time, lock, 1.2, 19e-6) == pytest.approx(20e-6 + 25e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        pll.lock_rise(time, lock, 1.2, 19e-6)


def test_lock_that_never_asserts_fails():
    time = np.arange(0, 30e-6, 10e-9)
    with pytest.raises(MeasureError):
        pll.lock_rise(time, np.zeros(time.size), 1.2, 0.1e-6)


def test_lock_high_at_enable_fails():
    time, lock = detector(0.0)
    with pytest.raises(MeasureError):
        pll.lock_rise(time, lock, 1.2, 0.1e-6)


def test_lock_start_outside_the_run_fails():
    time, lock = detector(12.5e-6)
    with pytest.raises(MeasureError):
        pll.lock_rise(time, lock, 1.2, 31e-6)


def test_unknown_lock_at_mid_supply_fails():
    # The output bridge drives an unknown value to half the supply, a hair above the threshold
    time, lock = detector(8.6e-6)
    with pytest.raises(MeasureError, match="unknown"):
        pll.lock_rise(time, lock * 0.5000001, 1.2, 0.1e-6)
    with pytest.raises(MeasureError, match="unknown"):
        pll.lock_fall(time, 1.2 - 0.5000001 * lock, 1.2, 0.1e-6)
