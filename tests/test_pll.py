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


# SLEWING END

def ramp(dip=False, ringing=False):
    # 224 MHz falling 4 MHz a window to 64 MHz at window 40, then flat
    frequency = np.concatenate([224e6 - 4e6 * np.arange(41), np.full(39, 64e6)])
    if dip:
        frequency[20] = 64e6
    if ringing:
        frequency[48:51] = [64.5e6, 62.0e6, 63.2e6]
    return np.arange(80) * 125e-9, frequency


def test_slew_end_of_a_known_ramp():
    # The mean of windows 39 to 46 is 64.5 MHz, the first within 2%, and it is centred on window 43
    windows, frequency = ramp()
    assert pll.slew_end(windows, frequency) == pytest.approx(windows[43])


def test_slew_end_ignores_a_dip_during_the_slew_and_ringing_after_it():
    windows, frequency = ramp(dip=True, ringing=True)
    assert pll.slew_end(windows, frequency) == pytest.approx(windows[43])


def test_slew_end_that_never_enters_the_band_fails():
    with pytest.raises(MeasureError):
        pll.slew_end(np.arange(20) * 125e-9, np.full(20, 80e6))
    with pytest.raises(MeasureError):
        pll.slew_end(np.arange(5) * 125e-9, np.full(5, 64e6))
    windows, frequency = ramp()
    frequency[10] = np.nan
    with pytest.raises(MeasureError):
        pll.slew_end(windows, frequency)


def test_frequency_table_reads_back_and_splits(tmp_path):
    windows = 0.145e-6 + np.arange(80) * 125e-9
    frequency = np.concatenate([np.linspace(200e6, 66e6, 40), [64.5e6, 63.0e6, 64.2e6], np.full(37, 64e6)])
    pll.write_table(tmp_path / "frequency.csv", pll.Settling(windows, frequency, 0.0))
    read_windows, read_frequency = pll.read_table(tmp_path / "frequency.csv")
    assert read_frequency == pytest.approx(frequency, rel=1e-6)
    slewed, settled = pll.lock_split(read_windows, read_frequency, 0.1e-6)
    assert slewed == pytest.approx(pll.slew_end(windows, frequency) - 0.1e-6, abs=1e-11)
    # 63.0 MHz is 1.6% low, so the loop settles at the window after it
    assert settled == pytest.approx(windows[42] - 0.1e-6, abs=1e-11)


@pytest.mark.parametrize("text", ["", "window_start_us,frequency_mhz\n0.1,64\n",
                                  "window_start_us,frequency_mhz\n0.1,64\n0.2,x\n0.3,64\n",
                                  "window_start_us,frequency_mhz\n0.2,64\n0.1,64\n0.3,64\n",
                                  "start,frequency\n0.1,64\n0.2,64\n"])
def test_bad_frequency_table_fails(tmp_path, text):
    (tmp_path / "frequency.csv").write_text(text)
    with pytest.raises(MeasureError):
        pll.read_table(tmp_path / "frequency.csv")
