import re

import numpy as np

from angleclock import jitter, measure, ngspice, vlock
from angleclock.waveform import read_wrdata

RING = ["n1", "n2", "n3", "n4", "n5"]
BIAS = ["nbias", "pbias"]  # shared by every stage
RUN = 0.6e-6
SETTLE = 0.3e-6
SPECTRUM = (1e5, 1e11)
RPPD_SPOT = 1e6
# Noise slower than ten periods moves neighbouring edges together, so it is left out of period jitter
SLOW_PERIODS = 10
LOWER_LIMITS = (5, 20)  # periods, for the record of the low limit's pull


def ring_ports(netlist):
    """The extracted VCO as subcircuit vco_ring, with its ring nodes and bias lines brought out as ports."""
    text = netlist.read_text()
    found = re.search(r"^\.subckt vco (vctrl en clk vdd vss)\s*$(.*?)^\.ends\b.*$", text, re.M | re.S | re.I)
    if not found:
        raise ngspice.SimulationError(f"{netlist}: no .subckt vco with ports vctrl en clk vdd vss")
    body = found.group(2)
    missing = [node for node in RING + BIAS if not re.search(rf"(?<![\w.]){node}(?![\w.])", body)]
    if missing:
        raise ngspice.SimulationError(f"{netlist}: the VCO has no ring node or bias line {', '.join(missing)}")
    return f".subckt vco_ring {found.group(1)} {' '.join(RING + BIAS)}{body}.ends vco_ring"


def vco_bench(ring, control):
    """The VCO with its loop loads, control held through the bench's source resistor and the loop filter."""
    return f"""
{ring}
vsup vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
vcontrol control 0 dc {control:.5f} ac 1
xcontrol_source control vctrl 0 rppd w=1u l=3.5u b=0
xfilter vctrl en vdd 0 loop_filter
ven_source en_source 0 {{vdd}}
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
xvco vctrl en clk vdd 0 {' '.join(RING + BIAS)} vco_ring
{vlock.LOOP_LOADS}"""


def rppd_check(corner):
    """Spot noise of an rppd into a MIM capacitor against 4kTR, with R from its own DC current."""
    body = """
.option sparse
vin in 0 dc 0 ac 1
xresistor in out 0 rppd w=1u l=10u b=0
xcapacitor out 0 cap_cmim w=20u l=20u
vtest top 0 dc 0.1
xtest top bottom 0 rppd w=1u l=10u b=0
vsense bottom 0 dc 0
.control
set wr_singlescale
set wr_vecnames
op
print 0.1 / i(vsense)
noise v(out) vin dec 20 1e4 1e9
setplot noise1
wrdata rppd_noise.wrdata onoise_spectrum
.endc
"""
    log = ngspice.run(corner, "rppd_noise", body, "ANGLECLOCK rppd thermal noise in .noise")
    found = re.search(r"^0\.1 / i\(vsense\)\s*=\s*(\S+)", log, re.M)
    if not found:
        raise ngspice.SimulationError("rppd_noise.log: no resistance printed")
    resistance = float(found.group(1))
    spectrum = read_wrdata(corner.folder / "rppd_noise.wrdata", ["onoise_spectrum"], scale="frequency")
    density = float(np.exp(np.interp(np.log(RPPD_SPOT), np.log(spectrum["frequency"]), np.log(spectrum["onoise_spectrum"]))))
    return resistance, density, jitter.thermal_ratio(density, resistance, corner.temp)


def switching_points(corner, ring, control):
    """Ring node voltages at the operating point, where the closed ring sits with every stage at its switching point."""
    body = vco_bench(ring, control) + f"""
.control
op
print {' '.join(f'v({node})' for node in RING)}
.endc
"""
    log = ngspice.run(corner, "ring_op", body, defined_start=True)
    values = {}
    for node in RING:
        found = re.search(rf"^v\({node}\)\s*=\s*(\S+)", log, re.M)
        if not found:
            raise ngspice.SimulationError(f"ring_op.log: no value printed for {node}")
        values[node] = float(found.group(1))
    # Five equal stages share one switching point; a spread means the ring did not settle there
    if max(values.values()) - min(values.values()) > 0.1:
        raise measure.MeasureError("the ring's operating point is not at one switching point: " +
                                   ", ".join(f"{node} {volts:.3f} V" for node, volts in values.items()))
    return values


def slopes(corner, ring, control, levels):
    """Rising and falling slopes of every ring node at its switching point, and the frequency, at control."""
    vectors = [f"v({node})" for node in RING]
    body = vco_bench(ring, control) + f"""
.ic v(n1)=0 v(n2)={{vdd}} v(n3)=0 v(n4)={{vdd}} v(n5)={{vdd}}
.tran 5p {RUN:.4e} 0 0.05n
{ngspice.written(vectors, "ring.wrdata")}
"""
    ngspice.run(corner, "ring", body)
    data = read_wrdata(corner.folder / "ring.wrdata", vectors)
    keep = data["time"] >= SETTLE
    time = data["time"][keep]
    rise, fall = [], []
    for node in RING:
        signal = data[f"v({node})"][keep]
        rise.append(float(np.mean(jitter.edge_slopes(time, signal, levels[node], "rise"))))
        fall.append(float(np.mean(jitter.edge_slopes(time, signal, levels[node], "fall"))))
    frequency = measure.frequency(time, data["v(n1)"][keep], levels["n1"])
    return np.array(rise), np.array(fall), frequency


def stage_noise(corner, ring, control, levels, index, hold_bias=False):
    """Noise density at one ring node, at the closed ring's operating point, with the other ring nodes held.

    The 1 F capacitors leave the operating point alone and hold the other nodes at AC ground. With
    only the stage's input held, the four stages after it closed a loop through the shared bias
    lines at their full gain, which peaked the noise near 100 MHz. With hold_bias the bias lines
    are held too, which leaves the stage's own noise.
    """
    node = RING[index]
    held = [other for other in RING if other != node] + (BIAS if hold_bias else [])
    holds = "\n".join(f"chold_{other} {other} 0 1" for other in held)
    name = f"noise_{node}_own" if hold_bias else f"noise_{node}"
    body = vco_bench(ring, control) + f"""
.option sparse
{holds}
.control
set wr_singlescale
set wr_vecnames
op
print v({node})
noise v({node}) vcontrol dec 20 {SPECTRUM[0]:.0e} {SPECTRUM[1]:.0e}
setplot noise1
wrdata {name}.wrdata onoise_spectrum
.endc
"""
    log = ngspice.run(corner, name, body, defined_start=True)
    found = re.search(rf"^v\({node}\)\s*=\s*(\S+)", log, re.M)
    if not found:
        raise ngspice.SimulationError(f"{name}.log: no operating point printed for {node}")
    # The stage must sit where it switches, or the noise is that of a railed output
    if abs(float(found.group(1)) - levels[node]) > 0.01:
        raise measure.MeasureError(f"{node} sits at {float(found.group(1)):.4f} V, not at its switching point {levels[node]:.4f} V")
    spectrum = read_wrdata(corner.folder / f"{name}.wrdata", ["onoise_spectrum"], scale="frequency")
    return spectrum["frequency"], spectrum["onoise_spectrum"]


def main():
    corner = ngspice.Corner()
    resistance, density, ratio = rppd_check(corner)
    print(f"rppd_ohm = {resistance:.2f}")
    print(f"rppd_noise_nv = {density * 1e9:.4f}")
    print(f"rppd_noise_ratio = {ratio:.4f}")
    # A silent resistor would leave the bias and floor legs' noise out of the estimate
    if not 0.5 < ratio < 2:
        raise measure.MeasureError(f"rppd noise is {ratio:.3f} times 4kTR at {RPPD_SPOT / 1e6:.0f} MHz, so .noise does not model it")

    locked, _, _ = vlock.lock_voltage(corner)
    ring = ring_ports(corner.netlist)
    levels = switching_points(corner, ring, locked)
    rise, fall, frequency = slopes(corner, ring, locked, levels)
    spectra = [stage_noise(corner, ring, locked, levels, index) for index in range(len(RING))]
    own_spectra = [stage_noise(corner, ring, locked, levels, index, hold_bias=True) for index in range(len(RING))]

    # SLOPE METHOD
    def slope_method(periods):
        noise = np.array([jitter.band_rms(hertz, density, frequency / periods, SPECTRUM[1]) for hertz, density in spectra])
        return noise, jitter.period_jitter(noise, rise, fall)

    noise, slope_jitter = slope_method(SLOW_PERIODS)
    edges = np.concatenate((noise / rise, noise / fall))

    # NOISE OVER EACH STAGE'S DELAY
    # Each edge sees the noise gathered over one stage delay, a tenth of the period
    delay = 1 / (2 * len(RING) * frequency)
    total, own, shared = [], [], []
    for (hertz, density), (own_hertz, own_density) in zip(spectra, own_spectra):
        if not np.array_equal(hertz, own_hertz):
            raise measure.MeasureError("the stage's noise runs with and without the bias held differ in frequency points")
        total.append(jitter.window_rms(hertz, density, delay))
        own.append(jitter.window_rms(hertz, own_density, delay))
        shared.append(jitter.window_rms(hertz, np.sqrt(np.clip(density ** 2 - own_density ** 2, 0, None)), delay))
    total, own, shared = np.array(total), np.array(own), np.array(shared)
    delay_independent = jitter.period_jitter(total, rise, fall)
    delay_coherent = jitter.coherent_period_jitter(np.concatenate((own / rise, own / fall)),
                                                   np.concatenate((shared / rise, shared / fall)))

    print(f"vlock_v = {locked:.4f}")
    print(f"frequency_mhz = {frequency / 1e6:.3f}")
    print(f"switching_v = {np.mean(list(levels.values())):.4f}")
    print(f"node_noise_mv = {np.sqrt(np.mean(noise ** 2)) * 1e3:.4f}")
    print(f"slope_rise_v_per_ns = {np.mean(rise) * 1e-9:.4f}")
    print(f"slope_fall_v_per_ns = {np.mean(fall) * 1e-9:.4f}")
    print(f"edge_jitter_ps = {np.sqrt(np.mean(edges ** 2)) * 1e12:.4f}")
    print(f"slope_jitter_ps = {slope_jitter * 1e12:.4f}")
    for periods in LOWER_LIMITS:
        print(f"slope_jitter_f{periods}_ps = {slope_method(periods)[1] * 1e12:.4f}")
    print(f"stage_delay_ps = {delay * 1e12:.2f}")
    print(f"delay_noise_mv = {np.sqrt(np.mean(total ** 2)) * 1e3:.4f}")
    print(f"delay_own_noise_mv = {np.sqrt(np.mean(own ** 2)) * 1e3:.4f}")
    print(f"delay_shared_noise_mv = {np.sqrt(np.mean(shared ** 2)) * 1e3:.4f}")
    print(f"delay_jitter_independent_ps = {delay_independent * 1e12:.4f}")
    print(f"delay_jitter_coherent_ps = {delay_coherent * 1e12:.4f}")
    # The estimate from .noise that the row reads: noise over each stage's delay, the bias share coherent
    print(f"period_jitter_ps = {delay_coherent * 1e12:.4f}")


if __name__ == "__main__":
    main()
