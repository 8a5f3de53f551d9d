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


# LEAF CELLS
def draw_spdt(layout):
    sheet = Sheet(layout, "spdt")
    rows = 4
    pitch = 7.2
    origin = 10.0  # device origin from the junction line
    group = draw_spdt_group(layout, rows, pitch, origin)

    # QT LEFT, QR RIGHT, MIRRORED ABOUT THE JUNCTION LINE
    sheet.place(group, 0, 0)
    sheet.place(group, 0, 0, rotation=2, mirror=True)

    # GROUND BETWEEN THE GROUPS
    spine = origin - 1.2
    for y in (-4.09, rows * pitch - 4.09):
        sheet.rect("Metal1", -spine, y, spine, y + 1.43)
        sheet.via("Metal1", "Metal2", 0, y + 0.715, columns=20, rows=3)
    sheet.label("Metal1", "gnd", 0, -3.4)

    # PORTS
    for side, arm_net, base_net in ((-1, "txn", "bt"), (1, "rxn", "br")):
        sheet.rect("TopMetal1", side * (origin - 0.9), -0.82, side * (origin + 0.74), (rows - 1) * pitch + 0.82)
        sheet.label("TopMetal1", arm_net, side * (origin - 0.08), 0)
        sheet.rect("Metal1", side * (origin + 28.33), -2.4, side * (origin + 28.63), (rows - 1) * pitch)
        sheet.label("Metal1", base_net, side * (origin + 28.48), -1.64)
    return sheet.cell


def draw_spdt_group(layout, rows, pitch, origin):
    """One shunt group as drawn right of the junction line; the left group is its mirror image."""
    sheet = Sheet(layout, "spdt_group")
    ring = (origin - 3.15, origin + 19.8)

    for row in range(rows):
        y = row * pitch
        sheet.device("npn13G2", origin, y, Nx=10)

        # EMITTER TO THE ARM ON TOPMETAL1
        # One stack at the inner end lifts each emitter strip to the arm, which crosses the four strips at
        # the minimum TopMetal1 width. Every strap along the strips costs the arm capacitance to ground
        # (about 0.02 dB of receive loss a fF), so the strip's own 0.4 ohm is accepted against the
        # device's 10 ohm on-resistance.
        sheet.via("Metal2", "TopMetal1", origin - 0.08, y, columns=2, rows=1)
        for layer in ("Metal3", "Metal4"):
            sheet.rect(layer, origin - 0.43, y - 0.15, origin + 0.27, y + 0.15)

        # COLLECTOR TO GROUND
        # Straps every 1.8 um join the collector strip to a band kept 1.2 um clear of the emitter strip,
        # which runs to the tap above and to the spine on the junction side.
        sheet.rect("Metal1", origin - 2.9, y + 1.02, origin, y + 4.2)
        sheet.rect("Metal1", origin - 2.9, y + 2.0, origin + 17.575, y + 4.2)
        for strap in range(10):
            sheet.rect("Metal1", origin + 0.3 + 1.8 * strap, y + 1.2, origin + 1.15 + 1.8 * strap, y + 2.2)

        # BASE THROUGH ITS OWN RESISTOR, OUTWARD FROM THE ARM
        base = y - 1.14
        sheet.device("rppd", origin + 21.2, base + 0.5, rotation=3, w="1u", l="7u", b=0)
        sheet.path("Metal1", [(origin + 17.4, base), (origin + 20.9, base)], 0.16)

    # SUBSTRATE TAPS BETWEEN THE DEVICE RINGS
    # The implant is filled across each gap, because the rings' own pSD leaves notches under 0.31 um.
    for row in range(rows + 1):
        sheet.device("ptap1", ring[0], row * pitch - 4.12, w=f"{ring[1] - ring[0]:.2f}u", l="1.49u")
        sheet.rect("pSD", ring[0] - 0.2, row * pitch - 4.32, ring[1] + 0.2, row * pitch - 2.43)

    # GROUND SPINE AND BASE BUS
    sheet.rect("Metal1", origin - 2.9, -4.09, origin - 1.2, rows * pitch - 2.66)
    sheet.rect("Metal1", origin + 28.33, -2.4, origin + 28.63, (rows - 1) * pitch)
    return sheet.cell


def draw_swdrv(layout):
    sheet = Sheet(layout, "swdrv")
    half = Sheet(layout, "swdrv_half")

    # CHANNEL AND ROWS
    # NMOS devices and the resistor sit below a channel of Metal4 tracks, PMOS devices above it.
    # NMOS terminals rise to their tracks on Metal3 and PMOS terminals fall to theirs on Metal5,
    # so the two rows never share a stub layer.
    nets = ["gnd", "pd", "select", "series", "on", "gate", "feed", "base", "vcc"]
    track = {net: 6.5 + 1.4 * index for index, net in enumerate(nets)}
    row_p = track["vcc"] + 3.0
    tap_n = -2.2
    tap_p = row_p - 2.0
    centre = 3.0  # inner edge of each half from the mirror line

    def stack(target, bottom, top, x, y, width=0.5, height=0.5):
        """A via stack with pads on every metal, so no pad falls under the minimum area."""
        if bottom == "GatPoly":
            target.via("GatPoly", "Metal1", x, y)
            bottom = "Metal1"
        if top != bottom:
            target.via(bottom, top, x, y)
        for layer in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            target.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def stub(target, start, net, x, y):
        """From a terminal's Metal1 or Metal2 up or down to its track."""
        rising = y < track["gnd"]
        layer = "Metal3" if rising else "Metal5"
        stack(target, start, layer, x, y)
        target.rect(layer, x - 0.15, min(y, track[net]), x + 0.15, max(y, track[net]))
        stack(target, "Metal3" if rising else "Metal4", "Metal4" if rising else "Metal5", x, track[net])

    def mos(target, kind, x0, drain, gate, source, width, fingers):
        finger = width / fingers
        base = 0.0 if kind == "nmosHV" else row_p
        target.device(kind, x0, base, w=f"{width}u", l="0.45u", ng=fingers)
        stripes = [x0 + 0.15 + 0.83 * index for index in range(fingers + 1)]
        right = stripes[-1] + 0.15

        # SOURCE AND DRAIN BARS ON METAL2
        low, high = base + 0.3 * finger, base + 0.7 * finger
        for index, x in enumerate(stripes):
            stack(target, "Metal1", "Metal2", x, high if index % 2 else low, width=0.29, height=0.4)
        target.rect("Metal2", x0 - 1.15, low - 0.15, stripes[fingers - fingers % 2] + 0.15, low + 0.15)
        target.rect("Metal2", stripes[1] - 0.15, high - 0.15, right + 1.15, high + 0.15)

        # GATE BAR AND CONTACT
        if kind == "nmosHV":
            bar = (-0.68, -0.18)
        else:
            bar = (base + finger + 0.18, base + finger + 0.68)
        target.rect("GatPoly", x0 - 2.3, bar[0], x0 + 0.79 + 0.83 * (fingers - 1), bar[1])
        gate_y = (bar[0] + bar[1]) / 2
        stub(target, "GatPoly", gate, x0 - 2.0, gate_y)
        stub(target, "Metal2", source, x0 - 1.0, low)
        stub(target, "Metal2", drain, right + 1.0, high)

        # SOURCE TO ITS TAP ROW
        if source == "gnd":
            target.rect("Metal3", x0 - 1.15, tap_n + 0.5, x0 - 0.85, low)
            stack(target, "Metal1", "Metal3", x0 - 1.0, tap_n + 0.5)
        if source == "vcc":
            stack(target, "Metal1", "Metal5", x0 - 1.0, tap_p + 0.5)
        return right + 4.5

    # HALF: DECODE, GATE BUFFER AND BASE DRIVE OF ONE GROUP
    # Drawn for QR, where select is txenb, series ntr, on onr, gate onrb, feed srcr and base br.
    # QT is its mirror image on txen, ntt, ont, ontb, srct and bt.
    x = 2.5
    x = mos(half, "nmosHV", x, "on", "pd", "gnd", 2, 1)
    x = mos(half, "nmosHV", x, "on", "select", "gnd", 2, 1)
    x = mos(half, "nmosHV", x, "gate", "on", "gnd", 10, 2)
    x = mos(half, "nmosHV", x, "base", "gate", "gnd", 8, 2)
    resistor = x - 2.3
    half.device("rppd", resistor, 0, w="4u", l="1u", b=0)
    stub(half, "Metal1", "feed", resistor + 0.5, -0.28)
    stub(half, "Metal1", "base", resistor + 3.5, 1.28)
    x = 2.5
    x = mos(half, "pmosHV", x, "series", "pd", "vcc", 8, 2)
    x = mos(half, "pmosHV", x, "on", "select", "series", 8, 2)
    x = mos(half, "pmosHV", x, "gate", "on", "vcc", 24, 4)
    x = mos(half, "pmosHV", x, "feed", "gate", "vcc", 100, 10)
    end = max(x - 2.5, resistor + 4.5)
    for net in nets:
        half.rect("Metal4", 0, track[net] - 0.3, end, track[net] + 0.3)

    # WELLS, THICK OXIDE AND TAPS
    half.rect("NWell", -centre, tap_p - 0.7, end + 0.7, row_p + 11.3)
    half.rect("ThickGateOx", -centre, tap_p - 0.7, end + 0.7, row_p + 11.3)
    half.rect("ThickGateOx", -centre, tap_n - 0.4, resistor - 1.0, 5.6)
    half.device("ptap1", 0, tap_n, w=f"{end:.2f}u", l="1u")
    half.device("ntap1", 0, tap_p, w=f"{end:.2f}u", l="1u")

    # QT LEFT, QR RIGHT
    sheet.place(half.cell, centre, 0)
    sheet.place(half.cell, -centre, 0, rotation=2, mirror=True)

    # TXEN INVERTER ON THE MIRROR LINE
    # Its gate lands on the left piece of the select track (txen) and its drain on the right piece (txenb).
    mos(sheet, "nmosHV", -0.565, "select", "select", "gnd", 2, 1)
    mos(sheet, "pmosHV", -0.565, "select", "select", "vcc", 4, 1)
    sheet.device("ptap1", -centre, tap_n, w=f"{2 * centre:.2f}u", l="1u")
    sheet.device("ntap1", -centre, tap_p, w=f"{2 * centre:.2f}u", l="1u")
    for net in ("gnd", "pd", "vcc"):
        sheet.rect("Metal4", -centre, track[net] - 0.3, centre, track[net] + 0.3)
    sheet.rect("Metal4", -centre, track["select"] - 0.3, -0.4, track["select"] + 0.3)
    sheet.rect("Metal4", 0.4, track["select"] - 0.3, centre, track["select"] + 0.3)

    # PORTS
    for net, name, x in (("gnd", "gnd", 0), ("pd", "pd", 0), ("vcc", "vcc", 0), ("select", "txen", -1.0)):
        sheet.label("Metal4", name, x, track[net])
    for name, side in (("bt", -1), ("br", 1)):
        sheet.rect("Metal4", side * centre, track["base"] - 0.3, side * (centre + 2.0), track["base"] + 0.3)
        sheet.label("Metal4", name, side * (centre + 1.0), track["base"])
    return sheet.cell


def draw_lna1(layout):
    sheet = Sheet(layout, "lna1")
    q1_fingers = 5  # each of Q1a and Q1b
    cin_side = 14.8  # 0.33 pF
    rb_width, rb_length = 1.0, 7.5  # 2 kohm

    # Q1
    # The two devices share their substrate rings. The collector leaves north, the emitter
    # south and the base west, each from its own strip of the PCell.
    pitch = 13.7
    for x in (0.0, pitch):
        sheet.device("npn13G2", x, 0.0, Nx=q1_fingers)
    right = pitch + 8.325
    sheet.rect("Metal1", 8.3, -1.26, pitch - 0.9, -1.02)
    sheet.rect("Metal2", 8.3, -0.785, pitch - 0.9, 0.77)

    # COLLECTOR STRAP
    sheet.rect("Metal1", -0.925, 1.02, right, 4.8)
    sheet.strap("Metal1", "TopMetal2", -0.925, 2.6, right, 4.8)
    sheet.label("TopMetal2", "out", round(right / 2, 2), 3.7)

    # EMITTER STRAP
    sheet.strap("Metal2", "Metal3", -0.925, -0.785, right, 0.77)
    sheet.rect("Metal3", -0.925, -3.8, right, 0.77)
    sheet.strap("Metal3", "TopMetal2", -0.925, -3.8, right, -1.6)
    sheet.label("TopMetal2", "emit", round(right / 2, 2), -2.7)

    # SUBSTRATE TIE
    # The tap sits on the south side of both rings, under the emitter strap.
    tap_width = pitch + 13.7
    sheet.device("ptap1", -3.15, -3.13, w=f"{tap_width}u", l="0.5u")
    cin_right = -8.0
    sheet.rect("Metal1", cin_right - 1.0, -4.5, -3.15 + tap_width - 0.21, -2.75)
    sheet.label("Metal1", "gnd", round(right, 2), -3.6)

    # BASE ROUTE
    sheet.rect("Metal1", -7.4, -2.35, -0.9, -0.95)
    sheet.strap("Metal1", "Metal5", -7.4, -1.9, -5.4, -0.4)

    # INPUT DC BLOCK
    # Anchored at its bottom-plate feed, so a larger capacitor grows away from Q1. Every
    # rfcmim is drawn with the 2 um feed that the kit model assumes, not the PCell's 3 um.
    base_y = -1.14
    cin_x = cin_right - cin_side - 5.6
    cin_y = base_y - cin_side / 2
    sheet.device("rfcmim", cin_x, cin_y, w=f"{cin_side}u", l=f"{cin_side}u", wfeed="2u")
    sheet.rect("Metal5", cin_right - 1.0, base_y - 1.5, -5.4, base_y + 1.5)
    sheet.label("TopMetal1", "in", cin_x - 4.6, base_y)

    # BASE FEED
    rb_x, rb_y = -5.2, -0.75
    sheet.device("rppd", rb_x, rb_y, w=f"{rb_width}u", l=f"{rb_length}u")
    vb_y = rb_y + rb_length + 0.13
    sheet.rect("Metal1", rb_x + 0.02, vb_y, rb_x + rb_width - 0.02, vb_y + 0.6)
    sheet.label("Metal1", "vb", rb_x + rb_width / 2, vb_y + 0.3)
    return sheet.cell


def draw_lna2(layout):
    sheet = Sheet(layout, "lna2")
    q2_fingers = q3_fingers = 5  # each of the four devices
    cin_side = 10.0  # 0.15 pF
    bypass_side = 14.0  # 0.29 pF each, four in parallel
    rb_width, rb_length = 1.0, 3.62  # 1 kohm
    rd_width, rd_length = 1.0, 2.0  # 580 ohm
    ro_width, ro_length = 1.0, 1.4  # 450 ohm

    # CASCODE
    # Q3 sits on Q2 with their substrate rings shared, so the cascode node is one Metal2
    # plate from Q2's collector strip to Q3's emitter strip.
    pitch, rise = 13.7, 6.71
    for x in (0.0, pitch):
        sheet.device("npn13G2", x, 0.0, Nx=q2_fingers)
        sheet.device("npn13G2", x, rise, Nx=q3_fingers)
    right = pitch + 8.325
    for y in (0.0, rise):
        sheet.rect("Metal1", 8.3, y - 1.26, pitch - 0.9, y - 1.02)
        sheet.rect("Metal2", 8.3, y - 0.785, pitch - 0.9, y + 0.77)
    sheet.strap("Metal1", "Metal2", -0.925, 1.02, right, 1.46)
    sheet.rect("Metal2", -0.925, 1.02, right, rise + 0.77)

    # GROUND
    # Q2's emitters, the tap on the south side of the rings and the ground plate are one net.
    tap_width = pitch + 13.7
    sheet.device("ptap1", -3.15, -3.13, w=f"{tap_width}u", l="0.5u")
    sheet.rect("Metal2", -0.925, -5.8, right, 0.77)
    sheet.strap("Metal1", "Metal2", -0.925, -4.5, right, -2.75)
    sheet.strap("Metal2", "TopMetal2", -0.925, -5.8, right, -3.6)
    sheet.label("TopMetal2", "gnd", round(right / 2, 2), -4.7)

    # Q3 tap, tied to Q2a's emitter strip on Metal2
    sheet.device("ptap1", -3.15, rise - 2.63, w="0.5u", l="5.71u")
    sheet.rect("Metal1", -3.2, rise - 2.5, -2.6, rise + 2.95)
    sheet.strap("Metal1", "Metal2", -3.2, rise - 2.0, -2.6, rise + 2.45)
    sheet.rect("Metal2", -3.2, -0.785, -2.6, rise + 2.45)
    sheet.rect("Metal2", -3.2, -0.785, -0.925, 0.77)

    # OUTPUT
    sheet.rect("Metal1", -0.925, rise + 1.02, right, rise + 4.55)
    sheet.strap("Metal1", "TopMetal2", -0.925, rise + 1.8, right, rise + 4.0)
    sheet.label("TopMetal2", "out", round(right / 2, 2), rise + 2.9)

    # OUTPUT DAMPING AND SUPPLY
    ro_x, ro_y = round(right / 2 - ro_width / 2, 2), rise + 4.75
    sheet.device("rppd", ro_x, ro_y, w=f"{ro_width}u", l=f"{ro_length}u")
    vcc_y = ro_y + ro_length + 0.13
    rd_x = 25.6
    rd_y = vcc_y - rd_length - 0.13
    sheet.device("rppd", rd_x, rd_y, w=f"{rd_width}u", l=f"{rd_length}u")
    sheet.rect("Metal1", ro_x + 0.02, vcc_y, rd_x + rd_width - 0.02, vcc_y + 1.0)
    sheet.label("Metal1", "vcc", round(right / 2, 2), vcc_y + 0.5)

    # Q3 BASE
    spine_y = rise - 1.14
    sheet.rect("Metal1", 22.0, rise - 1.26, rd_x, rise - 1.02)
    sheet.rect("Metal1", 22.2, rise - 1.75, rd_x + rd_width, rise - 0.95)
    sheet.rect("Metal1", rd_x + 0.02, rise - 1.0, rd_x + rd_width - 0.02, rd_y - 0.13)
    sheet.strap("Metal1", "TopMetal1", 23.0, spine_y - 1.5, 25.3, spine_y + 1.5)

    # Q3 BASE BYPASS
    # Two capacitors above and two below a TopMetal1 spine, each placed by its top-plate
    # feed, so a capacitor of up to 1.5 times the area still fits its slot. The bottom-plate
    # feeds are tied to the rings, which are ground.
    side = bypass_side
    slot = round(1.23 * side + 12.2, 1)
    first = rd_x + rd_width + 0.6
    for k in range(2):
        feed_x = first + 5.6 + side / 2 + k * slot
        size = {"w": f"{side}u", "l": f"{side}u", "wfeed": "2u"}
        sheet.device("rfcmim", feed_x + side / 2, spine_y + 6.1, rotation=1, **size)
        sheet.device("rfcmim", feed_x - side / 2, spine_y - 6.1, rotation=3, **size)
        top, bottom = spine_y + 6.1 + side, spine_y - 6.1 - side
        sheet.strap("Metal1", "Metal5", feed_x - 1.5, top + 3.6, feed_x + 1.5, top + 5.6)
        sheet.strap("Metal1", "Metal5", feed_x - 1.5, bottom - 5.6, feed_x + 1.5, bottom - 3.6)
    sheet.rect("TopMetal1", 23.0, spine_y - 1.5, feed_x + 1.5, spine_y + 1.5)
    sheet.rect("TopMetal1", first, spine_y - 3.0, feed_x + 1.5, spine_y + 3.0)
    sheet.rect("Metal1", first, spine_y - 2.5, feed_x + side / 2 + 5.6, spine_y + 2.5)

    # BYPASS GROUND
    sheet.rect("Metal1", -0.925, -4.5, first + 2.0, -2.75)

    # INPUT DC BLOCK
    # Anchored at its bottom-plate feed, so a larger capacitor grows away from Q2.
    base_y = -1.14
    cin_right = -8.0
    cin_x = cin_right - cin_side - 5.6
    cin_y = base_y - cin_side / 2
    sheet.device("rfcmim", cin_x, cin_y, w=f"{cin_side}u", l=f"{cin_side}u", wfeed="2u")
    sheet.rect("Metal1", cin_right - 1.0, -4.5, -0.925, -2.75)
    sheet.rect("Metal1", -7.4, -2.35, -0.9, -0.95)
    sheet.strap("Metal1", "Metal5", -7.4, -1.9, -5.4, -0.4)
    sheet.rect("Metal5", cin_right - 1.0, base_y - 1.5, -5.4, base_y + 1.5)
    sheet.label("TopMetal1", "in", cin_x - 4.6, base_y)

    # BASE FEED
    rb_x, rb_y = -5.2, -0.75
    sheet.device("rppd", rb_x, rb_y, w=f"{rb_width}u", l=f"{rb_length}u")
    vb_y = rb_y + rb_length + 0.13
    sheet.rect("Metal1", rb_x + 0.02, vb_y, rb_x + rb_width - 0.02, vb_y + 0.6)
    sheet.label("Metal1", "vb", rb_x + rb_width / 2, vb_y + 0.3)
    return sheet.cell


def draw_bias(layout):
    wire = 0.3  # stubs, tracks and trunks
    pitch = 0.8  # tracks in a channel
    strap = 0.8  # gnd and vcc tracks and trunks
    power = ("gnd", "vcc")

    # DEVICE ROWS
    # Each row runs left to right. The PTAT array shares its middle row with the master devices,
    # so QA sits at the centre of the eight QB units and QM1 to QM6 run beside it. Every HBT is
    # drawn at rotation 0, as Q1 and Q2 are.
    dummy = ("p", "vcc", "vcc", "vcc", "vcc", 5.5, 0.5, 1)
    leg_1a = ("p", "d1a", "po", "vcc", "vcc", 71.5, 0.5, 13)  # half of XP1A
    leg_1b = ("p", "d1b", "po", "vcc", "vcc", 77, 0.5, 14)
    leg_2a = ("p", "d2a", "po", "vcc", "vcc", 68.9, 0.5, 13)  # a quarter of XP2A
    leg_2b = ("p", "d2b", "po", "vcc", "vcc", 74.2, 0.5, 14)  # half of XP2B
    qb = ("q", "pg", "nb", "emitb")
    qm = ("q", "po", "nb", "gnd")
    rows = [
        # output legs, interdigitated about XP1B
        [dummy, leg_2a, leg_1a, leg_2b, leg_2a, leg_1b, leg_2a, leg_2b, leg_1a, leg_2a, dummy],
        # leg switches, each in a well of its own, the master diode and the leg holds
        [("p", "vb1", "rxb", "d1a", "d1a", 130, 0.4, 13), ("p", "vb1", "lowb", "d1b", "d1b", 70, 0.4, 7),
         ("p", "vb2", "rxb", "d2a", "d2a", 240, 0.4, 24), ("p", "vb2", "lowb", "d2b", "d2b", 130, 0.4, 13),
         ("p", "po", "po", "vcc", "vcc", 120, 0.5, 24), ("p", "po", "pdb", "vcc", "vcc", 4, 0.4, 1),
         ("p", "d1a", "pdb", "vcc", "vcc", 1, 0.4, 1), ("p", "d1b", "pdb", "vcc", "vcc", 1, 0.4, 1),
         ("p", "d2a", "pdb", "vcc", "vcc", 1, 0.4, 1), ("p", "d2b", "pdb", "vcc", "vcc", 1, 0.4, 1)],
        # PTAT array, master devices and references
        [qb, qb, qb, ("r", "emitb", "gnd", 1, 4), ("q", "vb1", "base1", "gnd"), ("r", "vb1", "base1", 0.5, 39)],
        [qb, ("q", "nb", "nb", "gnd"), qb, qm, qm, qm, qm, qm, qm],
        [qb, qb, qb, ("q", "vb2", "base2", "gnd"), ("r", "vb2", "base2", 0.5, 19.5)],
        # PTAT mirror, hold devices and start-up
        [("p", "nb", "pg", "vcc", "vcc", 20, 0.5, 2), ("p", "pg", "pg", "vcc", "vcc", 20, 0.5, 2),
         ("p", "pg", "sense", "vcc", "vcc", 4, 0.4, 1), ("p", "kick", "pdi", "vcc", "vcc", 20, 0.4, 4),
         ("p", "nb", "sense", "kick", "vcc", 20, 0.4, 4), ("p", "sense", "po", "vcc", "vcc", 5, 0.5, 1),
         ("n", "nb", "pdi", "gnd", "gnd", 1, 0.45, 1), ("n", "sense", "vcc", "gnd", "gnd", 0.5, 8, 1),
         ("n", "sense", "pdi", "gnd", "gnd", 1, 0.45, 1)],
        # decode and clamp NMOS
        [("n", "pdb", "pd", "gnd", "gnd", 1, 0.45, 1), ("n", "pdi", "pdb", "gnd", "gnd", 1, 0.45, 1),
         ("n", "rx", "pd", "gnd", "gnd", 2, 0.45, 1), ("n", "rx", "txen", "gnd", "gnd", 2, 0.45, 1),
         ("n", "rxn", "rx", "gnd", "gnd", 4, 0.45, 2), ("n", "rxp", "rxn", "gnd", "gnd", 12, 0.45, 4),
         ("n", "rxb", "rxp", "gnd", "gnd", 40, 0.45, 8), ("n", "lon", "rxp", "los", "gnd", 4, 0.45, 2),
         ("n", "los", "mode", "gnd", "gnd", 4, 0.45, 2), ("n", "lop", "lon", "gnd", "gnd", 8, 0.45, 2),
         ("n", "lowb", "lop", "gnd", "gnd", 24, 0.45, 4), ("n", "rxd", "rxb", "gnd", "gnd", 1, 0.45, 1),
         ("n", "clampg", "rxd", "gnd", "gnd", 2, 0.45, 1), ("n", "vb1", "clampg", "gnd", "gnd", 4, 0.45, 1),
         ("n", "vb2", "clampg", "gnd", "gnd", 4, 0.45, 1)],
        # decode PMOS
        [("p", "pdb", "pd", "vcc", "vcc", 2, 0.4, 1), ("p", "pdi", "pdb", "vcc", "vcc", 2, 0.4, 1),
         ("p", "rxs", "pd", "vcc", "vcc", 16, 0.4, 2), ("p", "rx", "txen", "rxs", "vcc", 16, 0.4, 2),
         ("p", "rxn", "rx", "vcc", "vcc", 8, 0.4, 2), ("p", "rxp", "rxn", "vcc", "vcc", 24, 0.4, 4),
         ("p", "rxb", "rxp", "vcc", "vcc", 80, 0.4, 8), ("p", "lon", "rxp", "vcc", "vcc", 4, 0.4, 2),
         ("p", "lon", "mode", "vcc", "vcc", 4, 0.4, 2), ("p", "lop", "lon", "vcc", "vcc", 16, 0.4, 2),
         ("p", "lowb", "lop", "vcc", "vcc", 48, 0.4, 4), ("p", "rxd", "rxb", "vcc", "vcc", 2, 0.4, 1),
         ("p", "clampg", "rxd", "vcc", "vcc", 0.5, 0.4, 1)],
    ]

    def draw_rows(sheet, channel_heights):
        terminals = []  # (row, net, x, y, layer) where a stub rises to the channel above
        wells = []  # (box, body net) of each PMOS
        channels = []  # bottom of the channel above each row

        def pad(layer, x, y, half=0.2):
            sheet.rect(layer, x - half, y - half, x + half, y + half)

        # A lone 1x1 stack leaves Metal1 and Metal2 islands under the minimum area, so pad them.
        def stack(bottom, top, x, y):
            sheet.via(bottom, top, x, y)
            order = ["GatPoly", "Metal1", "Metal2", "Metal3"]
            for layer in order[order.index(bottom) + 1:order.index(top)]:
                pad(layer, x, y)

        def rise(row, net, x, y, layer):
            stack(layer, "Metal3", x, y)
            terminals.append((row, net, x, y, layer))

        # MOS
        # Sources and drains are strapped on Metal2, the fingers are joined by a poly bar above
        # the channel with its contact past the last stripe, and a tap strip runs below.
        def mos(row, kind, drain, gate, source, body, w, l, ng, left, bottom):
            pcell = "pmosHV" if kind == "p" else "nmosHV"
            params = dict(w=f"{w:g}u", l=f"{l:g}u", ng=ng)
            box = layout.create_cell(pcell, "SG13_dev", params).dbbox()
            ox = left - box.left
            oy = bottom + 1.3 - box.bottom
            placed = sheet.device(pcell, ox, oy, **params)
            stripes = sorted({round(shape.center().x, 3) for shape in placed.shapes("Metal1")})
            fingers = sorted(placed.shapes("GatPoly"), key=lambda shape: shape.left)
            height = w / ng

            middle = oy + height / 2
            spread = 0 if ng == 1 else 0.4
            for net, xs, y in ((source, stripes[0::2], middle - spread), (drain, stripes[1::2], middle + spread)):
                for x in xs:
                    sheet.via("Metal1", "Metal2", x, y)
                sheet.rect("Metal2", xs[0] - 0.2, y - 0.2, xs[-1] + 0.2, y + 0.2)
            rise(row, source, stripes[0], middle - spread, "Metal2")
            rise(row, drain, stripes[-1] if ng % 2 else stripes[-2], middle + spread, "Metal2")

            gate_x = stripes[-1] + 0.8
            sheet.rect("GatPoly", fingers[0].left, oy + height + 0.1, gate_x + 0.15, oy + height + 0.4)
            rise(row, gate, gate_x, oy + height + 0.25, "GatPoly")

            tap_x = gate_x + 0.8
            tap_right = tap_x + 0.5
            sheet.device("ntap1" if kind == "p" else "ptap1", left, bottom, w=f"{tap_right - left:.2f}u", l="1u")
            rise(row, body, tap_x, bottom + 0.5, "Metal1")

            right = max(ox + box.right, tap_right + 0.24)
            if kind == "p":
                wells.append((pya.DBox(left - 0.24, bottom - 0.24, right, oy + box.top), body))
            return right, oy + box.top

        # HBT
        # Collector and base come out on Metal1 tongues, so that the three stubs and the tap's
        # stub rise side by side.
        def npn(row, collector, base, emitter, left, bottom):
            ox = left + 3.35
            oy = bottom + 1.4 + 3.33
            sheet.device("npn13G2", ox, oy, Nx=1)
            sheet.rect("Metal1", ox - 0.75, oy + 1.01, ox - 0.45, oy + 2.1)
            sheet.rect("Metal1", ox + 0.45, oy - 2.1, ox + 0.75, oy - 1.02)
            rise(row, collector, ox - 0.6, oy + 1.9, "Metal1")
            rise(row, emitter, ox, oy, "Metal2")
            rise(row, base, ox + 0.6, oy - 1.9, "Metal1")
            sheet.device("ptap1", left, bottom, w="6.7u", l="1u")
            rise(row, "gnd", ox + 1.6, bottom + 0.5, "Metal1")
            return left + 6.7, oy + 3.78

        # RPPD, LAID FLAT
        def rppd(row, end_a, end_b, w, l, left, bottom):
            params = dict(w=f"{w:g}u", l=f"{l:g}u", b=0)
            box = layout.create_cell("rppd", "SG13_dev", params).dbbox().transformed(pya.DTrans(1, False, 0, 0))
            ox = left - box.left
            oy = bottom + 1.0 - box.bottom
            placed = sheet.device("rppd", ox, oy, rotation=1, **params)
            heads = sorted(placed.shapes("Metal1"), key=lambda shape: shape.center().x)
            rise(row, end_b, heads[0].center().x, heads[0].center().y, "Metal1")
            rise(row, end_a, heads[-1].center().x, heads[-1].center().y, "Metal1")
            return ox + box.right, oy + box.top

        # PLACEMENT
        # A change of well net, or a well next to a bare device, gets a wider gap.
        bottom = 0.0
        for index, row in enumerate(rows):
            x, top, previous = 0.0, bottom, None
            for item in row:
                body = item[4] if item[0] == "p" else None
                if previous is not None and body != previous:
                    x += 1.5
                if item[0] in "pn":
                    right, item_top = mos(index, *item, x, bottom)
                elif item[0] == "q":
                    right, item_top = npn(index, *item[1:], x, bottom)
                else:
                    right, item_top = rppd(index, *item[1:], x, bottom)
                x, top, previous = right + 1.8, max(top, item_top), body
            channels.append(top + 1.0)
            bottom = top + 2.0 + channel_heights[index]
        return terminals, wells, channels

    # TRACK PLAN
    # Every terminal rises on Metal3 into the channel above its row and lands on its net's Metal4
    # track there. A net used in more than one channel also has a Metal5 trunk, placed near the
    # middle of its terminals. Tracks share a slot where their spans leave room.
    def plan(terminals):
        spans = {}
        for row, net, x, _, _ in terminals:
            low, high = spans.get((row, net), (x, x))
            spans[row, net] = (min(low, x), max(high, x))
        used = {}
        for row, net in spans:
            used.setdefault(net, set()).add(row)
        shared = [net for net in sorted(used) if len(used[net]) > 1]
        wanted = {}
        for net in shared:
            xs = sorted(x for _, name, x, _, _ in terminals if name == net)
            wanted[net] = xs[len(xs) // 2]
        trunks, last_x, last_width = {}, -1e9, 0
        for net in sorted(shared, key=lambda name: wanted[name]):
            width = strap if net in power else wire
            trunks[net] = max(wanted[net], last_x + (last_width + width) / 2 + 0.6)
            last_x, last_width = trunks[net], width
        for (row, net), (low, high) in spans.items():
            if net in trunks:
                low, high = min(low, trunks[net]), max(high, trunks[net])
            spans[row, net] = (low, max(high, low + 0.5))  # keeps a lone landing above the minimum area

        offsets, heights = {}, []
        for index in range(len(rows)):
            base = 0.0
            for net in power:
                if (index, net) in spans:
                    offsets[index, net] = base + strap / 2
                    base += strap + 0.5
            ends = []
            signals = [(span, net) for (row, net), span in spans.items() if row == index and net not in power]
            for (low, high), net in sorted(signals):
                for slot, end in enumerate(ends):
                    if low - end > 1.0:
                        ends[slot] = high
                        break
                else:
                    slot = len(ends)
                    ends.append(high)
                offsets[index, net] = base + wire / 2 + pitch * slot
            heights.append(base + pitch * len(ends))
        return spans, trunks, offsets, heights

    # The first pass, on a scratch cell, only finds where the terminals fall.
    scratch = Sheet(layout, "bias_scratch")
    terminals, _, _ = draw_rows(scratch, [0.0] * len(rows))
    layout.delete_cell(scratch.cell.cell_index())
    spans, trunks, offsets, heights = plan(terminals)
    heights[2] = heights[3] = max(heights[2], heights[3])  # equal row pitch keeps QA at the centroid in y

    sheet = Sheet(layout, "bias")
    terminals, wells, channels = draw_rows(sheet, heights)

    # WELLS
    # Neighbouring wells of one net in a row merge into one.
    merged = []
    for box, body in wells:
        last = merged[-1] if merged else None
        if last and last[1] == body and box.left - last[0].right < 2.0 and abs(box.bottom - last[0].bottom) < 0.01:
            last[0] = last[0] + box
        else:
            merged.append([box.dup(), body])
    for box, _ in merged:
        sheet.rect("NWell", box.left, box.bottom, box.right, box.top)

    # TRACKS, STUBS AND TRUNKS
    track_y = {key: channels[key[0]] + offset for key, offset in offsets.items()}
    for (row, net), (low, high) in spans.items():
        half = (strap if net in power else wire) / 2
        y = track_y[row, net]
        sheet.rect("Metal4", low - half, y - half, high + half, y + half)

    stubs = {}
    for row, net, x, y, layer in terminals:
        if any(abs(other - x) < 0.55 for other in stubs.get(row, [])):
            raise ValueError(f"stubs collide in row {row} near x = {x:.2f}")
        stubs.setdefault(row, []).append(x)
        top = track_y[row, net]
        sheet.rect("Metal3", x - wire / 2, y - wire / 2, x + wire / 2, top + wire / 2)
        sheet.via("Metal3", "Metal4", x, top)

    for net, x in trunks.items():
        half = (strap if net in power else wire) / 2
        ys = [y for (row, name), y in track_y.items() if name == net]
        for y in ys:
            sheet.via("Metal4", "Metal5", x, y)
        sheet.rect("Metal5", x - half, min(ys) - half, x + half, max(ys) + half)

    # LABELS
    # The ports, and the inner nets that benches probe or set nodesets on.
    for net in ("vb1", "vb2", "pd", "txen", "mode", "vcc", "gnd", "nb", "pg", "po", "emitb", "sense", "kick"):
        row = min(row for row, name in spans if name == net)
        low, high = spans[row, net]
        sheet.label("Metal4", net, (low + high) / 2, track_y[row, net])
    return sheet.cell


# ASSEMBLED CORE
# The RF row (switch, junction, stage one, stage two) runs along the top with its coil and line
# pins. A TopMetal2 ground trunk and a Metal5 supply trunk run under it, one over the other, and
# the drivers, the bias and the decoupling sit below. Control and bias lines cross the trunks on
# TopMetal1, between the two.
TRUNK = (-16.0, -8.0)


def draw_core(layout, leaves):
    sheet = Sheet(layout, "hiltor_core")

    def rfcmim(side, x, y, rotation):
        """An rfcmim with the 2 um feed of the kit model: the instance and both feed centres, top plate first."""
        placed = sheet.device("rfcmim", x, y, rotation, w=f"{side}u", l=f"{side}u", wfeed="2u")
        top = placed.transform * pya.DPoint(-4.6, side / 2)
        bottom = placed.transform * pya.DPoint(side + 4.6, side / 2)
        return placed, top, bottom

    def cmim(side, x, y):
        sheet.device("cmim", x, y, w=f"{side}u", l=f"{side}u")

    def pin(layer, name, x, y, half=0.5):
        """A label on a plate of the top cell, so that it lies on metal drawn here."""
        sheet.rect(layer, x - half, y - half, x + half, y + half)
        sheet.label(layer, name, x, y)

    def line(layer, points, width):
        sheet.path(layer, points, width)

    def stack(bottom, top, x, y, count=2):
        """A kit via stack with pads on the thin metals between, which alone fall under the minimum area."""
        x, y = round(x, 3), round(y, 3)
        sheet.via(bottom, top, x, y, columns=count, rows=count)
        for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            if layer in ("Metal2", "Metal3", "Metal4"):
                sheet.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def bottom_plate_to_ring(point):
        """A cap's bottom-plate feed tied down to its own substrate ring."""
        sheet.strap("Metal1", "Metal5", point.x - 1.0, point.y - 1.0, point.x + 1.0, point.y + 1.0)

    # SWITCH
    # The shunt groups are mirror images about x = 0, with the junction above them.
    switch = sheet.place(leaves["spdt"], 0, 0)

    # ANTENNA JUNCTION
    _, ant, junction = rfcmim(20, -10, 55.6, 3)
    pin("TopMetal1", "ant", ant.x, ant.y)
    pin("Metal5", "j", junction.x, junction.y)
    sheet.device("rppd", 20, 28, w="0.5u", l="20u")
    sheet.rect("Metal5", 10.0, 47.8, 20.8, 48.8)
    stack("Metal1", "Metal5", 20.25, 48.28, 1)
    sheet.rect("Metal1", 20.02, 25.6, 20.48, 27.9)
    sheet.rect("Metal1", -3.0, 25.5, 3.0, 30.4)

    # TX DC BLOCK
    _, txn, tx = rfcmim(20, -23.6, 33.6, 1)
    pin("Metal5", "tx", tx.x, tx.y)
    sheet.rect("TopMetal1", txn.x - 1.0, 20.4, txn.x + 1.0, txn.y + 1.0)
    sheet.rect("TopMetal1", txn.x - 1.0, 20.4, -8.87, 22.42)
    pin("TopMetal1", "txn", -20.0, 21.41)
    sheet.rect("Metal1", -30.0, 25.9, -26.0, 28.3)
    arm = switch.pin("rxn")
    pin("TopMetal1", "rxn", arm[1], 20.0)

    # BASE LINES FROM THE DRIVERS
    driver = sheet.place(leaves["swdrv"], 0, -52)
    for name, side in (("bt", -1), ("br", 1)):
        _, _, driver_y = driver.pin(name)
        _, base_x, base_y = switch.pin(name)
        sheet.rect("Metal4", side * 37.0, driver_y - 0.3, side * 38.9, driver_y + 0.3)
        stack("Metal4", "TopMetal1", base_x, driver_y, 1)
        sheet.rect("TopMetal1", base_x - 0.9, driver_y, base_x + 0.9, base_y)
        stack("Metal1", "TopMetal1", base_x, base_y, 1)

    # STAGE ONE
    stage1 = sheet.place(leaves["lna1"], 76.1, 12)
    for core_name, leaf_name in (("lna_in", "in"), ("q1e", "emit"), ("q1c", "out")):
        layer, x, y = stage1.pin(leaf_name)
        pin(layer, core_name, x, y)
    sheet.strap("Metal1", "TopMetal2", 46.0, -1.9, 60.0, 1.8)
    sheet.rect("TopMetal2", 46.0, TRUNK[0], 60.0, 1.8)

    # STAGE TWO AND THE INTERSTAGE
    gap = stage1.bbox().right + 1.25
    stage2 = sheet.place(leaves["lna2"], gap + 1.25 - leaves["lna2"].dbbox().left, 16.84)
    _, q1c_x, q1c_y = stage1.pin("out")
    _, in2_x, in2_y = stage2.pin("in")
    sheet.rect("TopMetal2", q1c_x, q1c_y - 1.0, in2_x + 1.0, q1c_y + 1.0)
    stack("TopMetal1", "TopMetal2", in2_x, in2_y, 1)
    _, ground2_x, ground2_y = stage2.pin("gnd")
    sheet.rect("TopMetal2", ground2_x - 11.45, TRUNK[0], ground2_x + 11.45, ground2_y)
    _, mid_x, _ = stage2.pin("out")
    pin("Metal2", "xstage2_mid", mid_x, 21.0)

    # Q1 FEED
    # The two decoupling caps hang from a TopMetal1 bar (vf) above stage one, fed through the
    # 56 ohm resistor from VCC.
    for x in (64.6, 91.6):
        _, feed, ground = rfcmim(14, x, 31.6, 1)
        sheet.rect("TopMetal1", feed.x - 1.0, 24.0, feed.x + 1.0, feed.y + 1.0)
        bottom_plate_to_ring(ground)
    sheet.rect("TopMetal1", 31.2, 24.0, 92.6, 26.5)
    pin("TopMetal1", "vf", 71.1, 25.25)
    sheet.rect("Metal1", 46.0, 21.8, 50.0, 26.4)
    sheet.device("rppd", 30, 40, w="4u", l="0.6u")
    sheet.rect("TopMetal1", 31.1, 24.0, 32.9, 41.6)
    stack("Metal1", "TopMetal1", 32.0, 40.88, 1)
    stack("Metal1", "Metal5", 32.0, 39.72, 1)

    # OUTPUT DC BLOCK
    _, out_x, out_y = stage2.pin("out")
    _, q3c, rfcore = rfcmim(21, out_x + 10.5, 58.0, 1)
    sheet.rect("TopMetal2", out_x - 3.0, out_y, out_x + 3.0, q3c.y + 1.0)
    stack("TopMetal1", "TopMetal2", q3c.x, q3c.y, 1)
    pin("TopMetal2", "q3c", out_x, 30.5)
    pin("Metal5", "rfout", rfcore.x, rfcore.y)
    sheet.strap("Metal1", "TopMetal2", q3c.x + 6.3, 52.6, q3c.x + 14.3, 56.5)
    sheet.rect("TopMetal2", q3c.x + 6.3, 52.6, 230.0, 56.5)
    sheet.rect("TopMetal2", 226.0, TRUNK[0], 230.0, 56.5)

    # Q3 FEED
    # Right of stage two, over the trunks: the resistor rises from the VCC trunk to a TopMetal1
    # bar (vfo) that the two decoupling caps hang from; each ring's right side drops to the
    # ground trunk on TopMetal2.
    sheet.device("rppd", 236.0, -4.0, w="10u", l="0.6u")
    for x in (239.0, 241.0, 243.0):
        stack("Metal1", "Metal5", x, -4.28, 1)
        sheet.rect("Metal5", x - 0.5, TRUNK[1] - 0.1, x + 0.5, -4.28)
        stack("Metal1", "TopMetal1", x, -3.12, 1)
    sheet.rect("TopMetal1", 237.5, -4.0, 244.5, 8.0)
    for x in (262.0, 290.0):
        _, feed, ground = rfcmim(14, x, 10.6, 1)
        sheet.rect("TopMetal1", feed.x - 1.0, 5.0, feed.x + 1.0, feed.y + 1.0)
        bottom_plate_to_ring(ground)
        sheet.strap("Metal1", "TopMetal2", x + 3.6, 12.0, x + 6.0, 20.0)
        sheet.rect("TopMetal2", x + 3.6, TRUNK[1], x + 6.0, 20.0)
    sheet.rect("TopMetal1", 237.5, 5.0, 284.0, 8.0)
    pin("TopMetal1", "vfo", 270.0, 6.5)

    # SUPPLY TO STAGE TWO AND THE Q1 FEED
    _, vcc2_x, vcc2_y = stage2.pin("vcc")
    line("Metal5", [(gap, TRUNK[1]), (gap, 29.8), (vcc2_x - 0.2, 29.8)], 1.0)
    stack("Metal1", "Metal5", vcc2_x - 0.2, vcc2_y, 1)
    line("Metal5", [(gap, 29.8), (32.0, 29.8), (32.0, 39.72)], 1.0)

    # TRUNKS
    sheet.rect("TopMetal2", -52.1, TRUNK[0], 326.0, TRUNK[1])
    sheet.rect("Metal5", -45.0, TRUNK[0], 326.0, TRUNK[1])
    pin("TopMetal2", "gnd", 100.0, -12.0)
    pin("Metal5", "vcc", 100.0, -12.0)
    sheet.strap("Metal2", "TopMetal2", -3.5, -4.3, 3.5, -1.9)
    sheet.rect("TopMetal2", -3.5, TRUNK[1] - 0.1, 3.5, -1.9)

    # DRIVER SUPPLY, GROUND AND CONTROL
    for name, x in (("gnd", -50.5), ("vcc", -40.5), ("pd", -42.0), ("txen", -45.5)):
        _, _, y = driver.pin(name)
        sheet.rect("Metal4", x - 0.5, y - 0.3, -37.0, y + 0.3)
    _, _, y = driver.pin("gnd")
    stack("Metal4", "TopMetal2", -50.5, y, 2)
    sheet.rect("TopMetal2", -52.1, y, -48.9, TRUNK[1])
    _, _, y = driver.pin("vcc")
    stack("Metal4", "Metal5", -40.5, y, 1)
    sheet.rect("Metal5", -41.0, y, -40.0, TRUNK[1])

    # BIAS
    # Drawn upside down, so its legs and outputs face the LNA and its decode faces the control pins.
    bias = sheet.place(leaves["bias"], 45, -21, mirror=True)

    def drop(name, x_track, top="TopMetal1"):
        """A via stack from one of the bias's Metal4 tracks, at a point clear of its Metal5 trunks."""
        _, _, y = bias.pin(name)
        stack("Metal4", top, x_track, y, 1)
        return x_track, y

    vb1 = drop("vb1", 61.0)
    _, vb1_x, vb1_y = stage1.pin("vb")
    line("TopMetal1", [vb1, (vb1[0], -18.0), (vb1_x, -18.0), (vb1_x, vb1_y)], 1.64)
    stack("Metal1", "TopMetal1", vb1_x, vb1_y, 1)
    pin("TopMetal1", "vb1", vb1_x, -4.0)
    vb2 = drop("vb2", 105.0)
    _, vb2_x, vb2_y = stage2.pin("vb")
    line("TopMetal1", [vb2, (vb2[0], -18.0), (vb2_x, -18.0), (vb2_x, vb2_y)], 1.64)
    stack("Metal1", "TopMetal1", vb2_x, vb2_y, 1)
    pin("TopMetal1", "vb2", vb2_x, -4.0)
    supply = drop("vcc", 165.0, "Metal5")
    sheet.rect("Metal5", supply[0] - 0.5, supply[1], supply[0] + 0.5, TRUNK[1])
    ground = drop("gnd", 75.0, "TopMetal2")
    sheet.rect("TopMetal2", ground[0] - 1.6, ground[1], ground[0] + 1.6, TRUNK[1])
    for name in ("nb", "pg", "po", "emitb", "sense", "kick"):
        _, x, y = bias.pin(name)
        sheet.label("Metal4", f"xbias_{name}", x, y)

    # CONTROL PINS
    _, _, pd_y = driver.pin("pd")
    _, _, txen_y = driver.pin("txen")
    stack("Metal4", "TopMetal1", -42.0, pd_y, 1)
    stack("Metal4", "TopMetal1", -45.5, txen_y, 1)
    pd = drop("pd", 48.5)
    txen = drop("txen", 63.3)
    mode = drop("mode", 100.9)
    line("TopMetal1", [(-42.0, pd_y), (-42.0, -150.0), (pd[0], -150.0), pd], 1.64)
    line("TopMetal1", [(-45.5, txen_y), (-45.5, -154.0), (txen[0], -154.0), txen], 1.64)
    line("TopMetal1", [mode, (mode[0], -156.0)], 1.64)
    pin("TopMetal1", "pd", 0.0, -150.0)
    pin("TopMetal1", "txen", 0.0, -154.0)
    pin("TopMetal1", "mode", mode[0], -155.5)

    # VB2 CAPACITOR IN THE BIAS'S EMPTY CORNER
    cmim(36, 158.0, -96.0)
    line("TopMetal1", [vb2, (vb2[0], -62.0), (170.0, -62.0), (170.0, -64.0)], 1.64)
    sheet.rect("Metal5", 194.0, -90.0, 203.0, -74.0)
    sheet.strap("Metal5", "TopMetal2", 198.5, -89.5, 202.5, -74.5)
    sheet.rect("TopMetal2", 198.5, -89.5, 202.5, TRUNK[1])

    # DAMPED DECOUPLING
    # The 40 um cmim sits on VCC, and the 60 um one behind the 32 ohm damping resistor.
    cmim(40, 212.0, -100.0)
    sheet.rect("TopMetal1", 237.8, -60.5, 239.44, -11.0)
    stack("Metal5", "TopMetal1", 238.62, -12.0, 1)
    sheet.rect("Metal5", 205.0, -90.0, 212.0, -70.0)
    sheet.strap("Metal5", "TopMetal2", 206.0, -89.5, 210.5, -70.5)
    sheet.rect("TopMetal2", 206.0, -89.5, 210.5, TRUNK[1])
    sheet.device("rppd", 262.0, -95.0, w="8u", l="1u")
    stack("Metal1", "TopMetal1", 263.5, -93.72, 1)
    sheet.rect("TopMetal1", 251.0, -94.6, 264.4, -92.8)
    stack("Metal1", "TopMetal1", 268.5, -95.28, 1)
    sheet.rect("TopMetal1", 267.6, -100.5, 269.4, -95.0)
    cmim(60, 258.0, -160.0)
    sheet.rect("Metal5", 318.0, -140.0, 326.0, -120.0)
    sheet.strap("Metal5", "TopMetal2", 320.0, -139.5, 324.5, -120.5)
    sheet.rect("TopMetal2", 320.0, -139.5, 324.5, TRUNK[1])

    # RF DECOUPLING
    for index in range(4):
        x = 217.6 + 28.0 * index
        _, feed, ground = rfcmim(14, x, -28.6, 3)
        sheet.rect("TopMetal1", feed.x - 0.9, feed.y, feed.x + 0.9, -11.0)
        stack("Metal5", "TopMetal1", feed.x, -12.0, 1)
        bottom_plate_to_ring(ground)
        sheet.strap("Metal1", "TopMetal2", x - 4.0, -27.0, x + 1.0, -23.4)
        sheet.rect("TopMetal2", x - 4.0, -27.0, x + 1.0, TRUNK[1])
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
