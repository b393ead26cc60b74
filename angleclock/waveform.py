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
