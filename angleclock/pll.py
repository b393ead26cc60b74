from dataclasses import dataclass

import numpy as np

from . import measure

TARGET_HZ = 64e6
TOLERANCE = 0.005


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
