"""Unmet figures against the pending list."""

import csv

import pytest

from oglit import cli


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
