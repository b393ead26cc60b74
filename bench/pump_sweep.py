import os
from pathlib import Path

import numpy as np

from angleclock.waveform import WaveformError, read_wrdata

LOW_EDGE = 0.25  # V, bottom of the headroom range
TOP_MARGIN = 0.25  # V below the supply, top of the headroom range


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "pump_sweep.txt"
    data = read_wrdata(path, names=("v(vc)", "vdd_level", "source", "sink"))
    vctrl = data["v(vc)"]
    supply = float(np.median(data["vdd_level"]))
    low, high = LOW_EDGE, supply - TOP_MARGIN
    if vctrl[0] > low or vctrl[-1] < high:
        raise WaveformError(f"{path}: sweep covers {vctrl[0]:.3f} to {vctrl[-1]:.3f} V, not {low:.3f} to {high:.3f} V")

    middle = 0.5 * (low + high)
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    figures = {}
    for name in ("source", "sink"):
        current = data[name]
        at_middle = float(np.interp(middle, vctrl, current))
        if at_middle <= 0:
            raise WaveformError(f"{path}: {name} current at {middle:.3f} V is {at_middle:.3g} A")
        deviation = np.abs(current[inside] / at_middle - 1)
        figures[f"{name}_ua"] = at_middle * 1e6
        figures[f"{name}_dev_pct"] = float(deviation.max()) * 100
        figures[f"{name}_worst_vctrl_v"] = float(vctrl[inside][deviation.argmax()])
    figures["mismatch_pct"] = (figures["source_ua"] / figures["sink_ua"] - 1) * 100

    print(f"# vctrl (V)  source (uA)  sink (uA), middle of range {middle:.3f} V")
    for level in np.arange(0.0, supply + 1e-6, 0.05):
        source = np.interp(level, vctrl, data["source"]) * 1e6
        sink = np.interp(level, vctrl, data["sink"]) * 1e6
        print(f"#  {level:5.2f}  {source:8.3f}  {sink:8.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
