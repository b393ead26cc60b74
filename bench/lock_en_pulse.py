import os
import sys
from pathlib import Path

from angleclock import measure, pll
from angleclock.waveform import read_wrdata, require_run_end, require_span

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_wrdata(folder / "en_pulse.wrdata", ["v(clk)", "v(xdut.vctrl)", "v(ref)", "v(en)", "v(lock)"])
require_span(data, 0, 45e-6, "en_pulse.wrdata")
require_run_end(folder / "en_pulse.end", 45e-6)
time, lock = data["time"], data["v(lock)"]

rises = measure.crossings(time, data["v(en)"], vdd / 2, "rise")
falls = measure.crossings(time, data["v(en)"], vdd / 2, "fall")
if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
    sys.exit(f"lock_en_pulse: en must rise, fall and rise again, but rises {rises.size} and falls {falls.size} times")

# LOCK, CLEAR AND RETURN
asserted = pll.lock_rise(time, lock, vdd, rises[0])
cleared = pll.lock_fall(time, lock, vdd, falls[0])
returned = pll.lock_rise(time, lock, vdd, rises[1])
relocked = pll.settling(time, data["v(clk)"], data["v(ref)"], vdd, rises[1])

print(f"lock_assert_us = {(asserted - rises[0]) * 1e6:.4f}")
print(f"en_fall_us = {falls[0] * 1e6:.4f}")
print(f"lock_clear_ns = {(cleared - falls[0]) * 1e9:.4f}")
print(f"en_rise_us = {rises[1] * 1e6:.4f}")
print(f"relock_time_us = {(relocked.settled_at - rises[1]) * 1e6:.4f}")
print(f"lock_return_us = {(returned - rises[1]) * 1e6:.4f}")
