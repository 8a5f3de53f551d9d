import os
import sys
from pathlib import Path

import pya

# LAYERS
LAYER = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
TEXT_DATATYPE = 25  # port labels sit on the metal's own layer with this datatype
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class Sheet:
    """One cell being drawn: kit PCells, rectangles, via stacks, paths and labels, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        layer, datatype = LAYER[name]
        return self.layout.layer(layer, datatype)

    def device(self, pcell, x, y, rotation=0, mirror=False, **params):
        """Place a kit PCell with its origin at (x, y); parameters as the kit spells them."""
        variant = self.layout.create_cell(pcell, "SG13_dev", {key: value for key, value in params.items()})
        if variant is None:
            raise ValueError(f"the kit has no PCell {pcell}")
        transform = pya.DTrans(rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), transform))
        return Placed(self, variant, transform)

    def place(self, child, x, y, rotation=0, mirror=False):
        """Place one of our own cells."""
        transform = pya.DTrans(rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(child.cell_index(), transform))
        return Placed(self, child, transform)

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def path(self, layer, points, width):
        """A wire through the points, square ends reaching half a width past the ends."""
        shape = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A kit via stack centred on (x, y), from bottom to top metal (or Activ or GatPoly to Metal1)."""
        counts = {}
        for prefix in ("vn", "vt1", "vt2"):
            counts[f"{prefix}_columns"] = columns
            counts[f"{prefix}_rows"] = rows
        return self.device("via_stack", x, y, b_layer=bottom, t_layer=top, **counts)

    def label(self, layer, text, x, y):
        """A port or probe label on a drawn metal shape of this cell."""
        number, _ = LAYER[layer]
        self.cell.shapes(self.layout.layer(number, TEXT_DATATYPE)).insert(pya.DText(text, x, y))


class Placed:
    """An instance and what it covers in its parent's coordinates."""

    def __init__(self, sheet, cell, transform):
        self.sheet = sheet
        self.cell = cell
        self.transform = transform

    def bbox(self, layer=None):
        if layer is None:
            box = self.cell.dbbox()
        else:
            box = self.cell.dbbox_per_layer(self.sheet.layer(layer))
        return box.transformed(self.transform)

    def shapes(self, layer):
        """Every box of one layer inside the instance, in the parent's coordinates."""
        found = []
        iterator = self.cell.begin_shapes_rec(self.sheet.layer(layer))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                found.append(shape.dbbox().transformed(iterator.dtrans()).transformed(self.transform))
            iterator.next()
        return found


# LEAF CELLS
def draw_spdt(layout):
    sheet = Sheet(layout, "spdt")
    return sheet.cell


def draw_swdrv(layout):
    sheet = Sheet(layout, "swdrv")
    return sheet.cell


def draw_lna1(layout):
    sheet = Sheet(layout, "lna1")
    return sheet.cell


def draw_lna2(layout):
    sheet = Sheet(layout, "lna2")
    return sheet.cell


def draw_bias(layout):
    sheet = Sheet(layout, "bias")
    return sheet.cell


# ASSEMBLED CORE
def draw_core(layout, leaves):
    sheet = Sheet(layout, "hiltor_core")
    return sheet.cell


LEAVES = {
    "spdt": draw_spdt,
    "swdrv": draw_swdrv,
    "lna1": draw_lna1,
    "lna2": draw_lna2,
    "bias": draw_bias,
}


def main(out, names):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    leaves = {name: draw(layout) for name, draw in LEAVES.items()}
    cells = dict(leaves, hiltor_core=draw_core(layout, leaves))
    out.mkdir(parents=True, exist_ok=True)
    for name in names or cells:
        options = pya.SaveLayoutOptions()
        options.select_cell(cells[name].cell_index())
        options.write_context_info = False
        layout.write(str(out / f"{name}.gds"), options)
        print(f"wrote {out / name}.gds")


# klayout -zz -r layout/core.py -rd out=build/gds [-rd cells="spdt swdrv"]
main(Path(globals().get("out", "build/gds")), globals().get("cells", "").split())
