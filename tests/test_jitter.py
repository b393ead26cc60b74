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


# NOISE OVER A WINDOW

def test_window_of_integrated_white_current():
    # A white current into a capacitor: the change over the window is S_i window / 2 / C^2
    current, capacitance, window = 1e-24, 20e-15, 1.5e-9
    frequency = np.logspace(3, 13, 201)
    density = np.sqrt(current) / (2 * np.pi * frequency * capacitance)
    expected = np.sqrt(current * window / 2) / capacitance
    assert jitter.window_rms(frequency, density, window) == pytest.approx(expected, rel=1e-3)


def test_window_of_white_voltage_is_two_independent_samples():
    frequency = np.linspace(1e3, 1e10, 11)
    rms = jitter.window_rms(frequency, np.full(frequency.size, 1e-9), 1e-9)
    assert rms == pytest.approx(np.sqrt(2) * 1e-9 * np.sqrt(1e10), rel=1e-3)


def test_window_grows_with_its_length():
    frequency = np.logspace(3, 13, 201)
    density = 1e-12 / frequency
    short, long = (jitter.window_rms(frequency, density, window) for window in (1e-9, 4e-9))
    assert long == pytest.approx(2 * short, rel=1e-3)


def test_window_refuses_garbled_input():
    frequency = np.logspace(3, 9, 7)
    with pytest.raises(MeasureError):
        jitter.window_rms(frequency, np.full(7, np.nan), 1e-9)
    with pytest.raises(MeasureError):
        jitter.window_rms(frequency, np.full(6, 1e-9), 1e-9)
    with pytest.raises(MeasureError):
        jitter.window_rms(frequency[::-1], np.full(7, 1e-9), 1e-9)
    with pytest.raises(MeasureError):
        jitter.window_rms(frequency, np.full(7, 1e-9), 0.0)


def test_window_of_the_spectrum_file():
    data = read_wrdata(CASES / "noise_spectrum.wrdata", ["onoise_spectrum"], scale="frequency")
    # A window of many periods of the band's top: the weight averages 2 over the band
    rms = jitter.window_rms(data["frequency"], data["onoise_spectrum"], 10e-6)
    span = data["frequency"][-1] - data["frequency"][0]
    assert rms == pytest.approx(np.sqrt(2 * span) * 6.6e-9, rel=0.02)


# COHERENT BIAS SHARE

def test_coherent_share_adds_as_amplitudes():
    own, shared = np.full(10, 3e-12), np.full(10, 1e-12)
    assert jitter.coherent_period_jitter(own, shared) == pytest.approx(np.sqrt(10 * 9e-24 + 100e-24))
    assert jitter.coherent_period_jitter(own, np.zeros(10)) == pytest.approx(np.sqrt(10) * 3e-12)


def test_coherent_unequal_edges_in_both_orders():
    own, shared = np.array([1e-12, 4e-12]), np.array([2e-12, 0.5e-12])
    expected = np.sqrt(17e-24 + 2.5e-12 ** 2)
    assert jitter.coherent_period_jitter(own, shared) == pytest.approx(expected)
    assert jitter.coherent_period_jitter(own[::-1], shared[::-1]) == pytest.approx(expected)


def test_coherent_refuses_missing_or_garbled_edges():
    with pytest.raises(MeasureError):
        jitter.coherent_period_jitter([], [])
    with pytest.raises(MeasureError):
        jitter.coherent_period_jitter([1e-12, 2e-12], [1e-12])
    with pytest.raises(MeasureError):
        jitter.coherent_period_jitter([1e-12, float("nan")], [1e-12, 1e-12])
    with pytest.raises(MeasureError):
        jitter.coherent_period_jitter([1e-12, 1e-12], [-1e-12, 1e-12])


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
