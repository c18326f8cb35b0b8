"""Mapping flow tests"""

import itertools
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from oglit import liberty, logic, yosys
from oglit.kit import Kit
from oglit.yosys import MappingError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import liberty_library as cases  # noqa: E402

DESIGN = Path(__file__).parent / "designs" / "and_or.v"


def reference(a, b, c, d):
    return {"y": (a & b) | (c & d), "z": (1 - ((a | b | c) & d)) ^ (a & c)}


@pytest.fixture(scope="module")
def header():
    return Kit.open().header("tt_025C_1v80")


@pytest.fixture
def library_path(header, tmp_path):
    path = tmp_path / "oglit_tt_025C_0v90.lib"
    liberty.write(cases.make_library(header), path, published=True)
    print(f"wrote {path.name}")
    return path


def simulate(netlist, library_path, top, inputs):
    """Evaluate a mapped netlist with the library's own cell functions."""
    report = netlist.with_suffix(".json")
    subprocess.run(
        ["yosys", "-q", "-p", f'read_liberty -lib "{library_path}"; read_verilog "{netlist}"; write_json "{report}"'],
        check=True,
    )
    module = json.loads(report.read_text())["modules"][top]
    functions = {}
    for group in liberty.read(library_path).get_groups("cell"):
        for pin in group.get_groups("pin"):
            if pin["function"] is not None:
                functions[group.args[0].value] = (pin.args[0].value, logic.parse(pin["function"].value))

    values = {}
    for name, port in module["ports"].items():
        if port["direction"] == "input":
            values[port["bits"][0]] = inputs[name]
    pending = dict(module["cells"])
    while pending:
        progress = False
        for instance, cell in list(pending.items()):
            output, function = functions[cell["type"]]
            sources = {pin: bits[0] for pin, bits in cell["connections"].items() if pin != output}
            if all(bit in values for bit in sources.values()):
                values[cell["connections"][output][0]] = function.evaluate({pin: values[bit] for pin, bit in sources.items()})
                del pending[instance]
                progress = True
        assert progress, f"combinational loop among {sorted(pending)}"
    return {name: values[port["bits"][0]] for name, port in module["ports"].items() if port["direction"] == "output"}


def test_two_cell_library_maps_the_design(library_path, tmp_path):
    netlist = tmp_path / "and_or_mapped.v"
    print("map the design")
    yosys.map_design(DESIGN, library_path, "and_or", netlist)
    text = netlist.read_text()
    used = set(re.findall(r"^\s*(\S+) \S+ \($", text, re.MULTILINE))
    print(f"cells used: {sorted(used)}")
    assert used == {cases.INVERTER, cases.OAI}
    assert "$_" not in text

    print("compare with the design for all 16 inputs")
    for a, b, c, d in itertools.product((0, 1), repeat=4):
        assert simulate(netlist, library_path, "and_or", dict(a=a, b=b, c=c, d=d)) == reference(a, b, c, d), (a, b, c, d)

    print("OpenSTA reads the mapped netlist")
    log = yosys.check_mapped_sta(netlist, library_path, "and_or")
    assert "data arrival time" in log
    assert cases.OAI in log


def test_abc_refuses_the_two_cell_library(library_path, tmp_path):
    script = tmp_path / "direct.ys"
    script.write_text(f'read_verilog "{DESIGN}"\nsynth -top and_or\nabc -liberty "{library_path}"\n')
    result = subprocess.run(["yosys", "-s", str(script)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    print("ABC on its own: " + (re.search(r"Library with only \d+ cell classes cannot be used", log) or re.search("$^", "")).group(0))
    assert result.returncode != 0
    assert "Library with only 2 cell classes cannot be used" in log


def test_gate_ties_for_the_two_cells(library_path):
    cells, names, has_flops = yosys.library_cells(library_path)
    assert names == {cases.INVERTER, cases.OAI}
    assert not has_flops
    by_name = {cell["name"]: cell for cell in cells}
    print("o311ai_2 as a NAND and an OAI3, clkinv_8 as an inverter")
    assert yosys.realise("NOT", by_name[cases.INVERTER]) == {"A": "A"}
    nand = yosys.realise("NAND", by_name[cases.OAI])
    assert sorted(nand.values()) == ["A", "A", "A", "A", "B"]
    assert yosys.realise("OAI3", by_name[cases.OAI]) is not None
    for gate in ("NOR", "OR", "AND", "XOR", "MUX"):
        assert yosys.realise(gate, by_name[cases.OAI]) is None, gate
    gates, _ = yosys.gate_map(cells)
    assert gates == ["NOT", "NAND", "OAI3"]


def inverter_cell(name, area):
    return {"name": name, "area": area, "inputs": ["A"], "output": "Y", "table": [1, 0]}


def nand_cell():
    return {"name": "nand", "area": 5.0, "inputs": ["A", "B"], "output": "Y", "table": [1, 1, 1, 0]}


@pytest.mark.parametrize("areas", [(3.75, 5.0), (5.0, 3.75)])
def test_gate_map_picks_the_smallest_cell(areas):
    cells = [inverter_cell("first", areas[0]), inverter_cell("second", areas[1]), nand_cell()]
    _, rules = yosys.gate_map(cells)
    smallest = "first" if areas[0] < areas[1] else "second"
    print(f"areas {areas}: inverter is {smallest}")
    assert re.search(rf"\\\$_NOT_.*?\n\s+{smallest} _TECHMAP_REPLACE_", rules, re.DOTALL)


def test_inverter_alone_fails(header, tmp_path):
    library = cases.make_library(header)
    library["cells"] = library["cells"][:1]
    path = tmp_path / "inverter_only.lib"
    liberty.write(library, path, published=True)
    with pytest.raises(MappingError, match=r"cannot express an inverter and a two-input gate by tying inputs together \(it gives NOT\)"):
        yosys.map_design(DESIGN, path, "and_or", tmp_path / "out.v")
    assert not (tmp_path / "out.v").exists()


def test_o311ai_alone_maps_the_design(header, tmp_path):
    library = cases.make_library(header)
    library["cells"] = library["cells"][1:]
    path = tmp_path / "oai_only.lib"
    liberty.write(library, path, published=True)
    netlist = tmp_path / "out.v"
    yosys.map_design(DESIGN, path, "and_or", netlist)
    print("o311ai_2 with every input tied together serves as the inverter")
    assert set(re.findall(r"^\s*(\S+) \S+ \($", netlist.read_text(), re.MULTILINE)) == {cases.OAI}
    for a, b, c, d in itertools.product((0, 1), repeat=4):
        assert simulate(netlist, path, "and_or", dict(a=a, b=b, c=c, d=d)) == reference(a, b, c, d), (a, b, c, d)
    yosys.check_mapped_sta(netlist, path, "and_or")


def test_constant_output_fails(library_path, tmp_path):
    design = tmp_path / "tied.v"
    design.write_text("module tied (input a, output y, output one);\n  assign y = ~a;\n  assign one = 1'b1;\nendmodule\n")
    with pytest.raises(MappingError, match="output one is a constant"):
        yosys.map_design(design, library_path, "tied", tmp_path / "out.v")
    assert not (tmp_path / "out.v").exists()


def test_missing_design_fails(library_path, tmp_path):
    with pytest.raises(MappingError, match="no such file"):
        yosys.map_design(tmp_path / "none.v", library_path, "and_or", tmp_path / "out.v")


def test_garbled_design_fails(library_path, tmp_path):
    design = tmp_path / "garbled.v"
    design.write_text("module garbled (input a, output y);\n  assign y = ~a\nendmodule\n")
    with pytest.raises(MappingError, match="Yosys mapping") as caught:
        yosys.map_design(design, library_path, "garbled", tmp_path / "out.v")
    print("Yosys: " + str(caught.value).splitlines()[1])
    assert "garbled.v:3" in str(caught.value)


def test_garbled_function_fails(header, tmp_path):
    library = cases.make_library(header)
    library["cells"][0]["pins"][1]["function"] = "!(A"
    path = tmp_path / "garbled.lib"
    liberty.write(library, path, published=True)
    with pytest.raises(MappingError, match=rf"cell {cases.INVERTER}, pin Y.*column"):
        yosys.library_cells(path)


def test_sta_refuses_a_netlist_with_a_foreign_cell(library_path, tmp_path):
    netlist = tmp_path / "foreign.v"
    netlist.write_text("module foreign (input a, output y);\n  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(MappingError, match="OpenSTA reading") as caught:
        yosys.check_mapped_sta(netlist, library_path, "foreign")
    print("OpenSTA: " + next(line for line in str(caught.value).splitlines() if "Warning" in line or "Error" in line))


def test_netlist_check_refuses_unmapped_and_foreign_cells():
    for cell_type, message in (("$_NAND_", "unmapped internal cell"), ("sky130_fd_sc_hd__inv_1", "lacks")):
        design = {"modules": {"top": {"ports": {}, "cells": {"u1": {"type": cell_type, "connections": {}}}}}}
        with pytest.raises(MappingError, match=re.escape(message)):
            yosys.check_netlist(design, {cases.INVERTER}, Path("lib.lib"), "top")
        print(f"{cell_type}: refused")


# Map and time the register design

REGISTERS = Path(__file__).parent / "designs" / "registers.v"
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def flop_library_path(header, tmp_path):
    library = cases.make_library(header)
    library["cells"].append(cases.make_flop())
    path = tmp_path / "oglit_flop.lib"
    liberty.write(library, path, published=True)
    print(f"wrote {path.name} with {cases.FLOP}")
    return path


def register_logic(netlist, library_path, a_q, b_q):
    """Evaluate the logic between the stages for given first-stage outputs; return the second-stage inputs."""
    report = netlist.with_suffix(".json")
    subprocess.run(
        ["yosys", "-q", "-p", f'read_liberty -lib "{library_path}"; read_verilog "{netlist}"; write_json "{report}"'],
        check=True,
    )
    module = json.loads(report.read_text())["modules"]["registers"]
    ports = {name: port["bits"][0] for name, port in module["ports"].items()}
    flops = {name: cell["connections"] for name, cell in module["cells"].items() if cell["type"] == cases.FLOP}
    first = {connections["D"][0]: connections["Q"][0] for connections in flops.values()
             if connections["D"][0] in (ports["a"], ports["b"])}
    second = {connections["Q"][0]: connections["D"][0] for connections in flops.values()
              if connections["Q"][0] in (ports["y"], ports["z"])}
    assert len(first) == 2 and len(second) == 2, flops

    functions = {}
    for group in liberty.read(library_path).get_groups("cell"):
        if group.get_groups("ff"):
            continue
        for pin in group.get_groups("pin"):
            if pin["function"] is not None:
                functions[group.args[0].value] = (pin.args[0].value, logic.parse(pin["function"].value))
    values = {first[ports["a"]]: a_q, first[ports["b"]]: b_q}
    pending = {name: cell for name, cell in module["cells"].items() if cell["type"] != cases.FLOP}
    while pending:
        progress = False
        for instance, cell in list(pending.items()):
            output, function = functions[cell["type"]]
            sources = {pin: bits[0] for pin, bits in cell["connections"].items() if pin != output}
            if all(bit in values for bit in sources.values()):
                values[cell["connections"][output][0]] = function.evaluate({pin: values[bit] for pin, bit in sources.items()})
                del pending[instance]
                progress = True
        assert progress, f"combinational loop among {sorted(pending)}"
    return {"y": values[second[ports["y"]]], "z": values[second[ports["z"]]]}


def test_register_design_maps_onto_the_flop(flop_library_path, tmp_path):
    netlist = tmp_path / "registers_mapped.v"
    print("map the register design")
    yosys.map_design(REGISTERS, flop_library_path, "registers", netlist)
    text = netlist.read_text()
    assert "$_" not in text
    flops = re.findall(rf"^\s*{cases.FLOP} \S+ \((.*?)\);", text, re.MULTILINE | re.DOTALL)
    print(f"{len(flops)} flops")
    assert len(flops) == 4
    for body in flops:
        connections = dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))
        assert connections["CLK"] == "clk" and connections["RESET_B"] == "rst_n", connections

    print("compare the logic between the stages for all four states")
    for a_q, b_q in itertools.product((0, 1), repeat=2):
        expected = {"y": 1 - (a_q & b_q), "z": 1 - (a_q | b_q)}
        assert register_logic(netlist, flop_library_path, a_q, b_q) == expected, (a_q, b_q)


def test_sta_reports_register_paths(flop_library_path, tmp_path):
    netlist = tmp_path / "registers_mapped.v"
    yosys.map_design(REGISTERS, flop_library_path, "registers", netlist)
    report = tmp_path / "registers.rpt"
    paths = yosys.report_register_paths(netlist, flop_library_path, "registers", report)
    for path in paths:
        print(f"{path['startpoint']} -> {path['endpoint']}: arrival {path['arrival'] * 1e9:.4f} ns, "
              f"slack {path['slack'] * 1e9:.4f} ns")
    assert len(paths) == 2
    assert all(path["startpoint"].endswith("/CLK") and path["endpoint"].endswith("/D") for path in paths)
    assert len({path["endpoint"] for path in paths}) == 2
    assert paths[0]["slack"] <= paths[1]["slack"]
    assert all(0 < path["arrival"] < 1e-8 for path in paths)
    text = report.read_text()
    assert text.count("library setup time") == 2
    assert "rising edge-triggered flip-flop clocked by clk" in text


def test_and_or_maps_with_the_flop_library(flop_library_path, tmp_path):
    netlist = tmp_path / "and_or_mapped.v"
    yosys.map_design(DESIGN, flop_library_path, "and_or", netlist)
    assert cases.FLOP not in netlist.read_text()
    yosys.check_mapped_sta(netlist, flop_library_path, "and_or")


def test_flop_free_library_refuses_the_register_design(library_path, tmp_path):
    with pytest.raises(MappingError) as caught:
        yosys.map_design(REGISTERS, library_path, "registers", tmp_path / "out.v")
    print(f"refused: {caught.value}")
    assert str(caught.value).startswith(f"{library_path} holds no flop (no cell has an ff group), so register ")
    assert "($_DFF_PN0_) of registers cannot be mapped" in str(caught.value)
    assert not (tmp_path / "out.v").exists()


def test_single_register_stage_has_no_register_path(flop_library_path, tmp_path):
    netlist = tmp_path / "one_register_mapped.v"
    yosys.map_design(CASES / "one_register.v", flop_library_path, "one_register", netlist)
    with pytest.raises(MappingError, match=re.escape("no path runs from a flop clock pin to a flop data pin (paths: none)")) as caught:
        yosys.report_register_paths(netlist, flop_library_path, "one_register", tmp_path / "one.rpt")
    print(f"refused: {caught.value}")


def test_register_report_needs_a_flop_and_a_clock(library_path, flop_library_path, tmp_path):
    netlist = tmp_path / "registers_mapped.v"
    yosys.map_design(REGISTERS, flop_library_path, "registers", netlist)
    with pytest.raises(MappingError, match="holds no flop .* so no register path can be timed"):
        yosys.report_register_paths(netlist, library_path, "registers", tmp_path / "r.rpt")
    with pytest.raises(MappingError, match="no such file"):
        yosys.report_register_paths(tmp_path / "none.v", flop_library_path, "registers", tmp_path / "r.rpt")
    with pytest.raises(MappingError, match="OpenSTA timing") as caught:
        yosys.report_register_paths(netlist, flop_library_path, "registers", tmp_path / "r.rpt", clock="clock")
    print("OpenSTA: " + next(line for line in str(caught.value).splitlines() if "Warning" in line or "Error" in line))


def test_flop_pins(flop_library_path, tmp_path):
    assert yosys.flop_pins(flop_library_path) == {cases.FLOP: ({"CLK"}, {"D"})}
    print("an ff group without next_state is refused")
    broken = tmp_path / "broken.lib"
    broken.write_text(flop_library_path.read_text().replace('next_state : "D";', ""))
    with pytest.raises(MappingError, match=re.escape(f"{broken}, cell {cases.FLOP}, ff group: no next_state")):
        yosys.flop_pins(broken)


@pytest.mark.parametrize("order", ["as reported", "reversed"])
def test_register_paths_keep_clock_to_data_paths_worst_first(order):
    report = json.loads((CASES / "sta_register_paths.json").read_text())
    if order == "reversed":
        report["checks"].reverse()
    paths = yosys.register_paths(json.dumps(report), {cases.FLOP: ({"CLK"}, {"D"})}, "case")
    print(f"{order}: " + ", ".join(f"{path['startpoint']} -> {path['endpoint']}" for path in paths))
    assert [(path["startpoint"], path["endpoint"]) for path in paths] == [("r2/CLK", "r4/D"), ("r1/CLK", "r3/D")]
    assert [path["slack"] for path in paths] == [8.5e-09, 9.0e-09]


def test_register_paths_refuse_a_report_without_one():
    report = json.loads((CASES / "sta_register_paths.json").read_text())
    flops = {cases.FLOP: ({"CLK"}, {"D"})}
    report["checks"] = [report["checks"][0], report["checks"][3]]
    with pytest.raises(MappingError, match=re.escape("case: no path runs from a flop clock pin to a flop data pin "
                                                     "(paths: a -> r1/D, r2/Q -> r1/RESET_B)")):
        yosys.register_paths(json.dumps(report), flops, "case")
    print("input-to-register and recovery paths refused")
    with pytest.raises(MappingError, match="case: not an OpenSTA JSON path report"):
        yosys.register_paths('{"checks": [', flops, "case")
    del report["checks"][1]["source_path"]
    with pytest.raises(MappingError, match="case: path 1 is garbled"):
        yosys.register_paths(json.dumps(report), flops, "case")


def test_netlist_check_refuses_unmapped_registers():
    design = {"modules": {"top": {"ports": {}, "cells": {"r1": {"type": "$_DFF_PN0_", "connections": {}}}}}}
    for has_flops, message in ((False, "lib.lib holds no flop"), (True, "register r1 ($_DFF_PN0_) matches no flop of lib.lib")):
        with pytest.raises(MappingError, match=re.escape(message)):
            yosys.check_netlist(design, {cases.INVERTER}, Path("lib.lib"), "top", has_flops)
        print(f"library {'with' if has_flops else 'without'} a flop: refused")


# Hierarchical designs and latches

NESTED = Path(__file__).parent / "designs" / "nested.v"
LATCH = CASES / "latch.v"


def nested_reference(a, b, c, d):
    def majority(x, y, z):
        return (x & y) | (y & z) | (x & z)
    m = majority(a, b, c)
    return {"y": majority(m, c, d), "z": 1 - (m ^ d)}


@pytest.mark.parametrize("which", ["two-cell library", "library with a flop"])
def test_a_design_with_a_submodule_maps_and_computes_its_function(which, library_path, flop_library_path, tmp_path):
    path = library_path if which == "two-cell library" else flop_library_path
    netlist = tmp_path / "nested_mapped.v"
    yosys.map_design(NESTED, path, "nested", netlist)
    text = netlist.read_text()
    assert "$scopeinfo" not in text and "$_" not in text
    print(f"{which}: compare with the design for all 16 inputs")
    for a, b, c, d in itertools.product((0, 1), repeat=4):
        assert simulate(netlist, path, "nested", dict(a=a, b=b, c=c, d=d)) == nested_reference(a, b, c, d), (a, b, c, d)
    yosys.check_mapped_sta(netlist, path, "nested")


def test_flattening_leaves_scopeinfo_cells_that_the_check_refuses(library_path, tmp_path):
    # Without the delete, the flattened netlist holds a $scopeinfo cell per submodule instance
    report = tmp_path / "flat.json"
    subprocess.run(["yosys", "-q", "-p", f'read_verilog "{NESTED}"; synth -flatten -top nested; write_json "{report}"'],
                   check=True)
    cells = json.loads(report.read_text())["modules"]["nested"]["cells"]
    scopes = sorted(name for name, cell in cells.items() if cell["type"] == "$scopeinfo")
    print(f"$scopeinfo cells after synth -flatten: {scopes}")
    assert scopes == ["first", "second"]
    with pytest.raises(MappingError, match=re.escape("is the unmapped internal cell $scopeinfo")):
        yosys.check_netlist({"modules": {"nested": {"ports": {}, "cells": {"first": cells["first"]}}}},
                            {cases.INVERTER}, library_path, "nested")


@pytest.mark.parametrize("which", ["two-cell library", "library with a flop"])
def test_a_design_that_infers_a_latch_is_refused_by_name(which, library_path, flop_library_path, tmp_path):
    path = library_path if which == "two-cell library" else flop_library_path
    with pytest.raises(MappingError) as caught:
        yosys.map_design(LATCH, path, "latch", tmp_path / "latch_mapped.v")
    print(f"{which}: refused: {caught.value}")
    message = str(caught.value)
    assert message.startswith(f"{LATCH}: module latch infers 1 latch, and no OGLIT library")
    assert "($_DLATCH_P_, holding q)" in message
    assert not (tmp_path / "latch_mapped.v").exists()


def test_latch_refusal_needs_the_module():
    with pytest.raises(MappingError, match="has no module latch"):
        yosys.refuse_latches({"modules": {}}, Path("latch.v"), "latch", Path("lib.lib"))
    for garbled in ({"netnames": {}}, {"cells": {"l1": {"connections": {}}}}, {"cells": {"l1": "x"}}):
        with pytest.raises(MappingError, match="module latch, is garbled"):
            yosys.refuse_latches({"modules": {"latch": garbled}}, Path("latch.v"), "latch", Path("lib.lib"))
    design = {"modules": {"latch": {"netnames": {"q": {"bits": [5]}, "r": {"bits": [6]}},
                                    "cells": {"l2": {"type": "$_DLATCH_N_", "connections": {"Q": [6]}},
                                              "l1": {"type": "$_DLATCH_P_", "connections": {"Q": [5]}},
                                              "g": {"type": "$_AND_", "connections": {"Y": [7]}}}}}}
    with pytest.raises(MappingError) as caught:
        yosys.refuse_latches(design, Path("latch.v"), "latch", Path("lib.lib"))
    print(f"refused: {caught.value}")
    assert str(caught.value).endswith("l1 ($_DLATCH_P_, holding q); l2 ($_DLATCH_N_, holding r)")
    assert "infers 2 latches" in str(caught.value)
