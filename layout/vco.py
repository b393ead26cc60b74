import math
import sys
from pathlib import Path

import gdstk

import kit
from kit import label, mos, patch, pcell, place, rect, um, via
from stage import RAIL, TRACK_PITCH, hold_cell, mirror_cell, pmos_set_leg, rail_taps, stage_cell, stage_plan

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "vco.spice"
OUTPUT = ROOT / "build" / "gds" / "vco.gds"

# Tallest finger in the rows beside the ring
FINGER_N = 2.0
FINGER_P = 2.0
SEGMENT_PITCH = 1.4
COLUMN_GAP = 0.6

# Stages from left to right. Every node then runs at most two stage pitches, and the buffer taps
# n4 at the right end
ORDER = [2, 1, 3, 5, 4]

# Devices beside the ring, the buffer's input first, so that n4 stays short
RIGHT_BLOCK = [
    "XMb1n", "XMb1p", "XMb2n", "XMb2p", "XMb3n", "XMb3p",
    "XMenn", "XMenp", "XMnpd", "XMppu", "XMncut", "XMcs", "XMc", "XMf", "XM4r", "XM3r",
    "XMpur", "XM2r", "XM1r", "XMsr", "XMpdr",
]
RESISTORS = ["XRc", "XRr"]
RING = ["n1", "n2", "n3", "n4", "n5"]
HOLDS = ["XMh1", "XMh2", "XMh3", "XMh4", "XMh5"]
PORTS = ["vctrl", "en", "clk"]


def fingers(width, tallest):
    """Fewest fingers no taller than tallest, each a whole number of 10 nm."""
    count = max(1, math.ceil(width / tallest - 1e-9))
    while abs(round(width / count, 2) * count - width) > 1e-6:
        count += 1
    return count


def segments(length, longest):
    count = max(1, math.ceil(length / longest - 1e-9))
    while abs(round(length / count, 2) * count - length) > 1e-6:
        count += 1
    return count, round(length / count, 2)


def sizes_of(netlist):
    def size(name, tallest=FINGER_P):
        settings = netlist[name][2]
        width, length = um(settings["w"]), um(settings["l"])
        return width, length, fingers(width, tallest)

    capacitor = netlist["XCm1"][2]
    holds = {netlist[name][1]: name for name in HOLDS}
    return {
        "Mps": size("XMps1"), "Mpi": size("XMpi1"), "Mni": size("XMni1"), "Mns": size("XMns1"),
        "Mpd": size("XMpd"), "Mnd": size("XMnd"), "Mnm": size("XMnm"),
        "Mhn": size(holds["sg13_lv_nmos"]), "Mhp": size(holds["sg13_lv_pmos"]),
        "Cm": (um(capacitor["w"]), um(capacitor["l"])),
    }


# DEVICES BESIDE THE RING

class Tracks:
    """Every net's horizontal Metal2 track in the channel, and the Metal3 legs that reach it."""

    def __init__(self):
        self.legs = {}

    def leg(self, net, x, y):
        self.legs.setdefault(net, []).append((x, y))


def leg_places(nets, model, width, length):
    """Where one MOS beside the ring puts its legs, from its left edge."""
    kind = "pmos" if "pmos" in model else "nmos"
    device = mos(kind, width, length, fingers(width, FINGER_P if kind == "pmos" else FINGER_N))
    rail_net = "vdd" if kind == "pmos" else "vss"
    places = [(strip[0] + strip[2]) / 2 for index, strip in enumerate(device.strips)
              if (nets[2] if index % 2 == 0 else nets[0]) != rail_net]
    return kind, places + [device.active[2] + 0.45]


def column(cell, tracks, name, nets, model, width, length, x, plan):
    """Draws one MOS beside the ring. Rail terminals go straight to their rail, the rest get legs."""
    kind = "pmos" if "pmos" in model else "nmos"
    count = fingers(width, FINGER_P if kind == "pmos" else FINGER_N)
    device = mos(kind, width, length, count)
    drain, gate, source = nets[0], nets[1], nets[2]
    height = device.active[3]
    if kind == "nmos":
        y = RAIL + 0.5
        edge, toward, rail, rail_net = y + height, 1, RAIL, "vss"
    else:
        y = plan.height - 1.6 - height
        edge, toward, rail, rail_net = y, -1, plan.height - 1.0, "vdd"
    place(cell, device, x, y)

    # SOURCE AND DRAIN
    for index, strip in enumerate(device.strips):
        net = source if index % 2 == 0 else drain
        centre = x + (strip[0] + strip[2]) / 2
        if net == rail_net:
            far = y if kind == "nmos" else y + height
            rect(cell, "Metal1", x + strip[0], rail, x + strip[2], far + 0.01 * toward)
            continue
        strip_y = y + (strip[1] + strip[3]) / 2 if height < 0.6 else edge - 0.15 * toward
        via(cell, "Metal1", "Metal3", centre, strip_y)
        rect(cell, "Metal1", centre - 0.145, strip_y - 0.1 * toward, centre + 0.145, strip_y + 0.26 * toward)
        rect(cell, "Metal2", centre - 0.145, strip_y - 0.1 * toward, centre + 0.145, strip_y + 0.4 * toward)
        tracks.leg(net, centre, strip_y)

    # GATE
    bar = edge + 0.45 * toward
    contact = x + device.active[2] + 0.45
    for poly in device.gates:
        rect(cell, "GatPoly", x + poly[0], y + (poly[3] if kind == "nmos" else poly[1]), x + poly[2], bar)
    rect(cell, "GatPoly", x + device.gates[0][0], bar - 0.15, contact + 0.15, bar + 0.15)
    via(cell, "GatPoly", "Metal3", contact, bar)
    patch(cell, "Metal1", contact, bar, 0.29, 0.36)
    rect(cell, "Metal2", contact - 0.145, bar + 0.1 * toward, contact + 0.145, bar - 0.4 * toward)
    if gate == rail_net:
        raise ValueError(f"{name}: a gate on a rail is not drawn")
    tracks.leg(gate, contact, bar)
    return contact + 0.15 + COLUMN_GAP, (y, y + height) if kind == "pmos" else None


def resistor(cell, tracks, nets, width, length, x, plan):
    """Series rppd segments side by side, joined head to head, each with its PCell's l."""
    # Segments run from above the vss rail to below the well tap, as few as the height allows,
    # since each one adds its own head resistance
    bottom = RAIL + 1.0
    count, piece = segments(length, plan.height - 1.75 - 0.61 - bottom)
    segment = pcell("rppd", w=f"{width}u", l=f"{piece}u", b=0)
    heads = (bottom - 0.28, bottom + piece + 0.28)
    first, last = nets
    if last == "vss" and count % 2 == 1:
        first, last = last, first
    ends = []
    for index in range(count):
        left = x + index * SEGMENT_PITCH
        place(cell, segment, left, bottom)
        centre = left + width / 2
        if index:
            level = heads[1] if index % 2 else heads[0]
            rect(cell, "Metal1", centre - SEGMENT_PITCH, level - 0.15, centre, level + 0.15)
        ends.append(centre)
    free = [(ends[0], heads[0], first), (ends[-1], heads[1] if count % 2 else heads[0], last)]
    for centre, level, net in free:
        if net == "vss":
            if level != heads[0]:
                raise ValueError("a resistor's vss end must lie at the bottom")
            rect(cell, "Metal1", centre - 0.23, RAIL - 0.01, centre + 0.23, level)
            continue
        via(cell, "Metal1", "Metal3", centre, level)
        toward = 1 if level == heads[0] else -1
        rect(cell, "Metal2", centre - 0.145, level - 0.1 * toward, centre + 0.145, level + 0.4 * toward)
        tracks.leg(net, centre, level)
    return x + count * SEGMENT_PITCH + COLUMN_GAP


def ring_tracks(plan):
    """Track heights of n1 to n5. Nodes one stage apart switch in opposite directions, so they are
    kept off neighbouring tracks."""
    return [plan.tracks[index] for index in (0, 3, 1, 4, 2)]


def channel(cell, tracks, plan, ring_spans, block):
    """Gives each net a track. Ring nodes keep the stage's own tracks, and every one of them spans
    the same length, so that the wire closing the ring matches the others."""
    # The enable rails of the ring row carry straight on as tracks, so the grid is laid out from them
    floor = RAIL + 0.5 + FINGER_N + 0.65
    ceiling = plan.height - 1.6 - FINGER_P - 0.65
    below = [plan.enb_y + index * TRACK_PITCH for index in range(-6, 6)]
    below = [y for y in below if floor <= y - 0.1 and y + 0.1 <= plan.tracks[0] - 0.5]
    above = [plan.en_y + index * TRACK_PITCH for index in range(-6, 6)]
    above = [y for y in above if plan.tracks[-1] + 0.5 <= y - 0.1 and y + 0.1 <= ceiling]
    used = {y: [] for y in below + above + plan.tracks}
    places = {}
    for net, y in (("enb", plan.enb_y), ("en", plan.en_y)):
        span = (block - 0.1, max(x for x, _ in tracks.legs[net]) + 0.3)
        places[net] = (y, *span)
        used[y].append(span)
    for net, y in zip(RING, ring_tracks(plan)):
        places[net] = (y, *ring_spans[net])
        used[y].append(ring_spans[net])
    order = sorted((net for net in tracks.legs if net not in places), key=lambda net: min(x for x, _ in tracks.legs[net]))
    for net in order:
        xs = [x for x, _ in tracks.legs[net]]
        span = (min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 0.7))
        choices = below if net == "nbias" else above if net == "pbias" else below + above + plan.tracks
        for y in choices:
            if stub_near(tracks, span, y):
                continue
            if all(span[1] + 0.3 < start or span[0] - 0.3 > stop for start, stop in used[y]):
                used[y].append(span)
                places[net] = (y, *span)
                break
        else:
            raise RuntimeError(f"no track is free for {net}")
    for net, (y, start, stop) in places.items():
        rect(cell, "Metal2", start, y - 0.1, stop, y + 0.1)
        for x, leg_y in tracks.legs.get(net, []):
            rect(cell, "Metal3", x - 0.145, min(y, leg_y), x + 0.145, max(y, leg_y))
            via(cell, "Metal2", "Metal3", x, y)
    return places


def stub_near(tracks, span, y):
    """A leg's Metal2 stub within reach of a track at y, which DRC reads as too close a space or notch."""
    return any(span[0] - 0.5 < x < span[1] + 0.5 and abs(y - leg_y) < 0.65
               for legs in tracks.legs.values() for x, leg_y in legs)


# TOP

def build(netlist_path=NETLIST, output=OUTPUT):
    netlist = kit.read_netlist(netlist_path)
    sizes = sizes_of(netlist)
    plan = stage_plan(sizes)
    stage = stage_cell(sizes, plan)
    top = gdstk.Cell("vco")
    tracks = Tracks()

    # MIRROR ROWS AND RING
    # dummy, diodes, five stages, the NMOS that sets the PMOS starving current, dummy: every NMOS
    # mirror device sits in line with its diode
    dummy = mirror_cell(sizes, plan, "dummy")
    top.add(gdstk.Reference(dummy, (0, 0)))
    top.add(gdstk.Reference(mirror_cell(sizes, plan, "diode"), (plan.width, 0)))
    stages = {}
    for slot, number in enumerate(ORDER):
        stages[number] = (slot + 2) * plan.width
        top.add(gdstk.Reference(stage, (stages[number], 0)))
    x = (len(ORDER) + 2) * plan.width
    top.add(gdstk.Reference(mirror_cell(sizes, plan, "pmos_set"), (x, 0)))
    leg_x, leg_y = pmos_set_leg(sizes, plan)
    tracks.leg(netlist["XMnm"][0][0], x + leg_x, leg_y)
    x += plan.width
    top.add(gdstk.Reference(dummy, (x, 0)))
    x += plan.width
    for number, left in stages.items():
        tracks.leg(RING[number - 2], left + plan.leg_in, plan.io_y)
        tracks.leg(RING[number - 1], left + plan.leg_out, plan.io_y)

    # HOLD DEVICES
    # Each fills the slot of its own kind in the stage that drives its node
    slots = {kind: hold_cell(sizes, plan, kind) for kind in ("nmos", "pmos")}
    for name in HOLDS:
        nets, model, _ = netlist[name]
        kind = "pmos" if "pmos" in model else "nmos"
        top.add(gdstk.Reference(slots[kind], (stages[RING.index(nets[0]) + 1], 0)))

    # The bias rails leave the mirror rows through one jumper each
    for offset, (net, y) in enumerate([("nbias", plan.nbias_y), ("pbias", plan.pbias_y)]):
        jumper = x - 0.5 - 0.6 * offset
        tracks.leg(net, jumper, y)
        via(top, "Metal2", "Metal3", jumper, y)

    # DEVICES BESIDE THE RING
    # NMOS and PMOS fill their rows side by side, each shifted until its legs clear the other row's
    block = x
    cursor = {"nmos": x + COLUMN_GAP, "pmos": x + COLUMN_GAP}
    legs = {"nmos": [], "pmos": []}
    pmos_spans = []
    for name in RIGHT_BLOCK:
        nets, model, settings = netlist[name]
        width, length = um(settings["w"]), um(settings["l"])
        kind, places = leg_places(nets, model, width, length)
        other = legs["pmos" if kind == "nmos" else "nmos"]
        x = cursor[kind]
        while any(abs(x + place - taken) < 0.6 for place in places for taken in other):
            x += 0.05
        cursor[kind], span = column(top, tracks, name, nets, model, width, length, x, plan)
        legs[kind] += [x + place for place in places]
        if span:
            pmos_spans.append(span)
    well_end = max(cursor.values())
    x = well_end + 1.0
    for name in RESISTORS:
        nets, model, settings = netlist[name]
        x = resistor(top, tracks, nets[:2], um(settings["w"]), um(settings["l"]), x, plan)
    width = x
    # Every ring track is as long as the longest stage-to-stage wire. Only n4 runs on, to the buffer.
    inside = {net: [x for x, _ in tracks.legs[net] if x < block] for net in RING}
    reach = max(max(xs) - min(xs) for xs in inside.values()) + 0.6
    ring_spans = {}
    for net in RING:
        start = min(inside[net]) - 0.3
        stop = max(start + reach, max(x for x, _ in tracks.legs[net]) + 0.3)
        ring_spans[net] = (start, stop)

    # RAILS AND WELL
    rails = gdstk.Cell("rails")
    rail_taps(rails, width - block, plan.height)
    top.add(gdstk.Reference(rails, (block, 0)))
    well_bottom = min(low for low, _ in pmos_spans) - 0.4
    rect(top, "NWell", block, well_bottom, well_end, plan.height + 0.3)
    channel(top, tracks, plan, ring_spans, block)

    # LABELS
    label(top, "Metal1", "vss", 1.0, RAIL / 2)
    label(top, "Metal1", "vdd", 1.0, plan.height - 0.5)
    for net, y in zip(RING, ring_tracks(plan)):
        label(top, "Metal2", net, ring_spans[net][0] + 0.2, y)
    for net in PORTS:
        x_leg, y_leg = tracks.legs[net][0]
        label(top, "Metal3", net, x_leg, y_leg)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in kit.dependencies(top):
        library.add(cell)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    box = top.bounding_box()
    print(f"wrote {output.relative_to(ROOT)}: {box[1][0] - box[0][0]:.2f} um x {box[1][1] - box[0][1]:.2f} um")


if __name__ == "__main__":
    build(*(Path(arg).resolve() for arg in sys.argv[1:]))
