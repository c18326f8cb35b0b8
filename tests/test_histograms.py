"""Error histograms of a signoff report."""

import json
import shutil
import struct
from pathlib import Path

import pytest

from oglit import cli, histograms

CASE = Path(__file__).parent / "cases" / "histograms"
KIT_CSV = Path("models") / "reference.tt_025C_1v80.csv"
FALL_DELAY = "sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/delay/A-Y/fall"
LOW_DELAY = "sky130_fd_sc_hd__clkinv_8/tt_025C_0v90/delay/A-Y/rise"


@pytest.fixture
def case(tmp_path):
    """A copy of the case report folder that a test may garble."""
    folder = tmp_path / "case-internal"
    shutil.copytree(CASE, folder)
    return folder


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# Signed errors

@pytest.mark.parametrize("table, lowest, highest, expected", [
    (110, 100, 100, 10.0),
    (90, 95, 100, -5.2632),
    (97, 95, 100, 0.0),
    (95, 95, 100, 0.0),
    (100, 95, 100, 0.0),
    (100.1, 95, 100, 0.1),
    (94.905, 95, 100, -0.1),
])
def test_arc_error_by_hand(table, lowest, highest, expected):
    assert histograms.arc_error(table, lowest, highest) == pytest.approx(expected, abs=1e-4)


def test_kit_error_by_hand():
    assert histograms.signed_error(50, 40) == pytest.approx(25.0)
    assert histograms.signed_error(36, 40) == pytest.approx(-10.0)


def test_negative_reference_keeps_the_sign_of_the_difference():
    assert histograms.signed_error(-5, -10) == pytest.approx(50.0)
    assert histograms.signed_error(-15, -10) == pytest.approx(-50.0)


@pytest.mark.parametrize("pairs, expected", [
    ([(3.0, "a"), (-5.0, "b")], (-5.0, "b")),
    ([(-5.0, "b"), (3.0, "a")], (-5.0, "b")),
    ([(5.0, "a"), (-3.0, "b")], (5.0, "a")),
    ([(-3.0, "b"), (5.0, "a")], (5.0, "a")),
])
def test_worst_is_the_largest_magnitude_with_its_sign(pairs, expected):
    assert histograms.worst(pairs) == expected


# Whole report

def test_case_report_summary(case, tmp_path):
    out = tmp_path / "report"
    summary, written = histograms.build(case / "report.json", out)
    corners = summary["corners"]
    assert list(corners) == ["tt_025C_1v80", "tt_025C_0v90"]

    arcs = corners["tt_025C_1v80"]["arcs"]
    assert (arcs["read"], arcs["plotted"]) == (5, 3)
    assert arcs["set_aside"] == {"capacitance item without table_ps": 1, "setup item without table_ps": 1}
    assert arcs["worst_pct"] == pytest.approx(10.0)
    assert arcs["worst"] == FALL_DELAY
    assert arcs["median_pct"] == pytest.approx(0.0)
    assert arcs["slew"]["worst_pct"] == pytest.approx(-5.2632, abs=1e-4)

    kit = corners["tt_025C_1v80"]["kit"]
    assert (kit["read"], kit["plotted"]) == (5, 3)
    assert sum(kit["set_aside"].values()) == 2
    assert kit["worst_pct"] == pytest.approx(25.0)
    assert kit["worst"] == "sky130_fd_sc_hd__clkinv_8/A-Y/cell_rise/0 0"
    assert kit["median_pct"] == pytest.approx(10.0)
    assert kit["slew"]["worst_pct"] == pytest.approx(-10.0)

    # The negative worst comes after a positive error and keeps its sign
    low = corners["tt_025C_0v90"]["arcs"]
    assert (low["read"], low["plotted"]) == (4, 2)
    assert low["set_aside"] == {"capacitance item without table_ps": 1, "delay item with no ngspice value": 1}
    assert low["worst_pct"] == pytest.approx(-16.6667, abs=1e-4)
    assert low["worst"] == LOW_DELAY
    assert corners["tt_025C_0v90"]["kit"] == {
        "image": None, "not_compared": "the kit ships none of its cells at tt, 0.9 V, 25 C"}

    assert json.loads((out / "histograms.json").read_text()) == summary
    assert sorted(path.name for path in written) == [
        "arc_error_tt_025C_0v90.png", "arc_error_tt_025C_1v80.png", "histograms.json", "kit_error_tt_025C_1v80.png"]


def test_every_row_read_is_plotted_or_set_aside(case, tmp_path):
    summary, _ = histograms.build(case / "report.json", tmp_path / "report")
    entries = [entry for corner in summary["corners"].values() for entry in corner.values() if entry["image"]]
    assert len(entries) == 3
    for entry in entries:
        assert entry["read"] == entry["plotted"] + sum(entry["set_aside"].values())
    report = json.loads((case / "report.json").read_text())
    assert sum(corner["arcs"]["read"] for corner in summary["corners"].values()) == \
        len(report["checks"]["arcs"]["items"])


def test_tally_that_loses_a_row_fails():
    tally = histograms.Tally(read=3)
    tally.plot("delay", 1.0, "a")
    tally.set_aside["capacitance item without table_ps"] += 1
    with pytest.raises(histograms.HistogramError, match="3 rows read but 2 plotted or set aside"):
        tally.check("case")


def test_figures_are_small_pngs(case, tmp_path):
    _, written = histograms.build(case / "report.json", tmp_path / "report")
    for path in written:
        assert path.stat().st_size > 0
        if path.suffix == ".png":
            assert png_size(path) == (640, 400)


# Refusals

def garble_report(case, edit):
    report = json.loads((case / "report.json").read_text())
    edit(report)
    (case / "report.json").write_text(json.dumps(report))


def set_item(index, key, value):
    def edit(report):
        report["checks"]["arcs"]["items"][index][key] = value
    return edit


def drop_note(report):
    report["checks"]["reference"]["notes"] = []


@pytest.mark.parametrize("edit, message", [
    (lambda report: report["checks"].pop("arcs"), "report.json: no checks.arcs.items list"),
    (lambda report: report["checks"]["arcs"].pop("items"), "report.json: no checks.arcs.items list"),
    (lambda report: report["checks"]["arcs"]["items"].clear(), "report.json: checks.arcs.items is empty"),
    (set_item(1, "table_ps", "110"), f"report.json: arcs item {FALL_DELAY}: table_ps '110' is not a number"),
    (set_item(1, "table_ps", None), f"report.json: arcs item {FALL_DELAY}: table_ps None is not a number"),
    (set_item(1, "ngspice_ps", [100.0]), f"arcs item {FALL_DELAY}: ngspice_ps [100.0] is not a list"),
    (set_item(1, "ngspice_ps", [90.0, 95.0, 100.0]), f"arcs item {FALL_DELAY}: ngspice_ps [90.0, 95.0, 100.0]"),
    (set_item(1, "ngspice_ps", ["a", 100.0]), f"arcs item {FALL_DELAY}: ngspice_ps ['a', 100.0] is not a list"),
    (set_item(1, "ngspice_ps", 100.0), f"arcs item {FALL_DELAY}: ngspice_ps 100.0 is not a list"),
    (set_item(1, "ngspice_ps", [100.0, 95.0]), "is not in rising order"),
    (set_item(1, "ngspice_ps", [0.0, 0.0]), "ngspice gives 0 ps at the nearest end"),
    (set_item(0, "ngspice_ps", [1.0, 2.0]), "has ngspice_ps but no table_ps"),
    (set_item(0, "name", "sky130_fd_sc_hd__clkinv_8"), "names no cell, corner and kind"),
    (drop_note, "models/reference.tt_025C_0v90.csv: no kit reference table"),
])
def test_garbled_report_fails(case, tmp_path, edit, message):
    garble_report(case, edit)
    with pytest.raises(histograms.HistogramError) as error:
        histograms.build(case / "report.json", tmp_path / "report")
    assert message in str(error.value)
    assert not (tmp_path / "report").exists()


def test_missing_and_unreadable_report_fail(case, tmp_path):
    with pytest.raises(histograms.HistogramError, match="absent/report.json: no signoff report"):
        histograms.build(tmp_path / "absent" / "report.json", tmp_path / "report")
    (case / "report.json").write_text('{"checks": {"arcs": {"items": [')
    with pytest.raises(histograms.HistogramError, match="report.json: not JSON"):
        histograms.build(case / "report.json", tmp_path / "report")
    assert not (tmp_path / "report").exists()


@pytest.mark.parametrize("old, new, message", [
    ("cell,arc,timing_type,table,index,own_ps,kit_ps", "cell,arc,timing_type,table,own_ps,kit_ps",
     "reference.tt_025C_1v80.csv:1: header is"),
    ("cell_rise,0 0,50,40", "cell_rise,0 0,50", "reference.tt_025C_1v80.csv:2: 6 fields, not 7"),
    ("fall_transition,0 0,36,40", "fall_transition,0 0,x36,40",
     "reference.tt_025C_1v80.csv:3: own_ps 'x36' or kit_ps '40' is not a number"),
    ("cell_fall,1 0,44,40", "cell_fall,1 0,44,", "reference.tt_025C_1v80.csv:4: own_ps '44' or kit_ps ''"),
    ("cell_fall,1 0,44,40", "cell_fall,1 0,44,nan", "reference.tt_025C_1v80.csv:4: own_ps '44' or kit_ps 'nan'"),
    ("cell_fall,1 0,44,40", "cell_fall,1 0,44,0", "reference.tt_025C_1v80.csv:4: kit_ps is 0 on a cell_fall row"),
    ("rise_constraint", "rise_slack", "reference.tt_025C_1v80.csv:5: unknown table 'rise_slack'"),
    ("hold_rising,fall_constraint,0 0,0,0", "hold_rising,fall_constraint,0 0,0,0,1",
     "reference.tt_025C_1v80.csv:6: 8 fields, not 7"),
])
def test_garbled_kit_table_fails(case, tmp_path, old, new, message):
    path = case / KIT_CSV
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(histograms.HistogramError) as error:
        histograms.build(case / "report.json", tmp_path / "report")
    assert message in str(error.value)
    assert not (tmp_path / "report").exists()


def test_missing_kit_table_fails(case, tmp_path):
    (case / KIT_CSV).unlink()
    with pytest.raises(histograms.HistogramError, match="reference.tt_025C_1v80.csv: no kit reference table"):
        histograms.build(case / "report.json", tmp_path / "report")
    assert not (tmp_path / "report").exists()


def test_kit_zero_on_a_constraint_row_is_set_aside(case, tmp_path):
    summary, _ = histograms.build(case / "report.json", tmp_path / "report")
    assert summary["corners"]["tt_025C_1v80"]["kit"]["set_aside"] == {
        "rise_constraint row, a constraint defined unlike the kit's": 1,
        "fall_constraint row, a constraint defined unlike the kit's": 1}


def test_refusal_leaves_earlier_figures_alone(case, tmp_path):
    out = tmp_path / "report"
    histograms.build(case / "report.json", out)
    before = {path.name: path.read_bytes() for path in out.iterdir()}
    (case / KIT_CSV).write_text((case / KIT_CSV).read_text().replace("cell_fall,1 0,44,40", "cell_fall,1 0,44,0"))
    with pytest.raises(histograms.HistogramError):
        histograms.build(case / "report.json", out)
    assert {path.name: path.read_bytes() for path in out.iterdir()} == before


# Command

def test_command_writes_the_figures(case, tmp_path, capsys):
    out = tmp_path / "report"
    assert cli.main(["histograms", str(case / "report.json"), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert f"wrote {out / 'arc_error_tt_025C_1v80.png'}" in printed
    assert "tt_025C_0v90: no kit comparison" in printed
    assert (out / "kit_error_tt_025C_1v80.png").stat().st_size > 0


def test_command_default_folder_is_under_build(case, tmp_path):
    build = tmp_path / "build"
    assert cli.main(["--build", str(build), "histograms", str(case / "report.json")]) == 0
    assert (build / "report" / "histograms.json").is_file()


def test_command_refusal_exits_2(case, tmp_path, capsys):
    (case / KIT_CSV).write_text((case / KIT_CSV).read_text().replace("cell_rise,0 0,50,40", "cell_rise,0 0,50"))
    assert cli.main(["histograms", str(case / "report.json"), "--out", str(tmp_path / "report")]) == 2
    assert "reference.tt_025C_1v80.csv:2: 6 fields, not 7" in capsys.readouterr().err
    assert not (tmp_path / "report").exists()
