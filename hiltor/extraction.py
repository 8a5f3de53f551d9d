import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# Models whose lines are devices; every other instance is one of the project's subcircuits.
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
KIT_MODELS = MOS + ("npn13g2", "rppd", "cap_rfcmim", "cap_cmim")
JUNCTION = ("as", "ad", "ps", "pd")


class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model.lower()
        self.nets = nets
        self.params = params

    def line(self):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nets)} {self.model} {values}".rstrip()


def logical_lines(path):
    """The lines of a SPICE file and of the files it includes, comments and continuations folded."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
            continue
        if text.lower().startswith(".include"):
            lines += logical_lines(Path(path).parent / text.split()[1].strip("'\""))
            continue
        lines.append(text.strip())
    return lines


def split_instance(tokens):
    """Name, nets, model and parameters of an X line."""
    params = {}
    plain = []
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            plain.append(token)
    if len(plain) < 2:
        raise ValueError(f"unreadable instance: {' '.join(tokens)}")
    return tokens[0], [net.lower() for net in plain[:-1]], plain[-1], params


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for line in logical_lines(path):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            current = tokens[1].lower()
            subcircuits[current] = ([net.lower() for net in tokens[2:] if "=" not in net], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            if not head.startswith("x"):
                raise ValueError(f"{path}: only X lines are expected in {current}: {line}")
            subcircuits[current][1].append(tokens)
    return subcircuits


def flatten(subcircuits, top):
    """Every kit device of `top`, named and wired as the extraction names them (x1/n is x1_n)."""
    ports, body = subcircuits[top]
    devices = []

    def walk(lines, prefix, netmap, local_ports):
        for tokens in lines:
            name, nets, model, params = split_instance(tokens)
            mapped = []
            for net in nets:
                if net in netmap:
                    mapped.append(netmap[net])
                elif net in local_ports or not prefix:
                    mapped.append(net)
                else:
                    mapped.append(f"{prefix.lower()}_{net}")
            if model.lower() in subcircuits:
                child_ports, child_body = subcircuits[model.lower()]
                if len(child_ports) != len(mapped):
                    raise ValueError(f"{name}: {len(mapped)} nets for {len(child_ports)} ports of {model}")
                walk(child_body, name if not prefix else f"{prefix}_{name}", dict(zip(child_ports, mapped)), ())
            elif model.lower() in KIT_MODELS:
                devices.append(Device(name if not prefix else f"{prefix}_{name}", model, mapped, params))
            else:
                raise ValueError(f"{name}: unknown model {model}")

    walk(body, "", {}, set(ports))
    return ports, devices


def read_magic(path):
    ports = None
    devices, wiring = [], []
    for line in logical_lines(path):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            ports = [net.lower() for net in tokens[2:]]
        elif head.startswith("x"):
            name, nets, model, params = split_instance(tokens)
            devices.append(Device(name, model, nets, params))
        elif head.startswith("c") or head.startswith("rfloat"):
            wiring.append(tokens)
        elif head != ".ends":
            raise ValueError(f"{path}: unexpected line {line}")
    if ports is None:
        raise ValueError(f"{path}: no .subckt line")
    return ports, devices, wiring


def magnitude(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", value.lower())
    if not match:
        raise ValueError(f"unreadable value {value}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def shorted(device):
    return device.model in MOS and len(set(device.nets)) == 1


def same_terminals(magic, schematic, netmap):
    """Whether a drawn device sits on a schematic device's nets; a MOS source and drain or a resistor's ends may swap."""
    drawn = [netmap.get(net, net) for net in magic.nets]
    if drawn == schematic.nets:
        return True
    if magic.model in MOS:
        return [drawn[2], drawn[1], drawn[0], drawn[3]] == schematic.nets
    if magic.model == "rppd":
        return [drawn[1], drawn[0], drawn[2]] == schematic.nets
    return False


def name_inner_nets(magic_devices, schematic_devices, known):
    """Give the drawn nets that Magic could not name the schematic's names, through the devices on them."""
    netmap = {}
    taken = {net for device in magic_devices for net in device.nets if net in known}
    for _ in range(10):
        progress = False
        for device in magic_devices:
            unknown = [k for k, net in enumerate(device.nets) if net not in known and net not in netmap]
            if len(unknown) != 1:
                continue
            position = unknown[0]
            for candidate in schematic_devices:
                if candidate.model != device.model or candidate.nets[position] in taken:
                    continue
                others = all(
                    netmap.get(net, net) == candidate.nets[k]
                    for k, net in enumerate(device.nets) if k != position
                )
                if others:
                    netmap[device.nets[position]] = candidate.nets[position]
                    taken.add(candidate.nets[position])
                    progress = True
                    break
        if not progress:
            break
    return netmap


def own_extraction(schematic_path, magic_path, top):
    subcircuits = read_subcircuits(schematic_path)
    if top not in subcircuits:
        raise ValueError(f"{schematic_path}: no subcircuit {top}")
    ports, schematic = flatten(subcircuits, top)
    magic_ports, drawn, wiring = read_magic(magic_path)
    if magic_ports != ports:
        raise ValueError(f"the extraction's ports {magic_ports} differ from the schematic's {ports}")

    known = {net for device in schematic for net in device.nets} | set(ports)
    netmap = name_inner_nets(drawn, schematic, known)

    # Every drawn device goes to the schematic device on its nets; shorted dummies go nowhere.
    groups = defaultdict(list)
    for device in drawn:
        if shorted(device):
            continue
        matches = [index for index, candidate in enumerate(schematic) if candidate.model == device.model
                   and same_terminals(device, candidate, netmap)]
        if not matches:
            raise ValueError(f"drawn device {device.line()} has no schematic device on its nets")
        groups[tuple(matches)].append(device)

    # Parallel schematic devices on one set of nets share their drawn fingers in proportion.
    for indices, pieces in groups.items():
        if schematic[indices[0]].model not in MOS:
            continue
        share = 1.0 / len(indices)
        for key in JUNCTION:
            total = sum(magnitude(piece.params[key]) for piece in pieces if key in piece.params)
            for index in indices:
                scale = 1e-12 if key in ("as", "ad") else 1e-6
                unit = "p" if key in ("as", "ad") else "u"
                schematic[index].params[key] = f"{total * share / scale:.4g}{unit}"
        # The drawn wiring replaces the model's own layout estimate.
        for index in indices:
            if "pre_layout" in pieces[0].params:
                schematic[index].params["pre_layout"] = pieces[0].params["pre_layout"]
    missing = [device.name for index, device in enumerate(schematic)
               if not any(index in indices for indices in groups)]
    if missing:
        raise ValueError(f"schematic devices with nothing drawn on their nets: {', '.join(missing)}")

    lines = [f"* {top}: schematic devices on the drawn connectivity, with the wiring capacitance",
             "* that Magic extracted (written by hiltor/extraction.py from the two netlists)",
             f".subckt {top} {' '.join(ports)}"]
    lines += [device.line() for device in schematic]
    for tokens in wiring:
        lines.append(" ".join([tokens[0]] + [netmap.get(net.lower(), net) for net in tokens[1:3]] + tokens[3:]))
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Own extraction of a drawn cell")
    parser.add_argument("schematic")
    parser.add_argument("magic")
    parser.add_argument("out")
    parser.add_argument("--top", default="hiltor_core")
    args = parser.parse_args(argv)
    try:
        text = own_extraction(args.schematic, args.magic, args.top)
    except (OSError, ValueError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
