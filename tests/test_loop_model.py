import importlib.util
import math
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("model_loop", Path(__file__).resolve().parents[1] / "model" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

R1, C1, C2 = 7748.0, 116.2e-12, 11.6e-12


def gain_for_crossover(frequency):
    """Icp |Kvco| that puts the crossover at frequency, from the open loop's magnitude."""
    return 1 / abs(loop.open_loop(frequency, 1.0, 1.0, R1, C1, C2))


def test_margin_peaks_at_the_geometric_mean_of_zero_and_pole():
    # With the crossover at 1/sqrt(tau1 tau2) the margin is atan(sqrt(b)) - atan(1/sqrt(b)), b = 1 + C1/C2
    tau1, tau2 = R1 * C1, R1 * C1 * C2 / (C1 + C2)
    crossing = 1 / math.sqrt(tau1 * tau2) / (2 * math.pi)
    b = 1 + C1 / C2
    expected = math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b)))
    margin, found = loop.phase_margin(gain_for_crossover(crossing), 1.0, R1, C1, C2)
    assert found == pytest.approx(crossing, rel=1e-6)
    assert margin == pytest.approx(expected, abs=1e-6)


def test_margin_falls_on_either_side_of_its_peak():
    tau1, tau2 = R1 * C1, R1 * C1 * C2 / (C1 + C2)
    crossing = 1 / math.sqrt(tau1 * tau2) / (2 * math.pi)
    peak, _ = loop.phase_margin(gain_for_crossover(crossing), 1.0, R1, C1, C2)
    low, _ = loop.phase_margin(gain_for_crossover(crossing / 3), 1.0, R1, C1, C2)
    high, _ = loop.phase_margin(gain_for_crossover(crossing * 3), 1.0, R1, C1, C2)
    assert low < peak - 10 and high < peak - 10


def test_sign_of_kvco_does_not_matter():
    assert loop.phase_margin(15e-6, -153e6, R1, C1, C2)[0] == pytest.approx(loop.phase_margin(15e-6, 153e6, R1, C1, C2)[0])


def test_sampled_margin_costs_the_half_period_delay():
    margin, crossing = loop.phase_margin(15e-6, 153e6, R1, C1, C2)
    sampled, _ = loop.sampled_margin(15e-6, 153e6, R1, C1, C2)
    assert margin - sampled == pytest.approx(360 * crossing * 62.5e-9, rel=1e-9)


def test_typical_design_point():
    # The Holladay sizing at 15 uA and 153 MHz/V gives 250 kHz and damping 0.707
    assert loop.natural_frequency(15e-6, 153e6, C1) / (2 * math.pi) == pytest.approx(250e3, rel=0.01)
    assert loop.damping(15e-6, 153e6, R1, C1) == pytest.approx(0.707, rel=0.01)
    margin, _ = loop.phase_margin(15e-6, 153e6, R1, C1, C2)
    assert margin == pytest.approx(53.2, abs=0.5)
