import os
from pathlib import Path

from angleclock import measure
from angleclock.waveform import read_wrdata, require_run_end, require_span

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_wrdata(folder / "powerdown.wrdata", ["v(en)", "v(clk)", "supply_charge"])
require_span(data, 0, 20.7e-6, "powerdown.wrdata")
require_run_end(folder / "powerdown.end", 20.7e-6)

# The loop must have run before it was disabled, or the figure says nothing
falling = measure.crossings(data["time"], data["v(en)"], vdd / 2, "fall")
if falling.size != 1:
    raise SystemExit(f"en falls {falling.size} times, not once")
running = measure.frequency(data["time"], data["v(clk)"], vdd / 2, 0.4e-6, falling[0])

print(f"running_mhz = {running / 1e6:.3f}")
print(f"running_ua = {measure.rate(data['time'], data['supply_charge'], 0.4e-6, 0.6e-6) * 1e6:.3f}")
print(f"supply_ua = {measure.rate(data['time'], data['supply_charge'], 18.7e-6, 20.7e-6) * 1e6:.4f}")
