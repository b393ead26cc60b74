import math
from dataclasses import dataclass

import numpy as np

from . import measure, ngspice, pll, vlock
from .waveform import WaveformError, read_wrdata

VCO_POINTS = 12  # 0 V to the supply in VDD/11, the vco_tune grid
VCO_DWELL = 0.11e-6  # a step settles within 0.05% in 30 ns at the fast corner
VCO_SETTLE = 0.03e-6
SLOPE_SPAN = 0.02  # V either side of the lock point
SLOPE_POINTS = 5
SLOPE_HOLD = 3  # dwells on the first point, since the ring starts there and not at 0 V
PUMP_STEP = 0.02  # V
PFD_PERIOD = 125e-9
PFD_CYCLES = 4
PFD_FIRST = 50e-9
FILTER_LOW = 1e3  # Hz, all three read in one AC run
FILTER_MIDDLE = 10 ** 5.5  # about 316 kHz, on the AC run's two points a decade
FILTER_HIGH = 1e9


# VCO

@dataclass
class RingStart:
    clk_delay: float    # en rising to the first rising clk edge, s
    fdiv_delay: float   # en rising to the first fdiv edge that a clk edge raised, s
    edges: int          # rising clk edges up to and including that one
    early_rise: float   # en rising to an fdiv edge that came before any clk edge, s, or -1 for none


def vco_deck(volts, dwell=VCO_DWELL, hold=2, output="model_vco.wrdata"):
    """VCO with its loop load, control stepped through volts after a first point held hold dwells.

    In the table run the first point is 0 V, a discharged filter, so the run starts as the loop does from en.
    """
    points = [volts[0]] * (hold - 1) + list(volts)
    stop = len(points) * dwell
    return f"""
vsup vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
vcontrol control 0 pwl({vlock.staircase(points, dwell)})
xcontrol_source control vctrl 0 rppd w=1u l=3.5u b=0
ven_source en_source 0 pwl(0 0 10n 0 10.1n {{vdd}})
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
xvco vctrl en clk vdd 0 vco
{vlock.LOOP_LOADS}
.tran 20p {stop:.4e} 0 {vlock.MAX_STEP}
{ngspice.written(["v(clk)", "v(fdiv)", "v(en)"], output)}
"""


def settled_frequency(time, signal, level, start, stop):
    """Frequency over the whole periods in the window, from two rising edges or more.

    A settled simulated ring has no jitter, so one period reads as well as many.
    """
    edges = measure.crossings(time, signal, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size} rising edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                                   "fewer than 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def vco_table(corner, points=VCO_POINTS, dwell=VCO_DWELL):
    """Control voltages, the VCO's frequencies there, loaded as in the loop, and its start from en."""
    volts = np.linspace(0.0, corner.vdd, points)
    ngspice.run(corner, "model_vco", vco_deck(volts, dwell))
    data = read_wrdata(corner.folder / "model_vco.wrdata", ["v(clk)", "v(fdiv)", "v(en)"])
    level = corner.vdd / 2
    hertz = np.array([settled_frequency(data["time"], data["v(clk)"], level, (index + 1) * dwell + VCO_SETTLE,
                                        (index + 2) * dwell) for index in range(points)])
    start = ring_start(data["time"], data["v(en)"], data["v(clk)"], data["v(fdiv)"], corner.vdd, 2 * dwell)
    return volts, hertz, start


def ring_start(time, en, clk, fdiv, vdd, stop):
    """Delays from en rising to the first clk edge and the first clocked fdiv edge, and the clk edges up to it.

    Only edges before stop count. The TSPC divider can come out of reset with its output high, which
    gives an fdiv edge before the ring's first clk edge; its delay from en is kept, and the divider
    must then be in the high half of its count, so five to eight clk edges raise fdiv again.
    """
    level = vdd / 2
    enable = measure.crossings(time, en, level)
    if enable.size != 1 or enable[0] >= stop:
        raise measure.MeasureError(f"en rises {enable.size} times, not once before {stop * 1e9:.0f} ns")
    enable = enable[0]
    if np.interp(enable, time, fdiv) >= level:
        raise measure.MeasureError("fdiv is high already as en rises")
    clk_edges = measure.crossings(time, clk, level)
    clk_edges = clk_edges[(clk_edges > enable) & (clk_edges < stop)]
    fdiv_edges = measure.crossings(time, fdiv, level)
    fdiv_edges = fdiv_edges[(fdiv_edges > enable) & (fdiv_edges < stop)]
    if clk_edges.size == 0:
        raise measure.MeasureError(f"no clk edge within {(stop - enable) * 1e9:.0f} ns of en, so the ring never started")
    early = fdiv_edges[:1][fdiv_edges[:1] < clk_edges[0]]
    clocked = fdiv_edges[early.size:]
    if clocked.size == 0:
        raise measure.MeasureError(f"no fdiv edge after the ring started within {(stop - enable) * 1e9:.0f} ns of en")
    edges = int(np.count_nonzero(clk_edges < clocked[0]))
    lowest = 5 if early.size else 1
    if not lowest <= edges <= 8:
        raise measure.MeasureError(f"the first clocked fdiv edge follows {edges} clk edges, not {lowest} to 8")
    return RingStart(float(clk_edges[0] - enable), float(clocked[0] - enable), edges,
                     float(early[0] - enable) if early.size else -1.0)


def lock_point(volts, hertz, target=pll.TARGET_HZ):
    """V_lock on the straight lines between table points, and the slope of the segment holding it (Hz/V).

    The segment is a chord about VDD/11 wide, so it only places the slope run (slope_at_lock).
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


def vco_slope_points(corner, centre, span=SLOPE_SPAN, points=SLOPE_POINTS, dwell=VCO_DWELL):
    """Control voltages across centre +- span and the VCO's frequencies there, loaded as in the loop."""
    volts = centre + np.linspace(-span, span, points)
    ngspice.run(corner, "model_vco_slope", vco_deck(volts, dwell, SLOPE_HOLD, "model_vco_slope.wrdata"))
    data = read_wrdata(corner.folder / "model_vco_slope.wrdata", ["v(clk)", "v(fdiv)", "v(en)"])
    hertz = np.array([settled_frequency(data["time"], data["v(clk)"], corner.vdd / 2,
                                        (index + SLOPE_HOLD - 1) * dwell + VCO_SETTLE, (index + SLOPE_HOLD) * dwell)
                      for index in range(points)])
    return volts, hertz


def slope_at_lock(volts, hertz, target=pll.TARGET_HZ):
    """V_lock and the slope there (Hz/V) from a parabola through points that bracket target.

    The parabola's slope at V_lock is the least-squares slope of the curve over a window centred
    there, so points 20 mV either side of a chord's estimate give the slope over +-20 mV at lock.
    """
    volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
    if volts.size < 3 or volts.shape != hertz.shape or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the slope run needs three or more points in rising control")
    if np.any(np.diff(hertz) >= 0):
        raise measure.MeasureError("the VCO's frequency does not fall through every point of the slope run")
    if not hertz[0] > target > hertz[-1]:
        raise measure.MeasureError(f"the slope run gives {hertz[0] / 1e6:.2f} to {hertz[-1] / 1e6:.2f} MHz over "
                                   f"{volts[0]:.3f} to {volts[-1]:.3f} V, which misses {target / 1e6:.0f} MHz")
    centre = volts.mean()
    fit = np.polyfit(volts - centre, hertz - target, 2)
    roots = [root.real for root in np.roots(fit)
             if abs(root.imag) < 1e-12 and volts[0] <= root.real + centre <= volts[-1]]
    if len(roots) != 1:
        raise measure.MeasureError(f"the parabola through the slope run meets {target / 1e6:.0f} MHz "
                                   f"{len(roots)} times inside it, not once")
    return float(roots[0] + centre), float(np.polyval(np.polyder(fit), roots[0]))


def merged_table(volts, hertz, fine_volts, fine_hertz):
    """The VCO table with the slope run's points in place of the table points inside their span."""
    outside = (volts < fine_volts[0]) | (volts > fine_volts[-1])
    merged_volts = np.concatenate([volts[outside], fine_volts])
    order = np.argsort(merged_volts)
    return merged_volts[order], np.concatenate([hertz[outside], fine_hertz])[order]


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

DISCHARGE_RUN = 3e-6
DISCHARGE_FALL = 20e-9


def discharge_deck(control):
    return f"""
vsup vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
ven_source en_source 0 pwl(0 {{vdd}} {DISCHARGE_FALL:.4e} {{vdd}} {DISCHARGE_FALL + 1e-10:.4e} 0)
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
xfilter vctrl en vdd 0 loop_filter
.ic v(vctrl)={control:.5f} v(xfilter.zero)={control:.5f}
.tran 1n {DISCHARGE_RUN:.4e} 0 2n
{ngspice.written(["v(en)", "v(vctrl)", "v(xfilter.zero)"], "model_discharge.wrdata")}
"""


def decay_time(time, signal, start):
    """Time from start for signal to fall to 1/e of its value there, which must be positive."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError(f"{start:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    initial = float(np.interp(start, time, signal))
    if not initial > 0:
        raise measure.MeasureError(f"the node starts at {initial:.4g} V, so it has nothing to discharge")
    later = time >= start
    falls = measure.crossings(time[later], signal[later], initial / math.e, "fall")
    if falls.size == 0:
        raise measure.MeasureError(f"the node never falls from {initial:.4g} V to 1/e of it")
    return float(falls[0] - start)


def discharge_times(corner, control):
    """Time constants (s) of C1's node and vctrl as the switches clear them from control at en low."""
    ngspice.run(corner, "model_discharge", discharge_deck(control), defined_start=True)
    data = read_wrdata(corner.folder / "model_discharge.wrdata", ["v(en)", "v(vctrl)", "v(xfilter.zero)"])
    falls = measure.crossings(data["time"], data["v(en)"], corner.vdd / 2, "fall")
    if falls.size != 1:
        raise measure.MeasureError(f"en falls {falls.size} times, not once")
    for name in ("v(vctrl)", "v(xfilter.zero)"):
        held = float(np.interp(falls[0], data["time"], data[name]))
        if abs(held - control) > 0.01:
            raise measure.MeasureError(f"{name} reads {held:.4f} V as en falls, not its start of {control:.4f} V")
    return (decay_time(data["time"], data["v(xfilter.zero)"], falls[0]),
            decay_time(data["time"], data["v(vctrl)"], falls[0]))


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


# EVERY BLOCK RUN OF THE MODEL

@dataclass
class LoopBlocks:
    vco_volts: np.ndarray
    vco_hertz: np.ndarray
    start: RingStart
    locked: float           # V_lock, V
    kvco: float             # Hz/V at V_lock, fitted over +-20 mV
    chord: float            # Hz/V of the table segment that holds V_lock
    slope_volts: np.ndarray
    slope_hertz: np.ndarray
    pump_volts: np.ndarray
    source: np.ndarray
    sink: np.ndarray
    up_width: float
    down_width: float
    r1: float
    c1: float
    c2: float
    c1_discharge: float
    c2_discharge: float

    @property
    def source_lock(self):
        return float(np.interp(self.locked, self.pump_volts, self.source))

    @property
    def sink_lock(self):
        return float(np.interp(self.locked, self.pump_volts, self.sink))

    @property
    def icp(self):
        return (self.source_lock + self.sink_lock) / 2

    @property
    def ring_delay(self):
        """The model ring's start delay: its first fdiv edge then lands on the transistors' own.

        The model's ring runs at the table's f(0) from its first edge, while the transistor ring
        starts slower as its bias settles, so the delay is taken back from the first fdiv edge.
        """
        delay = self.start.fdiv_delay - (self.start.edges - 1) / self.vco_hertz[0]
        if not delay >= 0:
            raise measure.MeasureError(f"the first fdiv edge at {self.start.fdiv_delay * 1e9:.2f} ns comes before "
                                       f"{self.start.edges} clk periods at f(0)")
        return float(delay)


def loop_blocks(corner):
    """Every block run that the loop model takes its parameters from, at the corner."""
    table_volts, table_hertz, start = vco_table(corner)
    estimate, chord = lock_point(table_volts, table_hertz)
    slope_volts, slope_hertz = vco_slope_points(corner, estimate)
    locked, kvco = slope_at_lock(slope_volts, slope_hertz)
    vco_volts, vco_hertz = merged_table(table_volts, table_hertz, slope_volts, slope_hertz)
    pump_volts, source, sink = pump_currents(corner)
    up_width, down_width = reset_delay(corner, locked)
    r1, c1, c2 = filter_values(corner, locked)
    c1_discharge, c2_discharge = discharge_times(corner, locked)
    return LoopBlocks(vco_volts, vco_hertz, start, locked, kvco, chord, slope_volts, slope_hertz, pump_volts, source,
                      sink, up_width, down_width, r1, c1, c2, c1_discharge, c2_discharge)
