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
    cin_side = 11.4  # 0.2 pF
    rb_width, rb_length = 1.0, 7.5  # 2 kohm

    def strap(bottom, top, x1, y1, x2, y2):
        """Plates on every metal from bottom to top over the box, joined by kit via arrays."""
        for name in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            sheet.rect(name, x1, y1, x2, y2)
        counts = {}
        for prefix, spacing, size in (("vn", 0.42, 0.19), ("vt1", 0.84, 0.42), ("vt2", 1.96, 0.9)):
            counts[f"{prefix}_columns"] = max(1, int((x2 - x1 - 1.0 - size) / spacing) + 1)
            counts[f"{prefix}_rows"] = max(1, int((y2 - y1 - 1.0 - size) / spacing) + 1)
        centre = round((x1 + x2) / 2, 2), round((y1 + y2) / 2, 2)  # keeps the vias on the 5 nm grid
        sheet.device("via_stack", *centre, b_layer=bottom, t_layer=top, **counts)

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
    strap("Metal1", "TopMetal2", -0.925, 2.6, right, 4.8)
    sheet.label("TopMetal2", "out", round(right / 2, 2), 3.7)

    # EMITTER STRAP
    strap("Metal2", "Metal3", -0.925, -0.785, right, 0.77)
    sheet.rect("Metal3", -0.925, -3.8, right, 0.77)
    strap("Metal3", "TopMetal2", -0.925, -3.8, right, -1.6)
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
    strap("Metal1", "Metal5", -7.4, -1.9, -5.4, -0.4)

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
    cin_side = 24.0  # 0.86 pF
    bypass_side = 14.0  # 0.29 pF each, four in parallel
    rb_width, rb_length = 1.0, 3.62  # 1 kohm
    rd_width, rd_length = 1.0, 2.0  # 580 ohm
    ro_width, ro_length = 1.0, 0.9  # 300 ohm

    def strap(bottom, top, x1, y1, x2, y2):
        """Plates on every metal from bottom to top over the box, joined by kit via arrays."""
        for name in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            sheet.rect(name, x1, y1, x2, y2)
        counts = {}
        for prefix, spacing, size in (("vn", 0.42, 0.19), ("vt1", 0.84, 0.42), ("vt2", 1.96, 0.9)):
            counts[f"{prefix}_columns"] = max(1, int((x2 - x1 - 1.0 - size) / spacing) + 1)
            counts[f"{prefix}_rows"] = max(1, int((y2 - y1 - 1.0 - size) / spacing) + 1)
        centre = round((x1 + x2) / 2, 2), round((y1 + y2) / 2, 2)  # keeps the vias on the 5 nm grid
        sheet.device("via_stack", *centre, b_layer=bottom, t_layer=top, **counts)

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
    strap("Metal1", "Metal2", -0.925, 1.02, right, 1.46)
    sheet.rect("Metal2", -0.925, 1.02, right, rise + 0.77)

    # GROUND
    # Q2's emitters, the tap on the south side of the rings and the ground plate are one net.
    tap_width = pitch + 13.7
    sheet.device("ptap1", -3.15, -3.13, w=f"{tap_width}u", l="0.5u")
    sheet.rect("Metal2", -0.925, -5.8, right, 0.77)
    strap("Metal1", "Metal2", -0.925, -4.5, right, -2.75)
    strap("Metal2", "TopMetal2", -0.925, -5.8, right, -3.6)
    sheet.label("TopMetal2", "gnd", round(right / 2, 2), -4.7)

    # Q3 tap, tied to Q2a's emitter strip on Metal2
    sheet.device("ptap1", -3.15, rise - 2.63, w="0.5u", l="5.71u")
    sheet.rect("Metal1", -3.2, rise - 2.5, -2.6, rise + 2.95)
    strap("Metal1", "Metal2", -3.2, rise - 2.0, -2.6, rise + 2.45)
    sheet.rect("Metal2", -3.2, -0.785, -2.6, rise + 2.45)
    sheet.rect("Metal2", -3.2, -0.785, -0.925, 0.77)

    # OUTPUT
    sheet.rect("Metal1", -0.925, rise + 1.02, right, rise + 4.55)
    strap("Metal1", "TopMetal2", -0.925, rise + 1.8, right, rise + 4.0)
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
    strap("Metal1", "TopMetal1", 23.0, spine_y - 1.5, 25.3, spine_y + 1.5)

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
        strap("Metal1", "Metal5", feed_x - 1.5, top + 3.6, feed_x + 1.5, top + 5.6)
        strap("Metal1", "Metal5", feed_x - 1.5, bottom - 5.6, feed_x + 1.5, bottom - 3.6)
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
    strap("Metal1", "Metal5", -7.4, -1.9, -5.4, -0.4)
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
