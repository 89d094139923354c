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

import rc_network


class MergeError(Exception):
    pass


def value(text, where):
    try:
        return rc_network.number(text, where)
    except rc_network.NetworkError as error:
        raise MergeError(str(error)) from None


# ngspice ends a line at a '$' that follows white space
INLINE_COMMENT = re.compile(r"\s\$.*$")


def logical_lines(path):
    """Lines with continuations joined and inline comments cut, numbered by their first line."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = INLINE_COMMENT.sub("", raw).rstrip()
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

    Each body entry is (raw lines, Mos, Instance or None).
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
                fingers = evaluate(values["nf"], params, where) if "nf" in values else 1
                device = Mos(words[0], pins[-1], *pins[:4], evaluate(values["w"], params, where), round(fingers))
            else:
                device = Instance(words[0], pins[-1], pins[:-1])
        elif head[0] in "rcm":
            nets.update(words[1:3] if head[0] in "rc" else words[1:5])
        body.append((raw, device))
    raise MergeError(f"{path}: no complete subcircuit {cell}")


class Mos:
    def __init__(self, name, model, drain, gate, source, bulk, width, fingers=1):
        self.name, self.model = name, model
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.width, self.fingers = width, fingers


class Instance:
    """A subcircuit instance other than a MOS, whose pins the rc merge renames."""

    def __init__(self, name, model, pins):
        self.name, self.model, self.pins = name, model, pins
        self.renamed = list(pins)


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
    devices = [device for _, device in body if isinstance(device, Mos)]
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


JUNCTION_WORD = re.compile(r"\s+(?:ad|as|pd|ps)\s*=\s*(?:\{[^}]*\}|\S+)", re.IGNORECASE)


def write_netlist(out, header, cell, ports, body_lines, sections):
    lines = [header, f".subckt {cell} {' '.join(ports)}"] + body_lines
    for title, entries in sections:
        lines += ["", f"* {title}"] + entries
    lines.append(f".ends {cell}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


def junction_line(areas):
    drain_area, source_area, drain_perimeter, source_perimeter = areas
    return f"+ ad={drain_area:.6g} as={source_area:.6g} pd={drain_perimeter:.6g} ps={source_perimeter:.6g}"


def merge(schematic, extracted, out, cell):
    """Schematic devices with every capacitor of Magic's C-only extraction."""
    ports, nets, body = read_schematic(schematic, cell)
    capacitors, junctions = read_extracted(extracted, cell, ports, nets)
    areas = junction_areas(body, junctions)
    lines = []
    for raw, device in body:
        if not isinstance(device, Mos):
            lines += raw
            continue
        kept = [JUNCTION_WORD.sub("", INLINE_COMMENT.sub("", line)) for line in raw]
        lines += [line for line in kept if line.strip() != "+"]
        lines.append(junction_line(areas[device.name]))
    write_netlist(out, f"* {cell}: generated by layout/merge_extracted.py from {schematic} and {extracted}",
                  cell, ports, lines,
                  [("Extracted capacitance",
                    [f"{name} {first} {second} {farad:.6e}" for name, first, second, farad in capacitors])])
    return sum(farad for *_, farad in capacitors), len(capacitors)


# ----------------------------------------------------------------------------
# Merged from the rc netlist
# ----------------------------------------------------------------------------
# The fingers of each schematic device are taken in groups of like gate
# resistance, and the rc network is reduced onto the groups' terminals, the
# ports, the other devices' terminals and the labelled nets. Capacitors move
# onto those nodes with each end's DC weights, so a capacitor that sits
# behind part of a gate or source path stays behind that part.
POLY_STEP = 0.2
SMALL_CONDUCTANCE = 1e-7
SMALL_CAPACITANCE = 1e-19


def finger_groups(devices, fingers, networks, groups):
    """Fingers of each schematic MOS device, split into groups of like gate path.

    devices are the schematic's MOS instances, fingers Magic's. Returns the
    group instances as (device, name, fingers) and the dummy fingers, whose
    terminals all lie on one net.
    """
    by_signature = defaultdict(list)
    for device in devices:
        by_signature[(device.model, device.gate, frozenset((device.drain, device.source)))].append(device)
    members, dummies = defaultdict(list), []
    for finger in fingers:
        nets = {rc_network.base(finger.drain), rc_network.base(finger.source)}
        if len(nets) == 1:
            dummies.append(finger)
            continue
        key = (finger.model, rc_network.base(finger.gate), frozenset(nets))
        if key not in by_signature:
            raise MergeError(f"finger {finger.name} ({finger.model}, gate {key[1]}) has no schematic device")
        members[key].append(finger)
    instances = []
    for key, owners in by_signature.items():
        found = members.get(key, [])
        expected = sum(owner.fingers for owner in owners)
        if len(found) != expected:
            raise MergeError(f"{owners[0].name}: {len(found)} extracted fingers against {expected} in the schematic")
        count = min(groups, len(found))
        count = max(count - count % len(owners), len(owners))
        found.sort(key=networks[key[1]].get)
        size = len(found) / count
        chunks = [found[round(index * size):round((index + 1) * size)] for index in range(count)]
        per_owner = count // len(owners)
        for index, owner in enumerate(owners):
            mine = chunks[index * per_owner:(index + 1) * per_owner]
            if sum(len(chunk) for chunk in mine) != owner.fingers:
                raise MergeError(f"{owner.name}: groups of {[len(chunk) for chunk in mine]} fingers "
                                 f"do not make its {owner.fingers}")
            for number, chunk in enumerate(mine, 1):
                instances.append((owner, f"{owner.name}_{number}", chunk))
    return instances, dummies


def merge_rc(schematic, rc_path, out, cell, groups):
    """Schematic devices in finger groups on a reduction of the rc netlist."""
    ports, nets, body = read_schematic(schematic, cell)
    network = rc_network.tie_bodies(rc_network.distribute(rc_network.read(rc_path)))
    if network.ports != ports:
        raise MergeError(f"{rc_path}: ports {' '.join(network.ports)} differ from the schematic's {' '.join(ports)}")
    devices = [device for _, device in body if isinstance(device, Mos)]
    others = [device for _, device in body if isinstance(device, Instance)]

    # Anchors: each port, and each other device's pin on its net
    anchor_of, retained = {}, {}
    for port in ports:
        retained[port] = port
        anchor_of[port] = port
    extracted_others = list(network.devices)
    for device in others:
        match = next((item for item in extracted_others
                      if item[2] == device.model and [rc_network.base(pin) for pin in item[1]] == device.pins), None)
        if match is None:
            raise MergeError(f"{device.name} ({device.model} on {' '.join(device.pins)}) is not in {rc_path}")
        extracted_others.remove(match)
        for index, node in enumerate(match[1]):
            name = retained.get(node) or f"{device.pins[index]}_{device.name}"
            retained[node] = name
            device.renamed[index] = name
            anchor_of.setdefault(device.pins[index], node)
    if extracted_others:
        raise MergeError(f"{rc_path}: {extracted_others[0][0]} has no schematic device")
    for net in nets:
        if net not in retained and any(node == net for resistor in network.resistors
                                       for node in (resistor.first, resistor.second)):
            retained[net] = net

    # Groups of like gate path from each gate net's anchor
    gate_nets = {rc_network.base(finger.gate) for finger in network.fingers}
    paths = {}
    for net in gate_nets:
        resistors = [resistor for resistor in network.resistors if rc_network.base(resistor.first) == net]
        anchor = anchor_of.get(net)
        if anchor is None:
            raise MergeError(f"gate net {net} has neither port nor device terminal to reach it from")
        nodes = {finger.gate: None for finger in network.fingers if rc_network.base(finger.gate) == net}
        figures = rc_network.driving_points(resistors, anchor, list(nodes))
        paths[net] = {finger: figures[finger.gate] for finger in network.fingers if finger.gate in figures}
    instances, dummies = finger_groups(devices, network.fingers, paths, groups)

    # Each group's terminals become one node. Neighbouring fingers share a
    # diffusion, so a node already taken by another group stays with it, and
    # a group left with no node of its own for a pin joins the group that
    # took its first one.
    pins_of = {}
    for device, name, chunk in instances:
        pins, taken = {}, {}
        for finger in chunk:
            for node, role in _roles(finger, device):
                own = f"{name}_{role}"
                if node not in retained:
                    retained[node] = own
                taken.setdefault(role, retained[node])
                if retained[node] == own:
                    taken[role] = own
        for role in "dgsb":
            pins[role] = taken[role]
        pins_of[name] = pins

    # Reduction at the typical poly and with it raised, for the poly part
    names, typical, weights = rc_network.reduce(network.resistors, retained)
    _, raised, _ = rc_network.reduce(network.resistors, retained, 1.0 + POLY_STEP)
    wires, poly_lines = [], []
    for (first, second), conductance in sorted(typical.items()):
        if conductance < SMALL_CONDUCTANCE:
            continue
        ohm = 1.0 / conductance
        poly = (1.0 / raised[(first, second)] - ohm) / POLY_STEP if raised.get((first, second), 0) > 0 else 0.0
        poly = min(max(poly, 0.0), ohm)
        metal = ohm - poly
        tag = f"{first}_{second}"
        if poly > 1e-6 * ohm and metal > 1e-6 * ohm:
            wires.append(f"Rw_{tag} {first} {tag}_p {metal:.6g}")
            poly_lines.append(rc_network.poly_line(f"Rg_{tag}", f"{tag}_p", second, poly))
        elif poly > 1e-6 * ohm:
            poly_lines.append(rc_network.poly_line(f"Rg_{tag}", first, second, poly))
        else:
            wires.append(f"Rw_{tag} {first} {second} {metal:.6g}")

    # Capacitors onto the kept nodes
    moved = defaultdict(float)
    for name, first, second, farad in network.capacitors:
        for node in (first, second):
            if node not in weights:
                raise MergeError(f"capacitor {name} on {node}, which reaches no kept node")
        for near, share in weights[first].items():
            for far, other in weights[second].items():
                if near != far and share * other > 0:
                    moved[tuple(sorted((near, far)))] += farad * share * other
    capacitors = [(f"C{index}", first, second, farad)
                  for index, ((first, second), farad) in enumerate(sorted(moved.items())) if farad > SMALL_CAPACITANCE]

    # Junctions: each group's own fingers and a width share of the dummies'
    areas = {name: [0.0, 0.0, 0.0, 0.0] for _, name, _ in instances}
    for device, name, chunk in instances:
        for finger in chunk:
            sides = ("ad", "as", "pd", "ps") if _drain_first(finger, device) else ("as", "ad", "ps", "pd")
            for index, key in enumerate(sides):
                areas[name][index] += finger.values[key]
    for dummy in dummies:
        net = rc_network.base(dummy.drain)
        sharing = [(name, index, sum(finger.values["w"] for finger in chunk))
                   for device, name, chunk in instances if device.model == dummy.model
                   for index, pin in ((0, device.drain), (1, device.source)) if pin == net]
        if not sharing:
            raise MergeError(f"dummy {dummy.name} on {net} shares no net with a schematic device")
        total = sum(width for *_, width in sharing)
        for name, index, width in sharing:
            areas[name][index] += (dummy.values["ad"] + dummy.values["as"]) * width / total
            areas[name][index + 2] += (dummy.values["pd"] + dummy.values["ps"]) * width / total

    # Netlist
    lines = []
    for raw, device in body:
        if device is None:
            lines += raw
        elif isinstance(device, Instance):
            words = raw[0].split()
            lines += [" ".join([words[0]] + device.renamed + words[1 + len(device.pins):])] + raw[1:]
        else:
            words = [word for word in raw[0].split()[6:]
                     if not re.match(r"(?:w|nf|ad|as|pd|ps)\s*=", word, re.IGNORECASE)]
            for owner, name, chunk in instances:
                if owner is not device:
                    continue
                pins = pins_of[name]
                width = sum(finger.values["w"] for finger in chunk)
                lines.append(" ".join([name, pins["d"], pins["g"], pins["s"], pins["b"], device.model,
                                       f"w={width:.6g}", *words, f"nf={len(chunk)}"]))
                lines.append(junction_line(areas[name]))
    write_netlist(out, f"* {cell}: generated by layout/merge_extracted.py from {schematic} and {rc_path}, "
                       f"{groups} finger groups a device, gate fingers distributed, bodies tied",
                  cell, ports, lines,
                  [("Wire networks, reduced", wires),
                   ("Gate finger poly, reduced", poly_lines),
                   ("Extracted capacitance, moved onto the kept nodes",
                    [f"{name} {first} {second} {farad:.6e}" for name, first, second, farad in capacitors])])
    return sum(farad for *_, farad in capacitors), len(capacitors)


def _drain_first(finger, device):
    """Whether Magic lists the finger's drain where the schematic device has it."""
    return rc_network.base(finger.drain) == device.drain


def _roles(finger, device):
    """(node, role) of a finger's terminals, drain and source as the schematic device has them."""
    if _drain_first(finger, device):
        drain, source = finger.drain, finger.source
    else:
        drain, source = finger.source, finger.drain
    return [(drain, "d"), (finger.gate, "g"), (source, "s"), (finger.bulk, "b")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the schematic's devices with Magic's parasitics")
    parser.add_argument("cell")
    parser.add_argument("--schematic", default="spice/{cell}.spice")
    parser.add_argument("--extracted", default="build/extracted/{cell}.spice",
                        help="Magic's C-only netlist, or its rc netlist with --groups")
    parser.add_argument("--out", default="build/merged/{cell}.spice")
    parser.add_argument("--groups", type=int, default=0,
                        help="finger groups a device, reduced from an rc netlist (0: C-only merge)")
    args = parser.parse_args(argv)
    paths = [path.format(cell=args.cell) for path in (args.schematic, args.extracted, args.out)]
    if args.groups < 0:
        print(f"merge_extracted: --groups takes a count, not {args.groups}", file=sys.stderr)
        return 1
    try:
        if args.groups:
            total, count = merge_rc(*paths, args.cell, args.groups)
        else:
            total, count = merge(*paths, args.cell)
    except (MergeError, rc_network.NetworkError, OSError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    print(f"{paths[2]}: {count} capacitors, {total * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
