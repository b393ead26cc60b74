import sys

import numpy as np

from angleclock import measure, ngspice, vlock
from angleclock.waveform import read_wrdata, require_span

STEP_V = 0.020  # out steps from 10 mV below the centre to 10 mV above it and back
SEGMENT = 1e-6
STEP_UP = 400e-9  # s into each segment
STEP_DOWN = 700e-9
REST = 100e-9  # s of quiet ahead of each step
TOLERANCE = 0.02  # of the step in dummy
MIN_GAIN = 0.8  # dummy step over out step, below which dummy is taken as not following


class NotFollowing(Exception):
    pass


def levels(vdd):
    """Centres of the information sweep, 0.25 V to VDD - 0.25 V."""
    top = round(vdd - 0.25, 3)
    centres = [round(level, 3) for level in np.arange(0.25, top - 0.02, 0.1)]
    return centres + [top]


def source(centres):
    points = []
    for index, centre in enumerate(centres):
        origin = index * SEGMENT
        low, high = centre - STEP_V / 2, centre + STEP_V / 2
        for at, volts in ((0, low), (STEP_UP, low), (STEP_UP + 1e-9, high), (STEP_DOWN, high), (STEP_DOWN + 1e-9, low),
                          (SEGMENT, low)):
            points.append(f"{origin + at + (1e-9 if index and at == 0 else 0):.6e} {volts:.5f}")
    return "pwl(" + " ".join(points) + ")"


def deck(centres):
    stop = len(centres) * SEGMENT
    return f"""
vsup vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}

* ENABLE AND IDLE SWITCH DRIVE
ven_source en_source 0 {{vdd}}
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
vcharge_source charge_source 0 {{vdd}}
xcharge_buffer charge charge_source vdd_bench 0 sg13g2_buf_1
vdischarge_source discharge_source 0 0
xdischarge_buffer discharge discharge_source vdd_bench 0 sg13g2_buf_1

xbias en nbias vdd 0 bias
xdut charge discharge nbias en out vdd 0 pump

* OUT STEPS
* The 1 ns edges reach out through about 1 kOhm, so out follows the source and dummy shows
* the follower alone.
vlevel level 0 {source(centres)}
xsource level out 0 rppd w=1u l=3.5u b=0
xout_wire out 0 cparasitic c=20f

.tran 0.1n {stop:.4e} 0 0.25n
.save v(out) v(xdut.dummy)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
{ngspice.raw_end("pump_follower.end")}
let dummy = v(xdut.dummy)
linearize v(out) dummy
wrdata pump_follower.wrdata v(out) dummy
.endc
"""


def step_response(time, dummy, start, stop):
    """Overshoot (%) and settling time (s) of the step in dummy that starts at start."""
    before = measure.mean(time, dummy, start - REST, start)
    after = measure.mean(time, dummy, stop - REST, stop)
    size = after - before
    inside = (time >= start) & (time <= stop)
    error = (dummy[inside] - after) / size
    outside = np.flatnonzero(np.abs(error) > TOLERANCE)
    if outside.size and time[inside][outside[-1]] > stop - REST:
        raise NotFollowing(f"dummy is still outside {TOLERANCE:.0%} of its step {(stop - start) * 1e9:.0f} ns after it")
    overshoot = max(float(error.max()), 0.0) * 100
    settle = time[inside][outside[-1] + 1] - start if outside.size else 0.0
    return overshoot, settle


def segment(time, out, dummy, index, centre):
    """Offset, step gain, worst overshoot and settling of the follower about one centre."""
    origin = index * SEGMENT
    rest = (origin + STEP_UP - REST, origin + STEP_UP)
    held = measure.mean(time, out, *rest)
    if abs(held - (centre - STEP_V / 2)) > 5e-3:
        raise measure.MeasureError(f"out sits at {held:.4f} V where the source holds {centre - STEP_V / 2:.4f} V")
    result = {"offset_mv": (measure.mean(time, dummy, *rest) - held) * 1e3}

    gains, overshoots, settles = [], [], []
    for start, stop in ((STEP_UP, STEP_DOWN), (STEP_DOWN, SEGMENT)):
        start, stop = origin + start, origin + stop
        out_step = measure.mean(time, out, stop - REST, stop) - measure.mean(time, out, start - REST, start)
        if abs(out_step) < 0.75 * STEP_V:
            raise measure.MeasureError(f"out stepped {out_step * 1e3:.2f} mV at {start * 1e9:.0f} ns, not {STEP_V * 1e3:.0f} mV")
        dummy_step = measure.mean(time, dummy, stop - REST, stop) - measure.mean(time, dummy, start - REST, start)
        gains.append(dummy_step / out_step)
        if gains[-1] < MIN_GAIN:
            raise NotFollowing(f"dummy follows only {gains[-1]:.2f} of the step in out")
        overshoot, settle = step_response(time, dummy, start, stop)
        overshoots.append(overshoot)
        settles.append(settle)
    result.update(step_gain=min(gains), overshoot_pct=max(overshoots), settle_ns=max(settles) * 1e9)
    return result


def main():
    corner = ngspice.Corner()
    locked, _, _ = vlock.lock_voltage(corner)

    # The lock point comes first, then the information sweep over the pump's range
    centres = [locked] + levels(corner.vdd)
    ngspice.run(corner, "pump_follower", deck(centres))
    path = corner.folder / "pump_follower.wrdata"
    data = read_wrdata(path, ["v(out)", "dummy"])
    require_span(data, 0.0, len(centres) * SEGMENT, path)
    time, out, dummy = data["time"], data["v(out)"], data["dummy"]

    # A level outside the range prints no figures, so an end row that misses its figure fails
    ends = {1: "low_end", len(centres) - 1: "high_end"}
    for index, centre in enumerate(centres[1:], start=1):
        tags = [f"level_{round(centre * 1000)}mv"] + ([ends[index]] if index in ends else [])
        try:
            result = segment(time, out, dummy, index, centre)
        except NotFollowing as reason:
            print(f"# {centre:.3f} V lies outside the follower's range at {corner.name}: {reason}")
            continue
        for tag in tags:
            print(f"{tag}_overshoot_pct = {result['overshoot_pct']:.3f}")
            print(f"{tag}_settle_ns = {result['settle_ns']:.4g}")
            print(f"{tag}_offset_mv = {result['offset_mv']:.4g}")
            print(f"{tag}_step_gain = {result['step_gain']:.4g}")

    print(f"vlock_v = {locked:.4f}")
    try:
        result = segment(time, out, dummy, 0, locked)
    except NotFollowing as reason:
        sys.exit(f"pump_follower: at the lock voltage {locked:.3f} V {reason}")
    print(f"overshoot_pct = {result['overshoot_pct']:.3f}")
    print(f"settle_ns = {result['settle_ns']:.4g}")
    print(f"dummy_offset_mv = {result['offset_mv']:.4g}")
    print(f"step_gain = {result['step_gain']:.4g}")


if __name__ == "__main__":
    main()
