"""Run file tests."""

import re
from pathlib import Path

import pytest

from oglit.kit import LIBRARY, Kit
from oglit.runfile import CELLS, RunFileError, load

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return Kit.open()


def case(name: str) -> Path:
    return CASES / f"runfile_{name}.toml"


# Committed run files

def test_default_run(kit):
    run = load(ROOT / "runs" / "default.toml", kit)
    print(run.name, [corner.name for corner in run.corners])
    assert run.name == "default"
    assert run.cells == [f"{LIBRARY}__{cell}" for cell in CELLS]
    assert (run.samples, run.seed) == (200, 1)
    assert [corner.vdd for corner in run.corners] == [1.80, 1.60, 1.40, 1.20, 1.10, 1.00, 0.90, 0.80, 0.70]
    assert {(corner.process, corner.temperature, corner.extrapolated) for corner in run.corners} == {("tt", 25, False)}
    assert run.corners[0].name == "tt_025C_1v80" and run.corners[-1].name == "tt_025C_0v70"


def test_ci_run(kit):
    run = load(ROOT / "runs" / "ci.toml", kit)
    print(run.name, [corner.name for corner in run.corners])
    assert run.cells == [f"{LIBRARY}__clkinv_8", f"{LIBRARY}__o311ai_2", f"{LIBRARY}__dfrtp_4", f"{LIBRARY}__dlygate4sd3_1"]
    assert [len(run.cells_at(corner)) for corner in run.corners] == [4, 3, 4]
    assert [corner.name for corner in run.corners] == ["tt_025C_1v80", "ss_n40C_1v28", "tt_025C_0v90"]
    assert (run.samples, run.seed) == (50, 1)
    assert (run.published, run.internal) == ("signoff/oglit.toml", "signoff/internal.toml")


def test_committed_pairs_exist(kit):
    for name in ("ci", "default"):
        run = load(ROOT / "runs" / f"{name}.toml", kit)
        print(name, run.published, run.internal)
        assert (ROOT / run.published).is_file() and (ROOT / run.internal).is_file()


def test_kit_run_lists_every_shipped_corner(kit):
    run = load(ROOT / "runs" / "kit.toml", kit)
    print(len(run.corners), "kit corners")
    assert sorted(corner.name for corner in run.corners) == kit.shipped_corners()
    assert not any(corner.extrapolated for corner in run.corners)
    assert (run.published, run.internal) == (None, None)


def test_load_opens_kit_itself():
    assert load(ROOT / "runs" / "ci.toml").name == "ci"


# Limits that are accepted

@pytest.mark.parametrize(
    "name, temperature, extrapolated",
    [("temp_n40", -40, False), ("temp_n41", -41, True), ("temp_125", 125, False), ("temp_126", 126, True)],
)
def test_temperature_limits(kit, name, temperature, extrapolated):
    run = load(case(name), kit)
    corner = run.corners[0]
    print(corner)
    assert corner.temperature == temperature
    assert corner.extrapolated is extrapolated


def test_smallest_supply(kit):
    corner = load(case("supply_small"), kit).corners[0]
    assert corner.vdd == 0.01 and corner.name == "tt_025C_0v01"


def test_signoff_pair(kit):
    run = load(case("signoff"), kit)
    print(run.published, run.internal)
    assert (run.published, run.internal) == ("signoff/pair.toml", "signoff/pair-internal.toml")


def test_no_signoff_pair(kit):
    run = load(case("temp_n40"), kit)
    assert (run.published, run.internal) == (None, None)


def test_zero_samples_and_seed(kit):
    run = load(case("samples_zero"), kit)
    assert (run.samples, run.seed) == (0, 0)


def test_corner_tables(kit):
    run = load(case("corners"), kit)
    print([(corner.name, corner.extrapolated) for corner in run.corners])
    assert run.cells == [f"{LIBRARY}__dfrtp_4"]
    assert [(corner.name, corner.extrapolated) for corner in run.corners] == [
        ("ss_n41C_1v28", True),
        ("ff_n40C_1v95", False),
    ]


def test_corner_cells(kit):
    run = load(case("corner_cells"), kit)
    cells = {corner.name: run.cells_at(corner) for corner in run.corners}
    print(cells)
    assert cells == {"tt_025C_1v80": [f"{LIBRARY}__clkinv_8", f"{LIBRARY}__dfrtp_4"],
                     "tt_025C_0v90": [f"{LIBRARY}__clkinv_8", f"{LIBRARY}__dfrtp_4", f"{LIBRARY}__mux4_1"]}
    assert run.every_cell == [f"{LIBRARY}__clkinv_8", f"{LIBRARY}__dfrtp_4", f"{LIBRARY}__mux4_1"]


# Refusals

REFUSALS = [
    ("supply_zero", 6, "supplies", "0 is not a positive"),
    ("supply_negative", 4, "supplies", "-1 is not a positive"),
    ("supply_text", 4, "supplies", "'x' is not a positive"),
    ("supply_bool", 4, "supplies", "True is not a positive"),
    ("supply_twice", 4, "supplies", "given twice"),
    ("supplies_empty", 4, "supplies", "non-empty list"),
    ("unknown_key", 7, "volts", "unknown key"),
    ("bad_process", 2, "process", "'xx' is not one the kit"),
    ("temp_text", 3, "temperature", "'hot' is not a number"),
    ("temp_fraction", 3, "temperature", "whole number"),
    ("unknown_cell", 5, "cells", "unknown cell 'inv_1'"),
    ("cells_empty", 5, "cells", "non-empty list"),
    ("name_bad", 1, "name", "'two words'"),
    ("samples_negative", 5, "samples", "-1 is not a non-negative integer"),
    ("samples_fraction", 5, "samples", "1.5 is not a non-negative integer"),
    ("seed_negative", 6, "seed", "-1 is not a non-negative integer"),
    ("seed_text", 6, "seed", "'1' is not a non-negative integer"),
    ("both", 4, "supplies", "not both"),
    ("corner_unknown_key", 13, "corner[2].volts", "unknown key"),
    ("corner_bad_vdd", 13, "corner[2].vdd", "0 is not a positive"),
    ("corner_missing_vdd", 10, "corner[2].vdd", "missing"),
    ("corner_bad_process", 6, "corner[1].process", "'nokit' is not one the kit"),
    ("corner_top_process", 2, "process", "in each corner"),
    ("corner_unknown_cell", 15, "corner[2].cells", "unknown cell 'inv_1'"),
    ("corner_cells_twice", 10, "corner[1].cells", "cell 'fa_2' is listed twice"),
    ("signoff_missing", 8, "signoff.internal", "missing"),
    ("signoff_unknown_key", 11, "signoff.gate", "unknown key"),
    ("signoff_not_table", 7, "signoff", "expected a [signoff] table"),
    ("signoff_not_toml", 10, "signoff.internal", "'signoff/pair-internal' is not the relative path"),
    ("signoff_same", 10, "signoff.internal", "another file"),
    ("signoff_corners", 7, "signoff.published", "7 is not the relative path"),
    ("paths_unknown_key", 10, "paths.supplies", "unknown key"),
    ("paths_no_cases", 8, "paths.cases", "key is missing"),
    ("paths_no_match", 9, "paths.cases", "no path case matches 'tests/cases/paths/absent_*.path'"),
    ("paths_bad_corner", 10, "paths.corners", "corner tt_025C_1v20 is not one of the run's"),
    ("paths_absolute", 9, "paths.cases", "is not a relative path"),
]


@pytest.mark.parametrize("name, line, key, problem", REFUSALS, ids=[refusal[0] for refusal in REFUSALS])
def test_refused(kit, name, line, key, problem):
    with pytest.raises(RunFileError) as error:
        load(case(name), kit)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{case(name)}: line {line}: key '{key}': ")
    assert problem in message


def test_neither_supplies_nor_corners(kit):
    with pytest.raises(RunFileError, match=re.escape(f"{case('neither')}: key 'supplies'")):
        load(case("neither"), kit)


def test_missing_key(kit):
    with pytest.raises(RunFileError, match=re.escape(f"{case('missing_seed')}: key 'seed' is missing")):
        load(case("missing_seed"), kit)


def test_garbled_toml(kit):
    with pytest.raises(RunFileError) as error:
        load(case("garbled"), kit)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{case('garbled')}: not valid TOML")
    assert re.search(r"line \d+", message)


def test_garbled_signoff_table(kit):
    with pytest.raises(RunFileError) as error:
        load(case("signoff_garbled"), kit)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{case('signoff_garbled')}: not valid TOML")
    assert "line 9" in message


def test_missing_file(kit, tmp_path):
    absent = tmp_path / "runfile_absent.toml"
    with pytest.raises(RunFileError, match=re.escape(str(absent))):
        load(absent, kit)


def test_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(RunFileError, match="nokit"):
        load(ROOT / "runs" / "ci.toml")


def test_path_cases(kit, monkeypatch):
    monkeypatch.chdir(ROOT)
    run = load(case("paths"), kit)
    print(run.cases, run.path_corners)
    assert run.cases[0] == Path("tests/cases/paths/ci_path.path")
    assert len(run.cases) == len(set(run.cases)) == len(list((ROOT / "tests/cases/paths").glob("*.path")))
    assert run.path_corners == ["tt_025C_0v90"]


def test_committed_path_cases(kit, monkeypatch):
    monkeypatch.chdir(ROOT)
    ci = load(ROOT / "runs" / "ci.toml", kit)
    assert ci.cases == [Path("tests/cases/paths/ci_path.path")]
    assert ci.path_corners == ["tt_025C_1v80", "tt_025C_0v90"]
    default = load(ROOT / "runs" / "default.toml", kit)
    assert len(default.cases) >= 6 and default.path_corners == [corner.name for corner in default.corners]
