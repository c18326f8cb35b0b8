"""Liberty writer and readers"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from liberty.parser import parse_liberty

from oglit import logic

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARC_TABLES = {
    "combinational": TABLES,
    "rising_edge": TABLES,
    "clear": ("cell_fall", "fall_transition"),
}
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")
PULSE_TYPE = "min_pulse_width"
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_KEYS = {"related_pin", "timing_type", "index_1", "index_2"} | set(CONSTRAINT_TABLES)
PULSE_KEYS = CONSTRAINT_KEYS - {"index_2"}
FF_KEYS = ("clocked_on", "next_state", "clear", "preset")
TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "pulse": ("related_pin_transition",),
}
HEADER_STRINGS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)
HEADER_NUMBERS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
RAIL_VOLTAGES = (("VPWR", 1.0), ("VGND", 0.0), ("VPB", 1.0), ("VNB", 0.0))
MODEL_TEMPERATURES = (-40.0, 125.0)
TCL_DIR = Path(__file__).parent / "tcl"


class LibertyError(Exception):
    pass


def arc_label(related_pin, pin, when=None):
    """Name a timing arc the way a miss names it, e.g. 'B1->Y when A1&C1'."""
    label = f"{related_pin}->{pin}"
    if when:
        label += f" when {when}"
    return label


def number(value):
    return f"{value:.8g}"


def comment(text):
    # Keep a stray terminator in free text from closing the comment early
    return text.replace("*/", "* /")


# Check the input

def require(mapping, key, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where}: expected a mapping, got {type(mapping).__name__}")
    if key not in mapping:
        raise LibertyError(f"{where}: missing key '{key}'")
    return mapping[key]


def check_keys(mapping, allowed, where):
    unknown = sorted(set(mapping) - set(allowed))
    if unknown:
        raise LibertyError(f"{where}: unexpected key '{unknown[0]}'")


def check_value(value, where, allow_zero=True, signed=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if math.isnan(value) or math.isinf(value):
        raise LibertyError(f"{where}: value is {value}")
    if not signed and (value < 0 or (value == 0 and not allow_zero)):
        raise LibertyError(f"{where}: value {value} is out of range")
    return float(value)


def check_index(values, where, allow_zero):
    if not isinstance(values, (list, tuple)) or len(values) < 2:
        raise LibertyError(f"{where}: needs a list of at least two values")
    checked = [check_value(v, f"{where}[{i}]", allow_zero) for i, v in enumerate(values)]
    for i in range(1, len(checked)):
        if checked[i] <= checked[i - 1]:
            raise LibertyError(
                f"{where}: not increasing at position {i} "
                f"({number(checked[i - 1])} then {number(checked[i])})"
            )
    return checked


def check_table(arc, name, rows, columns, where, signed=False):
    if name not in arc or arc[name] is None:
        raise LibertyError(f"{where}, table {name}: table is missing")
    table = arc[name]
    if not isinstance(table, (list, tuple)) or len(table) != rows:
        count = len(table) if isinstance(table, (list, tuple)) else type(table).__name__
        raise LibertyError(
            f"{where}, table {name}: {count} rows, index_1 has {rows} values"
        )
    for row_number, row in enumerate(table):
        if not isinstance(row, (list, tuple)) or len(row) != columns:
            count = len(row) if isinstance(row, (list, tuple)) else type(row).__name__
            raise LibertyError(
                f"{where}, table {name}: row {row_number} has {count} values, "
                f"index_2 has {columns} (ragged table)"
            )
        for column, value in enumerate(row):
            check_value(value, f"{where}, table {name}, row {row_number} column {column}", signed=signed)


def check_row(group, name, count, where):
    table = group[name]
    if not isinstance(table, (list, tuple)) or len(table) != count:
        found = len(table) if isinstance(table, (list, tuple)) else type(table).__name__
        raise LibertyError(f"{where}, table {name}: {found} values, index_1 has {count}")
    for position, value in enumerate(table):
        check_value(value, f"{where}, table {name}, value {position}", allow_zero=False)


def expression_pins(text, where):
    if not isinstance(text, str) or not text.strip():
        raise LibertyError(f"{where}: {text!r} is not a function")
    try:
        return logic.parse(text, where).inputs()
    except logic.LogicError as error:
        raise LibertyError(str(error)) from error


def check_ff(cell, inputs):
    where = f"cell {cell['name']}, ff group"
    ff = cell["ff"]
    for key in ("variables", "clocked_on", "next_state"):
        require(ff, key, where)
    check_keys(ff, ("variables",) + FF_KEYS, where)
    variables = ff["variables"]
    if (
        not isinstance(variables, (list, tuple))
        or len(variables) != 2
        or not all(isinstance(name, str) and re.fullmatch(r"[A-Za-z_]\w*", name) for name in variables)
        or variables[0] == variables[1]
    ):
        raise LibertyError(f"{where}: variables {variables!r} are not two distinct names")
    for key in FF_KEYS:
        if key not in ff:
            continue
        unknown = [name for name in expression_pins(ff[key], f"{where}, {key}") if name not in inputs]
        if unknown:
            raise LibertyError(f"{where}: {key} names {unknown[0]}, which is not an input pin")


def check_arc(arc, cell, pin_name, inputs):
    cell_name = cell["name"]
    where = f"cell {cell_name}, pin {pin_name}"
    related = require(arc, "related_pin", where)
    kind = arc.get("timing_type", "combinational")
    where = f"{where}, arc {arc_label(related, pin_name, arc.get('when'))}"
    if kind != "combinational":
        where += f" ({kind})"
    if kind in CONSTRAINT_TYPES or kind == PULSE_TYPE:
        raise LibertyError(f"{where}: a {kind} group is a constraint and belongs on an input pin")
    if not isinstance(kind, str) or kind not in ARC_TABLES:
        raise LibertyError(f"{where}: timing_type '{kind}' is not one of {', '.join(ARC_TABLES)}")
    sense = require(arc, "timing_sense", where)
    if sense not in ("positive_unate", "negative_unate", "non_unate"):
        raise LibertyError(f"{where}: timing_sense '{sense}' is not a unateness")

    # Tie clocked arcs to the ff group
    if kind != "combinational":
        if related not in inputs:
            raise LibertyError(f"{where}: related pin {related} is not an input pin of the cell")
        if "ff" not in cell:
            raise LibertyError(f"{where}: the cell has no ff group")
        source = "clocked_on" if kind == "rising_edge" else "clear"
        if source not in cell["ff"] or related not in expression_pins(cell["ff"][source], where):
            raise LibertyError(f"{where}: related pin {related} is not in the ff group's {source}")
    if kind == "rising_edge" and sense != "non_unate":
        raise LibertyError(f"{where}: timing_sense '{sense}' on a rising_edge arc, expected non_unate")
    if kind == "clear" and sense == "non_unate":
        raise LibertyError(f"{where}: a clear arc must be positive_unate or negative_unate")
    extra = [name for name in TABLES if name not in ARC_TABLES[kind] and arc.get(name) is not None]
    if extra:
        raise LibertyError(f"{where}, table {extra[0]}: a clear arc only falls, so it takes no rise table")

    rows = check_index(require(arc, "index_1", where), f"{where}, index_1", allow_zero=False)
    columns = check_index(require(arc, "index_2", where), f"{where}, index_2", allow_zero=True)
    for name in ARC_TABLES[kind]:
        check_table(arc, name, len(rows), len(columns), where)
    if bool(arc.get("when")) != bool(arc.get("sdf_cond")):
        raise LibertyError(f"{where}: 'when' and 'sdf_cond' must be given together")


def check_constraint(group, cell, pin_name, position, inputs):
    where = f"cell {cell['name']}, pin {pin_name}, timing group {position}"
    kind = require(group, "timing_type", where)
    related = require(group, "related_pin", where)
    where = f"{where} ({kind} on {related})"
    if not isinstance(kind, str) or (kind != PULSE_TYPE and kind not in CONSTRAINT_TYPES):
        raise LibertyError(
            f"{where}: timing_type '{kind}' is not one of {', '.join(CONSTRAINT_TYPES + (PULSE_TYPE,))}"
        )
    check_keys(group, PULSE_KEYS if kind == PULSE_TYPE else CONSTRAINT_KEYS, where)
    if kind == PULSE_TYPE and related != pin_name:
        raise LibertyError(f"{where}: a min_pulse_width group must be related to its own pin {pin_name}")
    if kind != PULSE_TYPE and (related == pin_name or related not in inputs):
        raise LibertyError(f"{where}: related pin {related} is not another input pin of the cell")
    tables = [name for name in CONSTRAINT_TABLES if group.get(name) is not None]
    if not tables:
        raise LibertyError(f"{where}: no table, give rise_constraint, fall_constraint or both")

    rows = check_index(require(group, "index_1", where), f"{where}, index_1", allow_zero=False)
    if kind == PULSE_TYPE:
        for name in tables:
            check_row(group, name, len(rows), where)
        return
    columns = check_index(require(group, "index_2", where), f"{where}, index_2", allow_zero=False)
    for name in tables:
        check_table(group, name, len(rows), len(columns), where, signed=True)


def check_pin(pin, cell, inputs):
    cell_name = cell["name"]
    name = require(pin, "name", f"cell {cell_name}")
    where = f"cell {cell_name}, pin {name}"
    direction = require(pin, "direction", where)
    if direction == "input":
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            check_value(require(pin, key, where), f"{where}, {key}")
        if not isinstance(pin.get("clock", False), bool):
            raise LibertyError(f"{where}: clock is {pin['clock']!r}, not true or false")
        groups = pin.get("timing", [])
        if not isinstance(groups, (list, tuple)):
            raise LibertyError(f"{where}: timing is {type(groups).__name__}, not a list")
        for position, group in enumerate(groups):
            check_constraint(group, cell, name, position, inputs)
    elif direction == "output":
        require(pin, "function", where)
        for key in ("max_capacitance", "max_transition"):
            check_value(require(pin, key, where), f"{where}, {key}", allow_zero=False)
        if "clock" in pin:
            raise LibertyError(f"{where}: clock is an attribute of input pins")
        for arc in require(pin, "timing", where):
            check_arc(arc, cell, name, inputs)
    else:
        raise LibertyError(f"{where}: direction '{direction}' is not input or output")


def check_library(library):
    corner = require(library, "corner", "library")
    for key in ("name", "process", "temperature", "vdd", "extrapolated"):
        require(corner, key, "library corner")
    check_value(corner["vdd"], "library corner, vdd", allow_zero=False)
    temperature = corner["temperature"]
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)):
        raise LibertyError(f"library corner, temperature: {temperature!r} is not a number")
    outside = not MODEL_TEMPERATURES[0] <= temperature <= MODEL_TEMPERATURES[1]
    if bool(corner["extrapolated"]) != outside:
        raise LibertyError(
            f"library corner {corner['name']}: extrapolated is {corner['extrapolated']} "
            f"but {temperature} C is {'outside' if outside else 'inside'} -40..125 C"
        )

    header = require(library, "header", "library")
    for key in HEADER_STRINGS + HEADER_NUMBERS + ("capacitive_load_unit", "delay_model"):
        require(header, key, "library header")
    require(library, "source", "library")

    names = set()
    for cell in require(library, "cells", "library"):
        name = require(cell, "name", "library cell")
        if name in names:
            raise LibertyError(f"cell {name}: appears twice")
        names.add(name)
        check_value(require(cell, "area", f"cell {name}"), f"cell {name}, area", allow_zero=False)
        for pg_pin in require(cell, "pg_pins", f"cell {name}"):
            if not (isinstance(pg_pin, (list, tuple)) and len(pg_pin) == 2 and all(isinstance(v, str) and v for v in pg_pin)):
                raise LibertyError(f"cell {name}, pg_pins: {pg_pin!r} is not a (name, pg_type) pair")
        pins = require(cell, "pins", f"cell {name}")
        if not isinstance(pins, (list, tuple)):
            raise LibertyError(f"cell {name}, pins: {type(pins).__name__} is not a list")
        inputs = {pin.get("name") for pin in pins if isinstance(pin, dict) and pin.get("direction") == "input"}
        if "ff" in cell:
            check_ff(cell, inputs)
        for pin in pins:
            check_pin(pin, cell, inputs)

    for position, miss in enumerate(require(library, "misses", "library")):
        where = f"library misses[{position}]"
        cell = require(miss, "cell", where)
        require(miss, "reason", where)
        absent = miss.get("absent", False)
        if not isinstance(absent, bool):
            raise LibertyError(f"{where}: absent is {absent!r}, not true or false")
        if absent and (cell in names or "arc" in miss):
            raise LibertyError(f"{where}: cell {cell} is marked absent but "
                               + ("names an arc" if "arc" in miss else "is in the library"))
        if not absent and cell not in names:
            raise LibertyError(f"{where}: cell {cell} is not in the library")


# Match misses to arcs

def parse_arc_label(label, where):
    match = re.fullmatch(r"\s*(\w+)\s*->\s*(\w+)\s*(?:when\s+(\S.*?))?\s*", label)
    if not match:
        raise LibertyError(f"{where}: arc '{label}' is not of the form 'A->Y' or 'A->Y when B&!C'")
    related, pin, when = match.groups()
    return related, pin, normal_when(when)


def normal_when(when):
    return re.sub(r"\s+", "", when) if when else None


def arc_key(cell_name, pin, arc):
    return (cell_name, arc["related_pin"], pin["name"], normal_when(arc.get("when")))


def split_misses(library):
    """Sort the misses into whole cells and single timing groups.

    A miss without an "arc" key names its whole cell. A miss whose arc reads
    "B1->Y when A1&C1" (see arc_label) names the timing group of output pin Y with
    related_pin B1 and exactly that when, compared with spaces removed. A plain
    "A->Y" names the group of that pin pair that has no when. A failed arc has no
    tables, so its group may be absent; an arc naming a pin the cell lacks is refused.
    On an input pin, "CLK->D" names every constraint group of pin D related to CLK.
    """
    cells = {cell["name"]: cell for cell in library["cells"]}
    missed_cells, missed_arcs = {}, {}
    for position, miss in enumerate(library["misses"]):
        where = f"library misses[{position}]"
        if miss.get("absent"):
            continue
        if "arc" not in miss:
            missed_cells.setdefault(miss["cell"], []).append(miss["reason"])
            continue
        key = (miss["cell"],) + parse_arc_label(miss["arc"], where)
        names = {pin["name"] for pin in cells[miss["cell"]]["pins"]}
        unknown = [name for name in key[1:3] if name not in names]
        if unknown:
            raise LibertyError(f"{where}: cell {miss['cell']} has no pin {unknown[0]} for arc {miss['arc']}")
        missed_arcs.setdefault(key, []).append(miss["reason"])
    return missed_cells, missed_arcs


def miss_text(miss):
    target = miss["cell"] + (f" arc {miss['arc']}" if "arc" in miss else "")
    return f"{target}: {miss['reason']}"


# Build the text

def index_text(values):
    return ", ".join(number(v) for v in values)


def group_shape(group):
    """The template a timing group's tables use, as (kind, axis lengths)."""
    kind = group.get("timing_type", "combinational")
    if kind == PULSE_TYPE:
        return ("pulse", len(group["index_1"]))
    if kind in CONSTRAINT_TYPES:
        return ("constraint", len(group["index_1"]), len(group["index_2"]))
    return ("delay", len(group["index_1"]), len(group["index_2"]))


def template_name(shape):
    return f"{shape[0]}_" + "x".join(str(length) for length in shape[1:])


def group_slews(group):
    """Every input slew on the group's axes; loads are left out."""
    if group_shape(group)[0] == "constraint":
        return list(group["index_1"]) + list(group["index_2"])
    return list(group["index_1"])


def header_lines(library, published, slews, shapes):
    corner = library["corner"]
    header = library["header"]
    vdd = float(corner["vdd"])
    lines = ["/*"]
    lines += [f" * {comment(line)}" for line in str(library["source"]).splitlines()]
    if corner["extrapolated"]:
        lines.append(
            f" * extrapolated: {number(corner['temperature'])} C lies outside the "
            "-40..125 C range over which the PDK device models are specified."
        )
    kind = "published" if published else "internal"
    lines.append(f" * {kind} library")
    absent = [miss for miss in library["misses"] if miss.get("absent")]
    failed = [miss for miss in library["misses"] if not miss.get("absent")]
    if failed:
        if published:
            lines.append(" * left out because a figure failed:")
        else:
            lines.append(" * failed figures, kept in this library:")
        lines += [f" *   {comment(miss_text(miss))}" for miss in failed]
    if absent:
        lines.append(" * cells of the run that were not characterised, so are in no library of this corner:")
        lines += [f" *   {comment(miss_text(miss))}" for miss in absent]
    lines.append(" */")

    load_value, load_unit = header["capacitive_load_unit"]
    lines += [
        f'library ("oglit_{corner["name"]}") {{',
        '  technology ("cmos");',
        f'  delay_model : "{header["delay_model"]}";',
    ]
    lines += [f'  {key} : "{header[key]}";' for key in HEADER_STRINGS]
    lines.append(f'  capacitive_load_unit ({number(load_value)}, "{load_unit}");')
    lines += [f"  {key} : {number(header[key])};" for key in HEADER_NUMBERS]
    lines += [
        f"  nom_process : {number(1.0)};",
        f"  nom_temperature : {number(corner['temperature'])};",
        f"  nom_voltage : {number(vdd)};",
    ]
    lines += [f'  voltage_map ("{rail}", {number(vdd * scale)});' for rail, scale in RAIL_VOLTAGES]
    lines += [
        f'  operating_conditions ("{corner["name"]}") {{',
        f"    process : {number(1.0)};",
        f"    temperature : {number(corner['temperature'])};",
        f"    voltage : {number(vdd)};",
        "  }",
        f'  default_operating_conditions : "{corner["name"]}";',
        f"  default_max_transition : {number(max(slews))};",
    ]
    for shape in sorted(shapes):
        lines.append(f'  lu_table_template ("{template_name(shape)}") {{')
        variables = TEMPLATE_VARIABLES[shape[0]]
        for axis, variable in enumerate(variables, 1):
            lines.append(f'    variable_{axis} : "{variable}";')
        for axis, length in enumerate(shape[1:], 1):
            lines.append(f'    index_{axis} ("{index_text(range(1, length + 1))}");')
        lines.append("  }")
    return lines


def table_lines(name, shape, group, values):
    lines = [f'        {name} ("{template_name(shape)}") {{', f'          index_1 ("{index_text(group["index_1"])}");']
    if shape[0] == "pulse":
        rows_text = [f'"{index_text(values)}"']
    else:
        lines.append(f'          index_2 ("{index_text(group["index_2"])}");')
        rows_text = [f'"{index_text(row)}"' for row in values]
    lines.append("          values (" + ", \\\n                  ".join(rows_text) + ");")
    lines.append("        }")
    return lines


def arc_lines(arc):
    kind = arc.get("timing_type", "combinational")
    lines = [
        "      timing () {",
        f'        related_pin : "{arc["related_pin"]}";',
        f'        timing_sense : "{arc["timing_sense"]}";',
        f'        timing_type : "{kind}";',
    ]
    if arc.get("when"):
        lines.append(f'        when : "{arc["when"]}";')
        lines.append(f'        sdf_cond : "{arc["sdf_cond"]}";')
    for name in ARC_TABLES[kind]:
        lines += table_lines(name, group_shape(arc), arc, arc[name])
    lines.append("      }")
    return lines


def constraint_lines(group):
    lines = [
        "      timing () {",
        f'        related_pin : "{group["related_pin"]}";',
        f'        timing_type : "{group["timing_type"]}";',
    ]
    for name in CONSTRAINT_TABLES:
        if group.get(name) is not None:
            lines += table_lines(name, group_shape(group), group, group[name])
    lines.append("      }")
    return lines


def pin_lines(pin, groups):
    lines = [
        f'    pin ("{pin["name"]}") {{',
        f'      direction : "{pin["direction"]}";',
        '      related_power_pin : "VPWR";',
        '      related_ground_pin : "VGND";',
    ]
    if pin["direction"] == "input":
        if pin.get("clock"):
            lines.append("      clock : true;")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            lines.append(f"      {key} : {number(pin[key])};")
        for group in groups:
            lines += constraint_lines(group)
    else:
        lines.append(f'      function : "{pin["function"]}";')
        lines.append(f"      max_capacitance : {number(pin['max_capacitance'])};")
        lines.append(f"      max_transition : {number(pin['max_transition'])};")
        for arc in groups:
            lines += arc_lines(arc)
    lines.append("    }")
    return lines


def ff_lines(ff):
    variables = ",".join(f'"{name}"' for name in ff["variables"])
    lines = [f"    ff ({variables}) {{"]
    lines += [f'      {key} : "{ff[key]}";' for key in FF_KEYS if key in ff]
    lines.append("    }")
    return lines


def cell_lines(cell, arcs_by_pin, misses):
    lines = []
    if misses:
        lines.append("  /*")
        lines += [f"   * failed: {comment(miss_text(miss))}" for miss in misses]
        lines.append("   */")
    lines += [f'  cell ("{cell["name"]}") {{', f"    area : {number(cell['area'])};"]
    if "ff" in cell:
        lines += ff_lines(cell["ff"])
    for name, pg_type in cell["pg_pins"]:
        lines += [
            f'    pg_pin ("{name}") {{',
            f'      voltage_name : "{name}";',
            f'      pg_type : "{pg_type}";',
            "    }",
        ]
    for pin in cell["pins"]:
        lines += pin_lines(pin, arcs_by_pin.get(pin["name"], []))
    lines.append("  }")
    return lines


def library_text(library, published):
    check_library(library)
    missed_cells, missed_arcs = split_misses(library)

    # Pick the cells and arcs that go in
    chosen = []
    for cell in library["cells"]:
        if published and cell["name"] in missed_cells:
            continue
        arcs_by_pin = {}
        for pin in cell["pins"]:
            arcs_by_pin[pin["name"]] = [
                arc
                for arc in pin.get("timing", [])
                if not published or arc_key(cell["name"], pin, arc) not in missed_arcs
            ]
        chosen.append((cell, arcs_by_pin))

    arcs = [arc for _, by_pin in chosen for pin_arcs in by_pin.values() for arc in pin_arcs]
    if not arcs:
        raise LibertyError("library: no timing arc is left to write")
    slews = [value for arc in arcs for value in group_slews(arc)]
    shapes = {group_shape(arc) for arc in arcs}

    lines = header_lines(library, published, slews, shapes)
    for cell, arcs_by_pin in chosen:
        misses = [] if published else [m for m in library["misses"] if m["cell"] == cell["name"]]
        lines.append("")
        lines += cell_lines(cell, arcs_by_pin, misses)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(library, path, published):
    text = library_text(library, published)

    # Write beside the target and rename, so a failed write leaves no partial file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read ({error.strerror})") from error
    try:
        return parse_liberty(text)
    except Exception as error:
        # The parser counts lines from zero and wraps the real error
        line = getattr(error, "line_num", None)
        where = f"{path}:{line + 1}" if line is not None else str(path)
        cause = getattr(error, "e", error)
        raise LibertyError(f"{where}: not valid Liberty ({type(cause).__name__}: {cause})") from error


# Read back with the tools

def tool(name):
    found = shutil.which(name)
    if not found:
        raise LibertyError(f"{name} is not on PATH")
    return found


def run_tool(command, label, environment=None):
    result = subprocess.run(
        command,
        capture_output=True,
        text=True,
        env={**os.environ, **(environment or {})},
        timeout=600,
    )
    log = result.stdout + result.stderr

    # Count only the tool's own messages, because ABC prefixes its lines and warns on every combinational network
    problems = [line for line in log.splitlines() if re.match(r"\s*(\S+:\d+: )?(Warning|Error|ERROR)\b", line)]
    if result.returncode != 0 or problems:
        summary = "\n".join(problems) or "no warning or error line"
        raise LibertyError(f"{label} failed (exit {result.returncode})\n{summary}\n--- log ---\n{log}")
    return log


def check_liberty_sta(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    command = [tool("sta"), "-no_init", "-no_splash", "-exit", str(TCL_DIR / "read_liberty.tcl")]
    return run_tool(command, f"OpenSTA reading {path}", {"OGLIT_LIBERTY": str(path)})


def check_liberty_yosys(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    command = [tool("yosys"), "-p", f'read_liberty -lib "{path}"']
    return run_tool(command, f"Yosys reading {path}")
