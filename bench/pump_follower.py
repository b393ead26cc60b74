import os
from pathlib import Path

import numpy as np

from angleclock import measure
from angleclock.waveform import WaveformError, read_wrdata, require_span

LEVELS = (0.25, 0.35, 0.50, 0.70, 0.80, 0.90, 0.95, 1.02)  # V, held one microsecond each
LOCK_LEVEL = {"slow": 0.35, "typical": 0.70, "fast": 0.95}  # V, nearest held level to each corner's lock point
SEGMENT = 1e-6
STEP_UP = 400e-9  # s into each segment
STEP_DOWN = 700e-9
REST = 100e-9  # s of quiet ahead of each step
TOLERANCE = 0.02  # of the step in dummy
MIN_GAIN = 0.8  # dummy step over out step, below which dummy is taken as not following


class OutOfRange(Exception):
    pass


def step_response(time, dummy, start, stop):
    """Overshoot (%) and settling time (s) of the step in dummy that starts at start."""
    before = measure.mean(time, dummy, start - REST, start)
    after = measure.mean(time, dummy, stop - REST, stop)
    size = after - before
    inside = (time >= start) & (time <= stop)
    error = (dummy[inside] - after) / size
    outside = np.flatnonzero(np.abs(error) > TOLERANCE)
    if outside.size and time[inside][outside[-1]] > stop - REST:
        raise OutOfRange(f"still outside {TOLERANCE:.0%} of its step before {stop * 1e9:.0f} ns")
    overshoot = max(float(error.max()), 0.0) * 100
    settle = time[inside][outside[-1] + 1] - start if outside.size else 0.0
    return overshoot, settle


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in LOCK_LEVEL:
        raise WaveformError(f"no lock level is known for corner {corner!r}")
    path = Path(os.environ["SIGNOFF_DIR"]) / "pump_follower.wrdata"
    data = read_wrdata(path, names=("v(out)", "dummy"))
    require_span(data, 0.0, len(LEVELS) * SEGMENT, path)
    time, out, dummy = data["time"], data["v(out)"], data["dummy"]

    results = {}
    for index, level in enumerate(LEVELS):
        origin = index * SEGMENT
        rest = (origin + STEP_UP - REST, origin + STEP_UP)
        held = measure.mean(time, out, *rest)
        if abs(held - level) > 5e-3:
            raise WaveformError(f"{path}: out sits at {held:.4f} V where the bench holds {level:.2f} V")
        result = {"offset_mv": (measure.mean(time, dummy, *rest) - held) * 1e3}

        gains, overshoots, settles, reason = [], [], [], ""
        for start, stop in ((STEP_UP, STEP_DOWN), (STEP_DOWN, SEGMENT)):
            start, stop = origin + start, origin + stop
            out_step = measure.mean(time, out, stop - REST, stop) - measure.mean(time, out, start - REST, start)
            if abs(out_step) < 15e-3:
                raise WaveformError(f"{path}: out stepped {out_step * 1e3:.2f} mV at {start * 1e9:.0f} ns, not 20 mV")
            gains.append((measure.mean(time, dummy, stop - REST, stop) - measure.mean(time, dummy, start - REST, start)) / out_step)
            try:
                overshoot, settle = step_response(time, dummy, start, stop)
                overshoots.append(overshoot)
                settles.append(settle * 1e9)
            except OutOfRange as error:
                reason = str(error)
        result["step_gain"] = min(gains)
        if result["step_gain"] < MIN_GAIN:
            reason = f"dummy follows only {result['step_gain']:.2f} of the step in out"
        if not reason:
            result["overshoot_pct"] = max(overshoots)
            result["settle_ns"] = max(settles)
        results[level] = (result, reason)

    for level, (result, reason) in results.items():
        tag = f"level_{round(level * 1000)}mv"
        for name, value in result.items():
            print(f"{tag}_{name} = {value:.2f}" if name == "overshoot_pct" else f"{tag}_{name} = {value:.4g}")
        if reason:
            print(f"# {level:.2f} V lies outside the follower's range at {corner}: {reason}")

    result, reason = results[LOCK_LEVEL[corner]]
    if reason:
        raise WaveformError(f"{path}: at the lock level {LOCK_LEVEL[corner]:.2f} V {reason}")
    print(f"lock_level_v = {LOCK_LEVEL[corner]:.2f}")
    print(f"overshoot_pct = {result['overshoot_pct']:.2f}")
    print(f"settle_ns = {result['settle_ns']:.4g}")
    print(f"dummy_offset_mv = {result['offset_mv']:.4g}")
    print(f"step_gain = {result['step_gain']:.4g}")


if __name__ == "__main__":
    main()
