#!/usr/bin/env python3
# ============================================================================
# merge_extracted.py    Schematic devices with Magic's extracted parasitics
# ============================================================================
import argparse
import ast
import operator
import re
import sys
from collections import defaultdict
from pathlib import Path

import gate_path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: '{text}' is no number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(path):
    """Lines with continuations joined, numbered by their first line."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.rstrip()
        if text.startswith("+"):
            if not lines:
                raise MergeError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:], lines[-1][2] + [raw])
        else:
            lines.append((number, text, [raw]))
    return lines


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def read_schematic(path, cell):
    """Ports, nets, the raw body lines and the MOS instances of one subcircuit.

    Each body entry is (raw lines, MOS instance or None).
    """
    ports, body, nets, params, inside = None, [], set(), {}, False
    for number, text, raw in logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        if not words:
            if inside:
                body.append((raw, None))
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
            nets.update(ports)
            continue
        if not inside:
            continue
        if head == ".ends":
            return ports, nets, body
        device = None
        if head == ".param":
            for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text[len(words[0]):]):
                params[name] = evaluate(expression, params, where)
        elif head.startswith("x"):
            pins = [word for word in words[1:] if "=" not in word]
            nets.update(pins[:-1])
            if is_mos(pins[-1]):
                if len(pins) != 5:
                    raise MergeError(f"{where}: MOS instance without four pins '{text}'")
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                if "w" not in values:
                    raise MergeError(f"{where}: MOS instance without w '{text}'")
                device = Mos(words[0], pins[-1], *pins[:4], evaluate(values["w"], params, where))
        elif head[0] in "rcm":
            nets.update(words[1:3] if head[0] in "rc" else words[1:5])
        body.append((raw, device))
    raise MergeError(f"{path}: no complete subcircuit {cell}")


class Mos:
    def __init__(self, name, model, drain, gate, source, bulk, width):
        self.name, self.model = name, model
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.width = width


def is_mos(model):
    return re.search(r"__[np]fet_", model) is not None


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, params, where):
    """Value of a number or a {arithmetic} expression of earlier .param names."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    else:
        return value(text, where)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in params:
            return params[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise MergeError(f"{where}: cannot evaluate '{expression}'")
    try:
        return walk(ast.parse(text, mode="eval"))
    except SyntaxError as error:
        raise MergeError(f"{where}: cannot evaluate '{expression}'") from error


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------
def read_extracted(path, cell, ports, nets):
    """Every capacitor of the extracted subcircuit, and the junction area and
    perimeter of each (model, net) of its MOS devices, checked against the
    schematic's nets."""
    capacitors, inside, seen_ports = [], False, None
    junctions = defaultdict(lambda: [0.0, 0.0])
    wholes = defaultdict(lambda: [0.0, 0.0])
    for number, text, _ in logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside or len(words) < 2 or words[1] != cell:
                raise MergeError(f"{where}: unexpected subcircuit line '{text}'")
            seen_ports, inside = words[2:], True
        elif head == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends outside the subcircuit")
            inside = False
        elif not inside:
            raise MergeError(f"{where}: line outside the subcircuit '{text}'")
        elif head.startswith("x"):
            pins = [word for word in words[1:] if "=" not in word]
            if not pins or not is_mos(pins[-1]):
                continue
            if len(pins) != 5:
                raise MergeError(f"{where}: MOS line cannot be parsed '{text}'")
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            for net in pins[:4]:
                if net not in nets:
                    raise MergeError(f"{where}: net '{net}' is not in the schematic")
            for net, area, perimeter in ((pins[0], "ad", "pd"), (pins[2], "as", "ps")):
                if area not in values or perimeter not in values:
                    raise MergeError(f"{where}: MOS line without {area} and {perimeter} '{text}'")
                figures = (value(values[area], where), value(values[perimeter], where))
                if area == "as" and pins[0] == pins[2]:
                    whole = wholes[(pins[-1], net)]
                    whole[:] = [max(whole[0], figures[0]), max(whole[1], figures[1])]
                    continue
                junction = junctions[(pins[-1], net)]
                junction[0] += figures[0]
                junction[1] += figures[1]
        elif head.startswith("c"):
            if len(words) != 4:
                raise MergeError(f"{where}: capacitor line cannot be parsed '{text}'")
            name, first, second, text_value = words
            for net in (first, second):
                if net not in nets:
                    raise MergeError(f"{where}: net '{net}' is not in the schematic")
            farad = value(text_value, where)
            if farad < 0:
                raise MergeError(f"{where}: negative capacitance '{text}'")
            capacitors.append((name, first, second, farad))
        else:
            raise MergeError(f"{where}: line cannot be parsed '{text}'")
    if seen_ports is None:
        raise MergeError(f"{path}: no subcircuit {cell}")
    if inside:
        raise MergeError(f"{path}: subcircuit {cell} has no .ends")
    if seen_ports != ports:
        raise MergeError(f"{path}: ports {' '.join(seen_ports)} differ from the schematic's {' '.join(ports)}")
    # Magic gives every terminal its share of a diffusion, but on the source
    # of a dummy whose drain and source share a node it writes the node's
    # whole junction in place of that share. A node takes the larger of its
    # shares' sum and that whole.
    for key, whole in wholes.items():
        junction = junctions[key]
        junction[:] = [max(junction[0], whole[0]), max(junction[1], whole[1])]
    return capacitors, dict(junctions)


# ----------------------------------------------------------------------------
# Merged netlist
# ----------------------------------------------------------------------------
def junction_areas(body, junctions):
    """(ad, as, pd, ps) of every schematic MOS from the extracted junctions.

    The junction on one (model, net), dummies' included, is shared among the
    schematic terminals on it in proportion to their devices' widths.
    """
    terminals = defaultdict(list)
    devices = [device for _, device in body if device]
    for device in devices:
        terminals[(device.model, device.drain)].append((device.name, "d", device.width))
        terminals[(device.model, device.source)].append((device.name, "s", device.width))
    for key in junctions:
        if key not in terminals:
            raise MergeError(f"extracted {key[0]} junction on net {key[1]} has no schematic device")
    areas = {device.name: {} for device in devices}
    for key, members in terminals.items():
        if key not in junctions:
            raise MergeError(f"no extracted {key[0]} junction on net {key[1]} for {members[0][0]}")
        area, perimeter = junctions[key]
        total = sum(width for *_, width in members)
        for name, side, width in members:
            areas[name][side] = (area * width / total, perimeter * width / total)
    return {name: (sides["d"][0], sides["s"][0], sides["d"][1], sides["s"][1]) for name, sides in areas.items()}


# ----------------------------------------------------------------------------
# Wire resistance of the power path
# ----------------------------------------------------------------------------
def rc_terminals(path):
    """Diffusion nodes of every MOS of an rc netlist, by (model, net, gate net)."""
    terminals = defaultdict(list)
    for number, text, _ in logical_lines(path):
        words = text.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        pins = [word for word in words[1:] if "=" not in word]
        if not pins or not is_mos(pins[-1]) or len(pins) != 5:
            continue
        drain, gate, source = pins[:3]
        if gate_path.base(drain) == gate_path.base(source):
            continue
        for node in (drain, source):
            terminals[(pins[-1], gate_path.base(node), gate_path.base(gate))].append(node)
    return terminals


def wire_resistors(body, ports, rc_path, nets):
    """Lumped wire resistance of each named net, read from Magic's rc netlist.

    On a port the diffusion terminals move behind one resistor to a node of
    their own. On an inner net between two groups of devices (model and gate
    net) the second group moves behind the resistor.
    """
    resistors, _, _ = gate_path.read_network(rc_path, gate_path.POLY_SHEET)
    terminals = rc_terminals(rc_path)
    moved, lumped = {}, []
    devices = [device for _, device in body if device]
    for net in nets:
        groups = []
        for device in devices:
            for side, pin in (("d", device.drain), ("s", device.source)):
                if pin == net and (device.model, device.gate) not in [key for key, _ in groups]:
                    groups.append(((device.model, device.gate), []))
                if pin == net:
                    dict(groups)[(device.model, device.gate)].append((device.name, side))
        if not groups:
            raise MergeError(f"net {net} has no MOS diffusion in the schematic")
        inner = f"{net}_w"
        if net in ports:
            nodes = [node for (model, gate), _ in groups for node in terminals.get((model, net, gate), [])]
            if not nodes:
                raise MergeError(f"no MOS diffusion on {net} in {rc_path}")
            ohm = gate_path.path_ohm(resistors, nodes, net, net)
            members = [member for _, group in groups for member in group]
        elif len(groups) == 2:
            (first, _), (second, members) = groups
            near = terminals.get((first[0], net, first[1]), [])
            far = terminals.get((second[0], net, second[1]), [])
            if not near or not far:
                raise MergeError(f"no MOS diffusion of both device groups on {net} in {rc_path}")
            joined = [("near" if a in near else a, "near" if b in near else b, value) for a, b, value in resistors]
            ohm = gate_path.path_ohm(joined, far, "near", net)
        else:
            raise MergeError(f"net {net} joins {len(groups)} device groups, which one resistor cannot stand for")
        for name, side in members:
            moved[(name, side)] = inner
        lumped.append((f"Rw_{net}", net, inner, ohm))
    return moved, lumped


# ----------------------------------------------------------------------------
# Gate paths
# ----------------------------------------------------------------------------
def gate_resistors(body, rc_path, paths):
    """Lumped resistance from a port to the MOS gates of a net, read from Magic's rc netlist.

    paths holds (net, port) pairs. A kit poly resistor that the schematic
    already places between port and net is taken off, because the schematic
    keeps it as a device.
    """
    resistors, gates, bodies = gate_path.read_network(rc_path, gate_path.POLY_SHEET)
    devices = [device for _, device in body if device]
    moved, lumped = {}, []
    for net, port in paths:
        members = [device.name for device in devices if device.gate == net]
        if not members:
            raise MergeError(f"net {net} drives no MOS gate in the schematic")
        ohm = gate_path.path_ohm(resistors, gates, port, net)
        if net != port:
            ohm -= sum(value for first, second, value in bodies
                       if {gate_path.base(first), gate_path.base(second)} == {gate_path.base(port), net})
        if ohm <= 0:
            raise MergeError(f"gate path of {net} from {port} is {ohm:.3g} ohm")
        for name in members:
            moved[(name, "g")] = f"{net}_g"
        lumped.append((f"Rg_{net}", net, f"{net}_g", ohm))
    return moved, lumped


def moved_line(raw, device, moved):
    """First line of a MOS instance with its terminals renamed as moved."""
    words = raw[0].split()
    pins = [moved.get((device.name, "d"), device.drain), moved.get((device.name, "g"), device.gate),
            moved.get((device.name, "s"), device.source), device.bulk]
    return [" ".join([words[0]] + pins + words[5:])] + raw[1:]


JUNCTION_WORD = re.compile(r"\s+(?:ad|as|pd|ps)\s*=\s*(?:\{[^}]*\}|\S+)", re.IGNORECASE)


def merge(schematic, extracted, out, cell, resistance=None, wire_nets=(), gate_paths=()):
    ports, nets, body = read_schematic(schematic, cell)
    capacitors, junctions = read_extracted(extracted, cell, ports, nets)
    areas = junction_areas(body, junctions)
    moved, lumped = wire_resistors(body, ports, resistance, wire_nets) if wire_nets else ({}, [])
    gate_moved, gate_lumped = gate_resistors(body, resistance, gate_paths) if gate_paths else ({}, [])
    moved.update(gate_moved)
    lines = [f"* {cell}: generated by layout/merge_extracted.py from {schematic} and {extracted}"
             + (f", wire resistance from {resistance}" if lumped or gate_lumped else ""),
             f".subckt {cell} {' '.join(ports)}"]
    for raw, device in body:
        if device is None:
            lines += raw
            continue
        if any(key[0] == device.name for key in moved):
            raw = moved_line(raw, device, moved)
        kept = [JUNCTION_WORD.sub("", line) for line in raw]
        lines += [line for line in kept if line.strip() != "+"]
        drain_area, source_area, drain_perimeter, source_perimeter = areas[device.name]
        lines.append(f"+ ad={drain_area:.6g} as={source_area:.6g} pd={drain_perimeter:.6g} ps={source_perimeter:.6g}")
    if lumped:
        lines.append("")
        lines.append("* Wire resistance of the power path")
        lines += [f"{name} {first} {second} {ohm:.6g}" for name, first, second, ohm in lumped]
    if gate_lumped:
        lines.append("")
        lines.append("* Gate paths beyond the schematic's resistors")
        lines += [f"{name} {first} {second} {ohm:.6g}" for name, first, second, ohm in gate_lumped]
    lines.append("")
    lines.append("* Extracted capacitance")
    lines += [f"{name} {first} {second} {farad:.6e}" for name, first, second, farad in capacitors]
    lines.append(f".ends {cell}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return sum(farad for *_, farad in capacitors), len(capacitors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the schematic's devices with Magic's capacitors")
    parser.add_argument("cell")
    parser.add_argument("--schematic", default="spice/{cell}.spice")
    parser.add_argument("--extracted", default="build/extracted/{cell}.spice")
    parser.add_argument("--out", default="build/merged/{cell}.spice")
    parser.add_argument("--resistance", help="Magic's rc netlist of the cell, for --wire")
    parser.add_argument("--wire", default="", help="nets, with commas between them, that get lumped wire resistance")
    parser.add_argument("--gate", default="",
                        help="NET:PORT pairs, with commas between them, whose gate path gets lumped resistance")
    args = parser.parse_args(argv)
    paths = [path.format(cell=args.cell) for path in (args.schematic, args.extracted, args.out)]
    wire_nets = [net for net in args.wire.split(",") if net]
    gate_paths = [tuple(pair.split(":", 1)) for pair in args.gate.split(",") if pair]
    if any(len(pair) != 2 or not all(pair) for pair in gate_paths):
        print(f"merge_extracted: --gate takes NET:PORT pairs, not '{args.gate}'", file=sys.stderr)
        return 1
    if (wire_nets or gate_paths) and not args.resistance:
        print("merge_extracted: --wire and --gate need --resistance", file=sys.stderr)
        return 1
    try:
        resistance = args.resistance.format(cell=args.cell) if args.resistance else None
        total, count = merge(*paths, args.cell, resistance, wire_nets, gate_paths)
    except (MergeError, gate_path.PathError, OSError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    print(f"{paths[2]}: {count} capacitors, {total * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
