import math

import numpy as np
from scipy.optimize import brentq

DIVIDE = 8
REFERENCE_HZ = 8e6


def open_loop(frequency_hz, icp, kvco_hz_per_v, r1, c1, c2, divide=DIVIDE):
    """Continuous-time open-loop gain: PFD and pump Icp/(2 pi), filter impedance, VCO 2 pi Kvco/s, 1/N."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return icp / (2 * math.pi) * impedance * 2 * math.pi * abs(kvco_hz_per_v) / (divide * s)


def crossover(icp, kvco_hz_per_v, r1, c1, c2, divide=DIVIDE):
    """Frequency (Hz) where the open-loop gain falls through one."""
    def log_gain(log_frequency):
        return np.log(abs(open_loop(10 ** log_frequency, icp, kvco_hz_per_v, r1, c1, c2, divide)))

    return 10 ** brentq(log_gain, 1.0, 10.0)


def phase_margin(icp, kvco_hz_per_v, r1, c1, c2, divide=DIVIDE):
    """Phase margin (deg) of the continuous-time linearized loop, and its crossover (Hz)."""
    frequency = crossover(icp, kvco_hz_per_v, r1, c1, c2, divide)
    phase = np.degrees(np.angle(open_loop(frequency, icp, kvco_hz_per_v, r1, c1, c2, divide)))
    return 180.0 + float(phase), frequency


def sampled_margin(icp, kvco_hz_per_v, r1, c1, c2, divide=DIVIDE, reference_hz=REFERENCE_HZ):
    """Phase margin (deg) with the PFD's hold taken as a delay of half a reference period.

    The delay leaves the gain alone, so the crossover is the continuous one.
    """
    margin, frequency = phase_margin(icp, kvco_hz_per_v, r1, c1, c2, divide)
    return margin - math.degrees(2 * math.pi * frequency * 0.5 / reference_hz), frequency


def natural_frequency(icp, kvco_hz_per_v, c1, divide=DIVIDE):
    """wn (rad/s) of the second-order approximation, with C1 as in the Holladay sizing."""
    return math.sqrt(icp * abs(kvco_hz_per_v) / (divide * c1))


def damping(icp, kvco_hz_per_v, r1, c1, divide=DIVIDE):
    return r1 * c1 * natural_frequency(icp, kvco_hz_per_v, c1, divide) / 2
