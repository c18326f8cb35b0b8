"""Extracted netlist ports and resistor shorting."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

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


def short_cards(cards, path, cell, below):
    """Merge the two nodes of every resistor below `below` ohms; return the new cards and the counts.

    Resistors and capacitors whose two ends land on one node are dropped. A merged node
    takes the port name when it holds a port, otherwise the name seen first.
    """
    if below < 0:
        raise NetlistError(f"{path}: shorting threshold {below} ohms is negative")
    number, ports = subckt_ports(path, cell)
    ports = set(ports)

    # find the body of the subcircuit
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
            raise NetlistError(f"{path}:{line}: {fields[0]} inside .subckt {cell} is not handled by the shorting")
        body.append((line, (fields, element_nodes(fields, path, line)), dollar + comment))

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
    for line, element, _ in body:
        if element is None or element[0][0][0].upper() != "R":
            continue
        fields = element[0]
        value = spice_number(fields[3])
        if value is None or value < 0:
            raise NetlistError(f"{path}:{line}: resistor {fields[0]} has no value in ohms ({fields[3]!r})")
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


def order_ports(raw, cdl, cell, out, short_below=0):
    """Write raw to out with the .subckt port order of the CDL; return the order and any shorting counts.

    With short_below above zero, every resistor below that many ohms is shorted first.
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

    # short the small resistors, then rewrite the .subckt card
    counts = None
    if short_below > 0:
        cards, counts = short_cards(cards, raw, cell, short_below)
    card = f".subckt {cell} " + " ".join(wanted)
    text = "\n".join(card if line == number else text for line, text in cards) + "\n"
    Path(out).write_text(text)
    return wanted, counts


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


def model_diffusion_tech(source, out):
    """Write a copy of a Magic tech file whose device diffusion has no sheet resistance; return the lines changed.

    Tap diffusion listed on the same line keeps its value on a line of its own. The
    contact resistances are left as they are.
    """
    try:
        lines = Path(source).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{source}: cannot read ({error.strerror})") from error
    changed, text = [], []
    for number, line in enumerate(lines, start=1):
        found = RESIST.match(line)
        types = found.group(2).split(",") if found else []
        device = [name for name in types if name in DEVICE_DIFFUSION]
        if not device:
            text.append(line)
            continue
        head, tail, value = found.group(1), found.group(3), found.group(4)
        text.append(f"{head}({','.join(device)}){tail}0{found.group(5)}")
        others = [name for name in types if name not in DEVICE_DIFFUSION]
        if others:
            text.append(f"{head}({','.join(others)}){tail}{value}{found.group(5)}")
        changed.append(number)
    named = {name for number in changed for name in RESIST.match(lines[number - 1]).group(2).split(",")}
    missing = [name for name in ("*ndiff", "*pdiff") if name not in named]
    if missing:
        raise NetlistError(f"{source}: no resist line names {' or '.join(missing)}")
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
    parser = argparse.ArgumentParser(description="Put an extracted netlist's ports in CDL order.")
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--short-below", type=float, default=0.0, metavar="OHMS",
                        help="short every resistor below this many ohms (default 0, no shorting)")
    parser.add_argument("raw")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        ports, counts = order_ports(args.raw, args.cdl, args.cell, args.out, args.short_below)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {args.cell} {' '.join(ports)}")
    if counts is not None:
        print(f"{args.out}: shorted {counts.shorted} of {counts.resistors} resistors below {args.short_below:g} ohms,"
              f" kept {counts.kept_resistors} resistors, {counts.kept_capacitors} of {counts.capacitors} capacitors"
              f" and {counts.kept_nodes} of {counts.nodes} nodes")
    return 0


def tech_main(argv):
    parser = argparse.ArgumentParser(prog="oglit.netlists tech",
                                     description="Copy a Magic tech file with no device diffusion resistance.")
    parser.add_argument("source")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        changed = model_diffusion_tech(args.source, args.out)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: device diffusion resistance set to 0 on {len(changed)} lines of {args.source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
