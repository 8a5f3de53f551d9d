from ledger import BASE_DRIVE_MA, LEDGER, Route, plate_cuts
from sheet import Sheet

ROWS = 4
PITCH = 7.2
ORIGIN = 10.0  # device origin from the junction line
COLLECTOR_BAND = (2.0, 2.9)  # y span from each device origin
COLLECTOR_TAKE = 1.0  # start of the band's Metal3 plate from the device origin
BASE_BUS = (28.33, 29.53)  # x span of the Metal1 base bus from the device origin
BASE_STUB = 0.3  # width of the Metal1 stub from a base strip to its resistor
COLLECTOR_BAR = (14.4, 17.4)  # x span of the Metal3 collector bar from the device origin


def draw_spdt(layout):
    sheet = Sheet(layout, "spdt")
    group = draw_spdt_group(layout)

    # QT LEFT, QR RIGHT, MIRRORED ABOUT THE JUNCTION LINE
    sheet.place(group, 0, 0)
    sheet.place(group, 0, 0, rotation=2, mirror=True)

    # GROUND BETWEEN THE GROUPS
    spine = ORIGIN - 1.2
    for y in (-4.09, ROWS * PITCH - 4.09):
        sheet.rect("Metal1", -spine, y, spine, y + 1.43)
        sheet.via("Metal1", "Metal2", 0, y + 0.715, columns=20, rows=3)
    sheet.label("Metal1", "gnd", 0, -3.4)

    # PORTS
    for side, arm_net, base_net, collector_net in ((-1, "txn", "bt", "tc"), (1, "rxn", "br", "rc")):
        sheet.rect("TopMetal1", side * (ORIGIN - 0.9), -0.82, side * (ORIGIN + 0.74), (ROWS - 1) * PITCH + 0.82)
        sheet.label("TopMetal1", arm_net, side * (ORIGIN - 0.08), 0)
        sheet.rect("Metal1", side * (ORIGIN + BASE_BUS[0]), -2.4, side * (ORIGIN + BASE_BUS[1]), (ROWS - 1) * PITCH)
        sheet.label("Metal1", base_net, side * (ORIGIN + 28.48), -1.64)
        bar = [side * (ORIGIN + x) for x in COLLECTOR_BAR]
        sheet.rect("Metal3", bar[0], COLLECTOR_BAND[0], bar[1], (ROWS - 1) * PITCH + COLLECTOR_BAND[1])
        sheet.label("Metal3", collector_net, round(sum(bar) / 2, 2), collector_drop())
    return sheet.cell


def collector_drop():
    """Height on the collector bar where a group's return leaves, midway between its rows."""
    return round((ROWS - 1) * PITCH / 2 + sum(COLLECTOR_BAND) / 2, 2)


def draw_spdt_group(layout):
    """One shunt group as drawn right of the junction line; the left group is its mirror image."""
    sheet = Sheet(layout, "spdt_group")
    origin, pitch = ORIGIN, PITCH
    ring = (origin - 3.15, origin + 19.8)

    for row in range(ROWS):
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

        # COLLECTORS TO THE GROUP'S OWN RETURN
        # Straps every 1.8 um join the collector strip to a band kept 1.2 um clear of the emitter strip
        # and clear of the substrate tap above, so no collector touches ground metal. The bands meet on
        # a Metal3 bar at the outer end.
        sheet.rect("Metal1", origin - 0.5, y + COLLECTOR_BAND[0], origin + 17.575, y + COLLECTOR_BAND[1])
        for strap in range(10):
            sheet.rect("Metal1", origin + 0.3 + 1.8 * strap, y + 1.2, origin + 1.15 + 1.8 * strap, y + 2.2)
        sheet.strap("Metal1", "Metal3", origin + COLLECTOR_TAKE, y + COLLECTOR_BAND[0],
                    origin + COLLECTOR_BAR[1], y + COLLECTOR_BAND[1])

        # BASE THROUGH ITS OWN RESISTOR, OUTWARD FROM THE ARM
        base = y - 1.14
        sheet.device("rppd", origin + 21.2, base + 0.5, rotation=3, w="1u", l="7u", b=0)
        sheet.path("Metal1", [(origin + 17.4, base), (origin + 20.9, base)], BASE_STUB)

    # SUBSTRATE TAPS BETWEEN THE DEVICE RINGS
    # The implant is filled across each gap, because the rings' own pSD leaves notches under 0.31 um.
    for row in range(ROWS + 1):
        sheet.device("ptap1", ring[0], row * pitch - 4.12, w=f"{ring[1] - ring[0]:.2f}u", l="1.49u")
        sheet.rect("pSD", ring[0] - 0.2, row * pitch - 4.32, ring[1] + 0.2, row * pitch - 2.43)

    # GROUND SPINE AND BASE BUS
    sheet.rect("Metal1", origin - 2.9, -4.09, origin - 1.2, ROWS * pitch - 2.66)
    sheet.rect("Metal1", origin + BASE_BUS[0], -2.4, origin + BASE_BUS[1], (ROWS - 1) * pitch)

    # BASE DRIVE
    # The whole group's drive runs the full bus in the worst case, and one device's through its stub.
    LEDGER.dc_path("switch base bus, one group", ROWS * BASE_DRIVE_MA,
                   wires=[("Metal1", (ROWS - 1) * pitch + 2.4, BASE_BUS[1] - BASE_BUS[0])])
    LEDGER.dc_path("switch base stub, one device", BASE_DRIVE_MA, wires=[("Metal1", 3.5, BASE_STUB)])
    return sheet.cell


def bus(route, layer, width, feed, taps):
    """A bus fed at one point that gathers equal currents at the taps, each stretch by its current."""
    for side in (1, -1):
        beyond = sorted((tap for tap in taps if (tap - feed) * side > 0), key=lambda tap: abs(tap - feed))
        point = feed
        for index, tap in enumerate(beyond):
            route.wire(layer, abs(tap - point), width, (len(beyond) - index) / len(taps))
            point = tap
    return route


def arm_route(landing_y):
    """From where the arm line lands on the TopMetal1 arm to the emitter stacks.

    Each device's own stack and strip sit in series with its on-resistance only, not in the arm,
    so they are left to the device.
    """
    return bus(Route(), "TopMetal1", 1.64, landing_y, [row * PITCH for row in range(ROWS)])


def collector_route():
    """From the four collectors to the group's drop into the plane, midway along the Metal3 bar."""
    band = sum(COLLECTOR_BAND) / 2
    route = bus(Route(), "Metal3", COLLECTOR_BAR[1] - COLLECTOR_BAR[0], collector_drop(),
                [row * PITCH + band for row in range(ROWS)])
    for _ in range(ROWS):
        route.wire("Metal3", (COLLECTOR_BAR[1] - COLLECTOR_TAKE) / 3, COLLECTOR_BAND[1] - COLLECTOR_BAND[0], 1 / ROWS)
        route.cuts(plate_cuts("Metal1", "Metal3", COLLECTOR_TAKE, 0, COLLECTOR_BAR[1], 0.9), 1 / ROWS)
    return route.cuts(plate_cuts("Metal2", "Metal3", 0, 0, COLLECTOR_BAR[1] - COLLECTOR_BAR[0], 8.0))
