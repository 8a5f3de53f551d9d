from ledger import BASE_DRIVE_MA, LEDGER, Route
from sheet import Sheet

ROWS = 4
PITCH = 7.2
ORIGIN = 10.0  # device origin from the junction line
BASE_BUS = (28.33, 29.53)  # x span of the Metal1 base bus from the device origin
BASE_STUB = 0.3  # width of the Metal1 stub from a base strip to its resistor

# EMITTER FINGERS, FROM EACH DEVICE ORIGIN
STRIP = (-0.925, 17.575, -0.785, 0.77)  # the PCell's Metal2 emitter strip
STRIP_CENTRE = (8.325, -0.01)
STRIP_CUTS = (42, 3)  # Via2 along the strip, columns and rows
FINGER = 1.02  # Metal3 over the strip, as wide as the Via2 pad
SPINE = (17.3, 20.3)  # x span of the Metal3 and Metal4 arm that joins the fingers at the outer end

# COLLECTOR RETURN, FROM EACH DEVICE ORIGIN
COLLECTOR_BAND = (1.64, 2.9)  # y span of the Metal1 band
COLLECTOR_CUTS = (42, 2)  # Via1 along the band, columns and rows
PLATE = (2.0, 4.8)  # y span of a row's Metal2 plate, over the band and the tap row above it
PLATE_END = 16.8  # clear of the spine
BAR = (-5.0, -1.2)  # x span of the collector bar at the inner end, Metal2 to Metal4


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
        sheet.label("Metal4", arm_net, side * (ORIGIN + sum(SPINE) / 2), arm_landing())
        sheet.rect("Metal1", side * (ORIGIN + BASE_BUS[0]), -2.4, side * (ORIGIN + BASE_BUS[1]), (ROWS - 1) * PITCH)
        sheet.label("Metal1", base_net, side * (ORIGIN + 28.48), -1.64)
        sheet.label("Metal3", collector_net, side * (ORIGIN + sum(BAR) / 2), collector_drop())
    return sheet.cell


def arm_landing():
    """Height on the spine where an arm line lands: at the top finger, nearest the junction."""
    return (ROWS - 1) * PITCH


def bar_span():
    return PLATE[0], (ROWS - 1) * PITCH + PLATE[1]


def collector_drop():
    """Height on the collector bar where a group's return leaves, midway along it."""
    return round(sum(bar_span()) / 2, 2)


def draw_spdt_group(layout):
    """One shunt group as drawn right of the junction line; the left group is its mirror image."""
    sheet = Sheet(layout, "spdt_group")
    origin, pitch = ORIGIN, PITCH
    ring = (origin - 3.15, origin + 19.8)

    for row in range(ROWS):
        y = row * pitch
        sheet.device("npn13G2", origin, y, Nx=10)

        # EMITTER TO THE ARM
        # Via2 runs the whole emitter strip, and a Metal3 finger over the strip joins the spine at the
        # outer end. The arm stays on Metal3 and Metal4 over the devices: a stack to TopMetal1 along
        # every strip added about 9 fF to the arm, against 0.03 dB of transmit loss a fF.
        sheet.device("via_stack", origin + STRIP_CENTRE[0], y + STRIP_CENTRE[1], b_layer="Metal2", t_layer="Metal3",
                     vn_columns=STRIP_CUTS[0], vn_rows=STRIP_CUTS[1])
        sheet.rect("Metal3", origin + STRIP_CENTRE[0] - 8.55, y - FINGER / 2, origin + SPINE[0], y + FINGER / 2)

        # COLLECTORS TO THE GROUP'S OWN RETURN
        # Metal1 straps every 1.8 um join the collector strip to a band, and a Via1 row along the band
        # lifts the collectors onto a Metal2 plate over the tap row that runs to the bar at the inner
        # end. The plate stays on Metal2 and clear of the emitter strips on both sides, because each fF
        # between them loads the arm. No collector metal touches the taps or the ground spine.
        sheet.rect("Metal1", origin - 0.5, y + COLLECTOR_BAND[0], origin + 17.575, y + COLLECTOR_BAND[1])
        for strap in range(10):
            sheet.rect("Metal1", origin + 0.3 + 1.8 * strap, y + 1.2, origin + 1.15 + 1.8 * strap, y + 2.2)
        sheet.via("Metal1", "Metal2", origin + 8.54, y + sum(COLLECTOR_BAND) / 2, *COLLECTOR_CUTS)
        sheet.rect("Metal2", origin + BAR[0], y + PLATE[0], origin + PLATE_END, y + PLATE[1])

        # BASE THROUGH ITS OWN RESISTOR, OUTWARD FROM THE ARM
        base = y - 1.14
        sheet.device("rppd", origin + 21.2, base + 0.5, rotation=3, w="1u", l="7u", b=0)
        sheet.path("Metal1", [(origin + 17.4, base), (origin + 20.9, base)], BASE_STUB)

    # SUBSTRATE TAPS BETWEEN THE DEVICE RINGS
    # The implant is filled across each gap, because the rings' own pSD leaves notches under 0.31 um.
    for row in range(ROWS + 1):
        sheet.device("ptap1", ring[0], row * pitch - 4.12, w=f"{ring[1] - ring[0]:.2f}u", l="1.49u")
        sheet.rect("pSD", ring[0] - 0.2, row * pitch - 4.32, ring[1] + 0.2, row * pitch - 2.43)

    # SPINE, COLLECTOR BAR, GROUND SPINE AND BASE BUS
    sheet.strap("Metal3", "Metal4", origin + SPINE[0], -FINGER / 2, origin + SPINE[1], (ROWS - 1) * pitch + FINGER / 2)
    sheet.strap("Metal2", "Metal4", origin + BAR[0], bar_span()[0], origin + BAR[1], bar_span()[1])
    sheet.rect("Metal1", origin - 2.9, -4.09, origin - 1.2, ROWS * pitch - 2.66)
    sheet.rect("Metal1", origin + BASE_BUS[0], -2.4, origin + BASE_BUS[1], (ROWS - 1) * pitch)

    # BASE DRIVE
    # The whole group's drive runs the full bus in the worst case, and one device's through its stub.
    LEDGER.dc_path("switch base bus, one group", ROWS * BASE_DRIVE_MA,
                   wires=[("Metal1", (ROWS - 1) * pitch + 2.4, BASE_BUS[1] - BASE_BUS[0])])
    LEDGER.dc_path("switch base stub, one device", BASE_DRIVE_MA, wires=[("Metal1", 3.5, BASE_STUB)])

    # COLLECTOR RETURN OF THE BASE DRIVE
    # Each device's drive leaves through its band and plate, and the group's along half the bar.
    LEDGER.dc_path("switch collector plate, one device", BASE_DRIVE_MA,
                   wires=[("Metal2", PLATE_END - BAR[1], PLATE[1] - PLATE[0])],
                   cuts=[("Via1", COLLECTOR_CUTS[0] * COLLECTOR_CUTS[1])])
    LEDGER.dc_path("switch collector bar, one group", ROWS * BASE_DRIVE_MA,
                   wires=[("Metal2+Metal3+Metal4", (bar_span()[1] - bar_span()[0]) / 2, BAR[1] - BAR[0])])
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
    """From where the arm line lands on the spine to the fingers.

    Each device's own finger and stack sit in series with its on-resistance only, not in the arm,
    so they are counted in its group's return.
    """
    return bus(Route(), "Metal3+Metal4", SPINE[1] - SPINE[0], landing_y, [row * PITCH for row in range(ROWS)])


def device_route():
    """One device from the spine to its collector bar: finger, emitter cuts, collector cuts and plate.

    The strip with its finger, and the plate, each gather their current evenly along the device, so
    each counts a third of its length.
    """
    # Both layers have the same sheet resistance, so their mean width stands for the pair.
    route = Route().wire("Metal2+Metal3", (SPINE[0] - STRIP[0]) / 3, (STRIP[3] - STRIP[2] + FINGER) / 2)
    route.cuts({"Via2": STRIP_CUTS[0] * STRIP_CUTS[1]})
    route.cuts({"Via1": COLLECTOR_CUTS[0] * COLLECTOR_CUTS[1]})
    return route.wire("Metal2", (PLATE_END - BAR[1]) / 3, PLATE[1] - PLATE[0])


def collector_route():
    """From the arm's spine through the four devices in parallel to the group's pin on the collector bar."""
    route = Route()
    for _ in range(ROWS):
        route.then(device_route(), 1 / ROWS)
    middle = sum(PLATE) / 2
    return bus(route, "Metal2+Metal3+Metal4", BAR[1] - BAR[0], collector_drop(),
               [row * PITCH + middle for row in range(ROWS)])
