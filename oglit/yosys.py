"""Mapping a design onto an OGLIT library"""

import itertools
import json
import re
import tempfile
from pathlib import Path

from oglit import liberty, logic

# Yosys internal gates that ABC can emit, with their truth functions
GATES = {
    "NOT": (("A",), lambda a: 1 - a),
    "AND": (("A", "B"), lambda a, b: a & b),
    "NAND": (("A", "B"), lambda a, b: 1 - (a & b)),
    "OR": (("A", "B"), lambda a, b: a | b),
    "NOR": (("A", "B"), lambda a, b: 1 - (a | b)),
    "XOR": (("A", "B"), lambda a, b: a ^ b),
    "XNOR": (("A", "B"), lambda a, b: 1 - (a ^ b)),
    "ANDNOT": (("A", "B"), lambda a, b: a & (1 - b)),
    "ORNOT": (("A", "B"), lambda a, b: a | (1 - b)),
    "MUX": (("A", "B", "S"), lambda a, b, s: b if s else a),
    "NMUX": (("A", "B", "S"), lambda a, b, s: 1 - (b if s else a)),
    "AOI3": (("A", "B", "C"), lambda a, b, c: 1 - ((a & b) | c)),
    "OAI3": (("A", "B", "C"), lambda a, b, c: 1 - ((a | b) & c)),
    "AOI4": (("A", "B", "C", "D"), lambda a, b, c, d: 1 - ((a & b) | (c & d))),
    "OAI4": (("A", "B", "C", "D"), lambda a, b, c, d: 1 - ((a | b) & (c | d))),
}


# Yosys fine-grained storage cells, which only a library flop or latch can implement
REGISTER_TYPE = re.compile(r"\$_(?:DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR|FF)_")

# Yosys fine-grained latches, which no OGLIT library holds
LATCH_TYPE = re.compile(r"\$_(?:DLATCH|DLATCHSR|SR)_")

REGISTER_PERIOD = 10.0
REGISTER_PATHS = 100


class MappingError(Exception):
    pass


# Find the cells for each gate

def library_cells(path):
    """Return the single-output combinational cells, every cell name, and whether flops are present."""
    parsed = liberty.read(path)
    cells, names, has_flops = [], set(), False
    for group in parsed.get_groups("cell"):
        name = group.args[0].value
        names.add(name)
        if group.get_groups("ff") or group.get_groups("latch"):
            has_flops = True
            continue
        inputs, outputs = [], []
        for pin in group.get_groups("pin"):
            direction = pin["direction"].value
            if direction == "input":
                inputs.append(pin.args[0].value)
            elif direction == "output":
                outputs.append(pin)
        if len(outputs) != 1 or outputs[0]["function"] is None:
            continue
        output = outputs[0].args[0].value
        where = f"{path}, cell {name}, pin {output}"
        try:
            function = logic.parse(outputs[0]["function"].value, where)
        except logic.LogicError as error:
            raise MappingError(str(error)) from error
        unknown = set(function.inputs()) - set(inputs)
        if unknown:
            raise MappingError(f"{where}: function names {', '.join(sorted(unknown))}, which are not input pins")

        # Tabulate the function once, indexed by the input values as a binary number
        table = [
            function.evaluate({pin: (row >> bit) & 1 for bit, pin in enumerate(inputs)})
            for row in range(1 << len(inputs))
        ]
        cells.append({"name": name, "area": float(group["area"]), "inputs": inputs, "output": output, "table": table})
    return cells, names, has_flops


def realise(gate, cell):
    """Find how to tie the cell's inputs to the gate's inputs so it computes the gate."""
    gate_pins, truth = GATES[gate]
    for choice in itertools.product(range(len(gate_pins)), repeat=len(cell["inputs"])):
        if all(
            cell["table"][sum(values[index] << bit for bit, index in enumerate(choice))] == truth(*values)
            for values in itertools.product((0, 1), repeat=len(gate_pins))
        ):
            return {pin: gate_pins[index] for pin, index in zip(cell["inputs"], choice)}
    return None


def gate_map(cells):
    """Pick the smallest cell for each gate and write the techmap rules."""
    rules, gates = [], []
    for gate, (gate_pins, _) in GATES.items():
        candidates = ((cell, realise(gate, cell)) for cell in sorted(cells, key=lambda cell: (cell["area"], cell["name"])))
        cell, ties = next(((cell, ties) for cell, ties in candidates if ties), (None, None))
        if cell is None:
            continue
        connections = ", ".join(f".{pin}({source})" for pin, source in ties.items())
        rules.append(
            f"module \\$_{gate}_ ({', '.join(gate_pins)}, Y);\n"
            f"  input {', '.join(gate_pins)};\n"
            "  output Y;\n"
            f"  {cell['name']} _TECHMAP_REPLACE_ ({connections}, .{cell['output']}(Y));\n"
            "endmodule\n"
        )
        gates.append(gate)
    if "NOT" not in gates or not {"NAND", "AND", "NOR", "OR", "ANDNOT", "ORNOT"} & set(gates):
        raise MappingError(
            "the library cannot express an inverter and a two-input gate by tying "
            f"inputs together (it gives {', '.join(gates) or 'no gate'})"
        )
    return gates, "\n".join(rules)


# Run the flow

def run_yosys(script, work, label):
    script_path = work / "flow.ys"
    script_path.write_text(script)
    command = [liberty.tool("yosys"), "-s", str(script_path)]
    try:
        # Point ABC at the system temporary folder, because its scratch folder goes under TMPDIR
        return liberty.run_tool(command, label, {"TMPDIR": tempfile.gettempdir()})
    except liberty.LibertyError as error:
        raise MappingError(str(error)) from error


def map_design(verilog, liberty_path, top, out_netlist):
    verilog, liberty_path, out_netlist = Path(verilog).resolve(), Path(liberty_path).resolve(), Path(out_netlist)
    for path in (verilog, liberty_path):
        if not path.is_file():
            raise MappingError(f"{path}: no such file")
    cells, names, has_flops = library_cells(liberty_path)
    gates, rules = gate_map(cells)
    out_netlist.parent.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(prefix="oglit_map_") as folder:
        work = Path(folder)
        (work / "gates.v").write_text(rules)
        netlist = work / "mapped.v"
        report = work / "mapped.json"
        synthesised = work / "synthesised.json"

        # Map with ABC to internal gates and tie cell inputs in techmap, because ABC's read_lib
        # refuses a library of fewer than three functions and never ties inputs together
        lines = [
            f'read_liberty -lib "{liberty_path}"',
            f'read_verilog "{verilog}"',
            f"synth -flatten -top {top}",
            # Flattening leaves a $scopeinfo cell for each submodule instance; it holds no logic
            "delete t:$scopeinfo",
            f'write_json "{synthesised}"',
        ]
        if has_flops:
            lines.append(f'dfflibmap -liberty "{liberty_path}"')
        lines += [
            f"abc -g {','.join(gate for gate in gates if gate != 'NOT')}",
            "opt_clean",
            f'techmap -map "{work / "gates.v"}"',
            "opt_clean",
            "check -assert",
            f'write_verilog -noattr "{netlist}"',
            f'write_json "{report}"',
        ]
        try:
            log = run_yosys("\n".join(lines) + "\n", work, f"Yosys mapping {verilog}")
        finally:
            # A latch is refused by name, whether or not a later pass failed on it
            if synthesised.is_file():
                refuse_latches(json.loads(synthesised.read_text()), verilog, top, liberty_path)

        check_netlist(json.loads(report.read_text()), names, liberty_path, top, has_flops)
        out_netlist.write_text(netlist.read_text())
    return log


def refuse_latches(design, verilog, top, liberty_path):
    """Refuse a synthesised design that holds a latch, naming each latch and the signal it holds."""
    module = design.get("modules", {}).get(top)
    if module is None:
        raise MappingError(f"synthesised netlist of {verilog} has no module {top}")
    names, latches = {}, []
    try:
        for name, net in module.get("netnames", {}).items():
            for bit in net["bits"]:
                names.setdefault(bit, name)
        for instance, cell in sorted(module["cells"].items()):
            if LATCH_TYPE.match(cell["type"]):
                held = cell["connections"].get("Q", [])
                signal = ", ".join(names.get(bit, str(bit)) for bit in held) or "no signal"
                latches.append(f"{instance} ({cell['type']}, holding {signal})")
    except (KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"synthesised netlist of {verilog}, module {top}, is garbled "
                           f"({type(error).__name__}: {error})") from error
    if latches:
        raise MappingError(f"{verilog}: module {top} infers {len(latches)} latch{'es' if len(latches) > 1 else ''}, "
                           f"and no OGLIT library, {liberty_path} among them, holds a latch: {'; '.join(latches)}")


def check_netlist(design, names, liberty_path, top, has_flops=False):
    module = design["modules"].get(top)
    if module is None:
        raise MappingError(f"mapped netlist has no module {top}")
    if not module["cells"]:
        raise MappingError(f"mapped module {top} has no cells")
    for instance, cell in module["cells"].items():
        if REGISTER_TYPE.match(cell["type"]) and not has_flops:
            raise MappingError(
                f"{liberty_path} holds no flop (no cell has an ff group), so register {instance} "
                f"({cell['type']}) of {top} cannot be mapped"
            )
        if REGISTER_TYPE.match(cell["type"]):
            raise MappingError(
                f"mapped module {top}: register {instance} ({cell['type']}) matches no flop of {liberty_path}"
            )
        if cell["type"].startswith("$"):
            raise MappingError(f"mapped module {top}: instance {instance} is the unmapped internal cell {cell['type']}")
        if cell["type"] not in names:
            raise MappingError(f"mapped module {top}: instance {instance} uses {cell['type']}, which {liberty_path} lacks")

    # Refuse constants, because the flow places no tie cells
    for name, port in module["ports"].items():
        if port["direction"] == "output" and any(bit in ("0", "1", "x", "z") for bit in port["bits"]):
            raise MappingError(f"mapped module {top}: output {name} is a constant, and the flow places no tie cells")
    for instance, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if any(bit in ("0", "1", "x", "z") for bit in bits):
                raise MappingError(f"mapped module {top}: pin {instance}/{pin} is tied to a constant")


def check_mapped_sta(netlist, liberty_path, top):
    netlist, liberty_path = Path(netlist).resolve(), Path(liberty_path).resolve()
    for path in (netlist, liberty_path):
        if not path.is_file():
            raise MappingError(f"{path}: no such file")
    command = [liberty.tool("sta"), "-no_init", "-no_splash", "-exit", str(liberty.TCL_DIR / "read_mapped.tcl")]
    environment = {"OGLIT_LIBERTY": str(liberty_path), "OGLIT_NETLIST": str(netlist), "OGLIT_TOP": top}
    try:
        return liberty.run_tool(command, f"OpenSTA reading {netlist}", environment)
    except liberty.LibertyError as error:
        raise MappingError(str(error)) from error


# Time the register paths

def flop_pins(liberty_path):
    """Map each cell with an ff group to its clock pins and data pins."""
    flops = {}
    for group in liberty.read(liberty_path).get_groups("cell"):
        name = group.args[0].value
        for ff in group.get_groups("ff"):
            where = f"{liberty_path}, cell {name}, ff group"
            pins = []
            for key in ("clocked_on", "next_state"):
                if ff[key] is None:
                    raise MappingError(f"{where}: no {key}")
                try:
                    pins.append(set(logic.parse(ff[key].value, f"{where}, {key}").inputs()))
                except logic.LogicError as error:
                    raise MappingError(str(error)) from error
            flops[name] = tuple(pins)
    return flops


def register_paths(report, flops, where):
    """Return the paths of an OpenSTA JSON report that run from a flop's clock pin to a flop's data pin.

    The paths come worst slack first, with arrival and slack in seconds as the report gives them.
    """
    try:
        checks = json.loads(report)["checks"]
        if not isinstance(checks, list):
            raise TypeError("checks is not a list")
    except (ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{where}: not an OpenSTA JSON path report ({error})") from error

    found = []
    for position, check in enumerate(checks):
        try:
            clock_path, data_path = check.get("source_clock_path") or [], check["source_path"]
            start, end = check["startpoint"], check["endpoint"]
            if not clock_path or not data_path:
                continue
            launch, first, capture = clock_path[-1], data_path[0], data_path[-1]

            # Launch at a flop's clock pin and capture at a flop's data pin
            launched = (
                launch["cell"] in flops
                and launch["instance"] == first["instance"]
                and first["pin"] == start
                and launch["pin"].rsplit("/", 1)[-1] in flops[launch["cell"]][0]
            )
            captured = (
                capture["cell"] in flops
                and capture["pin"] == end
                and end.rsplit("/", 1)[-1] in flops[capture["cell"]][1]
            )
            if launched and captured:
                found.append({"startpoint": launch["pin"], "endpoint": end,
                              "arrival": check["data_arrival_time"], "slack": check["slack"]})
        except (KeyError, TypeError, AttributeError) as error:
            raise MappingError(f"{where}: path {position} is garbled ({type(error).__name__}: {error})") from error
    if not found:
        ends = ", ".join(f"{check.get('startpoint')} -> {check.get('endpoint')}" for check in checks) or "none"
        raise MappingError(f"{where}: no path runs from a flop clock pin to a flop data pin (paths: {ends})")
    return sorted(found, key=lambda path: path["slack"])


def report_register_paths(netlist, liberty_path, top, report, clock="clk", period=REGISTER_PERIOD):
    """Time a mapped netlist in OpenSTA and return its register-to-register paths; the text report goes to report."""
    netlist, liberty_path, report = Path(netlist).resolve(), Path(liberty_path).resolve(), Path(report)
    for path in (netlist, liberty_path):
        if not path.is_file():
            raise MappingError(f"{path}: no such file")
    flops = flop_pins(liberty_path)
    if not flops:
        raise MappingError(f"{liberty_path} holds no flop (no cell has an ff group), so no register path can be timed")
    report.parent.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(prefix="oglit_sta_") as folder:
        json_report = Path(folder) / "paths.json"
        command = [liberty.tool("sta"), "-no_init", "-no_splash", "-exit", str(liberty.TCL_DIR / "report_registers.tcl")]
        environment = {
            "OGLIT_LIBERTY": str(liberty_path), "OGLIT_NETLIST": str(netlist), "OGLIT_TOP": top,
            "OGLIT_CLOCK": clock, "OGLIT_PERIOD": f"{period:g}", "OGLIT_PATHS": str(REGISTER_PATHS),
            "OGLIT_JSON": str(json_report), "OGLIT_REPORT": str(report.resolve()),
        }
        try:
            liberty.run_tool(command, f"OpenSTA timing {netlist}", environment)
        except liberty.LibertyError as error:
            raise MappingError(str(error)) from error
        if not json_report.is_file():
            raise MappingError(f"OpenSTA timing {netlist} wrote no path report")
        text = json_report.read_text()
    return register_paths(text, flops, f"OpenSTA paths of {netlist}")
