from types import SimpleNamespace

from ledger import LEDGER
from sheet import METALS, Sheet

DRIVE_MA = 1.04  # one group's base current at fast_cold
PLATE = 2.4  # height of the supply plate over the drive PMOS; a taller one needs wider via spacing
BAND = 4.0  # Metal2 from the drive PMOS's drains down to the resistor
BASE = 1.6  # Metal2 from the resistor out to the leaf's edge
DRAWN = {}
CENTRE = 3.0  # inner edge of each half from the mirror line


def draw_swdrv(layout):
    sheet = Sheet(layout, "swdrv")
    half = Sheet(layout, "swdrv_half")

    # CHANNEL AND ROWS
    # NMOS devices and the resistor sit below a channel of Metal4 tracks, PMOS devices above it.
    # NMOS terminals rise to their tracks on Metal3 and PMOS terminals fall to theirs on Metal5,
    # so the two rows never share a stub layer.
    nets = ["gnd", "pd", "select", "series", "on", "gate", "base", "vcc"]
    track = {net: 6.5 + 1.4 * index for index, net in enumerate(nets)}
    row_p = track["vcc"] + 3.0
    tap_n = -2.2
    tap_p = row_p - 2.0
    centre = CENTRE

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

    # BASE DRIVE
    # The drive PMOS's sources rise on Metal2 strips to a plate above the device, which the core
    # joins to its supply trunk. Its drains fall on Metal2 strips to a bar below it and on a band to
    # the resistor, so the base current never passes a single cut or a track.
    def drive(target, x0, fingers, finger):
        target.device("pmosHV", x0, row_p, w=f"{fingers * finger}u", l="0.45u", ng=fingers)
        stripes = [x0 + 0.15 + 0.83 * index for index in range(fingers + 1)]
        sources, drains = stripes[0::2], stripes[1::2]
        plate = (row_p + finger + 0.9, row_p + finger + 0.9 + PLATE)
        bar = (row_p - 1.2, row_p - 0.4)
        for x in sources:
            target.via("Metal1", "Metal2", x, row_p + 0.75 * finger, rows=cuts_along(finger))
            target.rect("Metal2", x - 0.145, row_p + 0.5 * finger + 0.2, x + 0.145, plate[0])
        for x in drains:
            target.via("Metal1", "Metal2", x, row_p + 0.25 * finger, rows=cuts_along(finger))
            target.rect("Metal2", x - 0.145, bar[0], x + 0.145, row_p + 0.5 * finger - 0.2)
        target.strap("Metal2", "Metal5", sources[0] - 0.145, plate[0], sources[-1] + 0.145, plate[1])
        target.rect("Metal2", drains[0] - 0.145, bar[0], drains[-1] + 0.145, bar[1])

        # GATE BAR AND THE SUPPLY'S STUB TO THE TAP AND THE VCC TRACK
        target.rect("GatPoly", x0 - 2.3, row_p + finger + 0.18, x0 + 0.79 + 0.83 * (fingers - 1), row_p + finger + 0.68)
        stub(target, "GatPoly", "gate", x0 - 2.0, row_p + finger + 0.43)
        target.rect("Metal5", x0 - 1.15, track["vcc"], x0 - 0.85, plate[1])
        target.rect("Metal5", x0 - 1.15, plate[0], sources[0], plate[1])
        stack(target, "Metal4", "Metal5", x0 - 1.0, track["vcc"])
        stack(target, "Metal1", "Metal5", x0 - 1.0, tap_p + 0.5)
        return SimpleNamespace(sources=sources, drains=drains, plate=plate, bar=bar, right=stripes[-1] + 0.15)

    def cuts_along(finger):
        """Via1 cuts in a column over half a finger."""
        return max(1, int((finger / 2 - 0.6) / 0.41) + 1)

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
    x = 2.5
    x = mos(half, "pmosHV", x, "series", "pd", "vcc", 8, 2)
    x = mos(half, "pmosHV", x, "on", "select", "series", 8, 2)
    x = mos(half, "pmosHV", x, "gate", "on", "vcc", 24, 4)
    switch = drive(half, x, 10, 10)
    end = max(switch.right + 2.0, resistor + 4.5)

    # RESISTOR
    # The feed lands on the upper head and the base leaves the lower one, each through a Via1
    # array on a widened head. The base run keeps a stub to the base track for the pull-down.
    feed_head = (resistor + 0.02, 1.13, resistor + 3.98, 2.6)
    base_head = (resistor + 0.02, -0.9, resistor + 3.98, -0.13)
    half.rect("Metal1", *feed_head)
    half.rect("Metal1", *base_head)
    columns = int((feed_head[2] - feed_head[0] - 0.29) / 0.41) + 1
    half.via("Metal1", "Metal2", resistor + 2.0, 1.95, columns=columns, rows=3)
    half.via("Metal1", "Metal2", resistor + 2.0, -0.52, columns=columns, rows=2)
    band = (resistor + 2.0 - BAND / 2, resistor + 2.0 + BAND / 2)
    half.rect("Metal2", band[0], 1.4, band[1], switch.bar[1])
    half.rect("Metal2", min(band[0], switch.drains[0] - 0.145), switch.bar[0], max(band[1], switch.drains[-1] + 0.145), switch.bar[1])
    half.rect("Metal2", resistor, -0.52 - BASE / 2, end + 0.7, -0.52 + BASE / 2)
    stub(half, "Metal2", "base", resistor + 4.5, -0.52)

    # LEDGER
    # Supply plate to the sources, drains to the resistor, and resistor to the leaf's edge.
    plate_cuts = 3 * (int((switch.sources[-1] - switch.sources[0] + 0.29 - 1.19) / 0.42) + 1)
    strip = 10 / 2 + 0.9 - 0.2
    LEDGER.dc_path("swdrv supply plate to drive sources", DRIVE_MA,
                   wires=[("Metal2", strip, 0.29 * len(switch.sources))],
                   cuts=[("Via4", plate_cuts), ("Via3", plate_cuts), ("Via2", plate_cuts),
                         ("Via1", len(switch.sources) * cuts_along(10))])
    LEDGER.dc_path("swdrv drive drains to resistor", DRIVE_MA,
                   wires=[("Metal2", strip, 0.29 * len(switch.drains)),
                          ("Metal2", (switch.drains[-1] - switch.drains[0]) / 2, switch.bar[1] - switch.bar[0]),
                          ("Metal2", switch.bar[1] - 1.4, BAND)],
                   cuts=[("Via1", len(switch.drains) * cuts_along(10)), ("Via1", 3 * columns)])
    DRAWN.update(base_x=end + 0.7, base_y=-0.52, base_run=end + 0.7 - resistor - 2.0, base_cuts=2 * columns,
                 plate=switch.plate, plate_x=(switch.sources[0] - 0.145, switch.sources[-1] + 0.145))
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
    # The base also leaves on Metal2 at the outer edge, where the core meets it.
    for net, name, x in (("gnd", "gnd", 0), ("pd", "pd", 0), ("vcc", "vcc", 0), ("select", "txen", -1.0)):
        sheet.label("Metal4", name, x, track[net])
    for name, side in (("bt", -1), ("br", 1)):
        sheet.rect("Metal4", side * centre, track["base"] - 0.3, side * (centre + 2.0), track["base"] + 0.3)
        sheet.label("Metal4", name, side * (centre + 1.0), track["base"])
    return sheet.cell
