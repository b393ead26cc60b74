import argparse
from dataclasses import dataclass
from pathlib import Path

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


def slew_end(windows, frequency, target=TARGET_HZ, band=0.02, average=8):
    """Where slewing gives way to settling: the first window whose mean over average windows is within band.

    The mean runs over the windows centred on each one (1 us at the default), so neither a single
    window that dips into the band during the slew nor a ringing peak after it moves the result.
    """
    windows, frequency = np.asarray(windows, float), np.asarray(frequency, float)
    if windows.size != frequency.size or windows.size < average or not np.all(np.isfinite(frequency)):
        raise measure.MeasureError(f"one frequency for each window, {average} or more, all numbers")
    mean = np.convolve(frequency, np.ones(average) / average, mode="valid")
    inside = np.flatnonzero(np.abs(mean / target - 1) <= band)
    if inside.size == 0:
        raise measure.MeasureError(f"the frequency averaged over {average} windows never comes within {band:.1%} "
                                   f"of {target / 1e6:.3f} MHz")
    return float(windows[inside[0] + average // 2])


def read_table(path):
    """Window starts (s) and frequencies (Hz) of a table that write_table wrote."""
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if not lines or lines[0] != "window_start_us,frequency_mhz":
        raise measure.MeasureError(f"{path}: not a frequency table")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            start, value = (float(word) for word in line.split(","))
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not two numbers in {line[:60]!r}") from None
        rows.append((start * 1e-6, value * 1e6))
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: {len(rows)} windows, too few")
    windows, frequency = np.array(rows).T
    if np.any(np.diff(windows) <= 0) or not np.all(np.isfinite(frequency)):
        raise measure.MeasureError(f"{path}: window starts must rise and every frequency must be a number")
    return windows, frequency


def lock_split(windows, frequency, enabled):
    """Slewing end and lock time from en, in s."""
    settled = measure.settle_time(windows, frequency, TARGET_HZ, TOLERANCE)
    return slew_end(windows, frequency) - enabled, settled - enabled


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Split a lock run's frequency table into slewing and settling.")
    parser.add_argument("table", help="frequency.csv of a lock or model run")
    parser.add_argument("--enable-us", type=float, required=True, help="time at which en rose in that run")
    options = parser.parse_args(arguments)
    windows, frequency = read_table(options.table)
    slewed, settled = lock_split(windows, frequency, options.enable_us * 1e-6)
    print(f"slewing_end_us = {slewed * 1e6:.4f}")
    print(f"settling_us = {(settled - slewed) * 1e6:.4f}")
    print(f"lock_time_us = {settled * 1e6:.4f}")


if __name__ == "__main__":
    main()
