from types import SimpleNamespace

import gdstk

from kit import label, mos, patch, pcell, place, rect, via

TRACK_PITCH = 0.45
RING_PITCH = 0.9
RAIL = 0.5


def rail_taps(cell, width, height):
    """vss rail with a substrate tap along the bottom, vdd rail with a well tap along the top."""
    rect(cell, "Metal1", 0, 0, width, RAIL)
    place(cell, pcell("ptap1", w=f"{width - 0.6:.2f}u", l="0.36u"), 0.3, 0.07)
    rect(cell, "Metal1", 0, height - 1.0, width, height)

    # The kit's ntap1 brings a buried layer whose spacing breaks between abutted cells, so the well tap is drawn here
    rect(cell, "Activ", 0.3, height - 0.9, width - 0.3, height - 0.1)
    rect(cell, "NWell", 0, height - 1.25, width, height + 0.3)
    count = int((width - 0.6 - 0.14 - 0.16) / 0.36) + 1
    start = (width - (count - 1) * 0.36 - 0.16) / 2
    for index in range(count):
        for row in (height - 0.75, height - 0.41):
            rect(cell, "Cont", start + index * 0.36, row, start + index * 0.36 + 0.16, row + 0.16)


def mirror_gate(cell, device, x, y, bar_y, net_layer="Metal2"):
    """Joins every finger's poly in a bar at bar_y and contacts it below the first drain strip."""
    left = min(gate[0] for gate in device.gates)
    right = max(gate[2] for gate in device.gates)
    for gate in device.gates:
        edge = y + gate[1] if bar_y < y else y + gate[3]
        rect(cell, "GatPoly", x + gate[0], edge, x + gate[2], bar_y)
    rect(cell, "GatPoly", x + left, bar_y - 0.15, x + right, bar_y + 0.15)
    drain = device.strips[1]
    via(cell, "GatPoly", net_layer, x + (drain[0] + drain[2]) / 2, bar_y)
    patch(cell, "Metal1", x + (drain[0] + drain[2]) / 2, bar_y, 0.29, 0.36)


def stage_plan(sizes):
    mps = mos("pmos", *sizes["Mps"])
    mpi = mos("pmos", *sizes["Mpi"])
    mni = mos("nmos", *sizes["Mni"])
    mns = mos("nmos", *sizes["Mns"])
    hold_n = mos("nmos", *sizes["Mhn"])
    hold_p = mos("pmos", *sizes["Mhp"])
    mim_w, mim_l = sizes["Cm"]

    x0 = 0.5
    hold_p_x = x0 + mps.active[2] - 0.3
    width = round(max(hold_p_x + hold_p.active[2] + 0.7, mim_w + 1.4, 5.0) * 20) / 20
    inner_x = x0 + mns.strips[1][0] - mni.strips[0][0]
    hold_n_x = inner_x + mni.active[2] + 0.8
    leg_in = inner_x + (mpi.strips[0][0] + mpi.strips[0][2]) / 2 - 0.6
    drain_x = inner_x + (mni.strips[1][0] + mni.strips[1][2]) / 2
    leg_out = hold_n_x

    # VERTICAL PLAN
    nbias_y = RAIL + 0.7
    nmos_y = nbias_y + 0.55
    enb_y = nmos_y + mns.active[3] + 0.2
    inner_n_y = max(enb_y + 0.4, nmos_y + mns.active[3] + 0.6)
    io_y = inner_n_y + max(mni.active[3], hold_n.active[3]) + 0.4
    mim_y = RAIL + 0.6
    plate_top = mim_y + mim_l + 0.6
    island_y = plate_top + 0.21 + 0.41
    first_track = max(io_y + 0.5, island_y - 4 * RING_PITCH)
    tracks = [first_track + index * RING_PITCH for index in range(5)]
    inner_p_y = tracks[-1] + 0.9
    en_y = inner_p_y + hold_p.active[3] + 0.4
    bar_y = max(inner_p_y + mpi.active[3] + 0.3, en_y + 0.6)
    pmos_y = bar_y + 0.4
    pbias_y = pmos_y + mps.active[3] + 0.6
    height = pbias_y + 0.5 + 1.0
    nwell_y = inner_p_y - 0.4
    return SimpleNamespace(
        x0=x0, width=width, height=height, nbias_y=nbias_y, pbias_y=pbias_y, tracks=tracks, io_y=io_y,
        nwell_y=nwell_y, nmos_y=nmos_y, pmos_y=pmos_y, inner_x=inner_x, inner_n_y=inner_n_y,
        inner_p_y=inner_p_y, bar_y=bar_y, mim_y=mim_y, plate_top=plate_top, island_y=island_y,
        leg_in=leg_in, leg_out=leg_out, drain_x=drain_x, enb_y=enb_y, en_y=en_y,
        hold_n_x=hold_n_x, hold_p_x=hold_p_x)


def bias_rails(cell, plan):
    for y in (plan.nbias_y, plan.pbias_y, plan.enb_y, plan.en_y):
        rect(cell, "Metal2", 0, y - 0.1, plan.width, y + 0.1)


def stage_cell(sizes, plan, name="ring_stage"):
    """One current-starved inverter with its MIM capacitor and an empty slot for each kind of hold
    device. Ring wiring and the hold devices are left to the row."""
    mps = mos("pmos", *sizes["Mps"])
    mpi = mos("pmos", *sizes["Mpi"])
    mni = mos("nmos", *sizes["Mni"])
    mns = mos("nmos", *sizes["Mns"])
    mim_w, mim_l = sizes["Cm"]
    mim = pcell("cmim", w=f"{mim_w}u", l=f"{mim_l}u")
    x0, width, height = plan.x0, plan.width, plan.height
    nbias_y, pbias_y, tracks, io_y, nwell_y = plan.nbias_y, plan.pbias_y, plan.tracks, plan.io_y, plan.nwell_y
    nmos_y, pmos_y, inner_n_y, inner_p_y, bar_y = plan.nmos_y, plan.pmos_y, plan.inner_n_y, plan.inner_p_y, plan.bar_y
    mim_y, plate_top, island_y = plan.mim_y, plan.plate_top, plan.island_y
    inner_x, leg_in, leg_out = plan.inner_x, plan.leg_in, plan.leg_out

    cell = gdstk.Cell(name)
    rail_taps(cell, width, height)
    rect(cell, "NWell", 0, nwell_y, width, height + 0.3)
    bias_rails(cell, plan)

    # DEVICES
    drain_n = mns.strips[1]
    place(cell, mns, x0, nmos_y)
    place(cell, mni, inner_x, inner_n_y)
    place(cell, mpi, inner_x, inner_p_y)
    place(cell, mps, x0, pmos_y)

    # STARVING NMOS
    for index, strip in enumerate(mns.strips):
        if index % 2 == 0:
            rect(cell, "Metal1", x0 + strip[0], RAIL - 0.01, x0 + strip[2], nmos_y + 0.01)
    rect(cell, "Metal1", x0 + drain_n[0], nmos_y + mns.active[3] - 0.01, x0 + drain_n[2], inner_n_y + 0.01)
    mirror_gate(cell, mns, x0, nmos_y, nbias_y)

    # STARVING PMOS
    for index, strip in enumerate(mps.strips):
        if index % 2 == 0:
            rect(cell, "Metal1", x0 + strip[0], pmos_y + mps.active[3] - 0.01, x0 + strip[2], height - 0.99)
        else:
            rect(cell, "Metal1", x0 + strip[0], bar_y - 0.1, x0 + strip[2], pmos_y + 0.01)
    drains_p = [strip for index, strip in enumerate(mps.strips) if index % 2]
    rect(cell, "Metal1", x0 + drains_p[0][0], bar_y - 0.1, x0 + drains_p[-1][2], bar_y + 0.1)
    source_i = mpi.strips[0]
    rect(cell, "Metal1", inner_x + source_i[0], inner_p_y + mpi.active[3] - 0.01, inner_x + source_i[2], bar_y)
    mirror_gate(cell, mps, x0, pmos_y, pbias_y)

    # One implant over both PMOS, since their own implants would leave a narrow gap
    rect(cell, "pSD", inner_x - 0.18, inner_p_y + mpi.active[3], inner_x + mpi.active[2] + 0.18, pmos_y)

    # INVERTER
    # The input leg carries the node to both gates, so no poly runs beside the output through the tracks
    gate = mni.gates[0]
    rect(cell, "GatPoly", inner_x + gate[0], inner_n_y + gate[3] - 0.01, inner_x + gate[2], io_y + 0.15)
    rect(cell, "GatPoly", leg_in - 0.15, io_y - 0.15, inner_x + gate[2], io_y + 0.15)
    via(cell, "GatPoly", "Metal3", leg_in, io_y)
    patch(cell, "Metal1", leg_in, io_y, 0.29, 0.36)
    rect(cell, "Metal2", leg_in - 0.145, io_y - 0.45, leg_in + 0.145, io_y + 0.1)
    upper = inner_p_y - 0.45
    gate = mpi.gates[0]
    rect(cell, "GatPoly", inner_x + gate[0], upper - 0.15, inner_x + gate[2], inner_p_y + gate[1] + 0.01)
    rect(cell, "GatPoly", leg_in - 0.15, upper - 0.15, inner_x + gate[2], upper + 0.15)
    via(cell, "GatPoly", "Metal3", leg_in, upper)
    patch(cell, "Metal1", leg_in, upper, 0.29, 0.36)
    patch(cell, "Metal2", leg_in, upper, 0.6, 0.25)
    rect(cell, "Metal3", leg_in - 0.145, io_y, leg_in + 0.145, upper)

    drain_i = mni.strips[1]
    rect(cell, "Metal1", inner_x + drain_i[0], inner_n_y + mni.active[3] - 0.01, inner_x + drain_i[2], inner_p_y + 0.01)
    via(cell, "Metal1", "Metal3", plan.drain_x, io_y)
    rect(cell, "Metal2", plan.drain_x - 0.145, io_y - 0.45, plan.drain_x + 0.145, io_y + 0.1)
    rect(cell, "Metal3", plan.drain_x - 0.145, io_y - 0.1, leg_out + 0.145, io_y + 0.1)
    rect(cell, "Metal3", leg_out - 0.145, io_y - 0.1, leg_out + 0.145, tracks[-1] + 0.1)

    # HOLD SLOTS
    # Stubs from the node to both slots, so that every node carries the same wire whichever slot is filled
    rect(cell, "Metal1", inner_x + drain_i[0], inner_n_y + 0.05, plan.hold_n_x + 0.23, inner_n_y + 0.25)
    rect(cell, "Metal1", inner_x + drain_i[0], inner_p_y + 0.05, plan.hold_p_x + 0.23, inner_p_y + 0.25)

    # CAPACITOR
    # The top plate is the ring node, so the Metal5 under it can be one vss plate along the row
    mim_x = (width - mim_w) / 2
    place(cell, mim, mim_x, mim_y)
    rect(cell, "Metal5", 0, 0, width, plate_top)
    for x in (0.6, width - 0.6):
        via(cell, "Metal1", "Metal5", x, RAIL / 2)
        for layer in ("Metal2", "Metal3", "Metal4"):
            patch(cell, layer, x, RAIL / 2, 0.8, 0.2)
    via(cell, "Metal3", "Metal5", leg_out, island_y)
    patch(cell, "Metal4", leg_out, island_y, 0.29, 0.6)
    via(cell, "Metal5", "TopMetal1", leg_out, island_y)
    rect(cell, "TopMetal1", leg_out - 0.82, mim_y + 1.0, leg_out + 0.82, island_y)
    return cell


def hold_cell(sizes, plan, kind):
    """A hold device for one slot of the stage, with its gate on the enable rail and its source on the rail."""
    device = mos(kind, *sizes["Mhn" if kind == "nmos" else "Mhp"])
    cell = gdstk.Cell(f"hold_{kind}")
    gate = device.gates[0]
    drain = device.strips[0]
    source = device.strips[1]
    if kind == "nmos":
        x, y, rail_y = plan.hold_n_x, plan.inner_n_y, plan.enb_y
        place(cell, device, x, y)
        rect(cell, "Metal1", x + source[0], RAIL - 0.01, x + source[2], y + 0.01)
        rect(cell, "GatPoly", x + gate[0], rail_y - 0.15, x + gate[2], y + gate[1] + 0.01)
    else:
        x, y, rail_y = plan.hold_p_x, plan.inner_p_y, plan.en_y
        place(cell, device, x, y)
        top = y + device.active[3]
        rect(cell, "Metal1", x + source[0], top - 0.01, x + source[2], plan.height - 0.99)
        rect(cell, "GatPoly", x + gate[0], y + gate[3] - 0.01, x + gate[2], rail_y + 0.15)
    contact = x + (drain[0] + drain[2]) / 2
    rect(cell, "GatPoly", contact - 0.15, rail_y - 0.15, x + gate[2], rail_y + 0.15)
    via(cell, "GatPoly", "Metal2", contact, rail_y)
    patch(cell, "Metal1", contact, rail_y, 0.29, 0.36)
    return cell


def track_via(cell, x, y):
    via(cell, "Metal2", "Metal3", x, y)


def stage_labels(cell, plan, x=0.0):
    label(cell, "Metal1", "vss", x + 0.3, RAIL / 2)
    label(cell, "Metal1", "vdd", x + 0.3, plan.height - 0.5)
    label(cell, "Metal2", "nbias", x + 0.3, plan.nbias_y)
    label(cell, "Metal2", "pbias", x + 0.3, plan.pbias_y)


def pmos_set_leg(sizes, plan):
    """Where the drain of the NMOS that sets the PMOS starving current leaves its cell."""
    mns = mos("nmos", *sizes["Mnm"])
    drains = [strip for index, strip in enumerate(mns.strips) if index % 2]
    if len(drains) > 1:
        raise ValueError("the PMOS set mirror must have a single drain strip")
    return plan.x0 + (drains[0][0] + drains[0][2]) / 2, plan.nmos_y + mns.active[3] / 2


def mirror_cell(sizes, plan, role):
    """A copy of the stage's starving pair, drawn as the mirror diodes (role "diode"), as dummies, or
    as the NMOS that sets the PMOS starving current beside a dummy PMOS (role "pmos_set")."""
    mps = mos("pmos", *sizes["Mpd" if role == "diode" else "Mps"])
    mns = mos("nmos", *sizes[{"diode": "Mnd", "pmos_set": "Mnm"}.get(role, "Mns")])
    x0, width, height = plan.x0, plan.width, plan.height
    cell = gdstk.Cell(f"mirror_{role}")
    rail_taps(cell, width, height)
    rect(cell, "NWell", 0, plan.nwell_y, width, height + 0.3)
    place(cell, mns, x0, plan.nmos_y)
    place(cell, mps, x0, plan.pmos_y)
    bias_rails(cell, plan)
    diode = role == "diode"

    # NMOS: sources to vss, the first drain down to the gate contact
    top_n = plan.nmos_y + mns.active[3]
    for index, strip in enumerate(mns.strips):
        if index % 2 == 0 or role == "dummy":
            rect(cell, "Metal1", x0 + strip[0], RAIL - 0.01, x0 + strip[2], plan.nmos_y + 0.01)
    mirror_gate(cell, mns, x0, plan.nmos_y, plan.nbias_y, "Metal1" if role == "dummy" else "Metal2")
    drains_n = [strip for index, strip in enumerate(mns.strips) if index % 2]
    if role == "pmos_set":
        # The drain leaves on Metal3 from mid-height, clear of the bias and enable rails
        leg = pmos_set_leg(sizes, plan)
        via(cell, "Metal1", "Metal3", *leg)
        patch(cell, "Metal1", *leg, 0.29, 0.36)
        patch(cell, "Metal2", *leg, 0.29, 0.52)
        drains_n = []
    else:
        rect(cell, "Metal1", x0 + drains_n[0][0], plan.nbias_y, x0 + drains_n[0][2], plan.nmos_y + 0.01)
    if len(drains_n) > 1:
        top_bar = top_n + 0.3
        for strip in drains_n:
            rect(cell, "Metal1", x0 + strip[0], top_n - 0.01, x0 + strip[2], top_bar + 0.1)
        rect(cell, "Metal1", x0 + drains_n[0][0], top_bar - 0.1, x0 + drains_n[-1][2], top_bar + 0.1)

    # PMOS: sources to vdd, drains joined below, the first drain up to the gate contact
    for index, strip in enumerate(mps.strips):
        if index % 2 == 0 or not diode:
            rect(cell, "Metal1", x0 + strip[0], plan.pmos_y + mps.active[3] - 0.01, x0 + strip[2], height - 0.99)
    mirror_gate(cell, mps, x0, plan.pmos_y, plan.pbias_y, "Metal2" if diode else "Metal1")
    drains_p = [strip for index, strip in enumerate(mps.strips) if index % 2]
    rect(cell, "Metal1", x0 + drains_p[0][0], plan.pmos_y + mps.active[3] - 0.01, x0 + drains_p[0][2], plan.pbias_y)
    if len(drains_p) > 1:
        for strip in drains_p:
            rect(cell, "Metal1", x0 + strip[0], plan.bar_y - 0.1, x0 + strip[2], plan.pmos_y + 0.01)
        rect(cell, "Metal1", x0 + drains_p[0][0], plan.bar_y - 0.1, x0 + drains_p[-1][2], plan.bar_y + 0.1)
    return cell
