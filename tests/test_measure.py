from pathlib import Path

import numpy as np
import pytest

from angleclock import measure
from angleclock.measure import MeasureError
from angleclock.waveform import WaveformError, read_wrdata, require_span

CASES = Path(__file__).parent / "cases"


def square(period, stop, high=1.2, delay=0.0, rise=50e-12, step=10e-12):
    """A trapezoidal square wave sampled on a fixed grid."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period) / period
    ramp = rise / period
    wave = np.where(phase < 0.5, np.minimum(phase / ramp, 1), np.clip((0.5 + ramp - phase) / ramp, 0, 1))
    return time, high * wave


# FREQUENCY

def test_square_wave_of_known_period():
    time, wave = square(1 / 64e6, 2e-6)
    assert measure.frequency(time, wave, 0.6, 0.1e-6, 1.9e-6) == pytest.approx(64e6, rel=1e-4)


def test_half_rate_square_reads_half():
    time, wave = square(1 / 32e6, 2e-6)
    assert measure.frequency(time, wave, 0.6, 0.1e-6, 1.9e-6) == pytest.approx(32e6, rel=1e-4)


def test_frequency_needs_three_edges():
    time, wave = square(1 / 8e6, 0.2e-6)
    with pytest.raises(MeasureError):
        measure.frequency(time, wave, 0.6)


def test_windowed_frequency_per_reference_period():
    time, wave = square(1 / 64e6, 3e-6)
    edges = measure.crossings(time, wave, 0.6)
    boundaries = np.arange(0.5e-6, 2.5e-6, 125e-9)
    values = measure.windowed_frequency(edges, boundaries)
    assert values == pytest.approx(np.full(values.size, 64e6), rel=1e-4)


def test_settle_time_takes_the_last_excursion():
    starts = np.arange(10) * 125e-9
    values = np.array([70, 66, 64.0, 64.5, 64.1, 64.0, 64.0, 64.2, 64.0, 64.0]) * 1e6
    assert measure.settle_time(starts, values, 64e6, 0.005) == pytest.approx(starts[4])


def test_settle_time_fails_when_never_settled():
    starts = np.arange(4) * 125e-9
    with pytest.raises(MeasureError):
        measure.settle_time(starts, np.array([64.0, 64.0, 64.0, 65.0]) * 1e6, 64e6, 0.005)


# EDGE ORDER

@pytest.mark.parametrize("delay", [1.5e-9, 20e-9])
def test_skewed_edge_pair_in_both_orders(delay):
    time, ref = square(125e-9, 2e-6)
    _, fb = square(125e-9, 2e-6, delay=delay)
    assert measure.skew(time, ref, fb, 0.6, 0.2e-6, 1.8e-6) == pytest.approx(delay, abs=2e-12)
    assert measure.skew(time, fb, ref, 0.6, 0.2e-6, 1.8e-6) == pytest.approx(-delay, abs=2e-12)


def test_zero_crossing_follows_the_sign_of_the_slope():
    skews = np.array([-2e-9, -1e-9, 0.0, 1e-9, 2e-9])
    rising = 3e-15 * (skews - 0.4e-9) / 1e-9
    assert measure.zero_crossing(skews, rising) == pytest.approx(0.4e-9)
    assert measure.zero_crossing(skews, -rising) == pytest.approx(0.4e-9)
    shifted = 3e-15 * (skews + 0.4e-9) / 1e-9
    assert measure.zero_crossing(skews, shifted) == pytest.approx(-0.4e-9)


def test_zero_crossing_on_a_sampled_zero():
    assert measure.zero_crossing([-1.0, 0.0, 1.0], [-2.0, 0.0, 2.0]) == 0.0
    with pytest.raises(MeasureError):
        measure.zero_crossing([-1.0, 0.0, 1.0, 2.0], [-2.0, 0.0, 2.0, 0.0])


def test_zero_crossing_without_a_sign_change_fails():
    with pytest.raises(MeasureError):
        measure.zero_crossing([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])


# WORST OF SEVERAL

def test_unequal_worst_case_in_both_orders():
    assert measure.worst({"vctrl_low": 120.0, "vctrl_high": 340.0}) == ("vctrl_high", 340.0)
    assert measure.worst({"vctrl_high": 340.0, "vctrl_low": 120.0}) == ("vctrl_high", 340.0)
    assert measure.worst([("source", -7.5), ("sink", 3.0)]) == ("source", -7.5)
    assert measure.worst([("sink", 3.0), ("source", -7.5)]) == ("source", -7.5)


def test_worst_refuses_a_missing_value():
    with pytest.raises(MeasureError):
        measure.worst({"vctrl_low": float("nan"), "vctrl_high": 340.0})


# AVERAGES

def test_mean_and_integral_of_a_pulse_train():
    time, wave = square(125e-9, 1.1e-6, high=15e-6, rise=1e-12, step=1e-12)
    assert measure.mean(time, wave, 0, 1e-6) == pytest.approx(7.5e-6, rel=1e-3)
    assert measure.integral(time, wave, 0, 125e-9) == pytest.approx(15e-6 * 62.5e-9, rel=1e-3)


def test_rate_of_a_running_integral():
    time = np.linspace(0, 4e-6, 4001)
    charge = 120e-6 * time + 1e-12 * np.sin(2 * np.pi * 64e6 * time)
    assert measure.rate(time, charge, 2e-6, 4e-6) == pytest.approx(120e-6, rel=1e-3)
    assert measure.rate(time, 2 * charge, 2e-6, 4e-6) == pytest.approx(240e-6, rel=1e-3)


def test_peak_to_peak():
    time = np.linspace(0, 1e-6, 1001)
    signal = 0.5 + 4e-3 * np.sin(2 * np.pi * 8e6 * time)
    assert measure.peak_to_peak(time, signal, 0, 1e-6) == pytest.approx(8e-3, rel=1e-3)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.mean(time, time, 0, 2e-6)


# WAVEFORM FILES

def test_reads_a_good_file():
    data = read_wrdata(CASES / "clock_good.wrdata", ["v(clk)"])
    assert data["time"][-1] == pytest.approx(4e-9)
    assert measure.crossings(data["time"], data["v(clk)"], 0.6) == pytest.approx([0.5e-9])
    assert measure.crossings(data["time"], data["v(clk)"], 0.6, "fall") == pytest.approx([2.5e-9])


@pytest.mark.parametrize("name", ["clock_truncated", "clock_garbled", "clock_backwards", "clock_no_time", "absent"])
def test_bad_files_fail(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / f"{name}.wrdata")


def test_missing_vector_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "clock_good.wrdata", ["v(vctrl)"])


def test_run_cut_short_fails():
    data = read_wrdata(CASES / "clock_good.wrdata")
    with pytest.raises(WaveformError):
        require_span(data, 0, 30e-6)


# SLOPE

def test_slope_of_a_known_line():
    assert measure.slope([1.14, 1.2, 1.26], [70e6, 64e6, 58e6]) == pytest.approx(-100e6, rel=1e-9)


def test_slope_keeps_its_sign_in_either_order():
    assert measure.slope([1.26, 1.14, 1.2], [58e6, 70e6, 64e6]) == pytest.approx(-100e6, rel=1e-9)
    assert measure.slope([1.14, 1.26], [58e6, 70e6]) == pytest.approx(100e6, rel=1e-9)


def test_slope_refuses_missing_or_equal_inputs():
    with pytest.raises(MeasureError):
        measure.slope([1.2], [64e6])
    with pytest.raises(MeasureError):
        measure.slope([1.2, 1.2], [64e6, 65e6])
    with pytest.raises(MeasureError):
        measure.slope([1.14, 1.26], [64e6, float("nan")])


# CONTROL STEP OF A VCO SWEEP

def test_control_step_gives_level_and_frequency():
    time, clk = square(1 / 64e6, 1e-6)
    control = np.full_like(time, 0.7)
    level, hertz = measure.control_step(time, clk, control, 0.7, 1.2, 0.1e-6, 0.9e-6, "step 0")
    assert level == pytest.approx(0.7)
    assert hertz == pytest.approx(64e6, rel=1e-4)


def test_control_step_off_target_fails():
    time, clk = square(1 / 64e6, 1e-6)
    with pytest.raises(WaveformError, match="step 3: vctrl reads 0.7200 V"):
        measure.control_step(time, clk, np.full_like(time, 0.72), 0.7, 1.2, 0.1e-6, 0.9e-6, "step 3")


def test_control_step_without_full_swing_fails():
    time, clk = square(1 / 64e6, 1e-6, high=0.6)
    with pytest.raises(MeasureError, match="not full swing"):
        measure.control_step(time, clk, np.full_like(time, 0.7), 0.7, 1.2, 0.1e-6, 0.9e-6, "step 0")
