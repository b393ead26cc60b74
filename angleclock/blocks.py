import math

import numpy as np

from . import measure, ngspice, pll, vlock
from .waveform import WaveformError, read_wrdata

VCO_POINTS = 12  # 0 V to the supply in VDD/11, the vco_tune grid
PUMP_STEP = 0.02  # V
PFD_PERIOD = 125e-9
PFD_CYCLES = 4
PFD_FIRST = 50e-9
FILTER_LOW = 1e3  # Hz, all three read in one AC run
FILTER_MIDDLE = 10 ** 5.5  # about 316 kHz, on the AC run's two points a decade
FILTER_HIGH = 1e9


# VCO

def vco_table(corner, points=VCO_POINTS):
    """Control voltages and the VCO's frequencies there, loaded as in the loop."""
    volts = np.linspace(0.0, corner.vdd, points)
    return volts, vlock.frequencies(corner, volts, "model_vco")


def lock_point(volts, hertz, target=pll.TARGET_HZ):
    """V_lock on the straight lines between table points, and the slope there (Hz/V).

    The slope is that of the segment holding V_lock, which is what the model's VCO uses.
    """
    volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
    if volts.size < 2 or volts.shape != hertz.shape or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the VCO table needs two or more points in rising control")
    above = hertz >= target
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if falling.size == 0:
        raise measure.MeasureError(f"the VCO table runs {hertz.max() / 1e6:.1f} to {hertz.min() / 1e6:.1f} MHz "
                                   f"and never falls through {target / 1e6:.0f} MHz")
    index = falling[0]
    slope = (hertz[index + 1] - hertz[index]) / (volts[index + 1] - volts[index])
    return float(volts[index] + (target - hertz[index]) / slope), float(slope)


# PUMP

def pump_deck(vdd, step=PUMP_STEP):
    return f"""
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}
xbias en nbias vdd 0 bias
xsource low low nbias en outsrc vdd 0 pump
xsink high high nbias en outsnk vdd 0 pump
vc vc 0 0.6
vsrc vc outsrc 0
vsnk outsnk vc 0
.control
set wr_singlescale
set wr_vecnames
dc vc 0 {vdd:.4f} {step}
let source = -i(vsrc)
let sink = -i(vsnk)
let time = v(vc)
setscale time
wrdata model_pump.wrdata source sink
.endc
"""


def pump_currents(corner):
    """Control voltages and the pump's source and sink currents there (A, magnitudes)."""
    ngspice.run(corner, "model_pump", pump_deck(corner.vdd))
    data = read_wrdata(corner.folder / "model_pump.wrdata", ["source", "sink"])
    volts = data["time"]
    if volts[0] > 1e-6 or volts[-1] < corner.vdd - PUMP_STEP:
        raise WaveformError(f"the pump sweep covers {volts[0]:.3f} to {volts[-1]:.3f} V, not 0 to {corner.vdd:.3f} V")
    return (volts, *without_leakage(data["source"], data["sink"]))


def without_leakage(source, sink):
    """Both pump currents with the small backward leakage at their rails taken as zero.

    Where a side runs out of headroom at its rail it leaks a little backwards (11 nA at the fast
    corner). More than 2% of the pump current backwards is an error, not a leak.
    """
    source, sink = np.asarray(source, float), np.asarray(sink, float)
    backwards = -min(source.min(), sink.min())
    if not np.all(np.isfinite(source) & np.isfinite(sink)) or backwards > 0.02 * max(source.max(), sink.max()):
        raise measure.MeasureError(f"the pump sweep reads {backwards * 1e6:.3f} uA the wrong way")
    return np.clip(source, 0.0, None), np.clip(sink, 0.0, None)

# PFD

def pfd_deck(control):
    stop = PFD_FIRST + PFD_CYCLES * PFD_PERIOD
    return f"""
vsup vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
ven_source en_source 0 pwl(0 0 20n 0 20.1n {{vdd}})
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
vclock_source clock_source 0 pulse(0 {{vdd}} {PFD_FIRST:.4e} 100p 100p 62.4n {PFD_PERIOD:.4e})
xref_buffer ref clock_source vdd_bench 0 sg13g2_buf_1
xfb_buffer fb clock_source vdd_bench 0 sg13g2_buf_1
xpfd ref fb en up dn vdd 0 pfd
xbias en nbias vdd 0 bias
xpump dn up nbias en vctrl vdd 0 pump
vhold vctrl 0 {control:.5f}
.tran 10p {stop:.4e} 0 0.1n
.save v(up) v(dn)
.control
set wr_singlescale
set wr_vecnames
run
{ngspice.raw_end("model_pfd.end")}
linearize v(up) v(dn)
wrdata model_pfd.wrdata v(up) v(dn)
.endc
"""


def pulse_widths(time, signal, level, active_high, start):
    """Widths of every pulse of a PFD output that starts after start."""
    starts = measure.crossings(time, signal, level, "rise" if active_high else "fall")
    ends = measure.crossings(time, signal, level, "fall" if active_high else "rise")
    widths = []
    for begin in starts[starts > start]:
        later = ends[ends > begin]
        if later.size == 0:
            raise measure.MeasureError(f"a PFD pulse starting at {begin * 1e9:.2f} ns never ends")
        widths.append(later[0] - begin)
    return np.array(widths)


def reset_delay(corner, control):
    """Widths of up and dn with ref and fb together (the reset delay), mean over the later cycles."""
    ngspice.run(corner, "model_pfd", pfd_deck(control))
    data = read_wrdata(corner.folder / "model_pfd.wrdata", ["v(up)", "v(dn)"])
    # The first cycle is left out, since the flip-flops start from their reset state
    start = PFD_FIRST + PFD_PERIOD / 2
    level = corner.vdd / 2
    up = pulse_widths(data["time"], data["v(up)"], level, True, start)
    down = pulse_widths(data["time"], data["v(dn)"], level, False, start)
    if up.size < PFD_CYCLES - 1 or down.size < PFD_CYCLES - 1:
        raise measure.MeasureError(f"{up.size} up and {down.size} dn pulses with both inputs together, "
                                   f"not {PFD_CYCLES - 1} each")
    return float(up.mean()), float(down.mean())


# FILTER

def filter_deck(control):
    return f"""
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vprobe probe 0 dc {control:.5f} ac 1
xfilter probe en vdd 0 loop_filter
.control
set wr_singlescale
set wr_vecnames
ac dec 2 {FILTER_LOW:.4e} {FILTER_HIGH:.4e}
let real_part = real(i(vprobe))
let imaginary_part = imag(i(vprobe))
let time = real(frequency)
setscale time
wrdata model_filter.wrdata real_part imaginary_part
.endc
"""


def filter_from_admittance(middle_hz, middle, high_hz, high):
    """R1, C1 and C2 from the filter's admittance at two frequencies.

    At the high frequency the R1-C1 branch is nearly resistive, so the imaginary part is mostly
    C2's. The middle frequency's admittance less C2 is the branch R1 + 1/(s C1). A few rounds
    take the branch's small share out of the high reading.
    """
    high_omega, middle_omega = 2 * math.pi * high_hz, 2 * math.pi * middle_hz
    branch_high = 0j
    for _ in range(4):
        c2 = (high.imag - branch_high.imag) / high_omega
        branch = 1 / (middle - 1j * middle_omega * c2)
        r1 = branch.real
        c1 = -1 / (middle_omega * branch.imag)
        branch_high = 1 / (r1 + 1 / (1j * high_omega * c1))
    for name, value in (("R1", r1), ("C1", c1), ("C2", c2)):
        if not (np.isfinite(value) and value > 0):
            raise measure.MeasureError(f"the filter's admittance gives {name} = {value:.4g}, not a positive value")
    return float(r1), float(c1), float(c2)


def filter_values(corner, control):
    """R1 (ohm), C1 and C2 (F) of the loop filter at the corner, with vctrl biased at control."""
    ngspice.run(corner, "model_filter", filter_deck(control))
    data = read_wrdata(corner.folder / "model_filter.wrdata", ["real_part", "imaginary_part"])
    admittance = {}
    for name, frequency in (("low", FILTER_LOW), ("middle", FILTER_MIDDLE), ("high", FILTER_HIGH)):
        index = int(np.argmin(np.abs(np.log(data["time"] / frequency))))
        if abs(data["time"][index] / frequency - 1) > 0.01:
            raise WaveformError(f"the filter's AC run has no point near {frequency:.4g} Hz")
        # ngspice's current into the source's plus node is the filter's current with its sign changed
        admittance[name] = -(data["real_part"][index] + 1j * data["imaginary_part"][index])
    r1, c1, c2 = filter_from_admittance(FILTER_MIDDLE, admittance["middle"], FILTER_HIGH, admittance["high"])
    total = admittance["low"].imag / (2 * math.pi * FILTER_LOW)
    if abs(total / (c1 + c2) - 1) > 0.02:
        raise measure.MeasureError(f"C1 + C2 reads {total * 1e12:.2f} pF at {FILTER_LOW:.0f} Hz but "
                                   f"{(c1 + c2) * 1e12:.2f} pF from the branch, so the filter is not R1, C1 and C2")
    return r1, c1, c2
