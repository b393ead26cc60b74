import numpy as np

from angleclock import measure, ngspice, vlock
from angleclock.waveform import read_wrdata

PERIOD = 125e-9
EDGE = 200e-9
STOP = 400e-9


def deck(control):
    return f"""
vsup vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
ven_source en_source 0 {{vdd}}
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
vlow low 0 0
vhigh high 0 {{vdd}}
xbias en nbias vdd 0 bias

* IDLE PUMP AND FILTER
* Both switches off, so the current that holds vctrl is the leakage of the pump and filter switches
xidle high low nbias en vidle vdd 0 pump
xfilter vidle en vdd 0 loop_filter
vidle vidle 0 {control:.5f}

* SOURCE ALONE AND SINK ALONE
xsource low low nbias en vsource vdd 0 pump
vsource vsource 0 {control:.5f}
xsink high high nbias en vsink vdd 0 pump
vsink vsink 0 {control:.5f}

* PFD WITH BOTH INPUTS TOGETHER
* One source drives both inputs, so each output's pulse is the reset overlap
vclock_source clock_source 0 pwl(0 0 {EDGE:.4e} 0 {EDGE + 100e-12:.4e} {{vdd}})
xclock_buffer clock clock_source vdd_bench 0 sg13g2_buf_1
ven_pfd_source en_pfd_source 0 pwl(0 0 20n 0 20.1n {{vdd}})
xen_pfd_buffer en_pfd en_pfd_source vdd_bench 0 sg13g2_buf_1
xpfd clock clock en_pfd up dn vdd 0 pfd
xpump_load dn up nbias en vload vdd 0 pump
vload vload 0 {control:.5f}

.tran 20p {STOP:.4e} 0 0.1n
.save v(up) v(dn) i(vidle) i(vsource) i(vsink)
.control
set wr_singlescale
set wr_vecnames
run
linearize v(up) v(dn) i(vidle) i(vsource) i(vsink)
wrdata offset_budget.wrdata v(up) v(dn) i(vidle) i(vsource) i(vsink)
.endc
"""


def pulse_width(time, signal, level, active_high):
    starts = measure.crossings(time, signal, level, "rise" if active_high else "fall")
    ends = measure.crossings(time, signal, level, "fall" if active_high else "rise")
    starts = starts[starts > EDGE - 1e-9]
    if starts.size == 0:
        raise measure.MeasureError("a PFD output gives no pulse at the common edge")
    later = ends[ends > starts[0]]
    if later.size == 0:
        raise measure.MeasureError("a PFD output starts a pulse that never ends")
    return float(later[0] - starts[0])


def main():
    corner = ngspice.Corner()
    control, _, _ = vlock.lock_voltage(corner)
    ngspice.run(corner, "offset_budget", deck(control))
    names = ["v(up)", "v(dn)", "i(vidle)", "i(vsource)", "i(vsink)"]
    data = read_wrdata(corner.folder / "offset_budget.wrdata", names)
    time = data["time"]

    # Currents into the held node, positive when it would rise
    leakage = measure.mean(time, data["i(vidle)"], 100e-9, 190e-9)
    source = measure.mean(time, data["i(vsource)"], 100e-9, 190e-9)
    sink = -measure.mean(time, data["i(vsink)"], 100e-9, 190e-9)
    up = pulse_width(time, data["v(up)"], corner.vdd / 2, active_high=True)
    down = pulse_width(time, data["v(dn)"], corner.vdd / 2, active_high=False)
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
