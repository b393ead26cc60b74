import numpy as np

from . import measure, ngspice, pll
from .waveform import read_wrdata

STEP = 0.4e-6     # per control point; the ring settles within the first 0.1 us
SETTLE = 0.15e-6
MAX_STEP = "0.1n"  # a 0.25 ns step stopped on 'timestep too small' at the ff_cold crossing (record Crossings)
FINE = np.array([-0.04, 0.0, 0.04])
FINE_WINDOWS = 3  # fine windows tried before the search gives up


def staircase(values, dwell=STEP):
    """PWL points that hold each value for dwell, with 1 ns steps between them."""
    points = []
    for index, value in enumerate(values):
        start = index * dwell + (1e-9 if index else 0)
        points += [f"{start:.4e} {value:.5f}", f"{(index + 1) * dwell:.4e} {value:.5f}"]
    return " ".join(points)


# The VCO's loads in the loop: the divider and the clk pin
LOOP_LOADS = """
xclk_load clk_load clk vdd_bench 0 sg13g2_buf_8
xclk_wire clk 0 cparasitic c=50f
xdivider clk en fdiv vdd 0 divider
xfdiv_load fdiv_load fdiv vdd_bench 0 sg13g2_buf_1
xfdiv_wire fdiv 0 cparasitic c=10f
"""


def vco_deck(corner, points):
    """VCO with its loop load (divider, clk pin), control stepped through points, enabled at 10 ns."""
    stop = len(points) * STEP
    return f"""
vsup vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
vcontrol control 0 pwl({staircase(points)})
xcontrol_source control vctrl 0 rppd w=1u l=3.5u b=0
ven_source en_source 0 pwl(0 0 10n 0 10.1n {{vdd}})
xen_buffer en en_source vdd_bench 0 sg13g2_buf_1
xvco vctrl en clk vdd 0 vco
{LOOP_LOADS}
.tran 20p {stop:.4e} 0 {MAX_STEP}
{ngspice.written(["v(clk)"], "vco_points.wrdata")}
"""


def frequencies(corner, points, name):
    ngspice.run(corner, name, vco_deck(corner, points))
    data = read_wrdata(corner.folder / "vco_points.wrdata", ["v(clk)"])
    return np.array([measure.frequency(data["time"], data["v(clk)"], corner.vdd / 2, index * STEP + SETTLE, (index + 1) * STEP)
                     for index in range(len(points))])


def through_three(points, values, target):
    """Control voltage where the parabola through three (control, frequency) points meets target."""
    fit = np.polyfit(points, values - target, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-12 and points[0] - 0.1 <= root.real <= points[-1] + 0.1]
    if not roots:
        raise measure.MeasureError(f"no control voltage near {points[0]:.3f} to {points[-1]:.3f} V gives {target / 1e6:.1f} MHz")
    middle = np.interp(target, values[::-1], np.asarray(points)[::-1]) if np.all(np.diff(values) < 0) else np.mean(points)
    return float(min(roots, key=lambda root: abs(root - middle)))


def next_centre(fine, values, target):
    """Centre of the next fine window, from the straight line through the outer fine points."""
    slope = (values[-1] - values[0]) / (fine[-1] - fine[0])
    if not slope < 0:
        raise measure.MeasureError(f"the fine points {fine[0]:.3f} to {fine[-1]:.3f} V do not fall in frequency")
    return float(fine[1] + (target - values[1]) / slope)


def lock_voltage(corner, target=pll.TARGET_HZ, record=None):
    """V_lock from three coarse points, then three points 40 mV apart around the estimate.

    Where the coarse parabola misses (the floor bends the curve near the supply), the fine
    window moves along the straight line through its outer points, at most FINE_WINDOWS times.
    A list given as record gets every (control, frequency) pair measured on the way.
    """
    record = [] if record is None else record
    coarse = np.array([0.2, 0.5, 0.8]) * corner.vdd
    values = frequencies(corner, coarse, "vco_coarse")
    record += list(zip(coarse, values))
    if not values[0] > target > values[-1]:
        raise measure.MeasureError(f"the VCO gives {values[0] / 1e6:.1f} to {values[-1] / 1e6:.1f} MHz over "
                                   f"{coarse[0]:.2f} to {coarse[-1]:.2f} V, which misses {target / 1e6:.0f} MHz")
    centre = through_three(coarse, values, target)
    for window in range(FINE_WINDOWS):
        fine = centre + FINE
        values = frequencies(corner, fine, "vco_fine" if window == 0 else f"vco_fine{window + 1}")
        record += list(zip(fine, values))
        if values[0] > target > values[-1]:
            return through_three(fine, values, target), fine, values
        centre = next_centre(fine, values, target)
    raise measure.MeasureError(f"{FINE_WINDOWS} fine windows missed {target / 1e6:.0f} MHz; the last gave "
                               f"{values[0] / 1e6:.2f} to {values[-1] / 1e6:.2f} MHz over {fine[0]:.3f} to {fine[-1]:.3f} V")
