import os
from pathlib import Path

from angleclock import measure, pll
from angleclock.waveform import read_wrdata, require_run_end, require_span

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_wrdata(folder / "lock.wrdata", ["v(clk)", "v(xdut.vctrl)", "v(ref)", "v(en)", "v(lock)", "supply_charge"])
require_span(data, 0, 30.1e-6, "lock.wrdata")
require_run_end(folder / "lock.end", 30.1e-6)

enabled = pll.enable_time(data["time"], data["v(en)"], vdd)
settled = pll.settling(data["time"], data["v(clk)"], data["v(ref)"], vdd, enabled)
pll.write_table(folder / "frequency.csv", settled)

print(f"lock_time_us = {(settled.settled_at - enabled) * 1e6:.4f}")
print(f"supply_ua = {measure.rate(data['time'], data['supply_charge'], 28.1e-6, 30.1e-6) * 1e6:.3f}")
print(f"vctrl_final_v = {data['v(xdut.vctrl)'][-1]:.4f}")
print(f"frequency_final_mhz = {settled.frequency[-1] / 1e6:.4f}")

# A detector that never asserts fails the bench here, after the loop figures
asserted = pll.lock_rise(data["time"], data["v(lock)"], vdd, enabled)
print(f"lock_assert_us = {(asserted - enabled) * 1e6:.4f}")
