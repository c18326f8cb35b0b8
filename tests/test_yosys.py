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
