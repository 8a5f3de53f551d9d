import pya

from sheet import Sheet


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
