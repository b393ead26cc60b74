import os
from pathlib import Path

import numpy as np

from angleclock import measure
from angleclock.waveform import read_wrdata, require_run_end, require_span

STEP = 0.5e-6
SETTLE = 0.15e-6
LOCK_HZ = 64e6

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_wrdata(folder / "vco_tune.wrdata", ["v(clk)", "v(vctrl)", "supply_charge"])
time = data["time"]

# STEP SCHEDULE
targets = [vdd * k / 11 for k in range(12)] + [vdd - 0.25, 0.2]
require_span(data, 0, len(targets) * STEP, "vco_tune.wrdata")
require_run_end(folder / "vco_tune.end", len(targets) * STEP)

# FREQUENCY AND SUPPLY PER STEP
control, frequency, supply = [], [], []
for index, target in enumerate(targets):
    start, stop = index * STEP + SETTLE, (index + 1) * STEP
    level, hertz = measure.control_step(time, data["v(clk)"], data["v(vctrl)"], target, vdd, start, stop, f"step {index}")
    control.append(level)
    frequency.append(hertz)
    supply.append(measure.rate(time, data["supply_charge"], start, stop))
control, frequency, supply = np.array(control), np.array(frequency) / 1e6, np.array(supply) * 1e6

for index in range(len(targets)):
    print(f"vctrl_step{index:02d}_v = {control[index]:.4f}")
    print(f"f_step{index:02d}_mhz = {frequency[index]:.3f}")
    print(f"supply_step{index:02d}_ua = {supply[index]:.2f}")

print(f"f_ctrl_low_mhz = {frequency[13]:.3f}")
print(f"f_ctrl_high_mhz = {frequency[12]:.3f}")
print(f"f_min_mhz = {frequency[:12].min():.3f}")
print(f"f_max_mhz = {frequency[:12].max():.3f}")

# LOCK POINT
sweep, curve = control[:12], frequency[:12]
above = curve >= LOCK_HZ / 1e6
crossing = np.flatnonzero(above[:-1] & ~above[1:])
if crossing.size:
    index = crossing[0]
    slope = (curve[index + 1] - curve[index]) / (sweep[index + 1] - sweep[index])
    lock = sweep[index] + (LOCK_HZ / 1e6 - curve[index]) / slope
    share = (lock - sweep[index]) / (sweep[index + 1] - sweep[index])
    print(f"vctrl_lock_v = {lock:.4f}")
    print(f"kvco_mhz_per_v = {slope:.2f}")
    print(f"supply_lock_ua = {supply[index] + share * (supply[index + 1] - supply[index]):.2f}")
else:
    print("note: 64 MHz lies outside the tuning range, so no lock point is given")
