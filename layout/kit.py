import os
import re
import sys
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYER = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19, "Via2": 29,
    "Metal3": 30, "NWell": 31, "MIM": 36, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LABEL = 25
UNIT = 1e-3


# NETLIST SIZES

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_netlist(path):
    """{instance: (nets, model, {parameter: text})} for every line of the subcircuit."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] not in "Xx":
            continue
        words = line.split()
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        devices[plain[0]] = (plain[1:-1], plain[-1], settings)
    return devices


def um(text):
    return round(value(text) * 1e6, 3)


# PCELLS

class Device:
    """One kit PCell copied into gdstk, with the places of its terminals."""

    def __init__(self, name, cell, strips, gates, active):
        self.name, self.cell, self.strips, self.gates, self.active = name, cell, strips, gates, active


_layout = db.Layout()
_cache = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key in _cache:
        return _cache[key]
    made = _layout.create_cell(kind, "SG13_dev", {name: str(item) if isinstance(item, str) else item for name, item in params.items()})
    if made is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    name = kind + "_" + "_".join(f"{item}".replace(".", "p") for _, item in sorted(params.items()))
    cell = gdstk.Cell(name)
    boxes = {}
    for index in _layout.layer_indexes():
        info = _layout.get_info(index)
        found = made.begin_shapes_rec(index)
        while not found.at_end():
            shape = found.shape()
            if not shape.is_text() and info.datatype in (0, 2):
                polygon = shape.polygon.transformed(found.trans()).to_dtype(_layout.dbu)
                points = [(point.x, point.y) for point in polygon.each_point_hull()]
                if info.datatype == 0:
                    cell.add(gdstk.Polygon(points, layer=info.layer, datatype=0))
                    box = polygon.bbox()
                    boxes.setdefault(info.layer, []).append((box.left, box.bottom, box.right, box.top))
            found.next()
    metal = sorted({box for box in boxes.get(LAYER["Metal1"], [])})
    poly = sorted({box for box in boxes.get(LAYER["GatPoly"], [])})
    active = max(boxes.get(LAYER["Activ"], [(0, 0, 0, 0)]), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    device = Device(name, cell, metal, poly, active)
    _cache[key] = device
    return device


def mos(kind, w, l, ng=1):
    return pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)


def via_cell(bottom, top, columns=1, rows=1):
    return pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows).cell


# DRAWING HELPERS

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=LAYER[layer]))


def via(cell, bottom, top, x, y, columns=1, rows=1):
    cell.add(gdstk.Reference(via_cell(bottom, top, columns, rows), (x, y)))


def patch(cell, layer, x, y, width, height):
    """A metal piece centred on a via, large enough for the minimum area."""
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def place(cell, device, x, y, rotation=0, x_reflection=False):
    cell.add(gdstk.Reference(device.cell, (x, y), rotation=rotation, x_reflection=x_reflection))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer], texttype=LABEL))


def dependencies(cell):
    return [cell] + list(cell.dependencies(True))
