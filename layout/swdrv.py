from sheet import METALS, Sheet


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
