import math

# RPPD (resistors_mod.lib, subcircuit rppd, r3_cmc card res_rppd)
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}  # ohm per square
RPPD_KAPPA = 1.85
RPPD_BEND_SPACE = 0.18e-6  # ps
RPPD_END = 35e-6  # rzspec, ohm m per contact
RPPD_WIDEN = 0.006e-6
RPPD_TC1, RPPD_TC2 = 170e-6, 0.4e-6
RPPD_END_TC1 = -950e-6
RPPD_MIN_SIZE = 0.5e-6

# CAP_CMIM (capacitors_mod.lib, cmim_core)
CMIM_AREA = {"typ": 1.5e-3, "bcs": 0.9 * 1.5e-3, "wcs": 1.1 * 1.5e-3}  # F/m^2
CMIM_PERIMETER = 40e-12  # F/m, not scaled by the corner
CMIM_MAX_C = 8e-12  # largest single cell the kit generates
CMIM_MIN_SIZE = 1.14e-6

NOMINAL_TEMPERATURE = 27.0


def rppd_resistance(width, length, bends=0, corner="typ", temperature=NOMINAL_TEMPERATURE):
    # The subcircuit widens by 0.006 um and the r3_cmc card widens by its xw of the same size again.
    if width < RPPD_MIN_SIZE * 0.999 or length < RPPD_MIN_SIZE * 0.999:
        raise ValueError(f"rppd w={width:g} l={length:g} below the kit minimum of 0.5 um")
    subcircuit_width = width + RPPD_WIDEN
    effective_length = (bends + 1) * length + (2 / RPPD_KAPPA * subcircuit_width + RPPD_BEND_SPACE) * bends
    body = RPPD_SHEET[corner] * effective_length / (subcircuit_width + RPPD_WIDEN)
    ends = 2 * RPPD_END / width
    delta = temperature - NOMINAL_TEMPERATURE
    return body * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta**2) + ends * (1 + RPPD_END_TC1 * delta)


def rppd_length(resistance, width, corner="typ"):
    # straight segment (b=0) at the nominal temperature
    body = resistance - 2 * RPPD_END / width
    if body <= 0:
        raise ValueError(f"{resistance:g} ohm is below the end resistance of a {width:g} m wide rppd")
    return body * (width + 2 * RPPD_WIDEN) / RPPD_SHEET[corner]


def cmim_capacitance(width, length, corner="typ"):
    if width < CMIM_MIN_SIZE * 0.999 or length < CMIM_MIN_SIZE * 0.999:
        raise ValueError(f"cap_cmim w={width:g} l={length:g} below the kit minimum of 1.14 um")
    return CMIM_AREA[corner] * width * length + CMIM_PERIMETER * 2 * (width + length)


def cmim_square_side(capacitance, corner="typ"):
    area, perimeter = CMIM_AREA[corner], CMIM_PERIMETER
    return (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * capacitance)) / (2 * area)
