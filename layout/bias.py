import pya

from ledger import LEDGER, cuts_ohm, wire_ohm
from sheet import Sheet

WIRE = 0.3  # signal stubs, tracks and trunks
GAP = 0.5  # between tracks in a channel
POWER = 2.0  # gnd and vcc tracks and trunks
POWER_CUTS = (3, 4)  # Via4 columns and rows where a power track meets its trunk; wider arrays need wider spacing
REFERENCE = 2.0  # tracks of vb1 and vb2
REFERENCE_TRUNK = 2.0  # trunks of vb1 and vb2, with a 3 by 4 Via4 array at each track
COLLECTOR = 3.6  # width of a reference collector's stack, from the right edge of its contact
COLUMNS = {"vb1": (-3.1, 0.7), "vb2": (-4.5, 2.9)}  # Metal5 column edges from the collector's x
LEG_TRACK = {"d2a": 3.0, "d1a": 2.4, "d2b": 1.6, "d1b": 1.2}  # leg nets in the leg row's channel
MASTER = 1.6  # po tracks
MASTER_TRUNK = 2.0
BARS = 3  # Metal2 straps a side on the leg and switch rows
BAR_PITCH = 0.8
LEG_STUBS = 3  # drain stubs of each leg
FARM = 2.8  # width of the Via2 and Via3 arrays that take a reference emitter to its gnd track
FARM_CUTS = (7, 3)  # columns and rows of each of those arrays
PLATE = 6.0  # side of each TopMetal2 ground plate on the gnd trunk
PLATE_OFFSET = 1.0  # plate centre right of the gnd trunk, clear of the vb1 trunk
PLATE_VIA4 = (10, 3)  # Via4 columns and rows where a plate meets its gnd track
FEED = 4.0  # vcc feeds from the supply trunk across the leg row
FEED_CUTS = (4, 3)  # Via4 columns and rows where a feed lands on the leg row's vcc track
POWER_NETS = ("gnd", "vcc")
LEG_NETS = ("d1a", "d1b", "d2a", "d2b")
REFERENCE_NETS = ("vb1", "vb2")
CARRIED = POWER_NETS + LEG_NETS + REFERENCE_NETS + ("po",)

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
ROWS = [
    # output legs, interdigitated about XP1B
    [dummy, leg_2a, leg_1a, leg_2b, leg_2a, leg_1b, leg_2a, leg_2b, leg_1a, leg_2a, dummy],
    # leg switches, each in a well of its own, the master diode and the leg holds
    [("p", "vb1", "rxb", "d1a", "d1a", 130, 0.4, 13), ("p", "vb1", "lowb", "d1b", "d1b", 70, 0.4, 7),
     ("p", "vb2", "rxb", "d2a", "d2a", 240, 0.4, 24), ("p", "vb2", "lowb", "d2b", "d2b", 130, 0.4, 13),
     ("p", "po", "po", "vcc", "vcc", 120, 0.5, 24), ("p", "po", "pdb", "vcc", "vcc", 4, 0.4, 1),
     ("p", "d1a", "pdb", "vcc", "vcc", 1, 0.4, 1), ("p", "d1b", "pdb", "vcc", "vcc", 1, 0.4, 1),
     ("p", "d2a", "pdb", "vcc", "vcc", 1, 0.4, 1), ("p", "d2b", "pdb", "vcc", "vcc", 1, 0.4, 1)],
    # PTAT array, master devices and references
    [qb, qb, qb, ("r", "emitb", "gnd", 1, 4), ("q", "vb1", "base1", "gnd"), ("g",), ("r", "vb1", "base1", 0.5, 39)],
    [qb, ("q", "nb", "nb", "gnd"), qb, qm, qm, qm, qm, qm, qm],
    [qb, qb, qb, ("q", "vb2", "base2", "gnd"), ("g",), ("r", "vb2", "base2", 0.5, 19.5)],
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


# TRACK PLAN
# One entry a channel, the channel above each row, from the row upward. Nets written together
# share one track, left to right. Every terminal rises on Metal3 to its net's track in the channel
# above its row, except that a leg net's terminals on the switch row drop to the leg row's channel.
CHANNELS = [
    ["vcc", "po", "d1b", "d2b", "d1a", "d2a"],
    ["vcc", "vb1", "vb2", "po", "rxb", "lowb pdb"],
    ["gnd", "pg vb1", "emitb base1", "nb"],
    ["gnd", "pg po", "emitb", "nb"],
    ["gnd", "pg vb2", "emitb base2", "nb"],
    ["gnd", "vcc", "nb", "pg kick po", "sense", "pdi"],
    ["gnd", "pdb", "pd txen rxp vb2", "pdi vb1", "rx rxb clampg", "rxn los mode lowb rxd", "lon", "lop"],
    ["vcc", "pdb", "pd rx rxp mode lop rxd", "pdi rxn rxb clampg", "rxs txen lon lowb"],
]

# TRUNKS
# A net used in more than one channel joins its tracks on a Metal5 trunk at this x.
TRUNKS = {
    "pg": 11.25, "emitb": 12.15, "pd": 13.05, "rx": 19.4, "nb": 20.95, "txen": 21.85, "pdi": 23.72,
    "rxn": 32.32, "vb1": 35.5, "gnd": 38.95, "rxp": 46.63, "rxb": 48.71, "vb2": 54.39,
    "lon": 58.36, "mode": 59.57, "vcc": 62.5, "po": 66.2, "lowb": 68.83, "lop": 70.63, "rxd": 80.84,
    "clampg": 86.23, "pdb": 98.48,
}

# The legs take their supply straight from the core's trunk, through Metal5 feeds across the leg
# row at these x, so no leg sits more than about 22 um of track from a feed.
VCC_FEEDS = (20.0, 62.5, 106.0, 146.0)

# The core takes vb1 and vb2 from each reference row's track at these x, past the trunk, so that
# no leg current flows between the tap and the reference's base resistor.
TAPS = {"vb1": (2, 45.5), "vb2": (4, 57.5)}

# Ground leaves on TopMetal2 from a plate on the gnd trunk at each reference row's track; the
# reference emitters reach those tracks through their own via arrays, beside the devices.
PLATE_CHANNELS = (2, 4)


def width(net):
    if net in POWER_NETS:
        return POWER
    if net in REFERENCE_NETS:
        return REFERENCE
    if net in LEG_TRACK:
        return LEG_TRACK[net]
    return MASTER if net == "po" else WIRE


def fit(span, pitch=0.41):
    """Cuts of a thin via level in a row across span, with the kit's end enclosure."""
    return max(1, int((span - 0.29) / pitch + 1e-6) + 1)


def array(across, along):
    """Columns and rows of a thin via array over a box; past three by three the kit widens the columns' spacing."""
    rows = fit(along)
    return fit(across, 0.48 if rows > 3 else 0.41), rows


def landing(net):
    """Via3 cuts, in a column, where a stub lands on its track."""
    return fit(width(net))


def channel_plan():
    """Each channel's height and each track's offset above the channel's floor."""
    offsets, heights = {}, []
    for index, tracks in enumerate(CHANNELS):
        floor = 0.0
        for track in tracks:
            nets = track.split()
            span = max(width(net) for net in nets)
            for net in nets:
                offsets[index, net] = floor + span / 2
            floor += span + GAP
        heights.append(floor)
    return offsets, heights


def draw_bias(layout):
    sheet = Sheet(layout, "bias")
    offsets, heights = channel_plan()
    heights[2] = heights[3] = max(heights[2], heights[3])  # equal row pitch keeps QA at the centroid in y
    terminals = []  # (row, net, x, y) where a stub rises from Metal3 to the channel above
    sources = []  # (net, stripe xs, bottom of the Metal3 plate) of each leg switch's source
    plates = []  # (row, net, left, right, bottom, source, Via2 cuts) of each drain plate that rises to its track
    legs = []  # (net, drain stripes, top of the Metal3 plate) of each leg
    wells = []  # (box, body net) of each PMOS
    channels = []  # floor of the channel above each row

    def pad(layer, x, y, half=0.2):
        sheet.rect(layer, x - half, y - half, x + half, y + half)

    # A lone 1x1 stack leaves Metal1 and Metal2 islands under the minimum area, so pad them.
    def stack(bottom, top, x, y, rows=1):
        sheet.via(bottom, top, x, y, rows=rows)
        order = ["GatPoly", "Metal1", "Metal2", "Metal3"]
        for layer in order[order.index(bottom) + 1:order.index(top)]:
            pad(layer, x, y)

    def rise(row, net, x, y, layer, rows=1):
        if layer != "Metal3":
            stack(layer, "Metal3", x, y, rows)
        terminals.append((row, net, x, y))

    # MOS
    # Sources and drains are strapped on Metal2, the fingers are joined by a poly bar above the
    # channel with its contact past the last stripe, and a tap strip runs below. A side that
    # carries the leg or master current also gets a Metal3 plate with a Via2 on every stripe of
    # every strap. On the leg and switch rows each side has several straps, sources below.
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
        carries = ng > 1 and source != drain
        bars = BARS if carries and row <= 1 else 1
        spread = 0 if ng == 1 else 0.5 if bars > 1 else 0.4  # wide Metal3 plates keep 0.6 um apart
        sides = ((source, stripes[0::2], -1, stripes[0]),
                 (drain, stripes[1::2], 1, stripes[-1] if ng % 2 else stripes[-2]))
        for net, xs, sign, stub_x in sides:
            ys = [middle + sign * (spread + BAR_PITCH * index) for index in range(bars)]
            for y in ys:
                for x in xs:
                    sheet.via("Metal1", "Metal2", x, y)
                sheet.rect("Metal2", xs[0] - 0.2, y - 0.2, xs[-1] + 0.2, y + 0.2)
            if not (carries and net in CARRIED):
                rise(row, net, stub_x, ys[0], "Metal2")
                continue
            for y in ys:
                for x in xs:
                    sheet.via("Metal2", "Metal3", x, y)
            low, high = min(ys) - 0.15, max(ys) + 0.15
            sheet.rect("Metal3", xs[0] - 0.15, low, xs[-1] + 0.15, high)
            stripe_cuts[row, net, stub_x] = len(xs) * bars
            if row == 1 and net in LEG_NETS:
                sources.append((net, xs, low))
            elif row == 1 and sign > 0:
                plates.append((row, net, xs[0] - 0.15, xs[-1] + 0.15, low, source, len(xs) * bars))
            elif row == 0 and net in LEG_NETS:
                legs.append((net, xs, high))
            elif bars > 1:
                rise(row, net, stub_x - 0.1, ys[0], "Metal3")  # 0.6 um from the drain plate it runs beside
            else:
                rise(row, net, stub_x, ys[0], "Metal3")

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
    # Collector and base come out on Metal1 tongues, so that the three stubs and the tap's stub
    # rise side by side. A reference instead takes its collector up a stack of plates over the
    # contact and the device's left side (drawn with the tracks), with its base and tap stubs
    # moved outward to make room, and its emitter goes to its own array beside the device.
    def npn(row, collector, base, emitter, left, bottom):
        ox = left + 3.35
        oy = bottom + 1.4 + 3.33
        sheet.device("npn13G2", ox, oy, Nx=1)
        sheet.device("ptap1", left, bottom, w="6.7u", l="1u")
        if collector in REFERENCE_NETS:
            collectors.append((row, collector, ox, oy + 1.01))
            emitters.append((row, collector, ox, oy))
            sheet.rect("Metal1", ox + 0.45, oy - 2.1, ox + 1.45, oy - 1.02)
            rise(row, base, ox + 1.3, oy - 1.9, "Metal1")
            rise(row, "gnd", ox + 2.5, bottom + 0.5, "Metal1")
            return left + 6.7, oy + 3.78
        sheet.rect("Metal1", ox - 0.75, oy + 1.01, ox - 0.45, oy + 2.6)
        sheet.rect("Metal1", ox + 0.45, oy - 2.1, ox + 0.75, oy - 1.02)
        rise(row, collector, ox - 0.6, oy + 1.9, "Metal1", 3 if collector == "po" else 1)
        rise(row, emitter, ox, oy, "Metal2", 3 if emitter == "gnd" else 1)
        rise(row, base, ox + 0.6, oy - 1.9, "Metal1")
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
    stripe_cuts = {}
    emitters = []  # (row, reference, x, y) of each reference emitter
    collectors = []  # (row, reference, x, bottom of its contact)
    farms = []  # (row, reference, left, emitter x, emitter y)
    row_tops = []
    bottom = 0.0
    for index, row in enumerate(ROWS):
        x, top, previous = 0.0, bottom, None
        for item in row:
            body = item[4] if item[0] == "p" else None
            if previous is not None and body != previous:
                x += 1.5
            if item[0] == "g":
                farms.append((index, *emitters[-1][1:2], x, *emitters[-1][2:]))
                right, item_top = x + FARM, bottom
            elif item[0] in "pn":
                right, item_top = mos(index, *item, x, bottom)
            elif item[0] == "q":
                right, item_top = npn(index, *item[1:], x, bottom)
            else:
                right, item_top = rppd(index, *item[1:], x, bottom)
            x, top, previous = right + 1.8, max(top, item_top), body
        row_tops.append(top)
        channels.append(top + 1.0)
        bottom = top + 2.0 + heights[index]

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

    # TRACKS
    # Each track runs over its terminals and to its trunk. Nets that share a track must leave a
    # micron between them, which checks the plan against the placement. The leg nets need no trunk.
    def channel_of(row, net):
        return row - 1 if row == 1 and net in LEG_NETS else row

    spans = {}

    def reach(channel, net, low, high):
        old_low, old_high = spans.get((channel, net), (low, high))
        spans[channel, net] = (min(old_low, low), max(old_high, high))

    columns = {}
    for row, reference, x, _ in collectors:
        left, right = (x + offset for offset in COLUMNS[reference])
        columns[reference] = (row, left, right)
        for net, trunk_x in TRUNKS.items():
            half = (REFERENCE_TRUNK if net in REFERENCE_NETS else MASTER_TRUNK if net == "po" else width(net)) / 2
            if net != reference and trunk_x - half < right + 0.3 and left - 0.3 < trunk_x + half:
                raise ValueError(f"the {reference} column meets the {net} trunk")
        reach(row, reference, x, x)
        reach(1, reference, left + REFERENCE / 2, right - REFERENCE / 2)
    for row, net, x, _ in terminals:
        reach(channel_of(row, net), net, x, x)
    for net, xs, _ in sources + legs:
        reach(0, net, xs[0], xs[-1])
    for row, net, left, right, *_ in plates:
        reach(row, net, left, right)
    for (row, net), (low, high) in spans.items():
        if (row, net) not in offsets:
            raise ValueError(f"channel {row} has no track for {net}")
        if net in TRUNKS:
            low, high = min(low, TRUNKS[net]), max(high, TRUNKS[net])
        spans[row, net] = (low, max(high, low + 0.5))  # keeps a lone landing above the minimum area
    for net, (row, x) in TAPS.items():
        low, high = spans[row, net]
        spans[row, net] = (min(low, x - 0.5), max(high, x + 0.5))
    for row in PLATE_CHANNELS:
        low, high = spans[row, "gnd"]
        spans[row, "gnd"] = (low, max(high, TRUNKS["gnd"] + 2.3))  # under the plate's Via4 array
    for index, tracks in enumerate(CHANNELS):
        for track in tracks:
            shared = sorted(spans[index, net] for net in track.split())
            for (_, end), (start, _) in zip(shared, shared[1:]):
                if start - end <= 1.0:
                    raise ValueError(f"nets of track '{track}' in channel {index} overlap")

    track_y = {key: channels[key[0]] + offset for key, offset in offsets.items()}
    for (row, net), (low, high) in spans.items():
        half = width(net) / 2
        y = track_y[row, net]
        sheet.rect("Metal4", low - half, y - half, high + half, y + half)

    # STUBS
    # Metal3 held in the leaf, as boxes: stubs with their landings, plates, drops and the
    # reference blocks. Neighbours keep 0.25 um apart.
    held = []

    def clear(left, bottom, right, top):
        return not any(left < other[2] + 0.25 and other[0] < right + 0.25 and bottom < other[3] + 0.25
                       and other[1] < top + 0.25 for other in held)

    def hold(left, bottom, right, top):
        if not clear(left, bottom, right, top):
            raise ValueError(f"Metal3 collides near ({(left + right) / 2:.2f}, {(bottom + top) / 2:.2f})")
        held.append((left, bottom, right, top))

    def midpoint(low, high):
        return round((low + high) / 2, 2)  # keeps an array's cuts on the grid

    for row, _, left, _, y in farms:
        hold(left, y - 0.6, left + FARM, track_y[row, "gnd"] + POWER / 2)
    for row, net, x, y in terminals:
        target = track_y[channel_of(row, net), net]
        half = width(net) / 2
        hold(x - WIRE / 2, min(y, target - half), x + WIRE / 2, max(y, target + half))
        sheet.rect("Metal3", x - WIRE / 2, min(y, target) - WIRE / 2, x + WIRE / 2, max(y, target) + WIRE / 2)
        sheet.via("Metal3", "Metal4", x, target, rows=landing(net))

    # DRAIN PLATES
    # A switch or master drain rises to its track on a Metal3 plate over its straps, with a Via3
    # array across the whole overlap.
    plate_cuts = {}
    for row, net, left, right, bottom, source, _ in plates:
        y = track_y[row, net]
        top = y + width(net) / 2
        hold(left, bottom, right, top)
        sheet.rect("Metal3", left, bottom, right, top)
        cuts = array(right - left, width(net))
        sheet.via("Metal3", "Metal4", midpoint(left, right), y, *cuts)
        plate_cuts[source] = cuts[0] * cuts[1]

    # REFERENCE COLLECTORS
    # Plates on Metal1 to Metal3 over the contact and the device's left side rise to the top of
    # the reference row's channel, clear of the gnd track below on a Metal4 plate, where a Metal5
    # column comes straight up from the switch row's track.
    stacks = {}
    for row, reference, x, y in collectors:
        _, column_left, column_right = columns[reference]
        left, right = x + 0.9 - COLLECTOR, x + 0.9
        top = channels[row] + heights[row] - GAP
        floor = track_y[row, "gnd"] + POWER / 2 + 0.3
        hold(left, y, right, top)
        for layer in ("Metal1", "Metal2", "Metal3"):
            sheet.rect(layer, left, y, right, top)
        lower = array(COLLECTOR, top - y - 0.1)
        sheet.via("Metal1", "Metal3", midpoint(left, right), midpoint(y + 0.1, top), *lower)
        sheet.rect("Metal4", left, floor, right, top)
        upper = array(COLLECTOR, top - floor)
        sheet.via("Metal3", "Metal4", midpoint(left, right), midpoint(floor, top), *upper)
        low, high = max(left, column_left), min(right, column_right)
        landing_cuts = array(high - low, top - floor)
        sheet.via("Metal4", "Metal5", midpoint(low, high), midpoint(floor, top), *landing_cuts)
        base = track_y[1, reference]
        foot_cuts = array(column_right - column_left, REFERENCE)
        sheet.via("Metal4", "Metal5", midpoint(column_left, column_right), base, *foot_cuts)
        sheet.rect("Metal5", column_left, base - REFERENCE / 2, column_right, top)
        stacks[reference] = dict(lower=lower[0] * lower[1], upper=upper[0] * upper[1],
                                 landing=landing_cuts[0] * landing_cuts[1], foot=foot_cuts[0] * foot_cuts[1],
                                 block=(floor + top) / 2 - y, plate=(top - y) / 2, column=(floor + top) / 2 - base,
                                 width=column_right - column_left, left=column_left, right=column_right)

    # LEG DRAINS
    # Each leg rises from its drain plate on stubs at the first, last and middle drain stripes, or
    # the nearest ones clear of the switch row's drops.
    leg_stubs = []
    for net, xs, plate_top in legs:
        target = track_y[0, net]
        half = width(net) / 2
        bottom = plate_top - 0.3
        picked = []
        for x in [xs[0], xs[-1], xs[len(xs) // 2]] + xs:
            if len(picked) < LEG_STUBS and x not in picked and clear(x - WIRE / 2, bottom, x + WIRE / 2, target + half):
                hold(x - WIRE / 2, bottom, x + WIRE / 2, target + half)
                sheet.rect("Metal3", x - WIRE / 2, bottom, x + WIRE / 2, target + WIRE / 2)
                sheet.via("Metal3", "Metal4", x, target, rows=landing(net))
                picked.append(x)
        if not picked:
            raise ValueError(f"no stub for a {net} leg")
        leg_stubs.append((net, xs, plate_top, len(picked)))

    # SWITCH SOURCE DROPS
    # Each switch source drops from its plate into the leg row's channel at every source stripe
    # that is clear of the leg row's stubs.
    drops = {}
    for net, xs, top in sources:
        target = track_y[0, net]
        half = width(net) / 2
        placed = []
        for x in xs:
            if clear(x - WIRE / 2, target - half, x + WIRE / 2, top + 0.3):
                hold(x - WIRE / 2, target - half, x + WIRE / 2, top + 0.3)
                sheet.rect("Metal3", x - WIRE / 2, target - WIRE / 2, x + WIRE / 2, top + 0.3)
                sheet.via("Metal3", "Metal4", x, target, rows=landing(net))
                placed.append(x)
        if not placed:
            raise ValueError(f"no drop for the {net} switch source")
        drops[net] = dict(xs=placed, length=top - target, stripes=len(xs))

    # TRUNKS
    trunk_span = {}
    for net, x in TRUNKS.items():
        half = (REFERENCE_TRUNK if net in REFERENCE_NETS else MASTER_TRUNK if net == "po" else width(net)) / 2
        ys = [y for (row, name), y in track_y.items() if name == net]
        if len(ys) < 2:
            raise ValueError(f"trunk {net} joins fewer than two channels")
        if net in POWER_NETS or net in REFERENCE_NETS:
            cuts = POWER_CUTS
        else:
            cuts = array(MASTER_TRUNK, MASTER) if net == "po" else (1, 1)
        for (row, name), y in track_y.items():
            if name != net or (net == "gnd" and row in PLATE_CHANNELS):
                continue
            if net in columns and row in (1, columns[net][0]) and columns[net][1] < x < columns[net][2]:
                continue  # the column's own arrays land here
            sheet.via("Metal4", "Metal5", x, y, *cuts)
        sheet.rect("Metal5", x - half, min(ys) - half, x + half, max(ys) + half)
        trunk_span[net] = (min(ys), max(ys))

    # VCC FEEDS
    # Metal5 from the leg row's vcc track down across the leg row to the leaf's edge, where the
    # core meets them with its own supply trunk.
    vcc_y = track_y[0, "vcc"]
    low, high = spans[0, "vcc"]
    for x in VCC_FEEDS:
        if not low <= x <= high:
            raise ValueError(f"vcc feed at {x} misses the leg row's track")
        sheet.rect("Metal5", x - FEED / 2, -0.24, x + FEED / 2, vcc_y + POWER / 2)
        if x != TRUNKS["vcc"]:
            sheet.via("Metal4", "Metal5", x, vcc_y, *FEED_CUTS)

    # REFERENCE EMITTERS
    # Each reference emitter runs on Metal2 to its array beside the device and rises on a Metal3
    # block to the gnd track of its row.
    for row, reference, left, x, y in farms:
        centre = left + FARM / 2
        top = track_y[row, "gnd"]
        sheet.rect("Metal2", x - 0.9, y - 0.6, left + FARM, y + 0.6)
        sheet.via("Metal2", "Metal3", round(centre, 3), y, *FARM_CUTS)
        sheet.rect("Metal3", left, y - 0.6, left + FARM, top + POWER / 2)
        sheet.via("Metal3", "Metal4", round(centre, 3), top, *FARM_CUTS)
        DRAWN[reference] = dict(run=left + FARM / 2 - x, rise=top - y, track=abs(TRUNKS["gnd"] - centre))

    # GROUND PLATES
    # A TopMetal2 plate on the gnd trunk at each reference row's track; the core runs them up to
    # the ground trunk.
    ground_x = TRUNKS["gnd"]
    for row in PLATE_CHANNELS:
        y = track_y[row, "gnd"]
        sheet.via("Metal4", "Metal5", ground_x, y, *PLATE_VIA4)
        centre = ground_x + PLATE_OFFSET
        sheet.strap("Metal5", "TopMetal2", centre - PLATE / 2, y - PLATE / 2, centre + PLATE / 2, y + PLATE / 2)
    sheet.pin("TopMetal2", "gnd", ground_x + PLATE_OFFSET, track_y[PLATE_CHANNELS[0], "gnd"])

    # LABELS
    # The ports, and the inner nets that benches probe or set nodesets on.
    for net in ("vb1", "vb2", "pd", "txen", "mode", "vcc", "gnd", "nb", "pg", "po", "emitb", "sense", "kick"):
        row = min(row for row, name in spans if name == net)
        low, high = spans[row, net]
        sheet.label("Metal4", net, (low + high) / 2, track_y[row, net])
    for x in VCC_FEEDS:
        sheet.label("Metal5", "vcc", x, -0.24 + FEED / 2)

    record_dc(spans, track_y, trunk_span, stripe_cuts, row_tops)
    record_paths(track_y, terminals, leg_stubs, drops, plates, plate_cuts, stacks)
    return sheet.cell


# CURRENTS
# Worst corner (slow_hot) from the mirror bench, in mA, rounded up.
LEG_MA = {"d1a": 0.37, "d1b": 0.20, "d2a": 0.71, "d2b": 0.38}
MASTER_MA = 0.32
CORE_MA = 0.12  # XP1, XP2 and the sense copy
MASTER_ROW_MA = MASTER_MA + CORE_MA / 2  # the six master units and QA
SUPPLY_MA = sum(LEG_MA.values()) + MASTER_MA + CORE_MA
GROUND_MA = SUPPLY_MA
DRAWN = {}


def record_dc(spans, track_y, trunk_span, stripe_cuts, row_tops):
    """Ledger rows inside the leaf, one a stretch of constant current; the core adds its feeds."""
    vcc_y = track_y[0, "vcc"]
    DRAWN["feed_um"] = vcc_y + 0.24
    DRAWN["plate_y"] = [track_y[row, "gnd"] for row in PLATE_CHANNELS]
    DRAWN["taps"] = {net: (x, track_y[row, net]) for net, (row, x) in TAPS.items()}

    # SUPPLY
    # Each feed serves the legs within half the feed spacing. The one on the trunk also carries
    # the master and the core, which never pass a Via4 on the leg row.
    low, high = spans[0, "vcc"]
    reach = max(VCC_FEEDS[0] - low, high - VCC_FEEDS[-1],
                *((right - left) / 2 for left, right in zip(VCC_FEEDS, VCC_FEEDS[1:])))
    share = sum(LEG_MA.values()) * 2 * reach / (high - low)
    LEDGER.dc_path("bias vcc track, feed to leg", share, wires=[("Metal4", reach, POWER)])
    worst = max(LEG_MA["d2a"] / 4, LEG_MA["d2b"] / 2, LEG_MA["d1a"] / 2, LEG_MA["d1b"])
    cuts = min(count for (row, net, _), count in stripe_cuts.items() if row == 0 and net == "vcc")
    LEDGER.dc_path("bias leg source stub", worst,
                   wires=[("Metal3", vcc_y - row_tops[0] + 1.0, WIRE)],
                   cuts=[("Via2", cuts), ("Via3", landing("vcc"))])

    first, last = trunk_span["vcc"]
    square = POWER_CUTS[0] * POWER_CUTS[1]
    LEDGER.dc_path("bias vcc trunk to master track", MASTER_MA + CORE_MA,
                   wires=[("Metal5", track_y[1, "vcc"] - first, POWER)], cuts=[("Via4", square)])
    master = [(x, count) for (row, net, x), count in stripe_cuts.items() if row == 1 and net == "vcc"]
    x, count = max(master)
    LEDGER.dc_path("bias master source stub", MASTER_MA,
                   wires=[("Metal4", abs(x - TRUNKS["vcc"]), POWER), ("Metal3", track_y[1, "vcc"] - row_tops[1] + 1.0, WIRE)],
                   cuts=[("Via2", count), ("Via3", landing("vcc"))])
    LEDGER.dc_path("bias vcc trunk to core rows", CORE_MA,
                   wires=[("Metal5", last - first, POWER)], cuts=[("Via4", square)])

    # GROUND
    for reference, current in (("vb1", LEG_MA["d1a"] + LEG_MA["d1b"]), ("vb2", LEG_MA["d2a"] + LEG_MA["d2b"])):
        farm = DRAWN[reference]
        count = FARM_CUTS[0] * FARM_CUTS[1]
        LEDGER.dc_path(f"bias {reference} reference emitter to plate", current,
                       wires=[("Metal2", farm["run"], 1.2), ("Metal3", farm["rise"], FARM), ("Metal4", farm["track"], POWER)],
                       cuts=[("Via2", count), ("Via3", count), ("Via4", PLATE_VIA4[0] * PLATE_VIA4[1])])
    LEDGER.dc_path("bias master row to plate", MASTER_ROW_MA,
                   wires=[("Metal4", abs(TRUNKS["gnd"] - spans[3, "gnd"][0]), POWER),
                          ("Metal5", track_y[3, "gnd"] - track_y[2, "gnd"], POWER)],
                   cuts=[("Via4", square)])
    LEDGER.dc_path("bias master emitter stub", MASTER_MA / 6,
                   wires=[("Metal3", track_y[3, "gnd"] - row_tops[3], WIRE)], cuts=[("Via2", 3), ("Via3", landing("gnd"))])


def worst_run(points, target):
    """Largest sum of current times length, in mA um, from a point along a track to the target where its current leaves."""
    worst = 0.0
    for x, _ in points:
        side = [(abs(other - target), current) for other, current in points if (other - target) * (x - target) > 0]
        stops = sorted({distance for distance, _ in side if distance <= abs(x - target)} | {0.0})
        run = sum((high - low) * sum(current for distance, current in side if distance >= high)
                  for low, high in zip(stops, stops[1:]))
        worst = max(worst, run)
    return worst


def path_drop(current, wires, cuts):
    return current * (sum(wire_ohm(*wire) for wire in wires) + sum(cuts_ohm(*cut) for cut in cuts))


def record_paths(track_y, terminals, legs, drops, plates, plate_cuts, stacks):
    """Ledger rows of the leg, reference and master paths, one a stretch of constant current."""

    # LEGS TO THEIR SWITCHES
    # Each leg's current is taken to the middle of its switch's drops along the track.
    for net in LEG_NETS:
        own = [leg for leg in legs if leg[0] == net]
        current = LEG_MA[net] / len(own)
        y = track_y[0, net]
        stubs = min(count for *_, count in own)
        LEDGER.dc_path(f"bias {net} leg drain stubs", current,
                       wires=[("Metal3", max(y - top + 0.15 for _, _, top, _ in own), WIRE * stubs)],
                       cuts=[("Via2", min(len(xs) for _, xs, _, _ in own) * BARS), ("Via3", landing(net) * stubs)])
        drop = drops[net]
        target = sum(drop["xs"]) / len(drop["xs"])
        run = worst_run([(sum(xs) / len(xs), current) for _, xs, _, _ in own], target)
        LEDGER.dc_path(f"bias {net} track, leg to switch", LEG_MA[net],
                       wires=[("Metal4", run / LEG_MA[net], width(net))])
        count = len(drop["xs"])
        LEDGER.dc_path(f"bias {net} switch source drops", LEG_MA[net],
                       wires=[("Metal3", drop["length"], WIRE * count)],
                       cuts=[("Via3", landing(net) * count), ("Via2", drop["stripes"] * BARS)])

    # SWITCHES TO THEIR REFERENCES
    # The worst switch's plate, and on the track every switch's current entering at the far end
    # of its plate from the column.
    for reference, stack in stacks.items():
        own = [plate for plate in plates if plate[1] == reference]
        paths = [(LEG_MA[source], [("Metal3", track_y[row, net] - bottom, right - left)],
                  [("Via2", straps), ("Via3", plate_cuts[source])])
                 for row, net, left, right, bottom, source, straps in own]
        LEDGER.dc_path(f"bias {reference} switch drain plate", *max(paths, key=lambda path: path_drop(*path)))
        total = sum(LEG_MA[plate[5]] for plate in own)
        middle = (stack["left"] + stack["right"]) / 2
        right = [(plate[3], LEG_MA[plate[5]]) for plate in own if (plate[2] + plate[3]) / 2 > middle]
        left = [(plate[2], LEG_MA[plate[5]]) for plate in own if (plate[2] + plate[3]) / 2 <= middle]
        run = max(worst_run(right, stack["right"]), worst_run(left, stack["left"]))
        LEDGER.dc_path(f"bias {reference} track to its column", total, wires=[("Metal4", run / total, REFERENCE)])
        LEDGER.dc_path(f"bias {reference} column to the collector", total,
                       wires=[("Metal5", stack["column"], stack["width"])], cuts=[("Via4", stack["foot"])])
        LEDGER.dc_path(f"bias {reference} collector stack", total,
                       wires=[("Metal3", stack["block"], COLLECTOR), ("Metal1", stack["plate"], COLLECTOR)],
                       cuts=[("Via4", stack["landing"]), ("Via3", stack["upper"]), ("Via2", stack["lower"]),
                             ("Via1", stack["lower"])])

    # MASTER DRAIN TO THE MASTER COLLECTORS
    row, net, left, right, bottom, source, straps = next(plate for plate in plates if plate[1] == "po")
    LEDGER.dc_path("bias po drain plate", MASTER_MA, wires=[("Metal3", track_y[row, net] - bottom, right - left)],
                   cuts=[("Via2", straps), ("Via3", plate_cuts[source])])
    columns, rows = array(MASTER_TRUNK, MASTER)
    run = 0.0 if left <= TRUNKS["po"] <= right else min(abs(left - TRUNKS["po"]), abs(right - TRUNKS["po"]))
    LEDGER.dc_path("bias po track to its trunk", MASTER_MA, wires=[("Metal4", run, MASTER)],
                   cuts=[("Via4", columns * rows)])
    LEDGER.dc_path("bias po trunk to the master row", MASTER_MA,
                   wires=[("Metal5", track_y[3, "po"] - track_y[1, "po"], MASTER_TRUNK)], cuts=[("Via4", columns * rows)])
    masters = [(x, y) for row, net, x, y in terminals if row == 3 and net == "po"]
    each = MASTER_MA / len(masters)
    run = worst_run([(x, each) for x, _ in masters], TRUNKS["po"])
    LEDGER.dc_path("bias po master track", MASTER_MA, wires=[("Metal4", run / MASTER_MA, MASTER)])
    LEDGER.dc_path("bias po master collector stub", each,
                   wires=[("Metal3", track_y[3, "po"] - min(y for _, y in masters), WIRE)],
                   cuts=[("Via1", 3), ("Via2", 3), ("Via3", landing("po"))])
