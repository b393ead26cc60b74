import os
from pathlib import Path

from angleclock import measure
from angleclock.waveform import read_wrdata, require_run_end, require_span

STOP = 1.2e-6

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_wrdata(folder / "vco_ends.wrdata", ["v(clk)", "v(vctrl)"])
time = data["time"]
require_span(data, 0, STOP, "vco_ends.wrdata")
require_run_end(folder / "vco_ends.end", STOP)

# Each window starts after the ring and its bias have settled from the step before it
windows = {"f_ctrl_zero_mhz": (0.0, 0.15e-6, 0.5e-6), "f_ctrl_high_mhz": (vdd - 0.25, 0.7e-6, 1.2e-6)}
for name, (target, start, stop) in windows.items():
    _, hertz = measure.control_step(time, data["v(clk)"], data["v(vctrl)"], target, vdd, start, stop, name)
    print(f"{name} = {hertz / 1e6:.3f}")
