import numpy as np

from .measure import MeasureError, crossings

BOLTZMANN = 1.380649e-23


def edge_slopes(time, signal, level, edge):
    """Magnitude of dV/dt at each crossing of level, from the two samples that bracket it."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be arrays of one length, two samples or more")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the signal holds nan or inf")
    above = signal >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    if index.size == 0:
        raise MeasureError(f"no {edge} through {level:.4g} V")
    return np.abs((signal[index + 1] - signal[index]) / (time[index + 1] - time[index]))


def band_rms(frequency, density, low, high):
    """rms of a noise density (per root hertz) over low to high.

    Each interval between points is taken as a power law, which is exact for white, 1/f and
    single-pole slopes on a logarithmic grid.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be arrays of one length, two points or more")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise MeasureError("the noise density holds a value that is not positive, nan or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    if not (frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"band {low:.4g} to {high:.4g} Hz lies outside the spectrum ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    high = min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    ratio = grid[1:] / grid[:-1]
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio) + 1
    near_one = np.abs(exponent) < 1e-9
    safe = np.where(near_one, 1.0, exponent)
    pieces = np.where(near_one, power[:-1] * grid[:-1] * np.log(ratio),
                      power[:-1] * grid[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sqrt(np.sum(pieces)))


def period_jitter(noise_rms, rise_slopes, fall_slopes):
    """rms period jitter from every ring node's noise voltage and its slopes at the crossing.

    Each node contributes one rising and one falling edge a period, each displaced by its noise
    voltage over its slope, and the edges are taken as independent.
    """
    noise_rms, rise_slopes, fall_slopes = (np.asarray(values, float) for values in (noise_rms, rise_slopes, fall_slopes))
    if not (noise_rms.size == rise_slopes.size == fall_slopes.size > 0):
        raise MeasureError("one noise voltage, rising slope and falling slope for each node, one node or more")
    for values in (noise_rms, rise_slopes, fall_slopes):
        if not np.all(np.isfinite(values)):
            raise MeasureError("a noise voltage or slope is not a number")
    if np.any(rise_slopes <= 0) or np.any(fall_slopes <= 0) or np.any(noise_rms < 0):
        raise MeasureError("slopes must be positive and noise voltages not negative")
    return float(np.sqrt(np.sum((noise_rms / rise_slopes) ** 2 + (noise_rms / fall_slopes) ** 2)))


def thermal_ratio(density, resistance, temp_c):
    """Noise power density over 4kTR, 1 for a resistor whose thermal noise the model has."""
    if not (np.isfinite(density) and density >= 0 and resistance > 0):
        raise MeasureError("the density must be a number, not negative, and the resistance positive")
    return float(density ** 2 / (4 * BOLTZMANN * (temp_c + 273.15) * resistance))


def window_rms(frequency, density, window, points_per_decade=4000):
    """rms change of a noise voltage over a time window, from its density (per root hertz).

    The change v(t) - v(t - window) weights the power density by 4 sin^2(pi f window), so noise much
    slower than the window drops out and a node's own bandwidth near the low end of the spectrum
    no longer sets the figure. Between points the density is taken as a power law.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be arrays of one length, two points or more")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise MeasureError("the noise density holds a negative value, nan or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    if not (np.isfinite(window) and window > 0):
        raise MeasureError(f"the window must be a positive time, not {window}")
    decades = np.log10(frequency[-1] / frequency[0])
    grid = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), max(int(decades * points_per_decade), 2))
    floor = np.finfo(float).tiny
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density ** 2, floor))))
    weighted = power * 4 * np.sin(np.pi * grid * window) ** 2
    return float(np.sqrt(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(grid))))


def coherent_period_jitter(own, shared):
    """rms period jitter from each edge's own displacement and its share from the common bias.

    The own parts are independent from edge to edge. The common bias moves every edge of a period
    together, so its shares add as amplitudes, which bounds the correlated part from above.
    """
    own, shared = np.asarray(own, float), np.asarray(shared, float)
    if own.size == 0 or own.shape != shared.shape:
        raise MeasureError("one own and one shared displacement for each edge, one edge or more")
    if not (np.all(np.isfinite(own)) and np.all(np.isfinite(shared))):
        raise MeasureError("an edge displacement is not a number")
    if np.any(own < 0) or np.any(shared < 0):
        raise MeasureError("edge displacements are rms values and can't be negative")
    return float(np.sqrt(np.sum(own ** 2) + np.sum(shared) ** 2))
