import numpy as np

from angleclock import blocks, measure, ngspice, vlock
from angleclock.waveform import read_wrdata

PERIOD = 125e-9
STOP = 200e-9


def leakage_deck(control):
    """Idle pump and filter with vctrl held: the holding current is the switches' leakage."""
    return f"""
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}
xbias en nbias vdd 0 bias
xidle high low nbias en vidle vdd 0 pump
xfilter vidle en vdd 0 loop_filter
vidle vidle 0 {control:.5f}
.tran 20p {STOP:.4e} 0 0.1n
{ngspice.written(["i(vidle)"], "offset_budget.wrdata")}
"""


def main():
    corner = ngspice.Corner()
    control, _, _ = vlock.lock_voltage(corner)

    # Leakage into the held node, positive when it would rise
    ngspice.run(corner, "offset_budget", leakage_deck(control))
    data = read_wrdata(corner.folder / "offset_budget.wrdata", ["i(vidle)"])
    leakage = measure.mean(data["time"], data["i(vidle)"], 100e-9, 190e-9)

    # Pump currents and the reset overlap at the lock point, from the model's block runs
    volts, sources, sinks = blocks.pump_currents(corner)
    source, sink = float(np.interp(control, volts, sources)), float(np.interp(control, volts, sinks))
    up, down = blocks.reset_delay(corner, control)
    pump = 0.5 * (source + sink)

    # Each share is the ref lead that cancels its net charge per period at zero skew, as the offset
    # bench reads it: a ref lead lengthens the discharge pulse by the lead.
    leakage_ns = leakage * PERIOD / pump * 1e9
    mismatch_ns = (source * down - sink * up) / pump * 1e9

    print(f"vlock_v = {control:.4f}")
    print(f"leakage_na = {leakage * 1e9:.4f}")
    print(f"source_ua = {source * 1e6:.4f}")
    print(f"sink_ua = {sink * 1e6:.4f}")
    print(f"up_overlap_ns = {up * 1e9:.4f}")
    print(f"down_overlap_ns = {down * 1e9:.4f}")
    print(f"leakage_offset_ns = {leakage_ns:.4f}")
    print(f"mismatch_offset_ns = {mismatch_ns:.4f}")


if __name__ == "__main__":
    main()
