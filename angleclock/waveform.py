import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names=(), scale="time"):
    """Read a file that ngspice wrote with wr_singlescale and wr_vecnames set.

    Returns a dict of arrays keyed by the scale (time, or frequency for a noise spectrum) and
    each vector name as its header spells it.
    Any missing, short, ragged or non-numeric content raises WaveformError.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines)} lines, too short to be a waveform")

    header = lines[0].split()
    if header[0].lower() != scale or len(header) < 2:
        raise WaveformError(f"{path}: the first line must name {scale} and at least one vector, not {lines[0][:60]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveformError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line[:60]!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: holds nan or inf")

    axis = table[:, 0]
    if np.any(np.diff(axis) < 0):
        raise WaveformError(f"{path}: {scale} runs backwards")
    data = {scale: axis}
    for column, name in enumerate(header[1:], start=1):
        data[name] = table[:, column]

    missing = [name for name in names if name not in data]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)} (has {', '.join(header[1:])})")
    return data


def require_span(data, start, stop, path=""):
    """Fail unless the run covers [start, stop], which catches a run cut short."""
    time = data["time"]
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise WaveformError(f"{path}: the run covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")


RUN_END = re.compile(r"run_end\s*=\s*(\S+)")


def require_run_end(path, stop, relative=1e-7):
    """Fail unless the run's last raw time point, as its deck wrote it, is the stop time.

    Read this before any figure of a resampled file. linearize builds its time axis from the .tran
    stop time, and past an aborted run it fills zeros and restores the last value at the end, so
    such a file always spans the whole run.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no raw end time, so a run cut short can't be told from a whole one")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    found = RUN_END.fullmatch(lines[0]) if len(lines) == 1 else None
    if not found:
        raise WaveformError(f"{path}: not one line 'run_end = SECONDS': {' | '.join(lines)[:80]!r}")
    try:
        end = float(found.group(1))
    except ValueError:
        raise WaveformError(f"{path}: the raw end time {found.group(1)[:40]!r} is not a number") from None
    if not (np.isfinite(end) and np.isfinite(stop) and stop > 0):
        raise WaveformError(f"{path}: the raw end time {end} or the stop time {stop} is not a positive number")
    if end < stop * (1 - relative):
        raise WaveformError(f"{path}: the run stopped at {end:.6g} s, short of its {stop:.6g} s")
    # A later end means that the deck's .tran line and the measurement disagree on the stop time
    if end > stop * (1 + relative):
        raise WaveformError(f"{path}: the run ended at {end:.6g} s, but the measurement expects {stop:.6g} s")
    return end
