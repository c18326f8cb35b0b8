"""Extracted netlist ports and resistor shorting."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from oglit import models

# rounding of the capacitances that Magic writes, relative and in farads
ROUNDING = 1e-3
STEP = 1e-20
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def logical_lines(path):
    """Yield (line number, text) with continuation lines joined."""
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from error
    number, text = None, None
    for index, line in enumerate(raw, start=1):
        if line.startswith("+"):
            if text is None:
                raise NetlistError(f"{path}:{index}: continuation line with nothing to continue")
            text += " " + line[1:]
            continue
        if text is not None:
            yield number, text
        number, text = index, line
    if text is not None:
        yield number, text


def subckt_ports(path, cell):
    """Return (line number, ports) of the .subckt card for cell in a SPICE or CDL file."""
    found = None
    for number, text in logical_lines(path):
        fields = text.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1] != cell:
            continue
        if found is not None:
            raise NetlistError(f"{path}:{number}: second .subckt {cell} (first at line {found[0]})")
        ports = [field for field in fields[2:] if "=" not in field]
        if not ports:
            raise NetlistError(f"{path}:{number}: .subckt {cell} has no ports")
        if len(set(ports)) != len(ports):
            raise NetlistError(f"{path}:{number}: .subckt {cell} repeats a port")
        found = (number, ports)
    if found is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return found


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (1.5k, 0.2f), or None."""
    found = NUMBER.fullmatch(text)
    if found is None:
        return None
    scale = SCALE[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


@dataclass
class Shorting:
    """Element counts before and after shorting."""

    resistors: int = 0
    capacitors: int = 0
    shorted: int = 0
    kept_resistors: int = 0
    kept_capacitors: int = 0
    nodes: int = 0
    kept_nodes: int = 0


def element_nodes(fields, path, number):
    """Positions of the node fields of an element card."""
    kind = fields[0][0].upper()
    if kind in "RC":
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: {fields[0]} needs two nodes and a value")
        return [1, 2]
    if kind == "D":
        return [1, 2]
    if kind == "M":
        return [1, 2, 3, 4]
    if kind == "X":
        positional = [index for index, word in enumerate(fields) if "=" not in word]
        if len(positional) < 3:
            raise NetlistError(f"{path}:{number}: {fields[0]} has no nodes or no subcircuit name")
        return positional[1:-1]
    raise NetlistError(f"{path}:{number}: element {fields[0]} is not handled by the shorting")


def subckt_body(cards, path, cell, number):
    """Return (start, end, body) of the subcircuit whose card is at line `number`.

    body holds (line, (fields, node positions), trailing comment) for each element card
    and (line, None, text) for each comment line between the .subckt card and .ends.
    """
    start = next(index for index, (line, _) in enumerate(cards) if line == number)
    end = next((index for index in range(start + 1, len(cards))
                if cards[index][1].split()[:1] and cards[index][1].split()[0].lower() == ".ends"), None)
    if end is None:
        raise NetlistError(f"{path}: .subckt {cell} at line {number} has no .ends")

    # split each element card into its code and its trailing comment
    body = []
    for line, text in cards[start + 1:end]:
        code, dollar, comment = text.partition(" $")
        fields = code.split()
        if not fields or fields[0].startswith("*"):
            body.append((line, None, text))
            continue
        if fields[0].startswith("."):
            raise NetlistError(f"{path}:{line}: {fields[0]} inside .subckt {cell} is not handled")
        body.append((line, (fields, element_nodes(fields, path, line)), dollar + comment))
    return start, end, body


ELEMENTS = {"R": ("resistor", "ohms"), "C": ("capacitor", "farads")}


def valued(body, kind, path):
    """Yield (line, fields, value) of every resistor (kind R) or capacitor (kind C) of a subcircuit body."""
    noun, unit = ELEMENTS[kind]
    for line, element, _ in body:
        if element is None or element[0][0][0].upper() != kind:
            continue
        fields = element[0]
        value = spice_number(fields[3])
        if value is None or value < 0:
            raise NetlistError(f"{path}:{line}: {noun} {fields[0]} has no value in {unit} ({fields[3]!r})")
        yield line, fields, value


def short_cards(cards, path, cell, below):
    """Merge the two nodes of every resistor below `below` ohms; return the new cards and the counts.

    Resistors and capacitors whose two ends land on one node are dropped. A merged node
    takes the port name when it holds a port, otherwise the name seen first.
    """
    if below < 0:
        raise NetlistError(f"{path}: shorting threshold {below} ohms is negative")
    number, ports = subckt_ports(path, cell)
    ports = set(ports)
    start, end, body = subckt_body(cards, path, cell, number)

    # rank each node: ports first, then by first appearance
    order = {}
    for _, element, _ in body:
        if element is not None:
            fields, nodes = element
            for index in nodes:
                order.setdefault(fields[index], len(order))
    counts = Shorting(nodes=len(order))
    parent = {node: node for node in order}

    def rank(node):
        return (node not in ports, order[node])

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # merge the ends of every resistor below the threshold
    for line, fields, value in valued(body, "R", path):
        counts.resistors += 1
        if value >= below:
            continue
        counts.shorted += 1
        first, second = root(fields[1]), root(fields[2])
        if first == second:
            continue
        if first in ports and second in ports:
            raise NetlistError(f"{path}:{line}: resistor {fields[0]} of {fields[3]} ohms "
                               f"joins ports {first} and {second}")
        keep, lose = sorted((first, second), key=rank)
        parent[lose] = keep

    # rename the nodes and drop the elements that closed on themselves
    out = list(cards[:start + 1])
    kept_nodes = set()
    for line, element, comment in body:
        if element is None:
            out.append((line, comment))
            continue
        fields, nodes = element
        fields = list(fields)
        for index in nodes:
            fields[index] = root(fields[index])
        kind = fields[0][0].upper()
        if kind == "C":
            counts.capacitors += 1
        if kind in "RC" and fields[1] == fields[2]:
            continue
        if kind == "R":
            counts.kept_resistors += 1
        if kind == "C":
            counts.kept_capacitors += 1
        kept_nodes.update(fields[index] for index in nodes)
        out.append((line, " ".join(fields) + comment))
    counts.kept_nodes = len(kept_nodes)
    out.extend(cards[end:])
    return out, counts


def short_netlist(raw, cell, below, out):
    """Write raw to out with every resistor below `below` ohms shorted; return the counts."""
    cards, counts = short_cards(list(logical_lines(raw)), raw, cell, below)
    Path(out).write_text("\n".join(text for _, text in cards) + "\n")
    return counts


def nets_of(body):
    """Map each node to its net, the nodes that resistors join; return it and the nets that hold a resistor.

    A net is named by its member without a Magic suffix (A for A.t3 and A.n1).
    """
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    networks = set()
    for _, element, _ in body:
        if element is None:
            continue
        fields, nodes = element
        for index in nodes:
            root(fields[index])
        if fields[0][0].upper() == "R":
            first, second = root(fields[1]), root(fields[2])
            parent[second] = first
    # name each net
    members = {}
    for node in parent:
        members.setdefault(root(node), []).append(node)
    name = {top: min(nodes, key=lambda node: ("." in node, len(node), node)) for top, nodes in members.items()}
    net = {node: name[root(node)] for node in parent}
    for _, element, _ in body:
        if element is not None and element[0][0][0].upper() == "R":
            networks.add(net[element[0][1]])
    return net, networks


@dataclass
class Coupling:
    """Substrate capacitance taken off each net with a network, in farads."""

    removed: dict


def count_coupling_once(cards, path, cell, substrate):
    """Remove from each net with a resistor network the substrate capacitance that repeats its coupling.

    Magic's extresist gives the nodes of every network it builds substrate capacitors that add
    up to the net's coupling capacitance, while ext2spice still writes the coupling
    capacitors. Every substrate capacitor of such a net is scaled by one factor, so that
    the net's substrate capacitance falls by its coupling and each node keeps the share
    that Magic gave it. Returns the new cards and a Coupling.
    """
    number, _ = subckt_ports(path, cell)
    start, end, body = subckt_body(cards, path, cell, number)
    net, networks = nets_of(body)
    if substrate not in net:
        raise NetlistError(f"{path}: .subckt {cell} has no substrate node {substrate}")
    ground = net[substrate]

    # substrate and coupling capacitance of each net
    to_substrate, coupling = {}, {}
    for line, fields, value in valued(body, "C", path):
        first, second = net[fields[1]], net[fields[2]]
        if first == second:
            continue
        if ground in (first, second):
            other = second if first == ground else first
            to_substrate[other] = to_substrate.get(other, 0.0) + value
            continue
        for one in (first, second):
            coupling[one] = coupling.get(one, 0.0) + value

    # one factor a net, refused when the substrate capacitance cannot hold the coupling
    factors, removed = {}, {}
    for name in sorted(networks - {ground}):
        repeated = coupling.get(name, 0.0)
        if repeated == 0:
            continue
        held = to_substrate.get(name, 0.0)
        if held < repeated * (1 - ROUNDING) - STEP:
            raise NetlistError(f"{path}: net {name} of {cell} has {held * 1e15:.5g} fF to {substrate},"
                               f" less than its coupling of {repeated * 1e15:.5g} fF")
        factors[name] = max(held - repeated, 0.0) / held
        removed[name] = held - held * factors[name]

    # rewrite the substrate capacitors of those nets
    out = list(cards[:start + 1])
    for line, element, comment in body:
        if element is None:
            out.append((line, comment))
            continue
        fields = list(element[0])
        if fields[0][0].upper() == "C":
            first, second = net[fields[1]], net[fields[2]]
            other = second if first == ground else first if second == ground else None
            if other in factors and first != second:
                fields[3] = f"{spice_number(fields[3]) * factors[other] * 1e15:.6g}f"
        out.append((line, " ".join(fields) + comment))
    out.extend(cards[end:])
    return out, Coupling(removed)


def diffusion_sheets(path):
    """Sheet resistance in ohms a square of n and p device diffusion, from the first extract style of a Magic tech file.

    Magic gives resist values in milliohms a square. The first resist line that names
    *ndiff or *pdiff belongs to the nominal variant.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from error
    sheets, inside = {}, False
    for number, line in enumerate(lines, start=1):
        fields = line.split("#")[0].split()
        if fields == ["extract"]:
            inside = True
        elif inside and fields == ["end"]:
            break
        found = RESIST.match(line) if inside else None
        if found is None:
            continue
        types = found.group(2).split(",")
        for polarity, name in (("n", "*ndiff"), ("p", "*pdiff")):
            if name in types and polarity not in sheets:
                value = int(found.group(4)) / 1000
                if value <= 0:
                    raise NetlistError(f"{path}:{number}: {name} has no sheet resistance")
                sheets[polarity] = value
    missing = [name for polarity, name in (("n", "*ndiff"), ("p", "*pdiff")) if polarity not in sheets]
    if missing:
        raise NetlistError(f"{path}: no resist line of the extract section names {' or '.join(missing)}")
    return sheets


def set_diffusion_squares(cards, path, cell, terms, sheets):
    """Give every device of the combined kind nrd and nrs such that its model's rsh times them is its diffusion alone.

    The diffusion is the tech file's sheet times the model's own default squares (0.14/w),
    so that the contacts, which the network holds, are not counted again in the model.
    A device whose model has no extrinsic term keeps its default. Returns the new cards
    and the number of devices given squares.
    """
    number, _ = subckt_ports(path, cell)
    start, end, body = subckt_body(cards, path, cell, number)
    out, count = list(cards[:start + 1]), 0
    for line, element, comment in body:
        if element is None:
            out.append((line, comment))
            continue
        fields = element[0]
        if fields[0][0].upper() != "X" or len(element[1]) != 4:
            out.append((line, " ".join(fields) + comment))
            continue
        positional = [word for word in fields if "=" not in word]
        device = positional[-1]
        if device not in terms:
            raise NetlistError(f"{path}:{line}: device {device} has no extrinsic resistance from the models")
        instance = {}
        for word in fields[len(positional):]:
            key, _, value = word.partition("=")
            instance[key.lower()] = spice_number(value)
        if "nrd" in instance or "nrs" in instance:
            raise NetlistError(f"{path}:{line}: {fields[0]} sets nrd or nrs already")
        try:
            rsh, drain, source = terms[device].resistances(instance)
        except ValueError as error:
            raise NetlistError(f"{path}:{line}: {fields[0]}: {error}") from error
        if rsh is not None:
            sheet = sheets[terms[device].polarity]
            fields = [*fields, f"nrd={sheet * drain / rsh:.6g}", f"nrs={sheet * source / rsh:.6g}"]
            count += 1
        out.append((line, " ".join(fields) + comment))
    out.extend(cards[end:])
    return out, count


@dataclass
class Repairs:
    """How each resistance and capacitance is counted once.

    substrate names the node whose capacitors repeat the coupling (None keeps them), and
    terms and sheets set each device's diffusion squares (None keeps the model's default).
    """

    substrate: str | None = None
    terms: dict | None = None
    sheets: dict | None = None


@dataclass
class Written:
    """What order_ports did to a netlist."""

    ports: list
    shorting: Shorting | None = None
    coupling: Coupling | None = None
    squares: int | None = None


def order_ports(raw, cdl, cell, out, short_below=0, repairs=None):
    """Write raw to out with the .subckt port order of the CDL; return a Written.

    The repairs come first, on Magic's own node names. With short_below above zero,
    every resistor below that many ohms is then shorted.
    """
    _, wanted = subckt_ports(cdl, cell)
    number, extracted = subckt_ports(raw, cell)

    # refuse a port set that differs from the CDL
    missing = sorted(set(wanted) - set(extracted))
    extra = sorted(set(extracted) - set(wanted))
    if missing or extra:
        raise NetlistError(
            f"{raw}:{number}: ports of {cell} differ from {cdl}:"
            f" missing {missing or 'none'}, extra {extra or 'none'}"
        )

    # check the subcircuit is closed
    cards = list(logical_lines(raw))
    index = next(index for index, (line, _) in enumerate(cards) if line == number)
    if not any(text.lower().startswith(".ends") for _, text in cards[index:]):
        raise NetlistError(f"{raw}: .subckt {cell} at line {number} has no .ends")
    written = Written(wanted)

    # count the coupling and the contacts once
    repairs = repairs or Repairs()
    if repairs.substrate is not None:
        cards, written.coupling = count_coupling_once(cards, raw, cell, repairs.substrate)
    if repairs.terms is not None:
        cards, written.squares = set_diffusion_squares(cards, raw, cell, repairs.terms, repairs.sheets)

    # short the small resistors, then rewrite the .subckt card
    if short_below > 0:
        cards, written.shorting = short_cards(cards, raw, cell, short_below)
    card = f".subckt {cell} " + " ".join(wanted)
    text = "\n".join(card if line == number else text for line, text in cards) + "\n"
    Path(out).write_text(text)
    return written


@dataclass
class Network:
    """Elements of one extracted subcircuit, with node names as written."""

    ports: list
    resistors: list
    capacitors: list
    devices: dict


def read_network(path, cell):
    """Read the resistors, capacitors and transistors of cell in an extracted netlist.

    Transistors are the kit's four-terminal subcircuits (drain, gate, source, bulk) with
    their instance parameters.
    """
    cards = list(logical_lines(path))
    number, ports = subckt_ports(path, cell)
    start = next(index for index, (line, _) in enumerate(cards) if line == number)
    network = Network(ports, [], [], {})
    for line, text in cards[start + 1:]:
        fields = text.partition(" $")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            return network
        kind = fields[0][0].upper()
        nodes = [fields[index] for index in element_nodes(fields, path, line)]
        if kind in "RC":
            value = spice_number(fields[3])
            if value is None or value < 0:
                raise NetlistError(f"{path}:{line}: {fields[0]} has no value ({fields[3]!r})")
            (network.resistors if kind == "R" else network.capacitors).append((*nodes, value))
        elif kind == "X" and len(nodes) == 4:
            model = next(word for word in fields[5:] if "=" not in word)
            params = {}
            for word in fields[6:]:
                key, _, value = word.partition("=")
                params[key.lower()] = spice_number(value)
            network.devices[fields[0]] = (nodes, model, params)
    raise NetlistError(f"{path}: .subckt {cell} at line {number} has no .ends")


def effective_resistance(resistors, first, second):
    """Resistance in ohms between two nodes of a resistor network, or None when they are not joined."""
    if first == second:
        return 0.0
    neighbours = {}
    for a, b, ohms in resistors:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)

    # nodes joined to the first one
    joined, stack = {first}, [first]
    while stack:
        for node in neighbours.get(stack.pop(), []):
            if node not in joined:
                joined.add(node)
                stack.append(node)
    if second not in joined:
        return None

    # nodal analysis with the second node as reference
    index = {node: position for position, node in enumerate(sorted(joined - {second}))}
    conductance = numpy.zeros((len(index), len(index)))
    for a, b, ohms in resistors:
        if a not in joined or a == b:
            continue
        if ohms <= 0:
            raise NetlistError(f"resistor of {ohms} ohms between {a} and {b}")
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += 1 / ohms
                if other in index:
                    conductance[index[node], index[other]] -= 1 / ohms
    current = numpy.zeros(len(index))
    current[index[first]] = 1.0
    return float(numpy.linalg.solve(conductance, current)[index[first]])


def terminal_resistances(path, cell):
    """Resistance from each transistor's drain and source to the port of its net.

    Returns {instance: {"d": (port, ohms), "s": (port, ohms)}}; a terminal on an internal
    net, joined to no port by resistors, has the port None and the resistance None.
    """
    network = read_network(path, cell)
    found = {}
    for name, (nodes, _, _) in network.devices.items():
        found[name] = {}
        for terminal, node in (("d", nodes[0]), ("s", nodes[2])):
            port, ohms = None, None
            for candidate in network.ports:
                ohms = effective_resistance(network.resistors, node, candidate)
                if ohms is not None:
                    port = candidate
                    break
            found[name][terminal] = (port, ohms)
    return found


# Sheet resistances of the diffusion under device terminals, which the device models carry
DEVICE_DIFFUSION = ("*ndiff", "*pdiff", "*mvndiff", "*mvpdiff")
RESIST = re.compile(r"^(\s*resist\s+)\(([^)]*)\)(/\S+\s+)(\d+)(.*)$")
# Contacts to device diffusion, in milliohms a cut
DEVICE_CONTACTS = ("ndc", "pdc", "mvndc", "mvpdc")
CONTACT = re.compile(r"^(\s*contact\s+)([\w,]+)(\s+)(\d+)(.*)$")


def model_diffusion_tech(source, out, contacts=False):
    """Write a copy of a Magic tech file whose device diffusion has no sheet resistance; return the lines changed.

    Tap diffusion listed on the same line keeps its value on a line of its own. With
    contacts, the device diffusion contacts get no resistance either, which leaves them to
    the models' default extrinsic resistance; tap contacts keep theirs.
    """
    try:
        lines = Path(source).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{source}: cannot read ({error.strerror})") from error
    changed, text, cuts, section = [], [], [], None
    for number, line in enumerate(lines, start=1):
        fields = line.split("#")[0].split()
        if len(fields) == 1 and fields[0] != "end" and not line[:1].isspace():
            section = fields[0]

        # the wiring section has contact lines of another meaning
        found = RESIST.match(line)
        pattern, names = RESIST, DEVICE_DIFFUSION
        if found is None and contacts and section == "extract":
            found, pattern, names = CONTACT.match(line), CONTACT, DEVICE_CONTACTS
        types = found.group(2).split(",") if found else []
        device = [name for name in types if name in names]
        if not device:
            text.append(line)
            continue
        head, tail, value = found.group(1), found.group(3), found.group(4)
        opening, closing = ("(", ")") if pattern is RESIST else ("", "")
        text.append(f"{head}{opening}{','.join(device)}{closing}{tail}0{found.group(5)}")
        others = [name for name in types if name not in names]
        if others:
            text.append(f"{head}{opening}{','.join(others)}{closing}{tail}{value}{found.group(5)}")
        changed.append(number)
        if pattern is CONTACT:
            cuts.extend(device)
    named = {name for number in changed if RESIST.match(lines[number - 1])
             for name in RESIST.match(lines[number - 1]).group(2).split(",")}
    missing = [name for name in ("*ndiff", "*pdiff") if name not in named]
    if contacts:
        missing += [name for name in ("ndc", "pdc") if name not in cuts]
    if missing:
        kinds = "resist or contact" if contacts else "resist"
        raise NetlistError(f"{source}: no {kinds} line names {' or '.join(missing)}")
    Path(out).write_text("\n".join(text) + "\n")
    return changed


SUBSTRATE_CAPACITANCE = ("areacap", "perimc", "defaultareacap", "defaultperimeter")
OVERLAP_CAPACITANCE = ("overlap", "sideoverlap", "defaultoverlap", "defaultsideoverlap")


def tech_aliases(lines):
    """Alias name to its type names, from the aliases section of a Magic tech file."""
    aliases, inside = {}, False
    for line in lines:
        fields = line.split()
        if fields == ["aliases"]:
            inside = True
        elif inside and fields == ["end"]:
            break
        elif inside and len(fields) == 2 and not fields[0].startswith("#"):
            aliases[fields[0]] = fields[1].split(",")
    return aliases


def expand(names, aliases, depth=0):
    """Type names of a comma list, with aliases expanded and a leading * dropped."""
    if depth > 20:
        raise NetlistError(f"aliases nest too deep at {names}")
    found = set()
    for name in names.split(","):
        name = name.strip().lstrip("*").split("/")[0]
        if name in aliases:
            found |= expand(",".join(aliases[name]), aliases, depth + 1)
        elif name:
            found.add(name)
    return found


def junction_lines(path):
    """Lines of a Magic tech file's extract section that give device diffusion a capacitance to the substrate or a well.

    The device models carry that junction through ad, as, pd and ps, so any such line
    would count it twice. Returns (line number, text) for each.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from error
    aliases = tech_aliases(lines)
    if not aliases:
        raise NetlistError(f"{path}: no aliases section")
    found, inside, seen = [], False, False
    for number, line in enumerate(lines, start=1):
        fields = line.split("#")[0].split()
        if fields == ["extract"]:
            inside = seen = True
            continue
        if not inside or not fields:
            continue
        if fields == ["end"]:
            inside = False
            continue
        kind = fields[0]
        if kind not in SUBSTRATE_CAPACITANCE + OVERLAP_CAPACITANCE or len(fields) < 3:
            continue
        if not expand(fields[1], aliases) & {"ndiff", "pdiff", "mvndiff", "mvpdiff"}:
            continue
        if kind in OVERLAP_CAPACITANCE:
            bottom = expand(fields[3], aliases) if len(fields) > 4 else set()
            if not any("well" in name or name in ("pwell", "nwell", "isosub") for name in bottom):
                continue
        found.append((number, line.strip()))
    if not seen:
        raise NetlistError(f"{path}: no extract section")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["tech"]:
        return tech_main(argv[1:])
    parser = argparse.ArgumentParser(description="Put an extracted netlist's ports in CDL order and count each element once.")
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--short-below", type=float, default=0.0, metavar="OHMS",
                        help="short every resistor below this many ohms (default 0, no shorting)")
    parser.add_argument("--squares", choices=("diffusion", "default"), default="diffusion",
                        help="diffusion: nrd and nrs give the model's rsh the diffusion alone (needs --tech and"
                             " --models); default: keep the model's own, which includes a contact")
    parser.add_argument("--tech", help="the kit's Magic tech file, for the diffusion sheet resistances")
    parser.add_argument("--models", help="the kit's combined model library, for each device's rsh")
    parser.add_argument("--coupling", choices=("once", "twice"), default="once",
                        help="twice keeps the substrate capacitors that repeat the coupling of a network")
    parser.add_argument("--substrate", default="VNB", help="substrate node (default VNB)")
    parser.add_argument("raw")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    if args.squares == "diffusion" and not (args.tech and args.models):
        parser.error("--squares diffusion needs --tech and --models")
    try:
        repairs = Repairs(args.substrate if args.coupling == "once" else None)
        if args.squares == "diffusion":
            repairs.sheets = diffusion_sheets(args.tech)
            repairs.terms = models.extrinsic_terms(models.device_uses([args.raw]), args.models)
        written = order_ports(args.raw, args.cdl, args.cell, args.out, args.short_below, repairs)
    except (NetlistError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {args.cell} {' '.join(written.ports)}")
    if written.coupling is not None:
        removed = written.coupling.removed
        print(f"{args.out}: {sum(removed.values()) * 1e15:.4g} fF of substrate capacitance repeating the coupling"
              f" taken off {len(removed)} nets ({', '.join(sorted(removed)) or 'none'})")
    if written.squares is not None:
        print(f"{args.out}: diffusion squares set on {written.squares} devices"
              f" (n {repairs.sheets['n']:g}, p {repairs.sheets['p']:g} ohms a square)")
    counts = written.shorting
    if counts is not None:
        print(f"{args.out}: shorted {counts.shorted} of {counts.resistors} resistors below {args.short_below:g} ohms,"
              f" kept {counts.kept_resistors} resistors, {counts.kept_capacitors} of {counts.capacitors} capacitors"
              f" and {counts.kept_nodes} of {counts.nodes} nodes")
    return 0


def tech_main(argv):
    parser = argparse.ArgumentParser(prog="oglit.netlists tech",
                                     description="Copy a Magic tech file with no device diffusion resistance.")
    parser.add_argument("--contacts", action="store_true",
                        help="give the device diffusion contacts no resistance either")
    parser.add_argument("source")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        changed = model_diffusion_tech(args.source, args.out, args.contacts)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    what = "device diffusion and contact resistance" if args.contacts else "device diffusion resistance"
    print(f"{args.out}: {what} set to 0 on {len(changed)} lines of {args.source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
