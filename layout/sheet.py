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
    "Vmim": (129, 0),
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

    def strap(self, bottom, top, x1, y1, x2, y2):
        """Plates on every metal from bottom to top over the box, joined by kit via arrays."""
        for name in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            self.rect(name, x1, y1, x2, y2)
        counts = {}
        for prefix, spacing, size in (("vn", 0.42, 0.19), ("vt1", 0.84, 0.42), ("vt2", 1.96, 0.9)):
            counts[f"{prefix}_columns"] = max(1, int((x2 - x1 - 1.0 - size) / spacing) + 1)
            counts[f"{prefix}_rows"] = max(1, int((y2 - y1 - 1.0 - size) / spacing) + 1)
        centre = round((x1 + x2) / 2, 2), round((y1 + y2) / 2, 2)  # keeps the vias on the 5 nm grid
        return self.device("via_stack", *centre, b_layer=bottom, t_layer=top, **counts)

    def label(self, layer, text, x, y):
        """A port or probe label on a drawn metal shape of this cell."""
        number, _ = LAYER[layer]
        self.cell.shapes(self.layout.layer(number, TEXT_DATATYPE)).insert(pya.DText(text, x, y))


    def rfcmim(self, side, x, y, rotation):
        """An rfcmim with the 2 um feed of the kit model: the instance and both feed centres, top plate first."""
        placed = self.device("rfcmim", x, y, rotation, w=f"{side}u", l=f"{side}u", wfeed="2u")
        top = placed.transform * pya.DPoint(-4.6, side / 2)
        bottom = placed.transform * pya.DPoint(side + 4.6, side / 2)
        return placed, top, bottom

    def cmim(self, side, x, y):
        return self.device("cmim", x, y, w=f"{side}u", l=f"{side}u")

    def pin(self, layer, name, x, y, half=0.5):
        """A label on a plate of this cell, so that it lies on metal drawn here."""
        self.rect(layer, x - half, y - half, x + half, y + half)
        self.label(layer, name, x, y)

    def stack(self, bottom, top, x, y, count=2):
        """A kit via stack with pads on the thin metals between, which alone fall under the minimum area."""
        x, y = round(x, 3), round(y, 3)
        self.via(bottom, top, x, y, columns=count, rows=count)
        for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            if layer in ("Metal2", "Metal3", "Metal4"):
                self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def tie_down(self, point):
        """A cap's bottom-plate feed tied down to its own substrate ring."""
        self.strap("Metal1", "Metal5", point.x - 1.0, point.y - 1.0, point.x + 1.0, point.y + 1.0)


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

    def pin(self, name):
        """A port label of the placed cell: its metal and where it lies in the parent."""
        for layer in METALS:
            index = self.sheet.layout.find_layer(LAYER[layer][0], TEXT_DATATYPE)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text() and shape.text.string == name:
                    point = self.transform * pya.DPoint(shape.dtext.x, shape.dtext.y)
                    return layer, point.x, point.y
        raise ValueError(f"{self.cell.name} has no port label {name}")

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
