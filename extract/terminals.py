"""Terminal resistance by hand from the layout."""

import re
from dataclasses import dataclass
from pathlib import Path

from oglit import netlists

# Magic's internal unit in the kit's .mag files (magscale 1 2)
UNIT_UM = 0.005
CUT_UM = 0.17
CUT_SPACE_UM = 0.17

GATES = ("nmos", "pmos", "scnmos", "scpmos", "scpmoshvt", "pmoshvt", "nmoslvt", "pmoslvt")
DIFFUSION = {"n": ("ndiff", "ndiffc"), "p": ("pdiff", "pdiffc")}
CONTACT = {"ndiffc": "ndc", "pdiffc": "pdc", "viali": "mcon"}
LOCAL = ("locali", "ndiffc", "pdiffc", "viali")
METAL = ("metal1", "viali")


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Rect:
    left: int
    bottom: int
    right: int
    top: int

    def touches(self, other):
        return (self.left <= other.right and other.left <= self.right
                and self.bottom <= other.top and other.bottom <= self.top)

    def centre(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def holds(self, x, y):
        return self.left <= x <= self.right and self.bottom <= y <= self.top


@dataclass
class Layout:
    rects: dict
    labels: list


@dataclass
class Estimate:
    """One terminal's resistance by parts, in ohms."""

    port: str
    contacts: int
    contact_ohms: float
    local_squares: float
    local_ohms: float
    vias: int
    via_ohms: float
    metal_squares: float
    metal_ohms: float

    @property
    def ohms(self):
        return self.contact_ohms + self.local_ohms + self.via_ohms + self.metal_ohms


def read_mag(path):
    """Rectangles by layer and port labels of a Magic .mag file."""
    rects, labels, layer = {}, [], None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LayoutError(f"{path}: cannot read ({error.strerror})") from error
    if not lines or lines[0].strip() != "magic":
        raise LayoutError(f"{path}:1: not a Magic layout")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if line.startswith("<<"):
            layer = fields[1] if len(fields) > 2 else None
            continue
        if not fields or fields[0] not in ("rect", "flabel"):
            continue
        try:
            if fields[0] == "rect":
                rects.setdefault(layer, []).append(Rect(*(int(value) for value in fields[1:5])))
            else:
                labels.append((fields[1], Rect(*(int(value) for value in fields[3:7])), fields[-1]))
        except (TypeError, ValueError) as error:
            raise LayoutError(f"{path}:{number}: garbled {fields[0]} line") from error
    if not any(layer in rects for layer in GATES):
        raise LayoutError(f"{path}: no transistor gates")
    return Layout(rects, labels)


def tech_values(path):
    """Sheet resistance (ohms per square) and contact resistance (ohms per cut) of the default extract style."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LayoutError(f"{path}: cannot read ({error.strerror})") from error
    values, section, variants = {}, None, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if section is None and fields == ["extract"]:
            section = "extract"
            continue
        if section != "extract":
            continue
        if fields[0] == "end":
            break
        if fields[0] == "variants":
            variants = "".join(fields[1:])
            continue
        if variants is not None and not variants.startswith("(),"):
            continue
        found = re.fullmatch(r"\((\S+)\)/\S+", fields[1]) if fields[0] == "resist" and len(fields) > 2 else None
        if found:
            for name in found.group(1).split(","):
                values.setdefault(("sheet", name), float(fields[2]) / 1000)
        if fields[0] == "contact" and len(fields) > 2:
            for name in fields[1].split(","):
                values.setdefault(("contact", name), float(fields[2]) / 1000)
    wanted = [("sheet", "(allli)"), ("sheet", "(allm1)"), ("contact", "pdc"), ("contact", "ndc"),
              ("contact", "mcon")]
    values = {(kind, name.strip("()")): value for (kind, name), value in values.items()}
    missing = [f"{kind} {name.strip('()')}" for kind, name in wanted if (kind, name.strip("()")) not in values]
    if missing:
        raise LayoutError(f"{path}: the default extract style gives no {', '.join(missing)}")
    return {"local": values[("sheet", "allli")], "metal": values[("sheet", "allm1")],
            "pdiffc": values[("contact", "pdc")], "ndiffc": values[("contact", "ndc")],
            "viali": values[("contact", "mcon")]}


def cuts(rect):
    """Contact cuts that fit a drawn contact."""
    pitch = CUT_UM + CUT_SPACE_UM
    across = max(1, int((((rect.right - rect.left) * UNIT_UM) + CUT_SPACE_UM + 1e-9) // pitch))
    along = max(1, int((((rect.top - rect.bottom) * UNIT_UM) + CUT_SPACE_UM + 1e-9) // pitch))
    return across * along


def gates(layout):
    """Every gate rectangle with its polarity, left to right."""
    found = []
    for layer in GATES:
        for rect in layout.rects.get(layer, []):
            found.append((rect, "p" if "pmos" in layer else "n"))
    return sorted(found, key=lambda item: (item[0].left, item[0].bottom))


def connected(seeds, rects):
    """Rectangles of rects that touch the seeds, directly or through each other."""
    region = list(seeds)
    pending = list(seeds)
    rest = [rect for rect in rects if rect not in region]
    while pending:
        current = pending.pop()
        joined = [rect for rect in rest if rect.touches(current)]
        for rect in joined:
            rest.remove(rect)
        region += joined
        pending += joined
    return region


def terminal_contacts(layout, gate, polarity, side):
    """Diffusion contacts of the terminal on one side ("left" or "right") of a gate."""
    diffusion, contact = DIFFUSION[polarity]
    rects = [(rect, name) for name in (diffusion, contact) for rect in layout.rects.get(name, [])]
    edge = gate.left if side == "left" else gate.right
    seeds = [rect for rect, _ in rects
             if (rect.right == edge if side == "left" else rect.left == edge)
             and rect.bottom < gate.top and gate.bottom < rect.top]
    if not seeds:
        raise LayoutError(f"no diffusion on the {side} of the gate at {gate}")
    region = connected(seeds, [rect for rect, _ in rects])
    return [rect for rect in region if rect in layout.rects.get(contact, [])]


def width_across(rects, x, y, vertical):
    """Width of the union of rects through (x, y), across the direction of travel."""
    if vertical:
        spans = sorted((rect.left, rect.right) for rect in rects if rect.bottom <= y <= rect.top)
        position = x
    else:
        spans = sorted((rect.bottom, rect.top) for rect in rects if rect.left <= x <= rect.right)
        position = y
    low = high = position
    for start, end in spans:
        if start <= high and end >= low:
            low, high = min(low, start), max(high, end)
    for start, end in reversed(spans):
        if start <= high and end >= low:
            low, high = min(low, start), max(high, end)
    if high <= low:
        raise LayoutError(f"no conductor through ({x}, {y})")
    return high - low


def squares(rects, start, end):
    """Squares of a straight run from start to end, at the width found at start."""
    (x0, y0), (x1, y1) = start, end
    vertical = abs(y1 - y0) >= abs(x1 - x0)
    length = abs(x1 - x0) + abs(y1 - y0)
    return length / width_across(rects, x0, y0, vertical)


def nearest(points, origin):
    return min(points, key=lambda item: abs(item[0][0] - origin[0]) + abs(item[0][1] - origin[1]))


def estimate(layout, values, gate, polarity, side):
    """Resistance from one terminal of a gate to its port: contacts in parallel, local interconnect, mcon, metal1."""
    contacts = terminal_contacts(layout, gate, polarity, side)
    if not contacts:
        raise LayoutError(f"the {side} terminal of the gate at {gate} has no contact")
    count = sum(cuts(rect) for rect in contacts)
    contact_ohms = values[DIFFUSION[polarity][1]] / count
    centres = [rect.centre() for rect in contacts]
    origin = (sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres))

    # local interconnect from the contacts to a label or to the nearest mcon
    local = [rect for name in LOCAL for rect in layout.rects.get(name, [])]
    region = connected(contacts, local)
    labels = [(label.centre(), port) for layer, label, port in layout.labels
              if layer == "locali" and any(rect.touches(label) for rect in region)]
    if labels:
        target, port = nearest(labels, origin)
        local_squares = squares(region, origin, target)
        return Estimate(port, count, contact_ohms, local_squares, local_squares * values["local"], 0, 0.0, 0.0, 0.0)
    vias = [rect for rect in layout.rects.get("viali", []) if rect in region]
    if not vias:
        raise LayoutError(f"the {side} terminal of the gate at {gate} reaches no label and no mcon")
    via = min(vias, key=lambda rect: abs(rect.centre()[0] - origin[0]) + abs(rect.centre()[1] - origin[1]))
    local_squares = squares(region, origin, via.centre())

    # metal1 from the mcon to the port label
    metal = [rect for name in METAL for rect in layout.rects.get(name, [])]
    rail = connected([via], metal)
    labels = [(label.centre(), port) for layer, label, port in layout.labels
              if layer == "metal1" and any(rect.touches(label) for rect in rail)]
    if not labels:
        raise LayoutError(f"the {side} terminal of the gate at {gate} reaches no port label")
    target, port = nearest(labels, via.centre())
    metal_squares = squares(rail, via.centre(), target)
    return Estimate(port, count, contact_ohms, local_squares, local_squares * values["local"],
                    cuts(via), values["viali"] / cuts(via), metal_squares, metal_squares * values["metal"])


def device_terminals(path):
    """Drain and source node names of each device in a Magic .res.ext file, by the lower left corner of its gate."""
    found = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LayoutError(f"{path}: cannot read ({error.strerror})") from error
    for number, line in enumerate(lines, start=1):
        if not line.startswith("device "):
            continue
        names = re.findall(r'"([^"]*)"', line)
        fields = line.split()
        try:
            corner = (int(fields[3]), int(fields[4]))
        except (IndexError, ValueError) as error:
            raise LayoutError(f"{path}:{number}: garbled device line") from error
        if len(names) != 4:
            raise LayoutError(f"{path}:{number}: device line without bulk, gate and two terminals")
        found[corner] = (names[2], names[3])
    if not found:
        raise LayoutError(f"{path}: no device lines")
    return found


def output_gates(layout, values, port):
    """Per polarity, the gate driving the port, or of several fingers the one nearest the port's label."""
    chosen = {}
    for gate, polarity in gates(layout):
        estimates = {}
        for side in ("left", "right"):
            try:
                estimates[side] = estimate(layout, values, gate, polarity, side)
            except LayoutError:
                pass
        output = [found for found in estimates.values() if found.port == port]
        if len(estimates) != 2 or not output:
            continue
        squares = output[0].local_squares
        if polarity not in chosen or squares < chosen[polarity][0]:
            chosen[polarity] = (squares, gate, estimates)
    return {polarity: (gate, estimates) for polarity, (_, gate, estimates) in chosen.items()}


def compare(cell, layout, values, port, raw, res_ext, final):
    """(polarity, port, hand estimate, extracted ohms) for both terminals of each output device.

    raw and res_ext are Magic's unshorted netlist and resistor file, which place each
    device; final is the netlist whose network is measured.
    """
    devices = device_terminals(res_ext)
    unshorted = netlists.read_network(raw, cell)
    extracted = netlists.terminal_resistances(final, cell)
    rows = []
    chosen = output_gates(layout, values, port)
    if sorted(chosen) != ["n", "p"]:
        raise LayoutError(f"{cell}: no n and p device drives {port}")
    for polarity, (gate, estimates) in sorted(chosen.items()):
        names = set(devices.get((gate.left, gate.bottom), ()))
        instance = next((name for name, (nodes, _, _) in unshorted.devices.items()
                         if {nodes[0], nodes[2]} == names), None)
        if instance is None:
            raise LayoutError(f"{res_ext}: no device of {raw} sits at the gate {gate}")
        by_port = {found_port: ohms for found_port, ohms in extracted[instance].values()}
        for found in estimates.values():
            rows.append((polarity, found.port, found, by_port[found.port]))
    return rows
