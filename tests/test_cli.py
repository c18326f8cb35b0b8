"""Unmet figures against the pending list."""

import csv
import sys
from pathlib import Path

import pytest

from oglit import cli, liberty
from oglit.kit import Kit

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import liberty_library as cases  # noqa: E402


def write_unmet(path, keys):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, ["key", "path", "supply", "figure", "value", "bound", "error"])
        writer.writeheader()
        for key in keys:
            writer.writerow({"key": key, "path": "", "supply": "tt_025C_0v90", "figure": "B1->Y",
                             "value": "", "bound": "", "error": "table run failed"})


def test_unmet_row_on_pending_list_passes(tmp_path, capsys):
    write_unmet(tmp_path / "unmet.csv", ["arc:sky130_fd_sc_hd__o311ai_2/tt_025C_0v90/B1->Y"])
    (tmp_path / "pending").write_text("# list\narc:*/tt_025C_0v90/B1->Y  table run failed at 0.90 V\n")
    print("listed miss")
    assert cli.main(["unmet", str(tmp_path / "unmet.csv"), str(tmp_path / "pending")]) == 0


def test_unmet_row_missing_from_pending_list_fails(tmp_path, capsys):
    write_unmet(tmp_path / "unmet.csv", ["arc:a/tt_025C_0v90/B1->Y", "oglit:liberty:tt_025C_0v90/present"])
    (tmp_path / "pending").write_text("arc:a/tt_025C_0v90/B1->Y  listed\n")
    print("one listed, one not")
    assert cli.main(["unmet", str(tmp_path / "unmet.csv"), str(tmp_path / "pending")]) == 1
    out = capsys.readouterr().out
    assert "oglit:liberty:tt_025C_0v90/present" in out
    assert "unmet.csv:3" in out


def test_empty_unmet_passes(tmp_path):
    write_unmet(tmp_path / "unmet.csv", [])
    (tmp_path / "pending").write_text("")
    assert cli.main(["unmet", str(tmp_path / "unmet.csv"), str(tmp_path / "pending")]) == 0


@pytest.mark.parametrize("unmet, pending, message", [
    ("figure,value\nx,1\n", "a:b reason\n", "unmet.csv:1: no key column"),
    ("key,error\n,boom\n", "a:b reason\n", "unmet.csv:2: row without a key"),
    ("key,error\na:b,boom\n", "nocolon reason\n", "pending:1: pending row key"),
])
def test_garbled_inputs_fail(tmp_path, capsys, unmet, pending, message):
    (tmp_path / "unmet.csv").write_text(unmet)
    (tmp_path / "pending").write_text(pending)
    print(f"expect: {message}")
    assert cli.main(["unmet", str(tmp_path / "unmet.csv"), str(tmp_path / "pending")]) == 2
    assert message in capsys.readouterr().err


def test_missing_unmet_file_fails(tmp_path, capsys):
    (tmp_path / "pending").write_text("")
    assert cli.main(["unmet", str(tmp_path / "absent.csv"), str(tmp_path / "pending")]) == 2
    assert "absent.csv" in capsys.readouterr().err


def test_miss_keys():
    arc = {"cell": "sky130_fd_sc_hd__o311ai_2", "arc": "B1->Y when A1&C1", "reason": "x"}
    cell = {"cell": "sky130_fd_sc_hd__o311ai_2", "reason": "x"}
    assert cli.miss_key("tt_025C_0v90", arc) == "arc:sky130_fd_sc_hd__o311ai_2/tt_025C_0v90/B1->Y_when_A1&C1"
    assert cli.miss_key("tt_025C_0v90", cell) == "cell:sky130_fd_sc_hd__o311ai_2/tt_025C_0v90"


# Check written libraries

def write_library(folder, name, flop):
    library = cases.make_library(Kit.open().header("tt_025C_1v80"))
    if flop:
        library["cells"].append(cases.make_flop())
    return liberty.write(library, folder / name, published=True)


def test_check_maps_registers_only_where_a_flop_is(tmp_path, capsys):
    with_flop = write_library(tmp_path, "oglit_with_flop.lib", flop=True)
    without_flop = write_library(tmp_path, "oglit_without_flop.lib", flop=False)
    print("check one library with a flop and one without")
    assert cli.main(["--build", str(tmp_path / "build"), "check", str(with_flop), str(without_flop)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert f"{with_flop}: registers.v mapped; 2 register paths, worst " in out
    assert f"{without_flop}: registers.v not mapped, because the library holds no flop" in out
    assert out.rstrip().splitlines()[-1] == (
        "[oglit] 2 of 2 libraries passed; registers.v was not mapped for 1 of them, which hold no flop"
    )
    assert (tmp_path / "build" / "mapped" / "oglit_with_flop.registers.rpt").is_file()
    assert not (tmp_path / "build" / "mapped" / "oglit_without_flop.registers.v").exists()
    # The two-module design is mapped with every library, flop or not
    for path in (with_flop, without_flop):
        assert f"{path}: liberty-parser, OpenSTA and Yosys read it; and_or.v and nested.v mapped and read back" in out
        assert (tmp_path / "build" / "mapped" / f"{path.stem}.nested.v").is_file()


def test_check_counts_a_library_whose_flop_does_not_map(tmp_path, capsys):
    path = write_library(tmp_path, "oglit_bad_flop.lib", flop=True)
    path.write_text(path.read_text().replace('next_state : "D";', 'next_state : "RESET_B";'))
    assert cli.main(["--build", str(tmp_path / "build"), "check", str(path)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert f"{path}: FAIL: " in out
    assert out.rstrip().splitlines()[-1] == (
        "[oglit] 0 of 1 libraries passed; registers.v was not mapped for 0 of them, which hold no flop"
    )
