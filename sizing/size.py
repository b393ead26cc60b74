#!/usr/bin/env python3
import math
import sys

import numpy as np
from scipy.optimize import brentq, least_squares

import kit
import loop
from tables import CORNERS, PASSIVES, STAGE, TABLE_DIR, WIRE_FF

STAGES = 5
F_LOCK = 64e6
F_ZERO = 160e6  # f at vctrl = 0, typical
F_FLOOR = 33e6  # floor, typical
V_LOCK = 0.55  # typical lock point of vctrl

LEG_LENGTH_UM = 0.5
LEG_RPPD_WIDTH = 0.5e-6
FLOOR_GM_ID = 15.0

PUMP_REFERENCE = 5e-6
PUMP_RATIO = 3
PUMP_GM_ID = 14.0
PUMP_SPAN_V = 0.65  # vctrl from 0.25 V to VDD - 0.3 V at typical
PUMP_DRIFT = 0.05  # allowed share of the 10% current window

R1_WIDTH = 1e-6
R1_SEGMENT_MAX = 10e-6
CMIM_SIDE_MAX = 60e-6
GRID = 5e-9


# TABLES

def read_table(name):
    path = TABLE_DIR / name
    if not path.is_file():
        sys.exit(f"{path} is missing; run python3 sizing/tables.py first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    columns = lines[0].split(",")
    values = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    if values.ndim != 2 or values.shape[1] != len(columns):
        sys.exit(f"{path} has rows that do not match its header")
    return {column: values[:, index] for index, column in enumerate(columns)}


def device_table(kind, corner, length_um):
    table = read_table(f"gmid_{kind}_{corner}.csv")
    rows = np.isclose(table["l_um"], length_um)
    if not rows.any():
        sys.exit(f"gmid_{kind}_{corner}.csv has no rows for L = {length_um} um")
    return {column: values[rows] for column, values in table.items()}


def density(device, vgs):
    # uA/um, interpolated in log so that weak inversion stays exact
    # A root search may step a few millivolts past the table, which the end point covers
    if not device["vgs_v"].min() - 0.01 <= vgs <= device["vgs_v"].max() + 0.01:
        sys.exit(f"|VGS| = {vgs:.3f} V lies outside the gm/ID table")
    return np.exp(np.interp(vgs, device["vgs_v"], np.log(np.maximum(device["id_ua_per_um"], 1e-12))))


def operating_point(device, gm_over_id):
    # first point above the weak-inversion plateau where gm/ID falls to the target
    ratio = device["gm_over_id_per_v"]
    start = int(np.argmax(ratio))
    falling = np.nonzero(ratio[start:] <= gm_over_id)[0]
    if len(falling) == 0:
        sys.exit(f"gm/ID of {gm_over_id} not reached in the table")
    k = start + falling[0]
    fraction = (ratio[k - 1] - gm_over_id) / (ratio[k - 1] - ratio[k])
    point = {column: values[k - 1] + fraction * (values[k] - values[k - 1]) for column, values in device.items()}
    return point


# RING

def stage_current(corner, frequency):
    table = read_table(f"delay_{corner}.csv")
    stage_ns = 1e9 / (2 * STAGES * frequency)
    order = np.argsort(table["stage_ns"])
    if not table["stage_ns"].min() <= stage_ns <= table["stage_ns"].max():
        sys.exit(f"{frequency / 1e6:.1f} MHz lies outside the {corner} delay table")
    log_current = np.interp(np.log(stage_ns), np.log(table["stage_ns"][order]), np.log(table["current_ua"][order]))
    return math.exp(log_current) * 1e-6


def ring_frequency(corner, current):
    table = read_table(f"delay_{corner}.csv")
    if not table["current_ua"].min() <= current * 1e6 <= table["current_ua"].max():
        sys.exit(f"{current * 1e6:.2f} uA lies outside the {corner} delay table")
    log_stage = np.interp(np.log(current * 1e6), np.log(table["current_ua"]), np.log(table["stage_ns"]))
    return 1.0 / (2 * STAGES * math.exp(log_stage) * 1e-9)


# DEGENERATED PMOS LEGS

def leg_current(device, width_um, resistance, gate, supply):
    def error(current):
        return current - width_um * density(device, supply - current * resistance - gate) * 1e-6

    if gate >= supply:
        return width_um * density(device, 0.0) * 1e-6
    return brentq(error, 0.0, (supply - gate) / resistance, xtol=1e-15)


def corner_resistance(resistance, corner):
    # The ends are well under 1% of these legs, so the whole value scales like the body.
    temperature = CORNERS[corner][2]
    delta = temperature - kit.NOMINAL_TEMPERATURE
    sheet = kit.RPPD_SHEET[PASSIVES[corner]] / kit.RPPD_SHEET["typ"]
    return resistance * sheet * (1 + kit.RPPD_TC1 * delta + kit.RPPD_TC2 * delta**2)


def size_floor_leg(current):
    device = device_table("pmos", "typical", LEG_LENGTH_UM)
    point = operating_point(device, FLOOR_GM_ID)
    width = current * 1e6 / point["id_ua_per_um"]
    supply = CORNERS["typical"][1]
    resistance = (supply - point["vgs_v"]) / current
    return width, resistance, point["vgs_v"]


def size_control_leg(current_zero, current_lock):
    device = device_table("pmos", "typical", LEG_LENGTH_UM)
    supply = CORNERS["typical"][1]

    def residual(logs):
        width, resistance = math.exp(logs[0]), math.exp(logs[1])
        return [
            math.log(leg_current(device, width, resistance, 0.0, supply) / current_zero),
            math.log(leg_current(device, width, resistance, V_LOCK, supply) / current_lock),
        ]

    guess = [math.log(2.0), math.log((supply - 0.5) / current_zero)]
    result = least_squares(residual, guess, xtol=1e-12, ftol=1e-12)
    if max(abs(value) for value in result.fun) > 1e-3:
        sys.exit("no control leg meets both the f(0) and the lock current")
    return math.exp(result.x[0]), math.exp(result.x[1])


def vco_curve(corner, control, floor):
    supply = CORNERS[corner][1]
    device = device_table("pmos", corner, LEG_LENGTH_UM)
    control_resistance = corner_resistance(control[1], corner)
    floor_resistance = corner_resistance(floor[1], corner)
    floor_current = leg_current(device, floor[0], floor_resistance, 0.0, supply)

    def frequency(vctrl):
        current = floor_current + leg_current(device, control[0], control_resistance, vctrl, supply)
        return ring_frequency(corner, current)

    return frequency


# CHARGE PUMP MIRRORS

def size_mirror(kind):
    corner = "typical"
    options = []
    for length in (0.13, 0.3, 0.5, 1.0):
        point = operating_point(device_table(kind, corner, length), PUMP_GM_ID)
        drift = point["gds_us_per_um"] / point["id_ua_per_um"] * PUMP_SPAN_V
        options.append((length, point, drift))
    passing = [option for option in options if option[2] <= PUMP_DRIFT]
    length, point, drift = passing[0] if passing else min(options, key=lambda option: option[2])
    width = PUMP_REFERENCE * 1e6 / point["id_ua_per_um"]
    return length, width, point, drift, bool(passing)


# LOOP FILTER GEOMETRY

def snap(value):
    return round(value / GRID) * GRID


def r1_segments(resistance):
    longest = kit.rppd_resistance(R1_WIDTH, R1_SEGMENT_MAX)
    count = math.ceil(resistance / longest)
    length = snap(kit.rppd_length(resistance / count, R1_WIDTH))
    return count, length, count * kit.rppd_resistance(R1_WIDTH, length)


def cmim_units(c1, c2):
    # C1 takes a multiple of ten equal squares so that C2 = C1/10 is built from the same cell
    largest = min(kit.cmim_capacitance(CMIM_SIDE_MAX, CMIM_SIDE_MAX), kit.CMIM_MAX_C)
    ratio = round(c1 / c2)
    count = ratio * math.ceil(c1 / (ratio * largest))
    side = snap(kit.cmim_square_side(c1 / count))
    unit = kit.cmim_capacitance(side, side)
    return count, count // ratio, side, unit


# REPORT

def show(rows):
    width_item = max(len(row[0]) for row in rows)
    width_value = max(len(row[1]) for row in rows)
    for item, value, basis in rows:
        print(f"{item:<{width_item}}  {value:>{width_value}}  {basis}")


def main():
    supply = CORNERS["typical"][1]
    rows = []

    # ring currents at typical
    current_lock = stage_current("typical", F_LOCK)
    current_zero = stage_current("typical", F_ZERO)
    current_floor = stage_current("typical", F_FLOOR)
    stage_text = ", ".join(f"{name} {w:g}/{l:g}" for name, (w, l) in STAGE.items())
    rows += [
        ("stage current at 64 MHz", f"{current_lock * 1e6:.2f} uA", "typical delay table, f = 1/(2 * 5 * t_stage)"),
        ("stage current at f(0)", f"{current_zero * 1e6:.2f} uA", "160 MHz, typical delay table"),
        ("stage current at floor", f"{current_floor * 1e6:.2f} uA", "33 MHz, typical delay table"),
    ]
    for corner in ("slow", "fast"):
        rows.append((f"stage current at 64 MHz, {corner}", f"{stage_current(corner, F_LOCK) * 1e6:.2f} uA", f"{corner} delay table"))

    # floor and control legs
    floor_width, floor_resistance, floor_vsg = size_floor_leg(current_floor)
    control_width, control_resistance = size_control_leg(current_zero - current_floor, current_lock - current_floor)
    floor_length = kit.rppd_length(floor_resistance, LEG_RPPD_WIDTH) * 1e6
    control_length = kit.rppd_length(control_resistance, LEG_RPPD_WIDTH) * 1e6
    rows += [
        ("floor leg PMOS W", f"{floor_width:.2f} um", f"L {LEG_LENGTH_UM} um, gm/ID {FLOOR_GM_ID:g}/V at {current_floor * 1e6:.2f} uA, |VGS| {floor_vsg:.3f} V"),
        ("floor leg rppd", f"{floor_resistance / 1e3:.1f} kohm", f"(VDD - |VGS|) / I with the gate held at vss, {floor_length:.0f} um of rppd at w=0.5u"),
        ("control leg PMOS W", f"{control_width:.2f} um", f"L {LEG_LENGTH_UM} um, f(0) = 160 MHz and 64 MHz at vctrl = {V_LOCK} V"),
        ("control leg rppd", f"{control_resistance / 1e3:.1f} kohm", f"same two conditions, solved together, {control_length:.0f} um of rppd at w=0.5u"),
        ("stage mirror", "1 : 1", f"NMOS diode equal to the stage's starving NMOS ({stage_text} um, {WIRE_FF:g} fF wire)"),
    ]

    # VCO estimate over the corners
    control, floor = (control_width, control_resistance), (floor_width, floor_resistance)
    typical = vco_curve("typical", control, floor)
    slope = (typical(V_LOCK + 0.005) - typical(V_LOCK - 0.005)) / 0.01
    rows.append(("|Kvco| at lock, estimate", f"{abs(slope) / 1e6:.0f} MHz/V", f"tables at vctrl = {V_LOCK} V (loop.py holds {loop.KVCO_HZ_PER_V / 1e6:.0f} MHz/V)"))
    for corner in CORNERS:
        curve = vco_curve(corner, control, floor)
        corner_supply = CORNERS[corner][1]
        lock = brentq(lambda vctrl: curve(vctrl) - F_LOCK, 0.0, corner_supply) if curve(0) > F_LOCK > curve(corner_supply) else float("nan")
        rows.append((
            f"VCO estimate, {corner}",
            f"{curve(0.2) / 1e6:.0f}/{curve(corner_supply - 0.25) / 1e6:.0f}/{curve(corner_supply) / 1e6:.0f} MHz",
            f"f at 0.2 V / VDD - 0.25 V / VDD, f(0) {curve(0.0) / 1e6:.0f} MHz, lock at {lock:.2f} V, {PASSIVES[corner]} rppd",
        ))

    # pump mirrors
    for kind in ("nmos", "pmos"):
        length, width, point, drift, holds = size_mirror(kind)
        side = "sink" if kind == "nmos" else "source"
        verdict = "" if holds else f", above {PUMP_DRIFT * 100:.0f}% at every L, so it needs a cascode"
        rows.append((
            f"pump {side} unit {kind.upper()} W/L",
            f"{width:.2f}/{length:g} um",
            f"5 uA at gm/ID {PUMP_GM_ID:g}/V, |VGS| {point['vgs_v']:.3f} V, "
            f"current moves {drift * 100:.1f}% over {PUMP_SPAN_V} V{verdict}",
        ))
    rows.append(("pump mirror ratio", f"1 : {PUMP_RATIO}", f"{PUMP_RATIO} repeated unit instances give {PUMP_REFERENCE * PUMP_RATIO * 1e6:.0f} uA"))

    # loop filter
    r1, c1, c2 = loop.holladay(loop.KVCO_HZ_PER_V)
    margin, crossover = loop.phase_margin(r1, c1, c2, loop.KVCO_HZ_PER_V)
    holladay_basis = f"Holladay, Icp {loop.ICP * 1e6:g} uA, N {loop.N}, fn {loop.FN / 1e3:g} kHz, zeta {loop.ZETA}, |Kvco| {loop.KVCO_HZ_PER_V / 1e6:g} MHz/V"
    rows += [
        ("C1", f"{c1 * 1e12:.1f} pF", holladay_basis),
        ("R1", f"{r1 / 1e3:.2f} kohm", "2 zeta / (wn C1)"),
        ("C2", f"{c2 * 1e12:.2f} pF", "C1 / 10"),
        ("phase margin, continuous", f"{margin:.1f} deg", f"crossover {crossover / 1e3:.0f} kHz"),
    ]
    count, length, realised = r1_segments(r1)
    rows.append(("R1 rppd segments", f"{count} x w=1u l={length * 1e6:.3f}u", f"{realised / 1e3:.3f} kohm in series, b=0, kit equations at 260 ohm/sq"))
    c1_count, c2_count, side, unit = cmim_units(c1, c2)
    rows += [
        ("C1 cap_cmim", f"{c1_count} x {side * 1e6:.3f}u square", f"{c1_count * unit * 1e12:.2f} pF in parallel, 1.5 fF/um^2 and 40 aF/um"),
        ("C2 cap_cmim", f"{c2_count} x {side * 1e6:.3f}u square", f"{c2_count * unit * 1e12:.2f} pF in parallel"),
        ("cap_cmim area", f"{(c1_count + c2_count) * side**2 * 1e12:.0f} um^2", "plates only"),
    ]

    print(f"ANGLECLOCK first-cut sizes (typical: tt, {supply:g} V, 27 C, unless named)")
    show(rows)


if __name__ == "__main__":
    main()
