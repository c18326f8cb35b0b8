"""Kit view tests."""

import os
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from oglit.kit import (
    LIBRARY,
    REFERENCE_CORNER,
    Kit,
    KitError,
    PinView,
    corner_name,
    parse_corner_name,
)

CELL_PINS = {
    "dfrtp_4": [("CLK", "input"), ("D", "input"), ("RESET_B", "input"), ("Q", "output")],
    "o311ai_2": [("A1", "input"), ("A2", "input"), ("A3", "input"), ("B1", "input"), ("C1", "input"), ("Y", "output")],
    "mux4_1": [("A0", "input"), ("A1", "input"), ("A2", "input"), ("A3", "input"), ("S0", "input"), ("S1", "input"),
               ("X", "output")],
    "fa_2": [("A", "input"), ("B", "input"), ("CIN", "input"), ("COUT", "output"), ("SUM", "output")],
    "dlygate4sd3_1": [("A", "input"), ("X", "output")],
    "clkinv_8": [("A", "input"), ("Y", "output")],
}
PG_PINS = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]


@pytest.fixture(scope="module")
def kit():
    return Kit.open()


def copy_kit(tmp_path: Path, replace: dict | None = None, drop: tuple = ()) -> Path:
    """Lay out a kit under tmp_path whose files link to the real kit, except those replaced or dropped."""
    real = Kit.open()
    root = tmp_path / "sky130A"
    (root / "libs.tech").mkdir(parents=True)
    (root / "libs.tech" / "combined").symlink_to(real.root / "libs.tech" / "combined")
    for folder in ("gds", "cdl", "lef", "lib"):
        (root / "libs.ref" / LIBRARY / folder).mkdir(parents=True)
        for source in (real.library_dir / folder).iterdir():
            relative = f"{folder}/{source.name}"
            target = root / "libs.ref" / LIBRARY / relative
            if relative in drop:
                continue
            if replace and relative in replace:
                target.write_text(replace[relative](source.read_text()))
            else:
                target.symlink_to(source)
    return tmp_path


# Opening a kit

def test_open_uses_pdk_variables(monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    kit = Kit.open()
    print("opened", kit)
    assert kit.name == "sky130A"
    assert kit.root == Path(os.environ["PDK_ROOT"]) / "sky130A"
    assert kit.library_dir == kit.root / "libs.ref" / LIBRARY
    for path in (kit.gds, kit.cdl, kit.lef, kit.combined_models):
        assert path.is_file(), path


def test_open_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit.open()


def test_open_unknown_kit(monkeypatch):
    expected = str(Path(os.environ["PDK_ROOT"]) / "nokit")
    with pytest.raises(KitError, match="nokit") as error:
        Kit.open("nokit")
    assert expected in str(error.value)
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match=re.escape(expected)):
        Kit.open()


def test_open_kit_without_library(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "libs.ref").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "nokit" / "libs.ref" / LIBRARY))):
        Kit.open("nokit")


# Corner names

@pytest.mark.parametrize(
    "process, temperature, vdd, name",
    [
        ("tt", 25, 0.9, "tt_025C_0v90"),
        ("ss", -40, 1.28, "ss_n40C_1v28"),
        ("tt", 100, 1.8, "tt_100C_1v80"),
        ("ff", -41, 0.7, "ff_n41C_0v70"),
        ("tt", 126, 0.01, "tt_126C_0v01"),
        ("tt", 0, 1.0, "tt_000C_1v00"),
        ("tt_mm", 25, 0.905, "tt_mm_025C_0v905"),
    ],
)
def test_corner_name_round_trip(process, temperature, vdd, name):
    assert corner_name(process, temperature, vdd) == name
    assert parse_corner_name(name) == (process, temperature, vdd)
    print(name, "->", parse_corner_name(name))


@pytest.mark.parametrize("name", ["tt_25C_1v80", "tt_025C_1.80", "025C_1v80", "tt_025C_1v8", "tt_025_1v80", ""])
def test_garbled_corner_name(name):
    with pytest.raises(ValueError, match=re.escape(repr(name))):
        parse_corner_name(name)


@pytest.mark.parametrize(
    "temperature, vdd, problem",
    [(25, 0.0, "positive"), (25, -0.9, "positive"), (25.5, 0.9, "whole number"), (25, 0.90001, "four decimals")],
)
def test_corner_name_refuses(temperature, vdd, problem):
    with pytest.raises(ValueError, match=problem):
        corner_name("tt", temperature, vdd)


# Process and shipped corners

def test_processes(kit):
    processes = kit.processes()
    print("processes:", " ".join(processes))
    for process in ("tt", "ss", "ff", "sf", "fs"):
        assert process in processes
    assert "nokit" not in processes


def test_shipped_corners(kit):
    shipped = kit.shipped_corners()
    print("shipped:", " ".join(shipped))
    assert shipped == sorted(shipped)
    assert "tt_025C_1v80" in shipped and "ss_n40C_1v28" in shipped
    assert not any("ccsnoise" in name for name in shipped)
    for name in shipped:
        assert kit.liberty_path(name).is_file()


def test_unshipped_corner(kit):
    with pytest.raises(KitError, match="tt_025C_0v90"):
        kit.liberty_path("tt_025C_0v90")


@pytest.mark.parametrize(
    "process, temperature, vdd, nearest",
    [
        ("ss", -40, 1.30, "ss_n40C_1v28"),
        ("ss", -40, 1.33, "ss_n40C_1v35"),
        ("tt", 30, 1.2, "tt_025C_1v80"),
        ("tt", 90, 1.2, "tt_100C_1v80"),
        ("ff", 25, 1.80, "ff_n40C_1v76"),
        ("sf", 25, 1.80, "tt_025C_1v80"),
    ],
)
def test_nearest_shipped(kit, process, temperature, vdd, nearest):
    assert kit.nearest_shipped(process, temperature, vdd) == nearest


# Liberty header

def test_header_values(kit):
    header = kit.header("tt_025C_1v80")
    print(header)
    assert header["time_unit"] == "1ns"
    assert header["voltage_unit"] == "1V"
    assert header["capacitive_load_unit"] == (1.0, "pf")
    assert header["delay_model"] == "table_lookup"
    assert header["slew_derate_from_library"] == 1.0
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50.0
        assert header[f"output_threshold_pct_{edge}"] == 50.0
        assert header[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header[f"slew_upper_threshold_pct_{edge}"] == 80.0


def test_header_missing_liberty(tmp_path, monkeypatch):
    dropped = f"lib/{LIBRARY}__tt_025C_1v80.lib"
    monkeypatch.setenv("PDK_ROOT", str(copy_kit(tmp_path, drop=(dropped,))))
    kit = Kit.open("sky130A")
    assert "tt_025C_1v80" not in kit.shipped_corners()
    missing = re.escape(str(kit.library_dir / dropped))
    with pytest.raises(KitError, match=missing):
        kit.header("tt_025C_1v80")
    with pytest.raises(KitError, match=missing):
        kit.cell_view("clkinv_8")


def header_only(text: str) -> str:
    return text[:text.index('    cell ("')] + "}\n"


def test_header_missing_attribute(tmp_path, monkeypatch):
    name = f"lib/{LIBRARY}__tt_025C_1v80.lib"
    edit = lambda text: re.sub(r"\n\s*slew_derate_from_library[^\n]*", "", header_only(text))
    monkeypatch.setenv("PDK_ROOT", str(copy_kit(tmp_path, replace={name: edit})))
    kit = Kit.open("sky130A")
    with pytest.raises(KitError, match=f"{re.escape(str(kit.library_dir / name))}.*slew_derate_from_library"):
        kit.header("tt_025C_1v80")


def test_header_garbled(tmp_path, monkeypatch):
    name = f"lib/{LIBRARY}__tt_025C_1v80.lib"
    edit = lambda text: header_only(text).replace('time_unit : "1ns";', 'time_unit "1ns";', 1)
    edited = edit(Kit.open().liberty_path(REFERENCE_CORNER).read_text())
    line = next(number for number, text in enumerate(edited.splitlines(), 1) if "time_unit" in text)

    monkeypatch.setenv("PDK_ROOT", str(copy_kit(tmp_path, replace={name: edit})))
    kit = Kit.open("sky130A")
    with pytest.raises(KitError, match=f"{re.escape(str(kit.library_dir / name))}: line {line}:"):
        kit.header("tt_025C_1v80")


# Cell views

@pytest.mark.parametrize("cell", list(CELL_PINS))
def test_cell_view_pins(kit, cell):
    view = kit.cell_view(cell)
    print(cell, [(pin.name, pin.direction, pin.function) for pin in view.pins], view.area)
    assert view.name == f"{LIBRARY}__{cell}"
    assert [(pin.name, pin.direction) for pin in view.pins] == CELL_PINS[cell]
    assert view.pg_pins == PG_PINS
    assert [port for port in view.cdl_ports if port not in dict(PG_PINS)] == [name for name, _ in CELL_PINS[cell]]
    for pin in view.pins:
        assert (pin.function is not None) == (pin.direction == "output")


def plain(value) -> str:
    return value.value if hasattr(value, "value") else str(value)


@pytest.mark.parametrize("cell", list(CELL_PINS))
def test_cell_view_matches_liberty_parser(kit, cell):
    """Compare the purpose-written reader with liberty-parser on the same cell group."""
    text = kit.liberty_path(REFERENCE_CORNER).read_text()
    start = text.index(f'cell ("{LIBRARY}__{cell}")')
    end = text.index('\n    cell ("', start)
    group = parse_liberty(text[start:end])
    view = kit.cell_view(cell)

    assert abs(float(group["area"]) - view.area) <= 1e-3
    expected = {}
    for pin in group.get_groups("pin"):
        function = pin.get("function")
        expected[plain(pin.args[0])] = PinView(
            plain(pin.args[0]), plain(pin["direction"]), None if function is None else plain(function)
        )
    assert {pin.name: pin for pin in view.pins} == expected
    assert view.pg_pins == [(plain(pin.args[0]), plain(pin["pg_type"])) for pin in group.get_groups("pg_pin")]
    flops = group.get_groups("ff")
    assert (view.ff is None) == (not flops)
    for flop in flops:
        assert view.ff["variables"] == tuple(plain(arg) for arg in flop.args)
        for key in ("clocked_on", "next_state", "clear", "preset"):
            assert view.ff.get(key) == (plain(flop[key]) if flop.get(key) is not None else None)


def test_clkinv_8_function_and_area(kit):
    view = kit.cell_view("clkinv_8")
    assert view.pin("Y").function == "(!A)"
    assert view.area == pytest.approx(5.98 * 2.72, abs=1e-9)
    assert view.ff is None


def test_dfrtp_4_ff_group(kit):
    view = kit.cell_view(f"{LIBRARY}__dfrtp_4")
    print("ff:", view.ff)
    assert [pin.name for pin in view.pins] == ["CLK", "D", "RESET_B", "Q"]
    assert view.ff == {"variables": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert view.pin("Q").function == "IQ"


def test_unknown_cell(kit):
    with pytest.raises(KitError, match="inv_99"):
        kit.cell_view("inv_99")


@pytest.mark.parametrize("width, accepted", [("5.9803", True), ("5.9804", False)])
def test_area_tolerance(tmp_path, monkeypatch, width, accepted):
    name = f"lef/{LIBRARY}.lef"
    pattern = re.compile(rf"(MACRO {LIBRARY}__clkinv_8\n(?:.*\n)*?\s*SIZE )5\.980( BY)")
    edit = lambda text: pattern.sub(rf"\g<1>{width}\g<2>", text, count=1)
    monkeypatch.setenv("PDK_ROOT", str(copy_kit(tmp_path, replace={name: edit})))
    kit = Kit.open("sky130A")
    area = float(width) * 2.72
    print(f"LEF area {area:.6f} against Liberty 16.2656")
    if accepted:
        assert kit.cell_view("clkinv_8").area == pytest.approx(area, abs=1e-9)
    else:
        with pytest.raises(KitError, match="disagrees"):
            kit.cell_view("clkinv_8")


def test_cdl_port_mismatch(tmp_path, monkeypatch):
    name = f"cdl/{LIBRARY}.cdl"
    edit = lambda text: text.replace(f".SUBCKT {LIBRARY}__clkinv_8 A VGND", f".SUBCKT {LIBRARY}__clkinv_8 AX VGND", 1)
    monkeypatch.setenv("PDK_ROOT", str(copy_kit(tmp_path, replace={name: edit})))
    with pytest.raises(KitError, match="CDL ports"):
        Kit.open("sky130A").cell_view("clkinv_8")


def test_variant_is_not_a_corner(kit):
    with pytest.raises(KitError, match="not a corner name"):
        kit.liberty_path("ff_n40C_1v95_ccsnoise")


# Flop state groups

FF_CASE = Path(__file__).parent / "cases" / "kit_dfrtp_4.lib"
FF_LINE = next(number for number, text in enumerate(FF_CASE.read_text().splitlines(), 1) if "ff (" in text)


def ff_kit(tmp_path, monkeypatch, edit):
    name = f"lib/{LIBRARY}__{REFERENCE_CORNER}.lib"
    monkeypatch.setenv("PDK_ROOT", str(copy_kit(tmp_path, replace={name: lambda _: edit(FF_CASE.read_text())})))
    kit = Kit.open("sky130A")
    return kit, kit.library_dir / name


def test_ff_case_reads(tmp_path, monkeypatch):
    kit, _ = ff_kit(tmp_path, monkeypatch, lambda text: text)
    view = kit.cell_view("dfrtp_4")
    print("ff:", view.ff)
    assert view.ff == {"variables": ("IQ", "IQ_N"), "clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}


@pytest.mark.parametrize(
    "old, new, problem",
    [
        ('      clocked_on : "CLK";\n', "", " has no clocked_on"),
        ('      next_state : "D";\n', "", " has no next_state"),
        ('ff ("IQ","IQ_N")', 'ff ("IQ")', " needs two variable names, found 1"),
        ('ff ("IQ","IQ_N")', 'ff ("IQ","IQ_N","IQ_X")', " needs two variable names, found 3"),
        ('next_state : "D";', "next_state : 1;", ": next_state is not a string: 1.0"),
    ],
)
def test_ff_group_refused(tmp_path, monkeypatch, old, new, problem):
    kit, path = ff_kit(tmp_path, monkeypatch, lambda text: text.replace(old, new, 1))
    with pytest.raises(KitError) as caught:
        kit.cell_view("dfrtp_4")
    print("refused:", caught.value)
    assert str(caught.value) == f"{path}: line {FF_LINE}: cell {LIBRARY}__dfrtp_4 ff group{problem}"
