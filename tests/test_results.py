"""Results document"""

import json
import shutil
from pathlib import Path

import pytest

from oglit import cli, results

CASE = Path(__file__).parent / "cases" / "results"
RUNFILE = "runs/results.toml"
OUT = Path("doc") / "results.md"
TWIN = Path("build/signoff/oglit-results-internal/report.json")
GATE = Path("build/signoff/oglit-results/report.json")
CELL = "sky130_fd_sc_hd__"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the hand-made run, as the working folder."""
    folder = tmp_path / "project"
    shutil.copytree(CASE, folder)
    monkeypatch.chdir(folder)
    return folder


def generate(capsys):
    status = cli.main(["results", RUNFILE, "--out", str(OUT)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.err


def write_json(path, data):
    Path(path).write_text(json.dumps(data))


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


# Whole document

def test_case_document(project, capsys):
    status, _ = generate(capsys)
    assert status == 0
    text = OUT.read_text()
    print(text)
    assert text.startswith("<!-- Written by `oglit results runs/results.toml`")
    run = text.split("## ", 1)[0]
    for name in ("runs/results.toml", "0123456789ab", "ngspice-45"):
        assert name in run

    supplies = section(text, "Supplies")
    assert "| tt_025C_1v80 | 1.80 | 144.86 | 0.028, 0.138, 1.02 | none | 0 | +1.00% (clkinv_8, delay/A-Y/fall) " \
           "| left out |" in supplies
    assert "| tt_025C_0v90 | 0.90 | 612.31 | 0.1, 0.5, 4.3 | 8.6 | 2 | -7.50% (fa_2, delay/A-COUT/rise) " \
           "| published |" in supplies
    assert "| tt_025C_0v70 | 0.70 | failed: FO4 output never crossed mid-rail in its window |" in supplies


def test_worst_arc_error_per_cell(project, capsys):
    assert generate(capsys)[0] == 0
    cells = section(OUT.read_text(), "Arc error by cell")
    assert "| tt_025C_0v90 | clkinv_8 | 2 | +6.00% | delay/A-Y/fall |" in cells
    assert "| tt_025C_0v90 | o311ai_2 | 2 | +6.00% | slew/A1-Y/rise/between |" in cells
    assert "| tt_025C_0v90 | mux4_1 | 2 | -7.00% | slew/A0-X/fall |" in cells
    assert "| tt_025C_0v90 | fa_2 | 2 | -7.50% | delay/A-COUT/rise |" in cells
    assert "| tt_025C_1v80 | o311ai_2 | 1 | 0.00% | delay/A1-Y/fall |" in cells


def test_interior_points_listed(project, capsys):
    assert generate(capsys)[0] == 0
    interior = section(OUT.read_text(), "Interior points")
    assert "| tt_025C_0v90 | mux4_1 | load | 46.9 fF | 17.4 to 76.4 | X: A0->X | cell_fall " in interior
    assert "| tt_025C_0v90 | fa_2 | slew | 2.4 ns | 0.5 to 4.3 | SUM: A->SUM | rise_transition " in interior
    assert "| tt_025C_0v90 | fa_2 | 0.1, 0.5, 2.4, 4.3, 8.6 |" in interior


def test_left_out_and_gate(project, capsys):
    assert generate(capsys)[0] == 0
    text = OUT.read_text()
    left = section(text, "Left out")
    assert "- tt_025C_0v70: FO4 output never crossed mid-rail in its window" in left
    assert "| tt_025C_1v80 | kit_median_error_tt_025C_1v80_extracted_pct | 11.29 | 10% |" in left
    assert "| tt_025C_0v90 | fa_2 | delay/A-COUT/rise | -7.5 | 5% or 1 ps |" in left
    assert "| tt_025C_0v90 | fa_2 | B->SUM | table deck failed: output never settled |" in left
    kit = section(text, "Kit comparison")
    assert "| tt_025C_1v80 | 11.29% | +11.02% |" in kit
    assert "- tt_025C_0v90: the kit ships none of its cells at tt, 0.9 V, 25 C" in kit
    assert "](kit_error.png)" in kit
    gate = section(text, "Signoff gate")
    assert "verdict field of its report is PASS" in gate
    assert "| reference | n/a |" in gate
    assert "Corners failed: tt_025C_0v70." in gate


def test_without_histograms(project, capsys):
    Path("build/report/histograms.json").unlink()
    assert generate(capsys)[0] == 0
    kit = section(OUT.read_text(), "Kit comparison")
    assert "| tt_025C_1v80 | 11.29% |\n" in kit
    assert "No histograms were drawn" in kit


# Worst of a corner and a cell

def arcs_report(errors):
    """A twin report with one delay item per (cell, error) at tt_025C_0v90."""
    items = [{"name": f"{CELL}{cell}/tt_025C_0v90/delay/A-Y/{position}", "status": "pass", "text": "",
              "table_ps": 100.0 + error, "ngspice_ps": [100.0, 100.0]}
             for position, (cell, error) in enumerate(errors)]
    return {"not_run": [], "checks": {"arcs": {"status": "pass", "items": items},
                                      "reference": {"status": "pass", "items": []}}}


@pytest.mark.parametrize("errors, expected", [
    ([3.0, -5.0], -5.0),
    ([-5.0, 3.0], -5.0),
    ([5.0, -3.0], 5.0),
    ([-3.0, 5.0], 5.0),
    ([-3.0, -3.01], -3.01),
    ([3.01, 3.0], 3.01),
])
def test_worst_keeps_its_sign_in_either_order(errors, expected):
    corner = results.Corner("tt_025C_0v90", 0.9, summary={"library": {"cells": []}})
    results.tally_arcs(arcs_report([("clkinv_8", error) for error in errors]), "report.json", [corner])
    print(errors, corner.worst)
    assert corner.worst[0] == pytest.approx(expected)
    assert corner.cells[f"{CELL}clkinv_8"][1][0] == pytest.approx(expected)


def test_worst_per_cell_is_each_cells_own():
    corner = results.Corner("tt_025C_0v90", 0.9, summary={"library": {"cells": [{"name": f"{CELL}fa_2"}]}})
    report = arcs_report([("clkinv_8", 2.0), ("o311ai_2", -4.0), ("clkinv_8", -1.0), ("o311ai_2", 1.0)])
    results.tally_arcs(report, "report.json", [corner])
    assert corner.worst[0] == pytest.approx(-4.0)
    assert corner.cells[f"{CELL}clkinv_8"][1][0] == pytest.approx(2.0)
    assert corner.cells[f"{CELL}o311ai_2"][1][0] == pytest.approx(-4.0)
    assert corner.cells[f"{CELL}fa_2"] == (0, None)


def test_corner_without_arcs_items_fails():
    corner = results.Corner("tt_025C_1v80", 1.8, summary={"library": {"cells": []}})
    with pytest.raises(results.ResultsError, match="report.json: no arcs item of tt_025C_1v80"):
        results.tally_arcs(arcs_report([("clkinv_8", 1.0)]), "report.json", [corner])


# Refusals

REFUSED = [
    "build/report/run.json",
    "build/results/tt_025C_1v80.json",
    "build/results/tt_025C_0v90.json",
    "build/report/publish.json",
    str(TWIN),
    str(GATE),
]


@pytest.mark.parametrize("name", REFUSED)
def test_missing_input_is_refused(project, capsys, name):
    Path(name).unlink()
    status, error = generate(capsys)
    assert status == 2
    assert name in error
    assert not OUT.exists()


@pytest.mark.parametrize("name", REFUSED + ["build/report/histograms.json"])
def test_garbled_input_is_refused(project, capsys, name):
    Path(name).write_text('{"name": ')
    status, error = generate(capsys)
    assert status == 2
    assert name in error
    assert not OUT.exists()


@pytest.mark.parametrize("name, edit, message", [
    ("build/report/run.json", lambda data: data.pop("commit"), "has no commit"),
    ("build/report/run.json", lambda data: data["failures"].update(tt_025C_0v50="boom"), "names no corner"),
    ("build/results/tt_025C_0v90.json", lambda data: data.pop("interior_points"), "has no interior_points"),
    ("build/results/tt_025C_0v90.json", lambda data: data["interior_points"][0].update(between=[17.4]),
     "interior point 1: between"),
    ("build/results/tt_025C_0v90.json", lambda data: data["interior_points"][1].update(axis="time"),
     "interior point 2: axis"),
    ("build/report/publish.json", lambda data: data["published"].pop("tt_025C_0v90"),
     "tt_025C_0v90 is neither published nor left out"),
    ("build/report/publish.json", lambda data: data["published"].update(tt_025C_1v80="x.lib"),
     "tt_025C_1v80 is both published and left out"),
    ("build/report/publish.json", lambda data: data["corners_out"]["tt_025C_1v80"].pop("bound"), "has no bound"),
    ("build/report/publish.json", lambda data: data["corners_out"]["tt_025C_1v80"].update(value="11.29"),
     "value '11.29' is not a number"),
    (str(TWIN), lambda data: data["inputs"].update({"build/lib/internal/oglit_tt_025C_0v90.lib": "3" * 64}),
     "judged another"),
    (str(TWIN), lambda data: data["figures"].clear(), "neither a kit median of tt_025C_1v80"),
    (str(TWIN), lambda data: data["checks"].pop("reference"), "holds no check reference"),
    (str(GATE), lambda data: data.update(name="other"), "report of 'other'"),
    (str(GATE), lambda data: data["checks"].clear(), "holds no check"),
    (str(GATE), lambda data: data["inputs"].clear(), "do not list build/lib/oglit_tt_025C_0v90.lib"),
    ("build/report/histograms.json", lambda data: data["corners"].pop("tt_025C_0v90"),
     "no arcs and kit summary of tt_025C_0v90"),
])
def test_garbled_content_is_refused(project, capsys, name, edit, message):
    data = json.loads(Path(name).read_text())
    edit(data)
    write_json(name, data)
    status, error = generate(capsys)
    assert status == 2
    assert name in error and message in error
    assert not OUT.exists()


def test_stale_published_library_is_refused(project, capsys):
    Path("build/lib/oglit_tt_025C_0v90.lib").write_text("library (other) {\n}\n")
    status, error = generate(capsys)
    assert status == 2
    assert str(GATE) in error and "judged another" in error
    assert not OUT.exists()


def test_corner_without_results_or_failure_is_refused(project, capsys):
    data = json.loads(Path("build/report/run.json").read_text())
    data["failures"] = {}
    write_json("build/report/run.json", data)
    status, error = generate(capsys)
    assert status == 2
    assert "build/results/tt_025C_0v70.json: no corner results" in error
    assert not OUT.exists()


def test_failed_corner_with_results_is_refused(project, capsys):
    shutil.copy("build/results/tt_025C_0v90.json", "build/results/tt_025C_0v70.json")
    status, error = generate(capsys)
    assert status == 2
    assert "build/results/tt_025C_0v70.json: results of a corner that run.json lists as failed" in error
