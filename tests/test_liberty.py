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


# Write a flop

TCL_FLOP = """\
read_liberty {library}
read_verilog {netlist}
link_design one_flop
create_clock -name clk -period 10 -waveform {{0 {high}}} [get_ports clk]
set_clock_transition {clock_slew} [get_clocks clk]
set_input_transition {data_slew} [get_ports d]
set_input_delay 1 -clock clk [get_ports d]
report_checks -path_delay max -rise_to [get_pins r1/D] -digits 8
report_checks -path_delay max -fall_to [get_pins r1/D] -digits 8
report_checks -path_delay min -rise_to [get_pins r1/D] -digits 8
report_checks -path_delay min -fall_to [get_pins r1/D] -digits 8
report_check_types -min_pulse_width -verbose -digits 8
"""


@pytest.fixture
def flop_library(header):
    library = cases.make_library(header)
    library["cells"].append(cases.make_flop())
    return library


def flop_cell(library):
    return next(cell for cell in library["cells"] if cell["name"] == cases.FLOP)


def flop_pin(library, name):
    return next(pin for pin in flop_cell(library)["pins"] if pin["name"] == name)


def linear(xs, values, x):
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    return (1 - u) * values[i] + u * values[i + 1]


def test_flop_round_trip(flop_library, tmp_path):
    _, _, parsed = written(flop_library, tmp_path, published=False)
    flop = flop_cell(flop_library)
    group = cell_groups(parsed)[cases.FLOP]

    print("compare the ff group and the clock flag")
    ff = group.get_groups("ff")
    assert len(ff) == 1
    assert [text_value(arg) for arg in ff[0].args] == ["IQ", "IQ_N"]
    for key in ("clocked_on", "next_state", "clear"):
        assert text_value(ff[0][key]) == flop["ff"][key]
    assert ff[0]["preset"] is None
    pins = {pin.args[0].value: pin for pin in group.get_groups("pin")}
    assert text_value(pins["CLK"]["clock"]) == "true"
    assert all(pins[name]["clock"] is None for name in ("D", "RESET_B", "Q"))

    print("compare every timing group, index and value")
    shapes = {"setup_rising": "constraint_3x3", "hold_rising": "constraint_3x3", "recovery_rising": "constraint_3x3",
              "removal_rising": "constraint_3x3", "min_pulse_width": "pulse_3", "rising_edge": "delay_3x4",
              "clear": "delay_3x4"}
    for pin in flop["pins"]:
        timings = pins[pin["name"]].get_groups("timing")
        assert len(timings) == len(pin.get("timing", []))
        for source, timing in zip(pin.get("timing", []), timings):
            kind = source["timing_type"]
            print(f"  {pin['name']} {kind} on {source['related_pin']}")
            assert text_value(timing["related_pin"]) == source["related_pin"]
            assert text_value(timing["timing_type"]) == kind
            assert text_value(timing["timing_sense"]) == source.get("timing_sense")
            names = [name for name in liberty.TABLES + liberty.CONSTRAINT_TABLES if source.get(name) is not None]
            assert sorted(table.group_name for table in timing.groups) == sorted(names)
            for name in names:
                table = timing.get_groups(name)[0]
                assert text_value(table.args[0]) == shapes[kind]
                assert table.get_array("index_1")[0] == pytest.approx(source["index_1"], rel=1e-6)
                values = table.get_array("values")
                if kind == "min_pulse_width":
                    assert table["index_2"] is None
                    assert list(values[0]) == pytest.approx(source[name], rel=1e-6)
                    continue
                assert table.get_array("index_2")[0] == pytest.approx(source["index_2"], rel=1e-6)
                assert len(values) == len(source[name])
                for row, expected in zip(values, source[name]):
                    assert list(row) == pytest.approx(expected, rel=1e-6)

    print("check the templates and the largest slew")
    templates = {template.args[0].value: template for template in parsed.get_groups("lu_table_template")}
    assert sorted(templates) == ["constraint_3x3", "delay_3x4", "delay_4x4", "pulse_3"]
    assert text_value(templates["constraint_3x3"]["variable_1"]) == "related_pin_transition"
    assert text_value(templates["constraint_3x3"]["variable_2"]) == "constrained_pin_transition"
    assert text_value(templates["pulse_3"]["variable_1"]) == "related_pin_transition"
    assert templates["pulse_3"]["variable_2"] is None
    assert parsed["default_max_transition"] == pytest.approx(max(cases.DATA_SLEWS))


@pytest.mark.parametrize("published", [False, True])
def test_flop_library_reads_in_sta_and_yosys(flop_library, tmp_path, published):
    path, _, _ = written(flop_library, tmp_path, published)
    print("OpenSTA reads it")
    assert "read oglit_tt_025C_0v90" in liberty.check_liberty_sta(path)
    print("Yosys reads it")
    assert "Imported 3 cell types" in liberty.check_liberty_yosys(path)


def test_published_drops_a_missed_flop(flop_library, tmp_path):
    flop_library["misses"] = [{"cell": cases.FLOP, "reason": "setup search did not converge"}]
    _, internal_text, internal = written(flop_library, tmp_path, published=False)
    _, published_text, published = written(flop_library, tmp_path, published=True)

    print("internal keeps the flop with the miss above it")
    assert cases.FLOP in cell_groups(internal)
    cell_start = internal_text.index(f'cell ("{cases.FLOP}")')
    assert "setup search did not converge" in internal_text[cell_start - 200:cell_start]
    assert internal_text.count("setup search did not converge") == 2

    print("published leaves out the flop and its templates")
    assert list(cell_groups(published)) == [cases.INVERTER, cases.OAI]
    assert "ff (" not in published_text
    templates = sorted(template.args[0].value for template in published.get_groups("lu_table_template"))
    assert templates == ["delay_3x4", "delay_4x4"]
    assert published["default_max_transition"] == pytest.approx(max(cases.INVERTER_SLEWS))
    liberty.check_liberty_sta(tmp_path / "published.lib")


def test_arc_miss_on_a_flop_drops_its_constraint_groups(flop_library, tmp_path):
    flop_library["misses"] = [{"cell": cases.FLOP, "arc": "CLK->D", "reason": "hold search did not converge"}]
    _, _, published = written(flop_library, tmp_path, published=True)
    pins = {pin.args[0].value: pin for pin in cell_groups(published)[cases.FLOP].get_groups("pin")}
    print("published keeps the flop without the setup and hold of D")
    assert pins["D"].get_groups("timing") == []
    assert len(pins["RESET_B"].get_groups("timing")) == 3
    assert len(pins["Q"].get_groups("timing")) == 2


def test_constraint_limits_are_accepted(flop_library, tmp_path):
    setup = flop_pin(flop_library, "D")["timing"][0]
    setup["rise_constraint"][0][0] = 0.0
    setup["fall_constraint"][0][0] = -0.5
    pulse = flop_pin(flop_library, "CLK")["timing"][0]
    pulse["rise_constraint"][0] = 1e-6
    _, _, parsed = written(flop_library, tmp_path, published=False)
    timings = {
        name: pin.get_groups("timing")[0]
        for name, pin in ((pin.args[0].value, pin) for pin in cell_groups(parsed)[cases.FLOP].get_groups("pin"))
        if name in ("CLK", "D")
    }
    print("zero and negative constraints and a tiny pulse width are written")
    assert timings["D"].get_groups("rise_constraint")[0].get_array("values")[0][0] == 0.0
    assert timings["D"].get_groups("fall_constraint")[0].get_array("values")[0][0] == -0.5
    assert timings["CLK"].get_groups("rise_constraint")[0].get_array("values")[0][0] == pytest.approx(1e-6)


def sta_flop_run(library_path, folder, clock_slew, data_slew, high=5.0):
    netlist = folder / "one_flop.v"
    netlist.write_text(
        "module one_flop (input clk, input rst_n, input d, output q);\n"
        f"  {cases.FLOP} r1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));\n"
        "endmodule\n"
    )
    script = folder / "one_flop.tcl"
    script.write_text(TCL_FLOP.format(library=library_path, netlist=netlist, clock_slew=clock_slew,
                                      data_slew=data_slew, high=high))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Warning" not in result.stdout + result.stderr and "Error" not in result.stdout + result.stderr
    return result.stdout


@pytest.mark.parametrize(
    "clock_slew, data_slew, where",
    [
        (cases.CLOCK_SLEWS[1], cases.DATA_SLEWS[2], "grid point off the diagonal"),
        (cases.CLOCK_SLEWS[1] + 0.37 * (cases.CLOCK_SLEWS[2] - cases.CLOCK_SLEWS[1]),
         cases.DATA_SLEWS[1] + 0.61 * (cases.DATA_SLEWS[2] - cases.DATA_SLEWS[1]), "last interval of both axes"),
    ],
)
def test_sta_setup_and_hold_match_the_tables(flop_library, tmp_path, clock_slew, data_slew, where):
    path, _, _ = written(flop_library, tmp_path, published=False)
    output = sta_flop_run(path, tmp_path, clock_slew, data_slew)

    # Setup enters the required time with its sign turned, hold as it is
    setups = [-float(value) for value in re.findall(r"^\s*(\S+)\s+\S+\s+library setup time$", output, re.MULTILINE)]
    holds = [float(value) for value in re.findall(r"^\s*(\S+)\s+\S+\s+library hold time$", output, re.MULTILINE)]
    assert len(setups) == 2 and len(holds) == 2, output

    data = flop_pin(flop_library, "D")["timing"]
    for kind, reported, group in (("setup", setups, data[0]), ("hold", holds, data[1])):
        expected = {}
        for edge in ("rise", "fall"):
            table = group[f"{edge}_constraint"]
            expected[edge] = bilinear(cases.CLOCK_SLEWS, cases.DATA_SLEWS, table, clock_slew, data_slew)
            transposed = bilinear(cases.CLOCK_SLEWS, cases.DATA_SLEWS, [list(column) for column in zip(*table)],
                                  clock_slew, data_slew)
            assert abs(transposed - expected[edge]) > 1e-3
            assert abs(expected[edge]) > 1e-3
        assert abs(expected["rise"] - expected["fall"]) > 1e-3
        for edge, value in zip(("rise", "fall"), reported):
            print(f"{where}: {kind} D {edge} at clock {clock_slew:.4g} ns, data {data_slew:.4g} ns: "
                  f"OpenSTA {value:.6f}, table {expected[edge]:.6f}")
            assert value == pytest.approx(expected[edge], abs=2e-8)


@pytest.mark.parametrize("high, edge", [(9.0, "low"), (1.0, "high")])
def test_sta_pulse_width_matches_the_table(flop_library, tmp_path, high, edge):
    path, _, _ = written(flop_library, tmp_path, published=False)
    clock_slew = cases.PULSE_SLEWS[1] + 0.43 * (cases.PULSE_SLEWS[2] - cases.PULSE_SLEWS[1])
    output = sta_flop_run(path, tmp_path, clock_slew, 0.1, high)
    found = re.search(r"^\s*(\S+)\s+required pulse width \((high|low)\)$", output, re.MULTILINE)
    assert found, output
    pulse = flop_pin(flop_library, "CLK")["timing"][0]
    expected = linear(cases.PULSE_SLEWS, pulse["rise_constraint" if edge == "high" else "fall_constraint"], clock_slew)
    other = linear(cases.PULSE_SLEWS, pulse["fall_constraint" if edge == "high" else "rise_constraint"], clock_slew)
    print(f"{edge} pulse at clock slew {clock_slew:.4g} ns: OpenSTA {found.group(1)}, table {expected:.6f}")
    assert found.group(2) == edge
    assert float(found.group(1)) == pytest.approx(expected, abs=2e-8)
    assert abs(expected - other) > 1e-3


# Refuse bad flop input

def flop_group(pin, position):
    return lambda cell: next(item for item in cell["pins"] if item["name"] == pin)["timing"][position]


SETUP, HOLD = flop_group("D", 0), flop_group("D", 1)
CLOCK_PULSE, RESET_PULSE = flop_group("CLK", 0), flop_group("RESET_B", 2)
CLOCKED, CLEARED = flop_group("Q", 0), flop_group("Q", 1)


def output_timing(cell):
    return cell["pins"][3]["timing"]


FLOP_DAMAGE = [
    ("no clocked_on", lambda cell: cell["ff"].pop("clocked_on"), "ff group: missing key 'clocked_on'"),
    ("no next_state", lambda cell: cell["ff"].pop("next_state"), "ff group: missing key 'next_state'"),
    ("one variable", lambda cell: cell["ff"].update(variables=["IQ"]), "ff group: variables ['IQ'] are not two"),
    ("next_state not a pin", lambda cell: cell["ff"].update(next_state="E"),
     "ff group: next_state names E, which is not an input pin"),
    ("clock not a flag", lambda cell: cell["pins"][0].update(clock="true"), "pin CLK: clock is 'true', not true"),
    ("setup without table", lambda cell: [SETUP(cell).pop(name) for name in ("rise_constraint", "fall_constraint")],
     "pin D, timing group 0 (setup_rising on CLK): no table"),
    ("pulse without table", lambda cell: RESET_PULSE(cell).pop("fall_constraint"),
     "pin RESET_B, timing group 2 (min_pulse_width on RESET_B): no table"),
    ("ragged hold", lambda cell: HOLD(cell)["fall_constraint"][2].pop(),
     "pin D, timing group 1 (hold_rising on CLK), table fall_constraint: row 2 has 2 values, index_2 has 3 (ragged table)"),
    ("garbled setup", lambda cell: SETUP(cell)["rise_constraint"][0].__setitem__(1, "0.1x"),
     "pin D, timing group 0 (setup_rising on CLK), table rise_constraint, row 0 column 1: '0.1x' is not a number"),
    ("nan hold", lambda cell: HOLD(cell)["rise_constraint"][1].__setitem__(2, float("nan")),
     "pin D, timing group 1 (hold_rising on CLK), table rise_constraint, row 1 column 2: value is nan"),
    ("infinite setup", lambda cell: SETUP(cell)["fall_constraint"][2].__setitem__(0, float("-inf")),
     "table fall_constraint, row 2 column 0: value is -inf"),
    ("negative pulse", lambda cell: CLOCK_PULSE(cell)["rise_constraint"].__setitem__(1, -0.05),
     "pin CLK, timing group 0 (min_pulse_width on CLK), table rise_constraint, value 1: value -0.05 is out of range"),
    ("zero pulse", lambda cell: CLOCK_PULSE(cell)["fall_constraint"].__setitem__(0, 0.0),
     "pin CLK, timing group 0 (min_pulse_width on CLK), table fall_constraint, value 0: value 0.0 is out of range"),
    ("unknown constraint type", lambda cell: SETUP(cell).update(timing_type="setup_falling"),
     "pin D, timing group 0 (setup_falling on CLK): timing_type 'setup_falling' is not one of"),
    ("unknown arc type", lambda cell: CLOCKED(cell).update(timing_type="falling_edge"),
     "pin Q, arc CLK->Q (falling_edge): timing_type 'falling_edge' is not one of combinational, rising_edge, clear"),
    ("clear with a rise table", lambda cell: CLEARED(cell).update(cell_rise=CLEARED(cell)["cell_fall"]),
     "pin Q, arc RESET_B->Q (clear), table cell_rise: a clear arc only falls"),
    ("constraint on an output", lambda cell: output_timing(cell).append(SETUP(cell)),
     "pin Q, arc CLK->Q (setup_rising): a setup_rising group is a constraint and belongs on an input pin"),
    ("short constraint index_1", lambda cell: SETUP(cell).update(index_1=cases.CLOCK_SLEWS[:2]),
     "pin D, timing group 0 (setup_rising on CLK), table rise_constraint: 3 rows, index_1 has 2 values"),
    ("short constraint index_2", lambda cell: HOLD(cell).update(index_2=cases.DATA_SLEWS[:2]),
     "pin D, timing group 1 (hold_rising on CLK), table rise_constraint: row 0 has 3 values, index_2 has 2"),
    ("short pulse index", lambda cell: CLOCK_PULSE(cell).update(index_1=cases.PULSE_SLEWS[:2]),
     "pin CLK, timing group 0 (min_pulse_width on CLK), table rise_constraint: 3 values, index_1 has 2"),
    ("zero constraint slew", lambda cell: SETUP(cell)["index_2"].__setitem__(0, 0.0),
     "pin D, timing group 0 (setup_rising on CLK), index_2[0]: value 0.0 is out of range"),
    ("pulse with index_2", lambda cell: CLOCK_PULSE(cell).update(index_2=cases.DATA_SLEWS),
     "pin CLK, timing group 0 (min_pulse_width on CLK): unexpected key 'index_2'"),
    ("misspelt table", lambda cell: SETUP(cell).update(rise_constriant=SETUP(cell)["rise_constraint"]),
     "pin D, timing group 0 (setup_rising on CLK): unexpected key 'rise_constriant'"),
    ("pulse on another pin", lambda cell: CLOCK_PULSE(cell).update(related_pin="D"),
     "pin CLK, timing group 0 (min_pulse_width on D): a min_pulse_width group must be related to its own pin CLK"),
    ("setup on an unknown pin", lambda cell: SETUP(cell).update(related_pin="CK"),
     "pin D, timing group 0 (setup_rising on CK): related pin CK is not another input pin of the cell"),
    ("rising_edge not non_unate", lambda cell: CLOCKED(cell).update(timing_sense="positive_unate"),
     "pin Q, arc CLK->Q (rising_edge): timing_sense 'positive_unate' on a rising_edge arc, expected non_unate"),
    ("clear non_unate", lambda cell: CLEARED(cell).update(timing_sense="non_unate"),
     "pin Q, arc RESET_B->Q (clear): a clear arc must be positive_unate or negative_unate"),
    ("rising_edge without ff", lambda cell: cell.pop("ff"),
     "pin Q, arc CLK->Q (rising_edge): the cell has no ff group"),
    ("rising_edge from the reset", lambda cell: CLOCKED(cell).update(related_pin="RESET_B"),
     "pin Q, arc RESET_B->Q (rising_edge): related pin RESET_B is not in the ff group's clocked_on"),
    ("clear without ff clear", lambda cell: cell["ff"].pop("clear"),
     "pin Q, arc RESET_B->Q (clear): related pin RESET_B is not in the ff group's clear"),
    ("clock on an output", lambda cell: cell["pins"][3].update(clock=True), "pin Q: clock is an attribute of input pins"),
    ("type not a word", lambda cell: SETUP(cell).update(timing_type=["setup_rising"]),
     "pin D, timing group 0 (['setup_rising'] on CLK): timing_type"),
]


@pytest.mark.parametrize("damage, message", [case[1:] for case in FLOP_DAMAGE], ids=[case[0] for case in FLOP_DAMAGE])
def test_bad_flop_fails_and_writes_nothing(flop_library, tmp_path, damage, message):
    damage(flop_cell(flop_library))
    target = tmp_path / "lib" / "bad.lib"
    with pytest.raises(LibertyError) as caught:
        liberty.write(flop_library, target, published=False)
    text = str(caught.value)
    print(f"refused: {text}")
    assert text.startswith(f"cell {cases.FLOP}, ")
    assert message in text
    assert not target.parent.exists() or list(target.parent.iterdir()) == []
