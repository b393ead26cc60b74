import os
from pathlib import Path

import numpy as np

from angleclock import measure
from angleclock.waveform import read_wrdata, require_run_end, require_span

STOP = 0.5e-6
SETTLED_PERIODS = 4

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_wrdata(folder / "vco_start.wrdata", ["v(en)", "v(clk_low)", "v(clk_high)"])
require_span(data, 0, STOP, "vco_start.wrdata")
require_run_end(folder / "vco_start.end", STOP)
time = data["time"]

enable = measure.crossings(time, data["v(en)"], vdd / 2)
if enable.size != 1:
    raise measure.MeasureError(f"en crosses VDD/2 rising {enable.size} times, not once")
enable = enable[0]


def start_time(clk):
    """From en to the end of the first full-swing period within 10% of the settled period."""
    edges = measure.crossings(time, clk, vdd / 2)
    edges = edges[edges > enable]
    if edges.size < 2 * SETTLED_PERIODS:
        raise measure.MeasureError(f"{edges.size} rising clk edges after enable, too few to call it running")
    periods = np.diff(edges)
    settled = periods[-SETTLED_PERIODS:].mean()
    for index, period in enumerate(periods):
        inside = (time >= edges[index]) & (time <= edges[index + 1])
        swing_low = clk[inside].min() <= 0.1 * vdd
        swing_high = clk[inside].max() >= 0.9 * vdd
        if swing_low and swing_high and abs(period / settled - 1) <= 0.1:
            return edges[index + 1] - enable, settled
    raise measure.MeasureError("no clk period is full swing and within 10% of the settled period")


low, low_period = start_time(data["v(clk_low)"])
high, high_period = start_time(data["v(clk_high)"])
print(f"start_low_ns = {low * 1e9:.2f}")
print(f"start_high_ns = {high * 1e9:.2f}")
print(f"f_settled_low_mhz = {1e-6 / low_period:.3f}")
print(f"f_settled_high_mhz = {1e-6 / high_period:.3f}")
_, slowest = measure.worst({"vctrl at 0": low, "vctrl at the supply": high})
print(f"start_ns = {slowest * 1e9:.2f}")
