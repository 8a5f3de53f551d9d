import math

# KIT FIGURES
# From the kit's technology LEF: sheet resistance, resistance and DC limit of one cut, and the DC
# limit per um of wire width. The extraction holds no resistance, so every DC path is sized here.
SHEET_OHM = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
             "TopMetal1": 0.021, "TopMetal2": 0.0145}
CUT_OHM = {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2}
CUT_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
WIDTH_MA = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
            "TopMetal1": 15.0, "TopMetal2": 16.0}
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]  # Via1 sits on Metal1

# BOUNDS
STAGE_ONE_MA = 7.5  # 5.5 mA at slow_hot, above the mismatch spread at tt
STAGE_TWO_MA = 13.0  # 9.7 mA at slow_hot, above the mismatch spread at tt
BASE_DRIVE_MA = 0.3  # a shunt device, 0.22 mA at full drive
DROP_MV = 5.0  # largest DC drop on any path
RETURN_PH = 2.0  # largest inductance of a return dropped into the plane
RETURN_OHM = 0.3
PH_PER_UM = 0.45  # top metal over the plane


def wire_ohm(layer, length, width):
    """A wire on one layer, or on layers joined by "+" that run in parallel over the same outline."""
    return length / width / sum(1.0 / SHEET_OHM[name] for name in layer.split("+"))


def wire_over(layer, current_ma, width):
    """Layers of a wire over the kit's density, each carrying its share by conductance."""
    names = layer.split("+")
    conductance = sum(1.0 / SHEET_OHM[name] for name in names)
    return [name for name in names if current_ma / SHEET_OHM[name] / conductance > WIDTH_MA[name] * width]


def cuts_ohm(level, count):
    return CUT_OHM[level] / count


def wire_ph(length):
    return PH_PER_UM * length


# STRAP ESTIMATES
# A via array is taken as its cuts in parallel: one level of n cuts adds PH_PER_UM times its height
# (LEVEL_UM, from the cut's metal to the next one's) over the square root of n, and CUT_OHM over n.
LEVEL_UM = {"Via1": 1.0, "Via2": 1.0, "Via3": 1.0, "Via4": 1.0, "TopVia1": 2.9, "TopVia2": 2.8}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PITCH = {"Via1": (0.42, 0.19), "Via2": (0.42, 0.19), "Via3": (0.42, 0.19), "Via4": (0.42, 0.19),
         "TopVia1": (0.84, 0.42), "TopVia2": (1.96, 0.9)}  # spacing and size of the kit's via_stack


def via_ph(level, count):
    return PH_PER_UM * LEVEL_UM[level] / math.sqrt(count)


def levels(bottom, top):
    """The via levels between two metals, from the lower one up."""
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    return VIAS[low:high]


def plate_cuts(bottom, top, x1, y1, x2, y2):
    """Cuts a level of the via arrays that Sheet.strap draws over a box."""
    counts = {}
    for level in levels(bottom, top):
        spacing, size = PITCH[level]
        columns = max(1, int((abs(x2 - x1) - 1.0 - size) / spacing) + 1)
        rows = max(1, int((abs(y2 - y1) - 1.0 - size) / spacing) + 1)
        counts[level] = columns * rows
    return counts


class Route:
    """Series inductance and DC resistance of a drawn path, piece by piece.

    share is the part of the path's current that a piece carries, so a piece counts share squared:
    two equal arms of a tee count a quarter each, and a bus that gathers several devices counts
    each stretch by the current it carries.
    """

    def __init__(self):
        self.ph = 0.0
        self.ohm = 0.0
        self.um = 0.0  # drawn length
        self.count = 0  # cuts

    def wire(self, layer, length, width, share=1.0):
        self.ph += wire_ph(length) * share ** 2
        self.ohm += wire_ohm(layer, length, width) * share ** 2
        self.um += length
        return self

    def cuts(self, counts, share=1.0):
        """Via arrays in series, as {level: count}."""
        for level, count in counts.items():
            self.ph += via_ph(level, count) * share ** 2
            self.ohm += cuts_ohm(level, count) * share ** 2
            self.count += count
        return self

    def stack(self, bottom, top, count, share=1.0):
        """A kit via stack of count cuts on every level."""
        return self.cuts({level: count for level in levels(bottom, top)}, share)

    def then(self, other, share=1.0):
        self.ph += other.ph * share ** 2
        self.ohm += other.ohm * share ** 2
        self.um += other.um
        self.count += other.count
        return self



def slug(name):
    return "_".join(name.lower().replace(",", " ").replace("'", "").split())


class Ledger:
    """What the drawing carries that the capacitance-only extraction cannot see."""

    def __init__(self):
        self.dc = []
        self.returns = []
        self.straps = []
        self.shunts = []

    def dc_path(self, name, current_ma, wires=(), cuts=(), after=None):
        """A DC path: wires as (layer, length, width) and cut arrays as (level, count), in series.
        A path that continues another (after, by name) carries the other's drop in its own."""
        ohm = sum(wire_ohm(*wire) for wire in wires) + sum(cuts_ohm(*cut) for cut in cuts)
        upstream = {path[0]: path[4] for path in self.dc}[after] if after else 0.0
        over = [f"{name} {width:g} um" for layer, _, width in wires for name in wire_over(layer, current_ma, width)]
        over += [f"{level} x{count}" for level, count in cuts if current_ma > CUT_MA[level] * count]
        self.dc.append((name, current_ma, dict(cuts), min((w for _, _, w in wires), default=math.inf),
                        upstream + ohm * current_ma, over))

    def ground_return(self, name, length_um, cuts, inductance_ph, resistance_ohm):
        self.returns.append((name, length_um, cuts, inductance_ph, resistance_ohm))

    def strap(self, name, node_a, node_b, inductance_ph, resistance_ohm, what):
        self.straps.append((name, node_a, node_b, inductance_ph, resistance_ohm, what))

    def strap_route(self, name, node_a, node_b, route, what):
        self.strap(name, node_a, node_b, route.ph, route.ohm, what)

    def return_route(self, name, route):
        self.ground_return(name, route.um, route.count, route.ph, route.ohm)

    def shunt(self, name, node, capacitance_ff, what):
        """A capacitance to ground at a pin, such as the fill's, that the unfilled extraction lacks."""
        self.shunts.append((name, node, capacitance_ff, what))

    def faults(self):
        """Each path or return past its bound, keyed as signoff/pending would list it."""
        found = []
        for name, current, _, _, drop, over in self.dc:
            if drop > DROP_MV:
                found.append((f"layout:dc:{slug(name)}", f"{name} drops {drop:.2f} mV at {current:g} mA"))
            if over:
                found.append((f"layout:dc:{slug(name)}",
                              f"{name} is over the kit's current density at {current:g} mA: {', '.join(over)}"))
        for name, _, _, inductance, resistance in self.returns:
            if inductance > RETURN_PH or resistance > RETURN_OHM:
                found.append((f"layout:return:{slug(name)}", f"return {name} is {inductance:.2f} pH and {resistance:.3f} ohm"))
        return found

    def report(self):
        lines = ["DC PATHS", f"{'path':28} {'mA':>6} {'narrowest um':>12} {'drop mV':>8}  cuts per level"]
        for name, current, cuts, narrowest, drop, _ in self.dc:
            levels = " ".join(f"{level}:{count}" for level, count in cuts.items())
            lines.append(f"{name:28} {current:6.2f} {narrowest:12.2f} {drop:8.2f}  {levels}")
        lines += ["", "RETURNS INTO THE PLANE", f"{'return':28} {'um':>6} {'cuts':>6} {'pH':>6} {'ohm':>7}"]
        for name, length, cuts, inductance, resistance in self.returns:
            lines.append(f"{name:28} {length:6.1f} {cuts:6d} {inductance:6.2f} {resistance:7.3f}")
        lines += ["", "STRAPS", f"{'strap':10} {'from':10} {'to':10} {'pH':>6} {'ohm':>7}  path"]
        for name, node_a, node_b, inductance, resistance, what in self.straps:
            lines.append(f"{name:10} {node_a:10} {node_b:10} {inductance:6.2f} {resistance:7.3f}  {what}")
        return "\n".join(lines)


LEDGER = Ledger()


def straps_spice(ledger, generator):
    lines = [f"* Generated by {generator} from the drawn core; regenerate with make gds, never edit.",
             "* Series coils of the RF paths and own-pin returns that the capacitance-only extraction",
             f"* cannot see: {PH_PER_UM} pH per um of top metal over the plane, and the via arrays.",
             "* Each line sits inside the subcircuit that includes this file: hiltor_fe, and the block",
             "* benches' wrapper in benches/straps.inc."]
    for name, node_a, node_b, inductance, resistance, what in ledger.straps:
        lines.append(f"XS{name} {node_a} {node_b} coil l={inductance:.2f}p rdc={resistance:.4f} $ {what}")
    if ledger.shunts:
        lines.append("* Shunt capacitors carry the fill's capacitance at each pin that gains over 2 fF.")
    for name, node, capacitance, what in ledger.shunts:
        lines.append(f"CF{name} {node} gnd {capacitance:.2f}f $ {what}")
    return "\n".join(lines) + "\n"
