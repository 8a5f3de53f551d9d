from sheet import Sheet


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
