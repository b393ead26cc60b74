from pathlib import Path

import numpy as np
import pytest

from angleclock import jitter
from angleclock.measure import MeasureError
from angleclock.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def ramps(rise, fall, high=1.2, period=10e-9, stop=50e-9, step=1e-12):
    """A triangle-like wave: up at rise V/s, flat, down at fall V/s, flat."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, period)
    up, down = high / rise, high / fall
    wave = np.where(phase < up, rise * phase, high)
    falling = (phase >= period / 2) & (phase < period / 2 + down)
    wave = np.where(falling, high - fall * (phase - period / 2), wave)
    wave = np.where(phase >= period / 2 + down, 0.0, wave)
    return time, wave


# SLOPES

def test_slopes_of_known_edges():
    time, wave = ramps(2e9, 0.5e9)
    assert np.mean(jitter.edge_slopes(time, wave, 0.6, "rise")) == pytest.approx(2e9, rel=1e-3)
    assert np.mean(jitter.edge_slopes(time, wave, 0.6, "fall")) == pytest.approx(0.5e9, rel=1e-3)


def test_slopes_follow_the_edge_asked():
    time, wave = ramps(0.5e9, 2e9)
    assert np.mean(jitter.edge_slopes(time, wave, 0.6, "rise")) == pytest.approx(0.5e9, rel=1e-3)
    assert np.mean(jitter.edge_slopes(time, wave, 0.6, "fall")) == pytest.approx(2e9, rel=1e-3)


def test_slopes_need_a_crossing():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        jitter.edge_slopes(time, np.full(100, 0.1), 0.6, "rise")


def test_slopes_refuse_nan():
    time, wave = ramps(2e9, 2e9)
    wave[10] = np.nan
    with pytest.raises(MeasureError):
        jitter.edge_slopes(time, wave, 0.6, "rise")


# BAND

def test_white_noise_over_a_band():
    frequency = np.logspace(3, 9, 121)
    density = np.full(frequency.size, 10e-9)
    assert jitter.band_rms(frequency, density, 1e6, 1e9) == pytest.approx(10e-9 * np.sqrt(1e9 - 1e6), rel=1e-3)


def test_single_pole_noise_integrates_to_its_bandwidth():
    pole = 10e6
    frequency = np.logspace(2, 12, 401)
    density = 10e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    assert jitter.band_rms(frequency, density, 1e2, 1e12) == pytest.approx(10e-9 * np.sqrt(np.pi / 2 * pole), rel=1e-2)


def test_band_outside_the_spectrum_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError):
        jitter.band_rms(frequency, np.ones(61), 1e2, 1e9)


def test_negative_density_fails():
    frequency = np.logspace(3, 9, 61)
    density = np.ones(61)
    density[5] = -1
    with pytest.raises(MeasureError):
        jitter.band_rms(frequency, density, 1e4, 1e8)


# PERIOD

def test_period_jitter_known_answer():
    # Per node (1 ps)^2 + (2 ps)^2, five nodes: 25 ps^2
    value = jitter.period_jitter([1e-3] * 5, [1e9] * 5, [0.5e9] * 5)
    assert value == pytest.approx(5e-12, rel=1e-9)


def test_period_jitter_unequal_nodes_in_both_orders():
    noise = [1e-3, 2e-3]
    rise, fall = [1e9, 2e9], [2e9, 1e9]
    expected = np.sqrt(1 + 0.25 + 1 + 4) * 1e-12
    assert jitter.period_jitter(noise, rise, fall) == pytest.approx(expected, rel=1e-9)
    assert jitter.period_jitter(noise[::-1], rise[::-1], fall[::-1]) == pytest.approx(expected, rel=1e-9)


def test_period_jitter_refuses_missing_or_zero_slopes():
    with pytest.raises(MeasureError):
        jitter.period_jitter([1e-3] * 5, [1e9] * 4, [1e9] * 5)
    with pytest.raises(MeasureError):
        jitter.period_jitter([1e-3], [0.0], [1e9])
    with pytest.raises(MeasureError):
        jitter.period_jitter([], [], [])


# RESISTOR NOISE

def test_thermal_ratio_of_an_ideal_resistor():
    density = np.sqrt(4 * jitter.BOLTZMANN * 300.15 * 1e3)
    assert jitter.thermal_ratio(density, 1e3, 27) == pytest.approx(1.0, rel=1e-9)
    assert jitter.thermal_ratio(np.sqrt(2) * density, 1e3, 27) == pytest.approx(2.0, rel=1e-9)


def test_thermal_ratio_refuses_nan():
    with pytest.raises(MeasureError):
        jitter.thermal_ratio(float("nan"), 1e3, 27)


# SPECTRUM FILES

def test_noise_spectrum_reads_by_frequency():
    data = read_wrdata(CASES / "noise_spectrum.wrdata", ["onoise_spectrum"], scale="frequency")
    assert jitter.band_rms(data["frequency"], data["onoise_spectrum"], 1e4, 1e6) == pytest.approx(
        6.6e-9 * np.sqrt(1e6 - 1e4), rel=1e-3)


def test_noise_spectrum_is_not_a_waveform():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "noise_spectrum.wrdata", ["onoise_spectrum"])


def test_garbled_noise_spectrum_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "noise_spectrum_garbled.wrdata", ["onoise_spectrum"], scale="frequency")
