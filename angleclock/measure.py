import numpy as np

from .waveform import WaveformError


class MeasureError(ValueError):
    pass


def _window(time, start, stop):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not stop > start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return start, stop


def crossings(time, signal, level, edge="rise"):
    """Times at which signal crosses level, interpolated between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be arrays of one length, two samples or more")
    above = signal >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, signal, level, start=None, stop=None):
    """Mean frequency over the whole periods between the first and last rising crossing in the window."""
    start, stop = _window(np.asarray(time), start, stop)
    edges = crossings(time, signal, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges through {level:.3g} V between {start:.4g} and {stop:.4g} s, fewer than 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_count(edges, instants):
    """Cycles completed at each instant, counting linearly between edges."""
    edges = np.asarray(edges, float)
    instants = np.asarray(instants, float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges to count cycles between")
    if np.any(instants < edges[0]) or np.any(instants > edges[-1]):
        raise MeasureError("an instant lies outside the edges, where the cycle count is not known")
    return np.interp(instants, edges, np.arange(edges.size, dtype=float))


def windowed_frequency(edges, boundaries):
    """Frequency averaged over each window between successive boundaries (reference periods)."""
    boundaries = np.asarray(boundaries, float)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise MeasureError("window boundaries must rise, two or more")
    counts = cycle_count(edges, boundaries)
    return np.diff(counts) / np.diff(boundaries)


def settle_time(window_starts, values, target, tolerance):
    """Start of the first window from which every value to the end lies within tolerance of target.

    tolerance is relative (0.005 for 0.5%). Raises MeasureError if the last window is outside.
    """
    window_starts, values = np.asarray(window_starts, float), np.asarray(values, float)
    if window_starts.size != values.size or values.size == 0:
        raise MeasureError("one window start for each value, one or more")
    outside = np.abs(values / target - 1) > tolerance
    if outside[-1]:
        raise MeasureError(f"the last window reads {values[-1]:.6g}, outside {tolerance:.2%} of {target:.6g}, so it never settles")
    if not outside.any():
        return window_starts[0]
    return window_starts[np.flatnonzero(outside)[-1] + 1]


def mean(time, signal, start=None, stop=None):
    """Time-weighted mean of signal over the window."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def integral(time, signal, start=None, stop=None):
    """Integral of signal over the window, as charge from a current."""
    time = np.asarray(time, float)
    start, stop = _window(time, start, stop)
    return mean(time, signal, start, stop) * (stop - start)


def rate(time, accumulated, start=None, stop=None):
    """Mean rate of change of a running integral over the window (mean current from integrated charge)."""
    time = np.asarray(time, float)
    start, stop = _window(time, start, stop)
    ends = np.interp([start, stop], time, np.asarray(accumulated, float))
    return (ends[1] - ends[0]) / (stop - start)


def peak_to_peak(time, signal, start=None, stop=None):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    start, stop = _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    values = np.concatenate((signal[inside], np.interp([start, stop], time, signal)))
    return values.max() - values.min()


def control_step(time, clk, control, target, vdd, start, stop, name):
    """Mean control level and clk frequency over one step of a VCO sweep.

    The step fails where control is not at its target or clk is not full swing.
    """
    level = mean(time, control, start, stop)
    if abs(level - target) > 0.01:
        raise WaveformError(f"{name}: vctrl reads {level:.4f} V where {target:.4f} V was applied")
    swing = peak_to_peak(time, clk, start, stop)
    if swing < 0.8 * vdd:
        raise MeasureError(f"{name}: clk swings {swing:.3f} V, not full swing")
    return level, frequency(time, clk, vdd / 2, start, stop)


def skew(time, leading, lagging, level, start=None, stop=None):
    """Mean time from each rising edge of leading to the nearest rising edge of lagging.

    Positive when lagging really lags. Edges are paired nearest-first, so a skew must stay
    below half a period.
    """
    time = np.asarray(time, float)
    start, stop = _window(time, start, stop)
    first = crossings(time, leading, level)
    second = crossings(time, lagging, level)
    first = first[(first >= start) & (first <= stop)]
    second = second[(second >= start) & (second <= stop)]
    if first.size == 0 or second.size == 0:
        raise MeasureError("no rising edge on one of the two signals in the window")
    nearest = second[np.abs(second[None, :] - first[:, None]).argmin(axis=1)]
    return float(np.mean(nearest - first))


def zero_crossing(inputs, outputs):
    """The input at which outputs, sampled at rising inputs, cross zero, by linear interpolation."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.size != outputs.size or inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise MeasureError("two or more rising inputs with one output each")
    if not np.all(np.isfinite(outputs)):
        raise MeasureError("an output is not a number")
    exact = np.flatnonzero(outputs == 0)
    if exact.size == 1:
        return float(inputs[exact[0]])
    sign = np.sign(outputs)
    change = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    if change.size + exact.size == 0:
        raise MeasureError(f"the outputs never change sign between {inputs[0]:.4g} and {inputs[-1]:.4g}")
    if change.size + exact.size > 1:
        raise MeasureError("the outputs cross zero more than once")
    index = change[0]
    low, high = outputs[index], outputs[index + 1]
    return float(inputs[index] - low * (inputs[index + 1] - inputs[index]) / (high - low))


def worst(named_values):
    """The (name, value) pair of largest magnitude. Ties keep the first given."""
    pairs = list(named_values.items()) if isinstance(named_values, dict) else list(named_values)
    if not pairs:
        raise MeasureError("no values to pick a worst from")
    for name, value in pairs:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
    return max(pairs, key=lambda pair: abs(pair[1]))


def slope(inputs, outputs):
    """Least-squares slope of outputs against inputs, two points or more."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.size != outputs.size or inputs.size < 2:
        raise MeasureError("one output for each input, two or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasureError("an input or output is not a number")
    if np.ptp(inputs) == 0:
        raise MeasureError("the inputs are all equal, so there is no slope")
    return float(np.polyfit(inputs, outputs, 1)[0])
