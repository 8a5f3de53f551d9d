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
CUT_PH = {"Via1": 0.5, "Via2": 0.5, "Via3": 0.5, "Via4": 0.5, "TopVia1": 0.8, "TopVia2": 2.0}  # one cut and the metal it climbs

# BOUNDS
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


def cuts_ph(level, count):
    """An array of cuts in parallel. Neighbouring cuts couple, so the array is taken at one cut
    over the square root of the count, not over the count."""
    return CUT_PH[level] / math.sqrt(count)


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

    def shunt(self, name, node, capacitance_ff, what):
        """A capacitance to ground at a pin, such as the fill's, that the unfilled extraction lacks."""
        self.shunts.append((name, node, capacitance_ff, what))

    def faults(self):
        found = []
        for name, current, _, _, drop, over in self.dc:
            if drop > DROP_MV:
                found.append(f"{name} drops {drop:.2f} mV at {current:g} mA")
            if over:
                found.append(f"{name} is over the kit's current density at {current:g} mA: {', '.join(over)}")
        for name, _, _, inductance, resistance in self.returns:
            if inductance > RETURN_PH or resistance > RETURN_OHM:
                found.append(f"return {name} is {inductance:.2f} pH and {resistance:.3f} ohm")
        return found

    def report(self):
        lines = ["DC PATHS", f"{'path':28} {'mA':>6} {'narrowest um':>12} {'drop mV':>8}  cuts per level"]
        for name, current, cuts, narrowest, drop, _ in self.dc:
            levels = " ".join(f"{level}:{count}" for level, count in cuts.items())
            lines.append(f"{name:28} {current:6.2f} {narrowest:12.2f} {drop:8.2f}  {levels}")
        lines += ["", "RETURNS INTO THE PLANE", f"{'return':28} {'um':>6} {'cuts':>6} {'pH':>6} {'ohm':>7}"]
        for name, length, cuts, inductance, resistance in self.returns:
            lines.append(f"{name:28} {length:6.1f} {cuts:6d} {inductance:6.2f} {resistance:7.3f}")
        if self.straps:
            lines += ["", "STRAPS", f"{'strap':28} {'pH':>6} {'ohm':>7}  path"]
            for name, node_a, node_b, inductance, resistance, what in self.straps:
                lines.append(f"{name:28} {inductance:6.2f} {resistance:7.3f}  {node_a} to {node_b}, {what}")
        return "\n".join(lines)


LEDGER = Ledger()


def straps_spice(ledger, generator):
    lines = [f"* Generated by {generator} from the drawn core; regenerate with make gds, never edit.",
             "* Series coils of the RF paths and own-pin returns that the capacitance-only extraction",
             f"* cannot see: {PH_PER_UM} pH per um of top metal over the plane, and the via arrays.",
             "* Each line sits inside the hiltor_fe subcircuit, which includes this file."]
    for name, node_a, node_b, inductance, resistance, what in ledger.straps:
        lines.append(f"XS{name} {node_a} {node_b} coil l={inductance:.2f}p rdc={resistance:.4f} $ {what}")
    if ledger.shunts:
        lines.append("* Shunt capacitors carry the fill's capacitance at each pin that gains over 2 fF.")
    for name, node, capacitance, what in ledger.shunts:
        lines.append(f"CF{name} {node} gnd {capacitance:.2f}f $ {what}")
    return "\n".join(lines) + "\n"
