"""OpenSTA path timing"""

import itertools
import json
import math
import os
import re
import subprocess
import time
from pathlib import Path

from oglit import liberty, logic, paths

TCL_DIR = Path(__file__).parent / "tcl"
EDGES = ("rise", "fall")
DELAYS = ("max", "min")
MARKS = {"^": "rise", "v": "fall"}
ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CHECK_TYPES = ("setup_rising", "hold_rising")
CHECK_TABLES = ("rise_constraint", "fall_constraint")
PERIOD_FACTOR = 1.25
PROVISIONAL_PERIOD_NS = 1000.0
DIGITS = 6
STA_TIMEOUT = 600

# OpenSTA's JSON report keeps four significant digits whatever -digits says, so numbers are
# taken from the text report and the JSON must agree with them to its own rounding
JSON_TOLERANCE = 1e-3

# A path report's delay is a difference of single-precision arrivals, so it can stray from the
# arc's own delay by a few units in the last place of the arrival
TEXT_TOLERANCE = 2 * 10.0 ** -DIGITS
FLOAT_TOLERANCE = 4e-7

PROBLEM = re.compile(r"^\s*(Warning|Error|ERROR)\b")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"^\s*((?:{NUMBER}\s+){{1,4}})([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
REPORT_LINE = re.compile(
    rf"^\s*(?:{NUMBER}\s+)*(?:[\^v]\s+\S+\s+\(\S+\)|clock \S+ \((?:rise|fall) edge\)|clock network delay \(ideal\)"
    r"|clock reconvergence pessimism|library (?:setup|hold) time|data (?:arrival|required) time"
    r"|slack \((?:MET|VIOLATED)\))\s*$")
REPORT_HEADER = re.compile(
    r"^(?:(?:Startpoint|Endpoint|Path Group|Path Type): .*|-+|\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*)$")
ARC_LINE = re.compile(rf"^\s+([\^v]) -> ([\^v]) ({NUMBER})(?::({NUMBER}))?( disabled)?\s*$")
VERILOG_KEYWORDS = frozenset("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign default
    defparam design disable edge else end endcase endconfig endfunction endgenerate endmodule endprimitive
    endspecify endtable endtask event for force forever fork function generate genvar highz0 highz1 if
    ifnone incdir include initial inout input instance integer join large liblist library localparam
    macromodule medium module nand negedge nmos nor noshowcancelled not notif0 notif1 or output parameter
    pmos posedge primitive pull0 pull1 pulldown pullup pulsestyle_onevent pulsestyle_ondetect rcmos real
    realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled signed small
    specify specparam strong0 strong1 supply0 supply1 table task time tran tranif0 tranif1 tri tri0 tri1
    triand trior trireg unsigned use uwire vectored wait wand weak0 weak1 while wire wor xnor xor
""".split())


class StaError(Exception):
    """OpenSTA could not time a path case cleanly."""


class NotTimed(Exception):
    """The library lacks a figure that the path needs."""

    def __init__(self, message, missing):
        super().__init__(message)
        self.missing = missing
        self.figure = "; ".join(f"{row['cell']} {row['arc']} {row['figure']}" for row in missing)


# Names in the written files

def top_name(case):
    name = re.sub(r"\W", "_", case.name)
    return name if re.match(r"[A-Za-z_]", name) and name not in VERILOG_KEYWORDS else f"path_{name}"


def check_names(case):
    for instance in case.instances:
        names = [instance.name] + [net for net in instance.pins.values() if net not in paths.TIES]
        for name in names:
            if name in VERILOG_KEYWORDS:
                raise StaError(f"{case.path}:{instance.line}: name {name} is a Verilog keyword")


def clock_pin(case, flop):
    found = [pin for pin in flop.inputs if flop.pins.get(pin) == case.clock]
    if len(found) != 1:
        raise StaError(f"{case.path}:{flop.line}: {flop.name} has {len(found)} pins on the clock {case.clock}")
    return found[0]


def ties(case):
    """Tied input pins as (instance, pin, value), in file order."""
    found = []
    for instance in case.instances:
        for pin in instance.inputs:
            net = instance.pins[pin]
            if net in paths.TIES:
                found.append((instance.name, pin, paths.TIES[net]))
    return found


def number(value):
    return f"{value:.9g}"


# Writers

def write_verilog(case, path):
    check_names(case)
    ports = [case.clock, case.data]
    nets = []
    for instance in case.instances:
        for net in instance.pins.values():
            if net not in paths.TIES and net not in ports and net not in nets:
                nets.append(net)
    lines = [f"// Path case {case.name}", f"module {top_name(case)} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in ports]
    lines += [f"  wire {net};" for net in nets]
    for instance in case.instances:
        pins = []
        for pin in instance.inputs + instance.outputs:
            net = instance.pins.get(pin, "")
            pins.append(f".{pin}({'' if net in paths.TIES else net})")
        lines.append(f"  {instance.cell} {instance.name} ({', '.join(pins)});")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_sdc(case, path, period_ns, clock_slew_ns):
    for label, value in (("period", period_ns), ("clock slew", clock_slew_ns)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise StaError(f"{case.path}: {label} {value!r} ns is not a positive number")
    lines = [
        f"# Path case {case.name}",
        f"create_clock -name {case.clock} -period {number(period_ns)} [get_ports {case.clock}]",
        f"set_clock_transition {number(clock_slew_ns)} [get_clocks {case.clock}]",
    ]

    # A late capture clock is an ideal network latency on the capture flop's clock pin
    if case.latency > 0:
        lines.append(f"set_clock_latency {number(case.latency * 1e9)} "
                     f"[get_pins {case.capture.name}/{clock_pin(case, case.capture)}]")

    # Tie-offs go on the unconnected pins, which OpenSTA takes without a warning
    tied = ties(case)
    lines += [f"set_case_analysis {value} [get_pins {name}/{pin}]" for name, pin, value in tied]

    # Disable the arcs from tied pins too, because OpenSTA 3.1.0 still merges their slews into
    # the output's min and max slew when only case analysis holds the pin
    lines += [f"set_disable_timing [get_pins {name}/{pin}]" for name, pin, _ in tied]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def wire_ends(case, net):
    """Driving instance, reading instance (None for an unread net) and both ends of a wire, in SPEF names."""
    driver, pin = case.drivers[net]
    readers = case.readers.get(net, [])
    if len(readers) > 1:
        names = ", ".join(f"{reader.name}/{reader_pin}" for reader, reader_pin in readers)
        raise StaError(f"{case.path}:{case.wires[net].line}: net {net} has {len(readers)} readers ({names}), "
                       f"and a wire is modelled as one pi from its driver to one reader")

    # An unread wire ends on an internal node of its own
    if not readers:
        return driver, None, f"{driver.name}:{pin}", f"{net}:1"
    reader, reader_pin = readers[0]
    return driver, reader, f"{driver.name}:{pin}", f"{reader.name}:{reader_pin}"


def write_spef(case, path):
    """Write the wires as pi models; return None when the case has none, because OpenSTA refuses an empty SPEF."""
    path = Path(path)
    if not case.wires:
        path.unlink(missing_ok=True)
        return None
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{top_name(case)}"',
        '*DATE ""',
        '*VENDOR "OGLIT"',
        '*PROGRAM "oglit.sta"',
        '*VERSION ""',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
    ]
    for net, wire in case.wires.items():
        driver, reader, near, far = wire_ends(case, net)
        half = number(wire.cap * 1e12 / 2)
        lines += ["", f"*D_NET {net} {number(wire.cap * 1e12)}", "*CONN", f"*I {near} O *D {driver.cell}"]
        if reader:
            lines.append(f"*I {far} I *D {reader.cell}")
        lines += ["*CAP", f"1 {near} {half}", f"2 {far} {half}", "*RES", f"1 {near} {far} {number(wire.res)}", "*END"]
    path.write_text("\n".join(lines) + "\n")
    return path


# Library figures

def text_of(value):
    return None if value is None else str(getattr(value, "value", value)).strip()


def find_cell(library, name):
    for cell in library.get_groups("cell"):
        if text_of(cell.args[0]) == name:
            return cell
    return None


def find_pin(cell, name):
    for pin in cell.get_groups("pin"):
        if any(text_of(arg) == name for arg in pin.args):
            return pin
    return None


def related_pins(timing):
    return (text_of(timing["related_pin"]) or "").split()


def has_table(group, name):
    return any(table["values"] is not None for table in group.get_groups(name))


def condition_value(when, values, free, where):
    """Value of a when condition under the tie-offs: 0, 1, or None where it depends on the path input."""
    try:
        expression = logic.parse(when, where)
    except logic.LogicError as error:
        raise StaError(str(error)) from error
    unknown = [pin for pin in expression.inputs() if pin not in values]
    if set(unknown) - {free}:
        raise StaError(f"{where}: when {when!r} names {', '.join(unknown)}, which are not inputs of the stage")
    results = {expression.evaluate(dict(values, **{pin: value for pin in unknown})) for value in (0, 1)}
    return results.pop() if len(results) == 1 else None


def enabled_arcs(timings, sides, pin, where):
    """Arcs that OpenSTA keeps under case analysis, by its rule for when conditions.

    A conditional arc is dropped when its condition is 0. The default arc is dropped when a
    conditional arc between the same pins is 1.
    """
    conditional, defaults, decided = [], [], False
    for timing in timings:
        when = text_of(timing["when"])
        if when is None:
            defaults.append(timing)
            continue
        value = condition_value(when, sides, pin, where)
        if value != 0:
            conditional.append(timing)
        decided = decided or value == 1
    return conditional + ([] if decided else defaults)


def stage_arcs(library, step, missing):
    instance = step.instance
    arc = liberty.arc_label(step.input, step.output)
    cell = find_cell(library, instance.cell)
    if cell is None:
        missing.append((instance, arc, "cell"))
        return []
    output = find_pin(cell, step.output)
    timings = [timing for timing in (output.get_groups("timing") if output else [])
               if step.input in related_pins(timing)
               and (text_of(timing["timing_type"]) or "combinational") == "combinational"]
    if not timings:
        missing.append((instance, arc, "timing arc"))
        return []
    enabled = enabled_arcs(timings, step.sides, step.input, f"{instance.cell} {arc}")
    if not enabled:
        sides = " ".join(f"{pin}={value}" for pin, value in step.sides.items())
        missing.append((instance, arc, f"timing arc enabled with {sides}"))
    for timing in enabled:
        label = liberty.arc_label(step.input, step.output, text_of(timing["when"]))
        missing += [(instance, label, table) for table in ARC_TABLES if not has_table(timing, table)]
    return [text_of(timing["when"]) for timing in enabled]


def launch_arcs(library, case, missing):
    flop = case.launch
    arc = liberty.arc_label(clock_pin(case, flop), "Q")
    cell = find_cell(library, flop.cell)
    if cell is None:
        missing.append((flop, arc, "cell"))
        return []
    output = find_pin(cell, "Q")
    timings = [timing for timing in (output.get_groups("timing") if output else [])
               if clock_pin(case, flop) in related_pins(timing) and text_of(timing["timing_type"]) == "rising_edge"]
    if not timings:
        missing.append((flop, arc, "rising_edge arc"))
    for timing in timings:
        missing += [(flop, f"{arc} rising_edge", table) for table in ARC_TABLES if not has_table(timing, table)]
    return [None] if timings else []


def capture_checks(library, case, missing):
    flop = case.capture
    arc = liberty.arc_label(clock_pin(case, flop), "D")
    cell = find_cell(library, flop.cell)
    if cell is None:
        missing.append((flop, arc, "cell"))
        return
    data = find_pin(cell, "D")
    timings = [timing for timing in (data.get_groups("timing") if data else [])
               if clock_pin(case, flop) in related_pins(timing)]
    for kind in CHECK_TYPES:
        found = [timing for timing in timings if text_of(timing["timing_type"]) == kind]
        if not found:
            missing.append((flop, arc, kind))
        for timing in found:
            missing += [(flop, f"{arc} {kind}", table) for table in CHECK_TABLES if not has_table(timing, table)]


def check_figures(case, library, liberty_path):
    """Check that the library holds every figure of the path; return the arcs OpenSTA will use per instance."""
    missing, arcs = [], {}
    arcs[case.launch.name] = launch_arcs(library, case, missing)
    for step in case.steps:
        arcs[step.instance.name] = stage_arcs(library, step, missing)
    capture_checks(library, case, missing)
    if missing:
        rows = [{"instance": instance.name, "cell": instance.cell, "arc": arc, "figure": figure}
                for instance, arc, figure in missing]
        text = "; ".join(f"{row['cell']} {row['arc']} ({row['instance']}): no {row['figure']}" for row in rows)
        raise NotTimed(f"{case.name} is not timed on {liberty_path}: {text}", rows)
    return arcs


def smallest_index_slew(liberty_path):
    """Smallest input slew of any delay table, the corner's clock slew."""
    library = read_library(liberty_path)
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for name in ARC_TABLES:
                    for table in timing.get_groups(name):
                        index = table["index_1"]
                        if index is not None:
                            found += [float(value) for value in str(text_of(index[0])).split(",")]
    if not found:
        raise StaError(f"{liberty_path}: no delay table with an index_1")
    return min(found)


def read_library(liberty_path):
    try:
        return liberty.read(liberty_path)
    except liberty.LibertyError as error:
        raise StaError(str(error)) from error


# OpenSTA runs

def run_sta(script, environment, label, log):
    try:
        command = [liberty.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)]
    except liberty.LibertyError as error:
        raise StaError(f"{label}: {error}") from error
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=STA_TIMEOUT,
                                env={**os.environ, **environment})
    except subprocess.TimeoutExpired as error:
        raise StaError(f"{label}: OpenSTA did not finish within {STA_TIMEOUT} s") from error
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    problems = [line.strip() for line in text.splitlines() if PROBLEM.match(line)]
    if result.returncode != 0 or problems:
        summary = "; ".join(problems) or "no warning or error line"
        raise StaError(f"{label}: {summary} (OpenSTA exit {result.returncode}, log {log})")
    return text


def read_json_report(path, endpoint, delay):
    """The one check of an OpenSTA JSON path report, in seconds and farads."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise StaError(f"{path}: OpenSTA wrote no JSON report") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise StaError(f"{path}: not a JSON report ({error})") from error
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, list):
        raise StaError(f"{path}: no list of checks")
    if not checks:
        raise StaError(f"{path}: no path to {endpoint}")
    if len(checks) != 1:
        raise StaError(f"{path}: {len(checks)} checks where one path to {endpoint} was asked for")
    check = checks[0]
    try:
        if check["endpoint"] != endpoint or check["path_type"] != delay:
            raise StaError(f"{path}: a {check['path_type']} path to {check['endpoint']}, not a {delay} path "
                           f"to {endpoint}")
        points = check["source_clock_path"][-1:] + check["source_path"]
        values = [(key, check[key]) for key in ("data_arrival_time", "required_time", "slack", "margin")]
        for point in points:
            values += [(f"{key} of {point['pin']}", point[key]) for key in ("arrival", "slew")]
            values += [(f"capacitance of {point['pin']}", point["capacitance"])] if "capacitance" in point else []
        for key, value in values:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"{key} is {value!r}, not a number")
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise StaError(f"{path}: garbled check ({type(error).__name__}: {error})") from error
    return check


def split_sections(text, where):
    sections, title = {}, None
    for line in text.splitlines():
        if line.startswith("### "):
            title = line[4:].strip()
            if title in sections:
                raise StaError(f"{where}: section {title!r} appears twice")
            sections[title] = []
        elif title is not None:
            sections[title].append(line)
        elif line.strip():
            raise StaError(f"{where}: text before the first section: {line!r}")
    return sections


def parse_check(lines, where):
    """Points, arrival, required time, library check and slack of a text path report, in ns and pF."""
    if any("No paths found" in line for line in lines):
        raise StaError(f"{where}: no path found")
    header = next((line for line in lines if "Description" in line), None)
    if header is None or header.split() != ["Cap", "Slew", "Delay", "Time", "Description"]:
        raise StaError(f"{where}: no Cap, Slew, Delay and Time columns")
    points, found = [], {}
    for line in lines:
        if not line.strip():
            continue
        if line.startswith("Path Type: "):
            found["type"] = line.split(":", 1)[1].strip()
        if REPORT_HEADER.match(line):
            continue
        if not REPORT_LINE.match(line):
            raise StaError(f"{where}: unparsed line {line!r}")
        words = line.split()
        match = POINT.match(line)
        if "arrival" not in found and match:
            values = [float(value) for value in match.group(1).split()]
            if len(values) not in (3, 4):
                raise StaError(f"{where}: point line {line.strip()!r} has {len(values)} numbers")
            cap = values.pop(0) if len(values) == 4 else None
            slew, delay, arrival = values
            points.append({"pin": match.group(3), "cell": match.group(4), "edge": MARKS[match.group(2)],
                           "cap": cap, "slew": slew, "delay": delay, "arrival": arrival})
        elif "data arrival time" in line:
            found.setdefault("arrival", float(words[0]))
        elif "data required time" in line:
            found.setdefault("required", float(words[0]))
        elif "library setup time" in line or "library hold time" in line:
            found["check"] = (words[-2], float(words[0]))
        elif "slack (" in line:
            found["slack"] = float(words[0])
    for key, name in (("type", "path type"), ("arrival", "data arrival time"), ("check", "library check"),
                      ("required", "data required time"), ("slack", "slack")):
        if key not in found:
            raise StaError(f"{where}: no {name} line")
    if not points:
        raise StaError(f"{where}: no path points")
    return points, found


def parse_arcs(lines, where):
    """Timing arc sets of report_edges, each with its condition, whether disabled, and its arcs."""
    blocks = []
    for line in lines:
        if not line.strip():
            continue
        if not line.startswith(" "):
            blocks.append({"title": line.strip(), "condition": None, "disabled": None, "arcs": []})
            continue
        if not blocks:
            raise StaError(f"{where}: arc line before an arc set: {line!r}")
        block = blocks[-1]
        text = line.strip()
        match = ARC_LINE.match(line)
        if text.startswith("Disabled by "):
            block["disabled"] = text[len("Disabled by "):]
        elif text.startswith("Condition: "):
            block["condition"] = text[len("Condition: "):]
        elif text.startswith("Mode: "):
            continue
        elif match:
            low = float(match.group(3))
            high = float(match.group(4)) if match.group(4) is not None else low
            block["arcs"].append({"from": MARKS[match.group(1)], "to": MARKS[match.group(2)],
                                  "min": low, "max": high, "disabled": bool(match.group(5))})
        else:
            raise StaError(f"{where}: unparsed arc line {line!r}")
    if not blocks:
        raise StaError(f"{where}: no timing arc")
    return blocks


def same_condition(first, second):
    if first is None or second is None:
        return first is None and second is None
    one, other = logic.parse(first), logic.parse(second)
    names = sorted(set(one.inputs()) | set(other.inputs()))
    for values in itertools.product((0, 1), repeat=len(names)):
        assignment = dict(zip(names, values))
        if one.evaluate(assignment) != other.evaluate(assignment):
            return False
    return True


def library_when(condition, expected, where):
    """The library's when text of an OpenSTA condition."""
    for when in expected:
        if same_condition(condition, when):
            return when
    raise StaError(f"{where}: OpenSTA keeps the arc with condition {condition or 'none (default)'}, "
                   f"where the library check expected {', '.join(str(when) for when in expected) or 'no arc'}")


def chosen_arc(blocks, expected, stage, delay, where):
    """Match the stage against the arcs that OpenSTA keeps; return the arc's when."""
    tolerance = TEXT_TOLERANCE + FLOAT_TOLERANCE * abs(stage["arrival_ns"])
    enabled = [block for block in blocks if block["disabled"] is None]
    kept = [library_when(block["condition"], expected, where) for block in enabled]
    if sorted(map(str, kept)) != sorted(map(str, expected)):
        raise StaError(f"{where}: OpenSTA keeps the arcs {kept}, the library check expected {expected}")
    for block, when in zip(enabled, kept):
        for arc in block["arcs"]:
            if (arc["from"], arc["to"]) == (stage["from_edge"], stage["to_edge"]) and not arc["disabled"] \
                    and abs(arc[delay] - stage["delay_ns"]) <= tolerance:
                return when
    raise StaError(f"{where}: no kept arc {stage['from_edge']} -> {stage['to_edge']} has the path's delay "
                   f"{stage['delay_ns']} ns")


def expected_pins(case):
    pins = [(case.launch, clock_pin(case, case.launch)), (case.launch, "Q")]
    for step in case.steps:
        pins += [(step.instance, step.input), (step.instance, step.output)]
    return pins + [(case.capture, "D")]


def close(first, second, tolerance):
    return abs(first - second) <= tolerance * max(abs(first), abs(second)) + 10.0 ** -DIGITS


def compare_json(check, points, found, where):
    """Hold the JSON report to the text report, within the JSON's rounding."""
    json_points = check["source_clock_path"][-1:] + check["source_path"]
    if [point["pin"] for point in json_points] != [point["pin"] for point in points]:
        raise StaError(f"{where}: the JSON report runs through {[point['pin'] for point in json_points]}, "
                       f"the text report through {[point['pin'] for point in points]}")
    pairs = [("data arrival time", check["data_arrival_time"] * 1e9, found["arrival"]),
             ("required time", check["required_time"] * 1e9, found["required"]),
             ("slack", check["slack"] * 1e9, found["slack"])]
    for position, (json_point, point) in enumerate(zip(json_points, points)):
        pairs.append((f"{point['pin']} arrival", json_point["arrival"] * 1e9, point["arrival"]))

        # The JSON report gives an ideal clock pin no slew
        if position:
            pairs.append((f"{point['pin']} slew", json_point["slew"] * 1e9, point["slew"]))
        if point["cap"] is not None:
            if "capacitance" not in json_point:
                raise StaError(f"{where}: no capacitance at {point['pin']} in the JSON report")
            pairs.append((f"{point['pin']} load", json_point["capacitance"] * 1e12, point["cap"]))
    for label, json_value, text_value in pairs:
        if not close(json_value, text_value, JSON_TOLERANCE):
            raise StaError(f"{where}: {label} is {json_value:.6g} in the JSON report and {text_value} in the text")


def path_result(case, edge, delay, lines, check, arc_sections, expected_arcs, where):
    points, found = parse_check(lines, where)
    compare_json(check, points, found, where)

    # Hold the path to the case, pin by pin and edge by edge
    wanted = expected_pins(case)
    names = [f"{instance.name}/{pin}" for instance, pin in wanted]
    if [point["pin"] for point in points] != names:
        raise StaError(f"{where}: the path runs through {[point['pin'] for point in points]}, not {names}")
    launch_edge = points[1]["edge"]
    marks = [points[index]["edge"] for index in range(3, len(points) - 1, 2)]
    if points[0]["edge"] != "rise" or points[-1]["edge"] != edge or marks != case.edges(launch_edge) \
            or case.edge_at_capture(launch_edge) != edge:
        raise StaError(f"{where}: edges {[point['edge'] for point in points]} do not follow the case's senses "
                       f"to a {edge} at {names[-1]}")

    # Collect one stage per arc
    stages = []
    for index in range(0, len(points) - 1, 2):
        source, target, following = points[index], points[index + 1], points[index + 2]
        instance, from_pin = wanted[index]
        stage = {
            "instance": instance.name, "cell": instance.cell, "from_pin": from_pin, "to_pin": wanted[index + 1][1],
            "from_edge": source["edge"], "to_edge": target["edge"], "delay_ns": target["delay"],
            "slew_ns": target["slew"], "input_slew_ns": source["slew"], "load_pf": target["cap"],
            "wire_delay_ns": following["delay"], "arrival_ns": target["arrival"],
        }
        if stage["load_pf"] is None:
            raise StaError(f"{where}: no load at {target['pin']}")
        title = f"arcs {source['pin']} {target['pin']}"
        if title not in arc_sections:
            raise StaError(f"{where}: no report of the arcs {source['pin']} -> {target['pin']}")
        blocks = parse_arcs(arc_sections[title], f"{where}, {title}")
        stage["when"] = chosen_arc(blocks, expected_arcs[instance.name], stage, delay, f"{where}, {title}")
        stages.append(stage)

    if found["type"] != delay:
        raise StaError(f"{where}: a {found['type']} path where a {delay} path was asked for")
    kind, value = found["check"]
    wanted_kind = "setup" if delay == "max" else "hold"
    if kind != wanted_kind:
        raise StaError(f"{where}: a library {kind} time on a {delay} path")
    return {
        "launch_edge": launch_edge,
        "arrival_ns": found["arrival"],
        "required_ns": found["required"],
        "slack_ns": found["slack"],
        f"{kind}_ns": -value if kind == "setup" else value,
        "stages": stages,
    }


def setup_requirement(edges):
    """Max arrival plus setup time, over both edges at the capture flop."""
    return max(edges[edge]["max"]["arrival_ns"] + edges[edge]["max"]["setup_ns"] for edge in edges)


def timing_run(case, liberty_path, folder, corner, period_ns, clock_slew_ns, delays, arcs, final):
    folder.mkdir(parents=True, exist_ok=True)
    stem = folder / case.name
    files = {
        "verilog": write_verilog(case, Path(f"{stem}.v")),
        "sdc": write_sdc(case, Path(f"{stem}.sdc"), period_ns, clock_slew_ns),
        "spef": write_spef(case, Path(f"{stem}.spef")),
        "sdf": Path(f"{stem}.sdf") if final else None,
        "text": Path(f"{stem}.sta.txt"),
        "log": Path(f"{stem}.sta.log"),
        "json": {edge: {delay: Path(f"{stem}.{edge}.{delay}.json") for delay in delays} for edge in EDGES},
    }
    for path in [files["sdf"], files["text"]] + [path for edge in EDGES for path in files["json"][edge].values()]:
        if path is not None:
            path.unlink(missing_ok=True)
    endpoint = f"{case.capture.name}/D"
    pairs = [f"{instance.name}/{pin}" for instance, pin in expected_pins(case)[:-1]]
    environment = {
        "OGLIT_LIBERTY": str(Path(liberty_path).resolve()),
        "OGLIT_VERILOG": str(files["verilog"].resolve()),
        "OGLIT_TOP": top_name(case),
        "OGLIT_SDC": str(files["sdc"].resolve()),
        "OGLIT_SPEF": str(files["spef"].resolve()) if files["spef"] else "",
        "OGLIT_SDF": str(files["sdf"].resolve()) if files["sdf"] else "",
        "OGLIT_TEXT": str(files["text"].resolve()),
        "OGLIT_JSON": str(stem.resolve()),
        "OGLIT_DELAYS": " ".join(delays),
        "OGLIT_ENDPOINT": endpoint,
        "OGLIT_ARCS": " ".join(pairs),
        "OGLIT_DIGITS": str(DIGITS),
    }
    run = "final" if final else "provisional"
    label = f"OpenSTA timing {case.name} at {corner} ({run} period {number(period_ns)} ns)"
    start = time.perf_counter()
    run_sta(TCL_DIR / "path_checks.tcl", environment, label, files["log"])
    seconds = time.perf_counter() - start

    # Read the reports
    try:
        sections = split_sections(files["text"].read_text(), files["text"])
    except FileNotFoundError:
        raise StaError(f"{files['text']}: OpenSTA wrote no text report") from None
    arc_sections = {title: lines for title, lines in sections.items() if title.startswith("arcs ")}
    edges = {}
    for edge in EDGES:
        edges[edge] = {}
        for delay in delays:
            title = f"checks {edge} {delay}"
            where = f"{files['text']}, {title}"
            if title not in sections:
                raise StaError(f"{where}: no such section")
            check = read_json_report(files["json"][edge][delay], endpoint, delay)
            edges[edge][delay] = path_result(case, edge, delay, sections[title], check, arc_sections, arcs, where)
    return edges, files, seconds


def read_back_sdf(case, liberty_path, verilog, sdf, log, label):
    """Read a written SDF in a fresh OpenSTA session; every arc must be annotated."""
    environment = {
        "OGLIT_LIBERTY": str(Path(liberty_path).resolve()),
        "OGLIT_VERILOG": str(Path(verilog).resolve()),
        "OGLIT_TOP": top_name(case),
        "OGLIT_SDF": str(Path(sdf).resolve()),
    }
    if not Path(sdf).is_file():
        raise StaError(f"{sdf}: OpenSTA wrote no SDF")
    text = run_sta(TCL_DIR / "sdf_readback.tcl", environment, label, log)
    totals = [tuple(int(value) for value in line.split()) for line in text.splitlines()
              if re.fullmatch(r"\s*\d+\s+\d+\s+\d+\s*", line)]
    if len(totals) != 2:
        raise StaError(f"{label}: {len(totals)} annotation totals where a delay and a check total were expected "
                       f"(log {log})")
    for (total, annotated, left), kind in zip(totals, ("delay", "check")):
        if total == 0 or left != 0 or annotated != total:
            raise StaError(f"{label}: {left} of {total} {kind} arcs are not annotated from {sdf} (log {log})")
    return text


def time_case(case, liberty_path, folder, corner, clock_slew_ns):
    """Time a path case at one corner in OpenSTA, both edges at the capture flop, max and min."""
    liberty_path, folder = Path(liberty_path), Path(folder)
    if not liberty_path.is_file():
        raise StaError(f"{liberty_path}: no such Liberty file")
    print(f"sta {case.name} {corner}: checking the figures in {liberty_path}", flush=True)
    arcs = check_figures(case, read_library(liberty_path), liberty_path)

    # Find the setup requirement with a provisional period
    print(f"sta {case.name} {corner}: provisional run, period {number(PROVISIONAL_PERIOD_NS)} ns", flush=True)
    provisional, _, first_seconds = timing_run(case, liberty_path, folder / "provisional", corner,
                                               PROVISIONAL_PERIOD_NS, clock_slew_ns, ("max",), arcs, False)
    requirement = setup_requirement(provisional)
    if not requirement > 0:
        raise StaError(f"{case.name} at {corner}: setup requirement {requirement} ns is not positive")
    period = PERIOD_FACTOR * requirement

    # Time both edges with the final period
    print(f"sta {case.name} {corner}: setup requirement {requirement:.6g} ns, period {period:.6g} ns", flush=True)
    edges, files, second_seconds = timing_run(case, liberty_path, folder, corner, period, clock_slew_ns,
                                              DELAYS, arcs, True)
    again = setup_requirement(edges)
    if not close(again, requirement, 1e-5):
        raise StaError(f"{case.name} at {corner}: setup requirement {again} ns at the final period, "
                       f"{requirement} ns at the provisional one")

    # Read the SDF back
    readback_log = folder / f"{case.name}.sdf.log"
    start = time.perf_counter()
    read_back_sdf(case, liberty_path, files["verilog"], files["sdf"], readback_log,
                  f"OpenSTA reading back {files['sdf']}")
    seconds = first_seconds + second_seconds + time.perf_counter() - start
    for edge in EDGES:
        print(f"sta {case.name} {corner}: {edge} at {case.capture.name}/D, arrival "
              f"{edges[edge]['max']['arrival_ns']:.6g} ns max, {edges[edge]['min']['arrival_ns']:.6g} ns min",
              flush=True)
    print(f"sta {case.name} {corner}: three OpenSTA runs in {seconds:.2f} s", flush=True)

    return {
        "case": case.name,
        "corner": corner,
        "liberty": str(liberty_path),
        "period_ns": period,
        "setup_requirement_ns": requirement,
        "clock_slew_ns": clock_slew_ns,
        "latency_ns": case.latency * 1e9,
        "sta_seconds": seconds,
        "files": {
            "verilog": str(files["verilog"]),
            "sdc": str(files["sdc"]),
            "spef": str(files["spef"]) if files["spef"] else None,
            "sdf": str(files["sdf"]),
            "json": {edge: {delay: str(path) for delay, path in files["json"][edge].items()} for edge in EDGES},
            "text": str(files["text"]),
            "logs": [str(files["log"]), str(readback_log)],
        },
        "edges": edges,
    }
