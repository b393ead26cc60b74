import numpy as np

from angleclock import measure, ngspice, vlock
from angleclock.waveform import read_wrdata

PERIOD = 125e-9
FIRST_EDGE = 50e-9
PERIODS_PER_SKEW = 3
SKEWS = np.array([-4.0, -3.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 3.0, 4.0]) * 1e-9


def fb_edges(skews):
    """Rising fb edge times: PERIODS_PER_SKEW reference periods at each skew, fb lagging by the skew."""
    return [FIRST_EDGE + (index * PERIODS_PER_SKEW + cycle) * PERIOD + skew
            for index, skew in enumerate(skews) for cycle in range(PERIODS_PER_SKEW)]


def pulse_train(edges, vdd, high=62.4e-9, ramp=100e-12):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + ramp:.6e} {vdd}", f"{edge + high:.6e} {vdd}", f"{edge + high + ramp:.6e} 0"]
    return " ".join(points)


def deck(corner, control):
    stop = FIRST_EDGE + len(SKEWS) * PERIODS_PER_SKEW * PERIOD
    return f"""
vsup vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
ven_source en_source 0 {{vdd}}
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
vref_source ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} 100p 100p 62.4n 125n)
xref_buffer ref ref_source vdd_bench 0 sg13g2_buf_1
vfb_source fb_source 0 pwl({pulse_train(fb_edges(SKEWS), corner.vdd)})
xfb_buffer fb fb_source vdd_bench 0 sg13g2_buf_1

xbias en nbias vdd 0 bias

* The PFD leaves reset at 20 ns, ahead of the first edge. Enabled from the operating point, its
* flip-flops start metastable and can settle with up held on, a state that the sweep from -4 ns keeps.
ven_pfd_source en_pfd_source 0 pwl(0 0 20n 0 20.1n {{vdd}})
xen_pfd_buffer en_pfd en_pfd_source vdd_bench 0 sg13g2_buf_1
xpfd ref fb en_pfd up dn vdd 0 pfd

xpump dn up nbias en vctrl vdd 0 pump
xfilter vctrl en vdd 0 loop_filter

* Control held at the lock value; the current into this source is the pump's net output.
* The VCO's gate on vctrl is left out, since this source holds the node whatever loads it.
vhold vctrl 0 {control:.5f}

.tran 20p {stop:.4e} 0 0.25n
.save v(ref) v(fb) i(vhold)
.control
set wr_singlescale
set wr_vecnames
run
{ngspice.raw_end("offset.end")}
let pump_charge = integ(i(vhold))
linearize v(ref) v(fb) pump_charge
wrdata offset.wrdata v(ref) v(fb) pump_charge
.endc
"""


def main():
    corner = ngspice.Corner()
    control, _, _ = vlock.lock_voltage(corner)
    ngspice.run(corner, "offset", deck(corner, control))
    data = read_wrdata(corner.folder / "offset.wrdata", ["v(ref)", "v(fb)", "pump_charge"])
    time = data["time"]

    # Net charge over the last reference period of each skew, from one ref edge less 10 ns to the next
    charges, measured = [], []
    for index, skew in enumerate(SKEWS):
        start = FIRST_EDGE + ((index + 1) * PERIODS_PER_SKEW - 1) * PERIOD - 10e-9
        charges.append(measure.rate(time, data["pump_charge"], start, start + PERIOD) * PERIOD)
        measured.append(measure.skew(time, data["v(ref)"], data["v(fb)"], corner.vdd / 2, start, start + PERIOD))

    offset = measure.zero_crossing(np.array(measured), np.array(charges))
    print(f"vlock_v = {control:.4f}")
    print(f"charge_at_zero_skew_fc = {np.interp(0.0, measured, charges) * 1e15:.4f}")
    print(f"offset_ns = {offset * 1e9:.4f}")


if __name__ == "__main__":
    main()
