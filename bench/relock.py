import os
import sys

import numpy as np

from angleclock import measure, ngspice, pll, vlock
from angleclock.waveform import read_wrdata

STEP_V = 0.020
RUN = 6e-6
PRE_RUN = 300e-9
PULSE_LIMIT = 2e-9
# A record of the start's sensitivity moves ref by this much; never set in sign-off runs
SHIFT = float(os.environ.get("RELOCK_REF_SHIFT_NS", "0")) * 1e-9


def initial_state(control, vdd):
    """Filter at the start voltage, ring in a running pattern, divider and PFD idle."""
    nodes = {
        "xdut.vctrl": control, "xdut.xfilter.rmid1": control, "xdut.xfilter.rmid2": control, "xdut.xfilter.zero": control,
        "xdut.xvco.n1": 0, "xdut.xvco.n2": vdd, "xdut.xvco.n3": 0, "xdut.xvco.n4": vdd, "xdut.xvco.n5": vdd,
        "xdut.xdivider.q1": 0, "xdut.xdivider.q2": 0, "xdut.xdivider.q3": 0,
        "xdut.xpfd.rstate": vdd, "xdut.xpfd.fstate": vdd,
    }
    return ".ic " + " ".join(f"v({node})={volts:.5f}" for node, volts in nodes.items())


def deck(control, vdd, ref_source, stop, vectors):
    return f"""
vsup vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
ven_source en_source 0 {{vdd}}
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
vref_source ref_source 0 {ref_source}
xref_buffer ref ref_source vdd_bench 0 sg13g2_buf_1

xdut ref en clk fdiv vdd 0 angleclock
xclk_load clk_load clk vdd_bench 0 sg13g2_buf_8
xclk_wire clk 0 cparasitic c=50f
xfdiv_load fdiv_load fdiv vdd_bench 0 sg13g2_buf_1
xfdiv_wire fdiv 0 cparasitic c=10f

{initial_state(control, vdd)}
* A 0.25 ns maximum step stopped the fast-corner run on 'timestep too small'
.tran 20p {stop:.4e} 0 0.1n
.save {' '.join(vectors)}
.control
set wr_singlescale
set wr_vecnames
run
linearize {' '.join(vectors)}
wrdata relock.wrdata {' '.join(vectors)}
.endc
"""


def first_pulse(time, signal, level, active_high):
    """Width of the first pulse of a PFD output."""
    starts = measure.crossings(time, signal, level, "rise" if active_high else "fall")
    ends = measure.crossings(time, signal, level, "fall" if active_high else "rise")
    if starts.size == 0:
        return 0.0
    later = ends[ends > starts[0]]
    if later.size == 0:
        raise measure.MeasureError("a PFD output starts a pulse that never ends")
    return float(later[0] - starts[0])


def main():
    corner = ngspice.Corner()
    vdd = corner.vdd
    locked, _, _ = vlock.lock_voltage(corner)
    start = locked + STEP_V

    # Pre-run with ref held low: until the first fdiv edge the loop does what it will do in the real run
    ngspice.run(corner, "relock_pre", deck(start, vdd, "0", PRE_RUN, ["v(fdiv)"]), defined_start=True)
    data = read_wrdata(corner.folder / "relock.wrdata", ["v(fdiv)"])
    fdiv_edges = measure.crossings(data["time"], data["v(fdiv)"], vdd / 2)
    if fdiv_edges.size == 0:
        raise measure.MeasureError(f"fdiv does not rise within {PRE_RUN * 1e9:.0f} ns of the defined state")
    first_edge = fdiv_edges[0] + SHIFT

    # The kit buffer adds about 30 ps; the source's own ramp is centred on the edge
    delay = first_edge - 80e-12
    ref_source = f"pulse(0 {{vdd}} {delay:.6e} 100p 100p 62.4n 125n)"
    vectors = ["v(clk)", "v(ref)", "v(fdiv)", "v(xdut.vctrl)", "v(xdut.up)", "v(xdut.dn)", "v(xdut.xpump.dummy)"]
    ngspice.run(corner, "relock", deck(start, vdd, ref_source, RUN, vectors), defined_start=True)
    data = read_wrdata(corner.folder / "relock.wrdata", vectors)
    time = data["time"]

    up = first_pulse(time, data["v(xdut.up)"], vdd / 2, active_high=True)
    down = first_pulse(time, data["v(xdut.dn)"], vdd / 2, active_high=False)
    settled = pll.settling(time, data["v(clk)"], data["v(ref)"], vdd, 0.0)
    ripple = measure.peak_to_peak(time, data["v(xdut.vctrl)"], RUN - 1e-6, RUN)
    dummy_error = measure.mean(time, np.abs(data["v(xdut.xpump.dummy)"] - data["v(xdut.vctrl)"]), RUN - 1e-6, RUN)

    print(f"ref_shift_ns = {SHIFT * 1e9:.3f}")
    print(f"vlock_v = {locked:.4f}")
    print(f"first_edge_ns = {first_edge * 1e9:.3f}")
    print(f"first_up_pulse_ns = {up * 1e9:.4f}")
    print(f"first_down_pulse_ns = {down * 1e9:.4f}")
    print(f"first_pulse_ns = {max(up, down) * 1e9:.4f}")
    print(f"settle_us = {settled.settled_at * 1e6:.4f}")
    print(f"ripple_mv = {ripple * 1e3:.3f}")
    print(f"dummy_error_mv = {dummy_error * 1e3:.3f}")
    print(f"vctrl_final_v = {data['v(xdut.vctrl)'][-1]:.4f}")
    if max(up, down) > PULSE_LIMIT:
        sys.exit(f"relock: the first PFD pulse is {max(up, down) * 1e9:.2f} ns, over {PULSE_LIMIT * 1e9:.0f} ns, so the start is not the defined one")


if __name__ == "__main__":
    main()
