from dataclasses import dataclass

import numpy as np

from . import measure

TARGET_HZ = 64e6
TOLERANCE = 0.005
UNKNOWN_CHECK = 1e-9  # after a lock edge, the output must be at a rail


@dataclass
class Settling:
    windows: np.ndarray     # start of each reference period, s
    frequency: np.ndarray   # clk averaged over that period, Hz
    settled_at: float       # start of the first window of the final run within tolerance, s


def settling(time, clk, ref, vdd, start, target=TARGET_HZ, tolerance=TOLERANCE):
    """clk frequency averaged over each reference period from start, and where it settles.

    Windows run from one rising ref edge to the next, from the first ref edge after both start
    and the first clk edge. A ref edge closer to the end of the run than 1.5 target periods is
    dropped, because the last clk edge may not have come yet.
    """
    level = vdd / 2
    clk_edges = measure.crossings(time, clk, level)
    if clk_edges.size < 2:
        raise measure.MeasureError(f"clk has {clk_edges.size} rising edges, so it never ran")
    ref_edges = measure.crossings(time, ref, level)
    ref_edges = ref_edges[(ref_edges >= max(start, clk_edges[0])) & (ref_edges <= time[-1] - 1.5 / target)]
    if ref_edges.size < 3:
        raise measure.MeasureError(f"{ref_edges.size} reference edges while clk runs after {start:.4g} s, fewer than 3")

    # A clk that stops before the last window ends is refused here, not read as a slow clock
    frequency = measure.windowed_frequency(clk_edges, ref_edges)
    windows = ref_edges[:-1]
    return Settling(windows, frequency, measure.settle_time(windows, frequency, target, tolerance))


def enable_time(time, en, vdd):
    rising = measure.crossings(time, en, vdd / 2)
    if rising.size != 1:
        raise measure.MeasureError(f"en rises {rising.size} times, not once")
    return float(rising[0])


def write_table(path, settled):
    rows = ["window_start_us,frequency_mhz"]
    rows += [f"{start * 1e6:.5f},{value / 1e6:.5f}" for start, value in zip(settled.windows, settled.frequency)]
    path.write_text("\n".join(rows) + "\n")


def lock_rise(time, lock, vdd, start):
    """First rise of the lock detector's output after start, which must find it low."""
    return _lock_edge(time, lock, vdd, start, "rise")


def lock_fall(time, lock, vdd, start):
    """First fall of the lock detector's output after start, which must find it high."""
    return _lock_edge(time, lock, vdd, start, "fall")


def _lock_edge(time, lock, vdd, start, edge):
    time, lock = np.asarray(time, float), np.asarray(lock, float)
    if not time[0] <= start <= time[-1]:
        raise measure.MeasureError(f"{start:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    level = vdd / 2
    before = np.interp(start, time, lock)
    if (before >= level) == (edge == "rise"):
        raise measure.MeasureError(f"lock is already {'high' if edge == 'rise' else 'low'} at {start * 1e6:.4f} us")
    edges = measure.crossings(time, lock, level, edge)
    edges = edges[edges > start]
    if edges.size == 0:
        raise measure.MeasureError(f"lock never {'rises' if edge == 'rise' else 'falls'} after {start * 1e6:.4f} us")

    # The output bridge puts an unknown logic value at mid-supply, just across the threshold
    settled = np.interp(edges[0] + UNKNOWN_CHECK, time, lock)
    if not (settled > 0.9 * vdd if edge == "rise" else settled < 0.1 * vdd):
        raise measure.MeasureError(f"lock sits at {settled:.3f} V, {UNKNOWN_CHECK * 1e9:.0f} ns after it crosses {level:.3f} V "
                                   f"at {edges[0] * 1e6:.4f} us, so the detector's output is unknown")
    return float(edges[0])
