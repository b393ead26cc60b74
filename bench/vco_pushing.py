import numpy as np

from angleclock import measure, ngspice, vlock
from angleclock.waveform import read_wrdata

STEP = vlock.STEP
SETTLE = vlock.SETTLE
SHIFTS = [0.0, -0.05, 0.05]


def deck(control, supplies):
    """VCO and divider on a supply stepped through supplies, control held at the lock voltage."""
    return f"""
vsup vdd 0 pwl({vlock.staircase(supplies)})
vbench vdd_bench 0 {{vdd}}
vcontrol control 0 {control:.5f}
xcontrol_source control vctrl 0 rppd w=1u l=3.5u b=0
ven_source en_source 0 pwl(0 0 10n 0 10.1n {{vdd}})
xen_buffer en en_source vdd 0 sg13g2_buf_1
xvco vctrl en clk vdd 0 vco
{vlock.LOOP_LOADS}
.tran 20p {len(supplies) * STEP:.4e} 0 {vlock.MAX_STEP}
{ngspice.written(["v(clk)"], "pushing.wrdata")}
"""


def main():
    corner = ngspice.Corner()
    locked, _, _ = vlock.lock_voltage(corner)
    supplies = [corner.vdd * (1 + shift) for shift in SHIFTS]
    ngspice.run(corner, "pushing", deck(locked, supplies))
    data = read_wrdata(corner.folder / "pushing.wrdata", ["v(clk)"])
    # clk swings to its own supply, so each step is read at half of that step's supply
    frequencies = [measure.frequency(data["time"], data["v(clk)"], volts / 2, index * STEP + SETTLE, (index + 1) * STEP)
                   for index, volts in enumerate(supplies)]

    print(f"vlock_v = {locked:.4f}")
    print(f"f_nominal_mhz = {frequencies[0] / 1e6:.4f}")
    print(f"f_low_supply_mhz = {frequencies[1] / 1e6:.4f}")
    print(f"f_high_supply_mhz = {frequencies[2] / 1e6:.4f}")
    print(f"pushing_mhz_per_v = {measure.slope(supplies, frequencies) / 1e6:.3f}")


if __name__ == "__main__":
    main()
