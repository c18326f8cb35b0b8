"""The timed-path gate of oglit paths."""

import json
import shutil
from pathlib import Path

import pytest

from oglit import cli, compare

ROOT = Path(__file__).resolve().parent.parent


def timed(corner, error, slack_error=0.0):
    edges = {edge: {"sta_arrival_ns": 1.0 + error, "spice_arrival_ns": 1.0, "error": error,
                    "met": abs(error) <= compare.BOUND, "launch_edge": edge, "stages": []}
             for edge in compare.EDGES}
    slack = {edge: {kind: compare.judge_slack(0.3 + slack_error, 0.3, 1.0) for kind in compare.KINDS}
             for edge in compare.EDGES}
    return {"case": "ci_path", "corner": corner, "vdd": 1.8, "status": compare.TIMED, "edges": edges,
            "slack": slack}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    for name in ("runs/ci.toml", "tests/cases/paths/ci_path.path"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("# pending\narc:power  not built yet\n")
    (tmp_path / "build" / "report").mkdir(parents=True)
    (tmp_path / "build" / "report" / "run.json").write_text(json.dumps({"runfile": "runs/ci.toml", "corners": []}))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "write_models", lambda run, build: {})
    monkeypatch.setattr(cli.pool, "ngspice_version", lambda: "ngspice-test")
    return tmp_path


def run_gate(monkeypatch, records, gate=True):
    monkeypatch.setattr(cli, "time_paths", lambda run, kit, build, written, models: records)
    return cli.main(["paths", "runs/ci.toml"] + (["--gate"] if gate else []))


@pytest.mark.parametrize("error,status", [(0.099, 0), (-0.099, 0), (0.101, 1), (-0.101, 1)])
def test_gate_just_inside_and_past_the_bound(folder, monkeypatch, capsys, error, status):
    assert run_gate(monkeypatch, [timed("tt_025C_1v80", 0.01), timed("tt_025C_0v90", error)]) == status
    out = capsys.readouterr().out
    print(out)
    data = json.loads((folder / "build" / "report" / "paths.json").read_text())
    assert data["gate"] is True and len(data["records"]) == 2
    assert (folder / "build" / "report" / "paths.csv").is_file()
    assert (folder / "build" / "report" / "path_error_tt_025C_0v90.png").is_file()


def test_miss_is_a_finding_without_the_gate(folder, monkeypatch):
    assert run_gate(monkeypatch, [timed("tt_025C_0v90", 0.2)], gate=False) == 0


def test_path_not_timed_fails_the_gate(folder, monkeypatch, capsys):
    record = timed("tt_025C_0v90", 0.0)
    record.update(status=compare.NOT_TIMED, reason="sky130_fd_sc_hd__clkinv_8 A->Y has no cell_rise")
    assert run_gate(monkeypatch, [timed("tt_025C_1v80", 0.0), record]) == 1
    assert "FAIL: at tt_025C_0v90: ci_path not timed" in capsys.readouterr().out


def test_pending_row_of_a_gated_path_fails(folder, monkeypatch, capsys):
    with open(folder / "signoff" / "pending", "a") as stream:
        stream.write("path:ci_path/tt_025C_0v90/rise  a listed miss\n")
    assert run_gate(monkeypatch, [timed("tt_025C_1v80", 0.0), timed("tt_025C_0v90", 0.0)]) == 1
    assert "lists a timed-path miss of a gated path, path:ci_path/tt_025C_0v90/rise" in capsys.readouterr().out


def test_pending_row_of_another_corner_is_not_the_gate(folder, monkeypatch):
    with open(folder / "signoff" / "pending", "a") as stream:
        stream.write("path:ci_path/tt_025C_0v70/rise  a finding of the default run\n")
    assert run_gate(monkeypatch, [timed("tt_025C_1v80", 0.0), timed("tt_025C_0v90", 0.0)]) == 0


def test_unreadable_pending_list_fails(folder, monkeypatch, capsys):
    (folder / "signoff" / "pending").unlink()
    assert run_gate(monkeypatch, [timed("tt_025C_1v80", 0.0)]) == 2
    assert "signoff/pending" in capsys.readouterr().err


@pytest.mark.parametrize("error,status", [(0.099, 0), (0.101, 1)])
def test_slack_just_inside_and_past_the_bound(folder, monkeypatch, capsys, error, status):
    assert run_gate(monkeypatch, [timed("tt_025C_1v80", 0.0), timed("tt_025C_0v90", 0.0, error)]) == status
    out = capsys.readouterr().out
    if status:
        assert "FAIL: at tt_025C_0v90: ci_path setup slack rise +10.10% of the path delay" in out
        assert "FAIL: at tt_025C_0v90: worst setup slack +10.10% of the path delay" in out
    assert (folder / "build" / "report" / "slack_error_tt_025C_0v90.png").is_file()


def test_search_that_cannot_finish_fails_the_gate(folder, monkeypatch, capsys):
    record = timed("tt_025C_0v90", 0.0)
    record["slack"]["rise"]["hold"] = {"reason": "the trial passes at the bracket's low end"}
    assert run_gate(monkeypatch, [timed("tt_025C_1v80", 0.0), record]) == 1
    out = capsys.readouterr().out
    assert "FAIL: at tt_025C_0v90: ci_path hold slack rise not found (the trial passes at the bracket's low end)" in out
    assert "FAIL: at tt_025C_0v90: least hold slack not found" in out


def test_pending_row_of_a_gated_corner_figure_fails(folder, monkeypatch, capsys):
    with open(folder / "signoff" / "pending", "a") as stream:
        stream.write("path:tt_025C_0v90/worst-setup-slack  a listed miss\n")
    assert run_gate(monkeypatch, [timed("tt_025C_1v80", 0.0), timed("tt_025C_0v90", 0.0)]) == 1
    assert "path:tt_025C_0v90/worst-setup-slack" in capsys.readouterr().out
