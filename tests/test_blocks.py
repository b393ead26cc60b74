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


def curved_vco(volts):
    # 64 MHz at 0.68 V with a slope of -166.7 MHz/V there, and curvature like the ring's
    return 64e6 - 166.7e6 * (volts - 0.68) + 300e6 * (volts - 0.68) ** 2


def test_slope_at_lock_of_a_curved_table():
    volts = 0.684 + np.linspace(-0.02, 0.02, 5)
    locked, slope = blocks.slope_at_lock(volts, curved_vco(volts))
    assert locked == pytest.approx(0.68, abs=1e-9)
    assert slope == pytest.approx(-166.7e6, rel=1e-9)


def test_slope_at_lock_is_not_the_chord():
    # The chord over 0.6 to 0.8 V of the same curve reads 6.3% low
    volts = 0.684 + np.linspace(-0.02, 0.02, 5)
    _, slope = blocks.slope_at_lock(volts, curved_vco(volts))
    _, chord = blocks.lock_point(np.array([0.6, 0.8]), curved_vco(np.array([0.6, 0.8])))
    assert abs(chord) < 0.95 * abs(slope)


def test_slope_at_lock_that_misses_the_target_fails():
    volts = 0.75 + np.linspace(-0.02, 0.02, 5)
    with pytest.raises(MeasureError, match="misses 64 MHz"):
        blocks.slope_at_lock(volts, curved_vco(volts))


def test_slope_at_lock_refuses_a_rising_point():
    volts = 0.68 + np.linspace(-0.02, 0.02, 5)
    hertz = curved_vco(volts)
    hertz[3] = hertz[1]
    with pytest.raises(MeasureError, match="does not fall"):
        blocks.slope_at_lock(volts, hertz)


def test_slope_at_lock_refuses_too_few_points():
    with pytest.raises(MeasureError, match="three or more"):
        blocks.slope_at_lock(np.array([0.66, 0.70]), np.array([67e6, 60e6]))


def test_merged_table_replaces_the_points_inside_the_slope_run():
    volts = np.linspace(0, 1.2, 12)
    hertz = 160e6 - 140e6 * volts
    fine = np.array([0.636, 0.646, 0.656, 0.666, 0.676])
    merged_volts, merged_hertz = blocks.merged_table(volts, hertz, fine, np.full(5, 70e6))
    assert list(merged_volts) == pytest.approx(sorted([*np.delete(volts, 6), *fine]))
    assert np.all(np.diff(merged_volts) > 0)
    assert list(merged_hertz[6:11]) == [70e6] * 5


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


# RING START

def square(time, first, period, vdd=1.2):
    """A square wave that starts with a rising edge at first, low before it, with 10 ps ramps."""
    phase = (time - first) / period
    level = np.where((phase >= 0) & (phase % 1 < 0.5), vdd, 0.0)
    return level


def start_run(first_clk=70e-9, period=5e-9, fdiv_after=5, stop=300e-9, early=None):
    time = np.arange(0, stop, 10e-12)
    en = np.where(time >= 10e-9, 1.2, 0.0)
    clk = square(time, first_clk, period)
    fdiv_first = first_clk + (fdiv_after - 1) * period + 0.2e-9
    fdiv = square(time, fdiv_first, 8 * period)
    if early is not None:
        # out of reset high until the first clk edge
        fdiv = np.where((time >= early) & (time < first_clk + 0.2e-9), 1.2, fdiv)
    return time, en, clk, fdiv


def test_ring_start_from_known_edges():
    start = blocks.ring_start(*start_run(), 1.2, 280e-9)
    assert start.clk_delay == pytest.approx(60e-9, abs=20e-12)
    assert start.fdiv_delay == pytest.approx(80.2e-9, abs=20e-12)
    assert start.edges == 5
    assert start.early_rise == -1.0


def test_ring_start_keeps_an_fdiv_edge_out_of_reset():
    start = blocks.ring_start(*start_run(early=11.5e-9), 1.2, 280e-9)
    assert start.early_rise == pytest.approx(1.5e-9, abs=20e-12)
    assert start.fdiv_delay == pytest.approx(80.2e-9, abs=20e-12)
    assert start.edges == 5


def test_ring_start_out_of_reset_high_in_the_low_half_fails():
    # High out of reset, then raised again after only three clk edges, is no count of a divide by 8
    with pytest.raises(MeasureError):
        blocks.ring_start(*start_run(fdiv_after=3, early=11.5e-9), 1.2, 280e-9)


def test_ring_start_counts_a_divider_that_starts_late():
    assert blocks.ring_start(*start_run(fdiv_after=8), 1.2, 280e-9).edges == 8


def test_ring_start_without_fdiv_fails():
    time, en, clk, _ = start_run()
    with pytest.raises(MeasureError):
        blocks.ring_start(time, en, clk, np.zeros_like(time), 1.2, 280e-9)


def test_ring_start_with_too_many_clk_edges_fails():
    # Nine clk edges before the first fdiv edge is no divide by 8
    with pytest.raises(MeasureError):
        blocks.ring_start(*start_run(fdiv_after=10), 1.2, 280e-9)


def test_ring_start_with_en_twice_fails():
    time, en, clk, fdiv = start_run()
    en = np.where((time >= 10e-9) & ((time < 20e-9) | (time >= 30e-9)), 1.2, 0.0)
    with pytest.raises(MeasureError):
        blocks.ring_start(time, en, clk, fdiv, 1.2, 280e-9)


def blockset(fdiv_delay, edges, f0):
    volts = np.linspace(0, 1.2, 12)
    fine = 0.68 + np.linspace(-0.02, 0.02, 5)
    return blocks.LoopBlocks(volts, np.linspace(f0, 40e6, 12), blocks.RingStart(50e-9, fdiv_delay, edges, -1.0), 0.68, -150e6,
                             -140e6, fine, 64e6 - 150e6 * (fine - 0.68), volts, np.full(12, 15e-6), np.full(12, 15e-6),
                             0.4e-9, 0.4e-9, 7.7e3, 116e-12, 11.6e-12, 300e-9, 40e-9)


def test_model_ring_delay_lands_the_first_fdiv_edge():
    # Four periods at 200 MHz before the fifth clk edge raises fdiv at 80 ns
    assert blockset(80e-9, 5, 200e6).ring_delay == pytest.approx(60e-9, rel=1e-9)


def test_model_ring_delay_before_en_fails():
    with pytest.raises(MeasureError):
        blockset(10e-9, 5, 200e6).ring_delay


def test_settled_frequency_from_two_edges():
    time = np.arange(0, 200e-9, 5e-12)
    clk = square(time, 3e-9, 37.6e-9)
    assert blocks.settled_frequency(time, clk, 0.6, 30e-9, 110e-9) == pytest.approx(1 / 37.6e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        blocks.settled_frequency(time, clk, 0.6, 45e-9, 70e-9)


# DISCHARGE

def test_decay_time_of_a_known_exponential():
    time = np.linspace(0, 3e-6, 3001)
    for tau in (0.3e-6, 0.6e-6):
        signal = np.where(time < 20e-9, 0.68, 0.68 * np.exp(-(time - 20e-9) / tau))
        assert blocks.decay_time(time, signal, 20e-9) == pytest.approx(tau, rel=2e-3)


def test_decay_that_never_reaches_one_over_e_fails():
    time = np.linspace(0, 3e-6, 3001)
    signal = 0.68 * (0.5 + 0.5 * np.exp(-time / 0.3e-6))
    with pytest.raises(MeasureError):
        blocks.decay_time(time, signal, 0.0)


def test_decay_from_zero_or_outside_the_run_fails():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError):
        blocks.decay_time(time, np.zeros_like(time), 0.0)
    with pytest.raises(MeasureError):
        blocks.decay_time(time, np.exp(-time / 0.3e-6), 4e-6)
