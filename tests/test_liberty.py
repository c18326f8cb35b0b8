"""Liberty writer tests"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from oglit import liberty
from oglit.kit import Kit
from oglit.liberty import LibertyError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import liberty_library as cases  # noqa: E402

TCL_SINGLE_STAGE = """\
read_liberty {library}
read_verilog {netlist}
link_design one
set_input_transition {slew} [get_ports a]
set_load {load} [get_ports y]
report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 8
"""


@pytest.fixture(scope="module")
def header():
    values = Kit.open().header("tt_025C_1v80")
    print(f"kit header: {len(values)} attributes from tt_025C_1v80")
    return values


@pytest.fixture
def library(header):
    return cases.make_library(header)


def written(library, folder, published):
    path = folder / ("published.lib" if published else "internal.lib")
    liberty.write(library, path, published)
    print(f"wrote {path.name}")
    return path, path.read_text(), liberty.read(path)


def cell_groups(parsed):
    return {group.args[0].value: group for group in parsed.get_groups("cell")}


def arcs_of(cell):
    output = [pin for pin in cell.get_groups("pin") if pin["direction"].value == "output"][0]
    return [
        (timing["related_pin"].value, timing["when"].value if timing["when"] is not None else None)
        for timing in output.get_groups("timing")
    ]


def text_value(value):
    return value.value if hasattr(value, "value") else value


def bilinear(xs, ys, table, x, y):
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return (
        (1 - u) * (1 - v) * table[i][j]
        + u * (1 - v) * table[i + 1][j]
        + (1 - u) * v * table[i][j + 1]
        + u * v * table[i + 1][j + 1]
    )


# Check the round trip

def test_internal_header_matches_kit(library, header, tmp_path):
    _, text, parsed = written(library, tmp_path, published=False)

    print("compare header attributes with the kit")
    assert parsed.args[0].value == "oglit_tt_025C_0v90"
    for key in liberty.HEADER_STRINGS + ("delay_model",):
        assert text_value(parsed[key]) == header[key], key
    for key in liberty.HEADER_NUMBERS:
        assert parsed[key] == pytest.approx(header[key], rel=1e-9), key
    load = parsed["capacitive_load_unit"]
    assert (float(load[0]), text_value(load[1])) == (header["capacitive_load_unit"][0], header["capacitive_load_unit"][1])

    print("check the corner attributes")
    assert parsed["nom_voltage"] == pytest.approx(0.9)
    assert parsed["nom_temperature"] == pytest.approx(25.0)
    assert parsed["nom_process"] == pytest.approx(1.0)
    assert text_value(parsed["default_operating_conditions"]) == "tt_025C_0v90"
    conditions = parsed.get_groups("operating_conditions")[0]
    assert conditions.args[0].value == "tt_025C_0v90"
    assert (conditions["voltage"], conditions["temperature"], conditions["process"]) == (0.9, 25.0, 1.0)
    rails = dict(re.findall(r'voltage_map \("(\w+)", ([\d.]+)\)', text))
    assert rails == {"VPWR": "0.9", "VGND": "0", "VPB": "0.9", "VNB": "0"}
    assert parsed["default_max_transition"] == pytest.approx(max(cases.INVERTER_SLEWS))
    assert "extrapolated" not in text
    templates = sorted(group.args[0].value for group in parsed.get_groups("lu_table_template"))
    assert templates == ["delay_3x4", "delay_4x4"]


def test_internal_tables_round_trip(library, tmp_path):
    _, _, parsed = written(library, tmp_path, published=False)
    cells = cell_groups(parsed)
    assert list(cells) == [cases.INVERTER, cases.OAI]

    for cell in library["cells"]:
        group = cells[cell["name"]]
        assert group["area"] == pytest.approx(cell["area"])
        assert sorted((pg.args[0].value, pg["pg_type"].value) for pg in group.get_groups("pg_pin")) == sorted(
            tuple(pair) for pair in cell["pg_pins"]
        )
        pins = {pin.args[0].value: pin for pin in group.get_groups("pin")}
        for pin in cell["pins"]:
            written_pin = pins[pin["name"]]
            assert written_pin["related_power_pin"].value == "VPWR"
            assert written_pin["related_ground_pin"].value == "VGND"
            if pin["direction"] == "input":
                for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    assert written_pin[key] == pytest.approx(pin[key], rel=1e-6)
                continue
            assert written_pin["function"].value == pin["function"]
            timings = written_pin.get_groups("timing")
            assert len(timings) == len(pin["timing"])
            for arc, timing in zip(pin["timing"], timings):
                print(f"compare {cell['name']} {arc['related_pin']} when {arc['when']}")
                assert timing["related_pin"].value == arc["related_pin"]
                assert timing["timing_type"].value == "combinational"
                assert timing["timing_sense"].value == arc["timing_sense"]
                if arc["when"]:
                    assert timing["when"].value == arc["when"]
                    assert timing["sdf_cond"].value == arc["sdf_cond"]
                for name in liberty.TABLES:
                    table = timing.get_groups(name)[0]
                    assert table.get_array("index_1")[0] == pytest.approx(arc["index_1"], rel=1e-6)
                    assert table.get_array("index_2")[0] == pytest.approx(arc["index_2"], rel=1e-6)
                    values = table.get_array("values")
                    for row, expected in zip(values, arc[name]):
                        assert list(row) == pytest.approx(expected, rel=1e-6)


def test_default_max_transition_takes_largest_slew_in_either_order(library, tmp_path):
    for order in ("inverter first", "inverter last"):
        if order == "inverter last":
            library["cells"].reverse()
        print(f"{order}: cell slews end at {cases.INVERTER_SLEWS[-1]} and {cases.OAI_SLEWS[-1]}")
        _, _, parsed = written(library, tmp_path, published=False)
        assert parsed["default_max_transition"] == pytest.approx(0.8)


# Drop missed figures

def test_published_drops_missed_cell_and_arc(library, tmp_path):
    library["misses"] = [
        {"cell": cases.INVERTER, "reason": "input capacitance did not converge"},
        {"cell": cases.OAI, "arc": "B1->Y when A2&C1", "reason": "cell_rise off by 7 %"},
    ]
    _, internal_text, internal = written(library, tmp_path, published=False)
    _, published_text, published = written(library, tmp_path, published=True)

    print("internal keeps every figure and names each miss twice")
    assert list(cell_groups(internal)) == [cases.INVERTER, cases.OAI]
    assert ("B1", "A2&C1") in arcs_of(cell_groups(internal)[cases.OAI])
    assert internal_text.count("input capacitance did not converge") == 2
    assert internal_text.count("cell_rise off by 7 %") == 2
    cell_start = internal_text.index(f'cell ("{cases.OAI}")')
    assert "cell_rise off by 7 %" in internal_text[cell_start - 200:cell_start]

    print("published drops the cell and the one arc")
    assert list(cell_groups(published)) == [cases.OAI]
    arcs = arcs_of(cell_groups(published)[cases.OAI])
    assert ("B1", "A2&C1") not in arcs
    assert ("B1", "A1&C1") in arcs
    assert len(arcs) == 5
    assert "left out" in published_text
    assert published["default_max_transition"] == pytest.approx(max(cases.OAI_SLEWS))


def test_miss_of_an_absent_arc_is_only_noted(library, tmp_path):
    library["misses"] = [{"cell": cases.OAI, "arc": "B1->Y when A3&C1", "reason": "table run failed"}]
    _, text, published = written(library, tmp_path, published=False)
    print("absent arc noted in the internal library")
    assert "B1->Y when A3&C1" in text
    assert cases.OAI in cell_groups(published)


def test_miss_matching_ignores_spaces_in_when(library, tmp_path):
    library["misses"] = [{"cell": cases.OAI, "arc": " B1 -> Y when A1 & C1 ", "reason": "slew fit failed"}]
    _, _, published = written(library, tmp_path, published=True)
    assert ("B1", "A1&C1") not in arcs_of(cell_groups(published)[cases.OAI])


@pytest.mark.parametrize(
    "miss, message",
    [
        ({"cell": cases.OAI, "arc": "B9->Y when A3&C1", "reason": "x"}, "has no pin B9 for arc B9->Y when A3&C1"),
        ({"cell": cases.OAI, "arc": "B1 to Y", "reason": "x"}, "is not of the form"),
        ({"cell": "sky130_fd_sc_hd__nothing", "reason": "x"}, "is not in the library"),
        ({"cell": cases.OAI, "arc": "A1->Y"}, "missing key 'reason'"),
        ({"cell": cases.OAI, "reason": "x", "absent": True}, "is marked absent but is in the library"),
        ({"cell": "sky130_fd_sc_hd__nothing", "arc": "A->Y", "reason": "x", "absent": True},
         "is marked absent but names an arc"),
        ({"cell": "sky130_fd_sc_hd__nothing", "reason": "x", "absent": "yes"}, "not true or false"),
    ],
)
def test_bad_miss_fails(library, tmp_path, miss, message):
    library["misses"] = [miss]
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.write(library, tmp_path / "bad.lib", published=True)
    print(f"refused: {message}")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("published", [False, True])
def test_absent_cell_is_listed_in_the_header(library, tmp_path, published):
    flop = "sky130_fd_sc_hd__dfrtp_4"
    library["misses"] = [{"cell": flop, "reason": "not built yet: flop characterisation", "absent": True}]
    path = tmp_path / "absent.lib"
    liberty.write(library, path, published=published)
    text = path.read_text()
    header = text.split("*/", 1)[0]
    print(header)
    assert "were not characterised" in header
    assert f"{flop}: not built yet" in header
    assert f'cell ("{flop}")' not in text
    assert f'cell ("{cases.OAI}")' in text


# Mark extrapolated corners

@pytest.mark.parametrize("temperature, extrapolated", [(125.0, False), (126.0, True), (-40.0, False), (-41.0, True)])
def test_extrapolated_corner_carries_comment(header, tmp_path, temperature, extrapolated):
    library = cases.make_library(header, temperature=temperature, extrapolated=extrapolated)
    _, text, parsed = written(library, tmp_path, published=True)
    top = text[: text.index("library (")]
    print(f"{temperature} C: extrapolated comment {'expected' if extrapolated else 'not expected'}")
    assert ("extrapolated" in top) == extrapolated
    if extrapolated:
        assert "outside the -40..125 C range" in top
    assert parsed["nom_temperature"] == pytest.approx(temperature)


def test_extrapolated_flag_must_agree_with_temperature(header, tmp_path):
    library = cases.make_library(header, temperature=126.0, extrapolated=False)
    with pytest.raises(LibertyError, match="outside -40..125 C"):
        liberty.write(library, tmp_path / "bad.lib", published=False)
    assert list(tmp_path.iterdir()) == []


# Refuse bad input

def damage_ragged(arc):
    arc["cell_fall"][2] = arc["cell_fall"][2][:-1]


def damage_nan(arc):
    arc["rise_transition"][1][1] = float("nan")


def damage_negative(arc):
    arc["fall_transition"][0][0] = -1e-6


def damage_missing(arc):
    del arc["cell_rise"]


def damage_rows(arc):
    arc["fall_transition"] = arc["fall_transition"][:-1]


def damage_index(arc):
    arc["index_2"][2] = arc["index_2"][1]


def damage_slew_zero(arc):
    arc["index_1"][0] = 0.0


def damage_garbled(arc):
    arc["cell_rise"][0][1] = "0.02x"


@pytest.mark.parametrize(
    "damage, table, message",
    [
        (damage_ragged, "cell_fall", "row 2 has 3 values, index_2 has 4 (ragged table)"),
        (damage_nan, "rise_transition", "row 1 column 1: value is nan"),
        (damage_negative, "fall_transition", "row 0 column 0: value -1e-06 is out of range"),
        (damage_missing, "cell_rise", "table is missing"),
        (damage_rows, "fall_transition", "3 rows, index_1 has 4 values"),
        (damage_index, "index_2", "not increasing at position 2"),
        (damage_slew_zero, "index_1", "index_1[0]: value 0.0 is out of range"),
        (damage_garbled, "cell_rise", "'0.02x' is not a number"),
    ],
)
def test_bad_table_fails_and_writes_nothing(library, tmp_path, damage, table, message):
    damage(library["cells"][0]["pins"][1]["timing"][0])
    target = tmp_path / "lib" / "bad.lib"
    with pytest.raises(LibertyError) as caught:
        liberty.write(library, target, published=False)
    text = str(caught.value)
    print(f"refused: {text}")
    assert f"cell {cases.INVERTER}" in text
    assert "pin Y" in text
    assert "arc A->Y" in text
    assert table in text
    assert message in text
    assert not target.parent.exists() or list(target.parent.iterdir()) == []


def test_zero_load_index_is_accepted(library, tmp_path):
    arc = library["cells"][0]["pins"][1]["timing"][0]
    arc["index_2"][0] = 0.0
    _, _, parsed = written(library, tmp_path, published=False)
    assert cell_groups(parsed)[cases.INVERTER] is not None


def test_failed_write_keeps_previous_file(library, tmp_path):
    target = tmp_path / "kept.lib"
    liberty.write(library, target, published=False)
    before = target.read_text()
    damage_nan(library["cells"][0]["pins"][1]["timing"][0])
    with pytest.raises(LibertyError):
        liberty.write(library, target, published=False)
    assert target.read_text() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["kept.lib"]


def test_missing_library_key_fails(library, tmp_path):
    del library["cells"][1]["pins"][0]["capacitance"]
    with pytest.raises(LibertyError, match=f"cell {cases.OAI}, pin A1: missing key 'capacitance'"):
        liberty.write(library, tmp_path / "bad.lib", published=False)


def test_missing_header_key_fails(library, tmp_path):
    del library["header"]["slew_derate_from_library"]
    with pytest.raises(LibertyError, match="library header: missing key 'slew_derate_from_library'"):
        liberty.write(library, tmp_path / "bad.lib", published=False)


# Read the file back

def test_read_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match=re.escape(f"{tmp_path / 'none.lib'}: cannot read")):
        liberty.read(tmp_path / "none.lib")


def test_read_garbled_file_fails_naming_line(library, tmp_path):
    path, text, _ = written(library, tmp_path, published=False)
    lines = text.splitlines()
    line = next(number for number, content in enumerate(lines) if "pg_pin (" in content)
    lines[line] = lines[line].replace(") {", " {")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line + 1}:")) as caught:
        liberty.read(path)
    print(f"refused: {str(caught.value).splitlines()[0]}")
    assert "not valid Liberty" in str(caught.value)


# Run OpenSTA and Yosys

@pytest.mark.parametrize("published", [False, True])
def test_sta_and_yosys_read_without_warning(library, tmp_path, published):
    library["misses"] = [{"cell": cases.OAI, "arc": "C1->Y when A1&B1", "reason": "cell_fall off by 6 %"}]
    path, _, _ = written(library, tmp_path, published)
    print("OpenSTA reads it")
    log = liberty.check_liberty_sta(path)
    assert "read oglit_tt_025C_0v90" in log
    print("Yosys reads it")
    log = liberty.check_liberty_yosys(path)
    assert "Imported 2 cell types" in log


def test_tool_checks_catch_a_warning(library, tmp_path):
    path, text, _ = written(library, tmp_path, published=False)
    path.write_text(text.replace('related_pin : "A";', 'related_pin : "Q";'))
    with pytest.raises(LibertyError, match="OpenSTA reading") as caught:
        liberty.check_liberty_sta(path)
    print("OpenSTA complained: " + next(line for line in str(caught.value).splitlines() if "Warning" in line or "Error" in line))


def test_tool_checks_catch_a_syntax_error(library, tmp_path):
    path, text, _ = written(library, tmp_path, published=False)
    path.write_text(text.replace('pg_pin ("VGND") {', 'pg_pin ("VGND" {'))
    with pytest.raises(LibertyError, match="OpenSTA reading"):
        liberty.check_liberty_sta(path)
    with pytest.raises(LibertyError, match="Yosys reading"):
        liberty.check_liberty_yosys(path)


def test_tool_checks_need_the_file(tmp_path):
    for check in (liberty.check_liberty_sta, liberty.check_liberty_yosys):
        with pytest.raises(LibertyError, match="no such Liberty file"):
            check(tmp_path / "none.lib")


def test_sta_delay_is_bilinear_in_last_interval(library, tmp_path):
    path, _, _ = written(library, tmp_path, published=False)
    arc = library["cells"][0]["pins"][1]["timing"][0]
    slews, loads = arc["index_1"], arc["index_2"]

    # Pick a point inside the last interval of both axes, off the diagonal
    slew = slews[-2] + 0.37 * (slews[-1] - slews[-2])
    load = loads[-2] + 0.61 * (loads[-1] - loads[-2])
    netlist = tmp_path / "one.v"
    netlist.write_text(
        "module one (input a, output y);\n"
        f"  {cases.INVERTER} u1 (.A(a), .Y(y));\n"
        "endmodule\n"
    )
    script = tmp_path / "one.tcl"
    script.write_text(TCL_SINGLE_STAGE.format(library=path, netlist=netlist, slew=slew, load=load))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Warning" not in result.stdout + result.stderr

    # Each edge block gives the delay first and the slew second
    blocks = {}
    for edge, body in re.findall(r"^A ([v^]) -> Y [v^]\n(.*?)(?=^A [v^] -> |\Z)", result.stdout, re.MULTILINE | re.DOTALL):
        blocks[edge] = (float(re.search(r"^Delay = (\S+)", body, re.MULTILINE).group(1)),
                        float(re.search(r"^Slew = (\S+)", body, re.MULTILINE).group(1)))
    assert set(blocks) == {"^", "v"}, result.stdout
    expected = {
        "^": (bilinear(slews, loads, arc["cell_fall"], slew, load), bilinear(slews, loads, arc["fall_transition"], slew, load)),
        "v": (bilinear(slews, loads, arc["cell_rise"], slew, load), bilinear(slews, loads, arc["rise_transition"], slew, load)),
    }
    transposed = bilinear(slews, loads, [list(column) for column in zip(*arc["cell_fall"])], slew, load)
    for edge in ("^", "v"):
        print(f"A {edge}: OpenSTA delay {blocks[edge][0]:.6f} slew {blocks[edge][1]:.6f}, "
              f"table {expected[edge][0]:.6f} {expected[edge][1]:.6f}")
        assert blocks[edge][0] == pytest.approx(expected[edge][0], rel=1e-5)
        assert blocks[edge][1] == pytest.approx(expected[edge][1], rel=1e-5)
    assert not math.isclose(transposed, expected["^"][0], rel_tol=1e-3)
