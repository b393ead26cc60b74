import math

import numpy as np
from scipy.optimize import brentq

ICP = 15e-6  # A
N = 8
FN = 250e3  # Hz
ZETA = 0.707
# The model bench's kvco_mhz_per_v at typical (slope fitted over +-20 mV at its vlock_v of 0.6587 V, on the VCO with the 139 um floor resistor). The filter
# netlist must be resized whenever this figure moves by more than about 1%.
KVCO_HZ_PER_V = 187.60e6


def holladay(kvco_hz_per_v):
    # Kvco in Hz/V, so no 2 pi appears in C1
    kvco = abs(kvco_hz_per_v)
    omega_n = 2 * math.pi * FN
    c1 = ICP * kvco / (N * omega_n**2)
    r1 = 2 * ZETA / (omega_n * c1)
    c2 = c1 / 10
    return r1, c1, c2


def open_loop(frequency_hz, r1, c1, c2, kvco_hz_per_v, icp=ICP, divide=N):
    # PFD and pump give Icp / (2 pi) A/rad and the VCO 2 pi Kvco rad/s/V, so the 2 pi cancel.
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return icp / (2 * math.pi) * impedance * 2 * math.pi * abs(kvco_hz_per_v) / (divide * s)


def phase_margin(r1, c1, c2, kvco_hz_per_v, icp=ICP, divide=N):
    def excess_gain(log_frequency):
        return np.log(abs(open_loop(10**log_frequency, r1, c1, c2, kvco_hz_per_v, icp, divide)))

    crossover = 10 ** brentq(excess_gain, 2.0, 10.0)
    phase = np.degrees(np.angle(open_loop(crossover, r1, c1, c2, kvco_hz_per_v, icp, divide)))
    return 180.0 + phase, crossover


def sampled_margin(r1, c1, c2, kvco_hz_per_v, icp=ICP, divide=N, hold=62.5e-9):
    # The PFD holds its output for about Tref/2 on average, so the open loop is taken with a delay
    # exp(-s hold). Its magnitude is unchanged, so the crossover is the continuous one.
    margin, crossover = phase_margin(r1, c1, c2, kvco_hz_per_v, icp, divide)
    return margin - math.degrees(2 * math.pi * crossover * hold), crossover
