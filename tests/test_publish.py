"""Publish step"""

import csv
import json
import shutil
import sys
from pathlib import Path

import pytest

from oglit import cli, compare, liberty, publish, runfile
from oglit.kit import Kit
from oglit.publish import PublishError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import liberty_library as library_cases  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
INVERTER, OAI = library_cases.INVERTER, library_cases.OAI
CORNERS = {"tt_025C_1v80": ("tt", 25.0, 1.8), "ss_n40C_1v28": ("ss", -40.0, 1.28), "tt_025C_0v90": ("tt", 25.0, 0.9)}
TWIN_REPORT = Path("build/signoff/oglit-internal/report.json")


@pytest.fixture(scope="module")
def header():
    return Kit.open().header("tt_025C_1v80")


class Project:
    """The CI sample's run file, configurations and internal libraries in a folder of their own."""

    def __init__(self, folder, header):
        self.folder = folder
        for name in ("runs/ci.toml", "signoff/oglit.toml", "signoff/internal.toml", "signoff/oglit.limits.toml",
                     "tests/cases/paths/ci_path.path"):
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, folder / name)
        self.build = Path("build")
        self.run = runfile.load("runs/ci.toml")

        # Write each corner's internal library and results as oglit run does
        self.written = {}
        for corner, (process, temperature, vdd) in CORNERS.items():
            library = library_cases.make_library(header, temperature, vdd)
            library["corner"].update(name=corner, process=process)
            internal = liberty.write(library, self.build / "lib" / "internal" / f"oglit_{corner}.lib", published=False)
            self.written[corner] = {
                "corner": corner, "extrapolated": False, "fo4_ps": 10.0, "slews_ns": [0.01], "added_slews_ns": [],
                "loads_ff": {}, "misses": [], "seconds": 1.0, "library": library, "internal": str(internal),
                "sha256": publish.sha256(internal)}
            (self.build / "results").mkdir(exist_ok=True)
            (self.build / "results" / f"{corner}.json").write_text(json.dumps(self.written[corner]))
        self.record = {"runfile": "runs/ci.toml", "name": "ci", "commit": "test", "ngspice": "ngspice-test",
                       "corners": list(CORNERS), "failures": {}, "published": self.run.published,
                       "internal": self.run.internal}
        (self.build / "report").mkdir()
        (self.build / "report" / "run.json").write_text(json.dumps(self.record))
        self.reruns = []
        self.paths()

    def paths(self, errors=None):
        """Write paths.json as oglit paths does, every edge within the bound unless errors says otherwise."""
        errors = errors or {}
        records = []
        for corner in self.run.path_corners:
            edges, slack = {}, {}
            for edge in ("rise", "fall"):
                error = errors.get((corner, edge), 0.01)
                edges[edge] = {"sta_arrival_ns": 1.0 + error, "spice_arrival_ns": 1.0, "error": error,
                               "met": abs(error) <= 0.10, "launch_edge": edge, "stages": []}
                slack[edge] = {kind: compare.judge_slack(0.3 + errors.get((corner, kind, edge), 0.01), 0.3, 1.0)
                               for kind in ("setup", "hold")}
            records.append({"case": "ci_path", "corner": corner, "vdd": CORNERS[corner][2], "status": "timed",
                            "liberty_sha256": self.written[corner]["sha256"], "edges": edges, "slack": slack})
        path = self.build / "report" / "paths.json"
        path.write_text(json.dumps({"runfile": "runs/ci.toml", "records": records}))
        return path

    def twin(self, case, edit=None, inputs=True):
        """Install a fixture as the twin's report.json, judging the libraries just written."""
        report = json.loads((CASES / f"{case}.json").read_text())
        if inputs:
            for record in self.written.values():
                report["inputs"][record["internal"]] = record["sha256"]
        if edit:
            edit(report)
        TWIN_REPORT.parent.mkdir(parents=True, exist_ok=True)
        TWIN_REPORT.write_text(json.dumps(report, indent=1))
        install_reference(TWIN_REPORT.parent, CORNERS)

    def rerun_with(self, case):
        """A stand-in for signoff's reference check on a candidate library."""

        def rerun(twin, corner, candidate, cells, folder):
            self.reruns.append((corner, cells))
            report = json.loads((CASES / f"{case}.json").read_text())
            report["inputs"] = {publish.relative(candidate): publish.sha256(candidate)}
            install_reference(folder / "signoff", [corner])
            return report, folder / "signoff" / "report.json"

        return rerun

    def publish(self, twin_exit=1, rerun="publish_rerun_pass"):
        return publish.publish(self.run, self.build, twin_exit, self.written, self.rerun_with(rerun))

    def cells_in(self, corner):
        parsed = liberty.read(self.build / "lib" / f"oglit_{corner}.lib")
        return [group.args[0].value for group in parsed.get_groups("cell")]

    def unmet(self):
        with open(self.build / "report" / "unmet.csv", newline="") as stream:
            return {row["key"]: row for row in csv.DictReader(stream)}


REFERENCE_TEXT = ("signed median against the kit by table: clkinv_8 cell_fall +2.5%, cell_rise -10.0%; "
                  "o311ai_2 cell_rise +5.0%")


def install_reference(folder, corners):
    """signoff's table of own against kit entries, the same made-up rows at every corner."""
    (folder / "models").mkdir(parents=True, exist_ok=True)
    for corner in corners:
        shutil.copy(CASES / "publish_reference.csv", folder / "models" / f"reference.{corner}.csv")


@pytest.fixture
def project(tmp_path, monkeypatch, header):
    monkeypatch.chdir(tmp_path)
    return Project(tmp_path, header)


def fail_item(report, check, name, value=None):
    item = next(item for item in report["checks"][check]["items"] if item["name"] == name)
    item["status"] = "fail"
    return item


# Corners and cells left out

def test_failed_median_leaves_corner_out(project):
    project.twin("publish_twin")
    publication = project.publish()
    print(publication)
    assert sorted(publication.published) == ["tt_025C_0v90", "tt_025C_1v80"]
    miss = publication.corners_out["ss_n40C_1v28"]
    assert miss.figure == "kit_median_error_ss_n40C_1v28_extracted_pct"
    assert miss.value == pytest.approx(13.04, abs=0.01)
    assert miss.bound == "10%"
    assert miss.text.endswith(REFERENCE_TEXT)
    assert not (project.build / "lib" / "oglit_ss_n40C_1v28.lib").exists()
    assert project.cells_in("tt_025C_1v80") == [INVERTER, OAI]
    assert project.reruns == []


def test_passing_median_keeps_corner(project):
    def passing(report):
        item = next(item for item in report["checks"]["reference"]["items"] if item["name"] == "ss_n40C_1v28/extracted")
        item["status"] = "pass"
        report["figures"]["kit_median_error_ss_n40C_1v28_extracted_pct"] = 9.99

    project.twin("publish_twin", passing)
    publication = project.publish()
    print(sorted(publication.published))
    assert sorted(publication.published) == sorted(CORNERS)
    assert publication.corners_out == {}


@pytest.mark.parametrize("order", ["as reported", "reversed"])
def test_two_cells_with_failed_arcs(project, order):
    def arrange(report):
        if order == "reversed":
            report["checks"]["arcs"]["items"].reverse()

    project.twin("publish_twin_arcs", arrange)
    publication = project.publish()
    print(publication.cells_out)
    assert sorted(publication.published) == ["tt_025C_0v90", "tt_025C_1v80"]
    assert sorted(publication.cells_out["tt_025C_1v80"]) == [OAI]
    assert sorted(publication.cells_out["tt_025C_0v90"]) == [INVERTER]
    assert project.cells_in("tt_025C_1v80") == [INVERTER]
    assert project.cells_in("tt_025C_0v90") == [OAI]

    # The worst entry names the cell, whichever comes first
    oai = publication.cells_out["tt_025C_1v80"][OAI]
    assert oai.figure == "slew/A1-Y/fall"
    assert oai.value == pytest.approx(100 * (68.68 / 78.81 - 1))
    assert oai.bound == "5% or 2 ps"
    assert oai.text.startswith("2 of 3 arcs items failed; worst slew/A1-Y/fall: the table gives 68.68 ps")
    assert publication.cells_out["tt_025C_0v90"][INVERTER].figure == "delay/A-Y/fall"

    # Only the corner with kit reference is judged again
    assert project.reruns == [("tt_025C_1v80", [INVERTER])]


def test_left_out_cell_fails_the_median(project):
    project.twin("publish_twin_arcs")
    publication = project.publish(rerun="publish_rerun_fail")
    print(publication.corners_out)
    assert sorted(publication.published) == ["tt_025C_0v90"]
    miss = publication.corners_out["tt_025C_1v80"]
    assert miss.figure == "kit_median_error_tt_025C_1v80_extracted_pct"
    assert miss.value == 13.46
    assert miss.text.startswith(f"after leaving out {OAI}: 13.46 % (at most 10)")
    assert miss.text.endswith(REFERENCE_TEXT)
    assert "tt_025C_1v80" not in publication.cells_out
    assert not (project.build / "lib" / "oglit_tt_025C_1v80.lib").exists()


def test_every_cell_failed(project):
    def both(report):
        fail_item(report, "arcs", f"{INVERTER}/tt_025C_0v90/slew/A-Y/fall")
        fail_item(report, "arcs", f"{OAI}/tt_025C_0v90/slew/A1-Y/fall")

    project.twin("publish_twin", both)
    publication = project.publish()
    miss = publication.corners_out["tt_025C_0v90"]
    print(miss)
    assert miss.text.startswith(f"every cell was left out: {INVERTER}: 1 of 3 arcs items failed")
    assert sorted(publication.published) == ["tt_025C_1v80"]


def test_cell_fails_at_a_corner_already_out(project):
    project.twin("publish_twin", lambda report: fail_item(report, "arcs", f"{OAI}/ss_n40C_1v28/delay/A1-Y/fall"))
    publication = project.publish()
    assert publication.corners_out["ss_n40C_1v28"].text.endswith(f"; arcs also failed for {OAI}")
    assert "ss_n40C_1v28" not in publication.cells_out
    assert project.reruns == []


def test_cell_that_could_not_be_simulated(project):
    def broken(report):
        report["checks"]["arcs"]["items"].append(
            {"name": f"{OAI}/tt_025C_0v90/run", "status": "error",
             "text": "ngspice exited with 1: Error: no such vector; see models/x/arcs0-0.log"})

    project.twin("publish_twin", broken)
    publication = project.publish()
    miss = publication.cells_out["tt_025C_0v90"][OAI]
    print(miss)
    assert (miss.figure, miss.value) == ("run", None)
    assert miss.text.startswith("1 of 4 arcs items failed; worst run: ngspice exited with 1")
    assert project.cells_in("tt_025C_0v90") == [INVERTER]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_in_either_order(order):
    items = [{"name": "c/k/delay/A-Y/rise", "status": "fail", "text": "", "table_ps": 108.0, "ngspice_ps": [100.0, 100.0]},
             {"name": "c/k/slew/A-Y/rise", "status": "fail", "text": "", "table_ps": 88.0, "ngspice_ps": [100.0, 101.0]},
             {"name": "c/k/run", "status": "error", "text": "ngspice failed"}][::order]
    worst = publish.worst_arc(items)
    print(worst["name"], publish.arc_error(worst))
    assert worst["name"] == "c/k/slew/A-Y/rise"
    assert publish.arc_error(worst) == pytest.approx(-12.0)


def test_arc_error_inside_the_measured_range():
    assert publish.arc_error({"table_ps": 100.5, "ngspice_ps": [100.0, 101.0]}) == 0
    assert publish.arc_error({"table_ps": 103.0, "ngspice_ps": [100.0, 101.0]}) == pytest.approx(100 * (103 / 101 - 1))
    assert publish.arc_error({"status": "error"}) is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_median_in_either_order(order):
    items = [{"name": "k/extracted", "status": "fail", "text": "12 %"},
             {"name": "k/plain", "status": "fail", "text": "15 %"},
             {"name": "k/range", "status": "fail", "text": "no entry"}][::order]
    figures = {"kit_median_error_k_extracted_pct": 12.0, "kit_median_error_k_plain_pct": 15.0}
    miss = publish.failed_corner(items, "k", figures, {"reference_plain_pct": 10})
    print(miss)
    assert (miss.figure, miss.value, miss.bound) == ("kit_median_error_k_plain_pct", 15.0, "10%")


def test_failed_range_without_median(project):
    def apart(report):
        report["checks"]["reference"]["items"].append(
            {"name": "tt_025C_0v90/range", "status": "fail", "gate": False,
             "text": "1 kit cells have no delay entry inside the kit's slews and loads (are the units right?): x"})

    project.twin("publish_twin", apart)
    miss = project.publish().corners_out["tt_025C_0v90"]
    assert (miss.figure, miss.value) == ("tt_025C_0v90/range", None)


# The twin's report must be this run's

def test_twin_exited_2(project):
    project.twin("publish_twin")
    with pytest.raises(PublishError) as error:
        project.publish(twin_exit=2)
    print(error.value)
    assert str(error.value) == (f"signoff run signoff/internal.toml exited with 2, so {TWIN_REPORT} can't be used")
    assert (project.build / "lib" / "internal" / "oglit_tt_025C_1v80.lib").is_file()


def test_stale_report(project):
    project.twin("publish_twin", inputs=False)
    with pytest.raises(PublishError) as error:
        project.publish()
    print(error.value)
    assert str(error.value).startswith(f"{TWIN_REPORT}: it judged another build/lib/internal/oglit_")
    assert "than the one just written" in str(error.value)


def test_report_of_other_libraries(project):
    project.twin("publish_twin", lambda report: report["inputs"].pop("build/lib/internal/oglit_tt_025C_0v90.lib"))
    with pytest.raises(PublishError, match=f"{TWIN_REPORT}: its inputs do not list build/lib/internal/oglit_tt_025C_0v90.lib"):
        project.publish()


@pytest.mark.parametrize("case, check", [("publish_twin_arcs_not_run", "arcs"), ("publish_twin", "reference")])
def test_deciding_check_not_run(project, case, check):
    def skip(report):
        if check in report["checks"]:
            del report["checks"][check]
            report["not_run"].append(check)

    project.twin(case, skip)
    with pytest.raises(PublishError) as error:
        project.publish()
    print(error.value)
    assert str(error.value) == f"{TWIN_REPORT}: check {check} was not run"


@pytest.mark.parametrize("case, problem", [("publish_twin_garbled", "not JSON"),
                                           ("publish_twin_no_checks", "not a signoff report: no checks")])
def test_garbled_report(project, case, problem):
    TWIN_REPORT.parent.mkdir(parents=True)
    shutil.copy(CASES / f"{case}.json", TWIN_REPORT)
    with pytest.raises(PublishError) as error:
        project.publish()
    print(error.value)
    assert str(error.value).startswith(f"{TWIN_REPORT}: {problem}")


def test_no_report(project):
    with pytest.raises(PublishError) as error:
        project.publish()
    print(error.value)
    assert str(error.value) == f"{TWIN_REPORT}: no report; the signoff run wrote none"


def test_unknown_failed_item(project):
    def broken(report):
        report["checks"]["arcs"]["items"].append(
            {"name": "configuration", "status": "fail", "text": "models.differs names hold, and no such entry was met"})

    project.twin("publish_twin", broken)
    with pytest.raises(PublishError, match=f"{TWIN_REPORT}: arcs item configuration failed and names no cell"):
        project.publish()


def test_stale_rerun_report(project):
    project.twin("publish_twin_arcs")

    def rerun(twin, corner, candidate, cells, folder):
        return json.loads((CASES / "publish_rerun_pass.json").read_text()), folder / "report.json"

    with pytest.raises(PublishError, match="report.json: its inputs do not list build/publish/tt_025C_1v80/oglit_tt_025C_1v80.lib"):
        publish.publish(project.run, project.build, 1, project.written, rerun)


def test_twin_reads_other_libraries(project):
    path = project.folder / "signoff" / "internal.toml"
    path.write_text(path.read_text().replace("build/lib/internal/oglit_tt_025C_0v90.lib", "build/lib/oglit_tt_025C_0v90.lib"))
    project.twin("publish_twin")
    with pytest.raises(PublishError, match="signoff/internal.toml: corner tt_025C_0v90 reads build/lib/oglit_tt_025C_0v90.lib, not build/lib/internal"):
        project.publish()


def test_corner_not_written(project):
    del project.written["tt_025C_0v90"]
    project.twin("publish_twin")
    with pytest.raises(PublishError, match="signoff/internal.toml: corner tt_025C_0v90 reads .*, which this run did not write"):
        project.publish()


def test_corner_that_failed_characterisation(project):
    del project.written["tt_025C_0v90"]

    # The twin found no library there, so its items of that corner failed
    def unreadable(report):
        item = fail_item(report, "arcs", f"{INVERTER}/tt_025C_0v90/delay/A-Y/fall")
        item["text"] = "no library to read"

    project.twin("publish_twin", unreadable)
    failed = {"tt_025C_0v90": "FO4 at 0.90 V failed"}
    publication = publish.publish(project.run, project.build, 1, project.written,
                                  project.rerun_with("publish_rerun_pass"), failed=failed)
    print(publication)
    assert sorted(publication.published) == ["tt_025C_1v80"]
    assert "tt_025C_0v90" not in publication.cells_out
    assert not (project.build / "lib" / "oglit_tt_025C_0v90.lib").exists()


# The command

def test_publish_command(project, monkeypatch, capsys):
    project.twin("publish_twin_arcs")
    (project.build / "lib" / "oglit_tt_025C_0v80.lib").write_text("left by an earlier run\n")
    monkeypatch.setattr(publish, "signoff_reference", project.rerun_with("publish_rerun_pass"))
    assert cli.main(["publish", "runs/ci.toml", "--twin-exit", "1"]) == 0
    print(capsys.readouterr().out)
    assert sorted(path.name for path in (project.build / "lib").glob("oglit_*.lib")) == [
        "oglit_tt_025C_0v90.lib", "oglit_tt_025C_1v80.lib"]

    rows = project.unmet()
    print(list(rows))
    assert set(rows) == {"oglit:liberty:ss_n40C_1v28/present", f"oglit:liberty:{OAI}/tt_025C_1v80/present",
                         f"oglit:liberty:{INVERTER}/tt_025C_0v90/present"}
    corner = rows["oglit:liberty:ss_n40C_1v28/present"]
    assert (corner["figure"], corner["value"], corner["bound"]) == (
        "kit_median_error_ss_n40C_1v28_extracted_pct", "13.04", "10%")
    assert rows[f"oglit:liberty:{OAI}/tt_025C_1v80/present"]["value"] == "-12.85"

    report = (project.build / "report" / "report.md").read_text()
    assert f"| tt_025C_1v80 | build/lib/oglit_tt_025C_1v80.lib | {OAI} |" in report
    assert "| ss_n40C_1v28 | no | the corner: kit_median_error_ss_n40C_1v28_extracted_pct 13.04 |" in report
    assert json.loads((project.build / "report" / "publish.json").read_text())["name"] == "oglit"


def test_path_miss_leaves_the_corner_out(project, monkeypatch, capsys):
    project.twin("publish_twin")
    project.paths({("tt_025C_0v90", "fall"): -0.101})
    monkeypatch.setattr(publish, "signoff_reference", project.rerun_with("publish_rerun_pass"))
    assert cli.main(["publish", "runs/ci.toml", "--twin-exit", "1"]) == 0
    print(capsys.readouterr().out)
    assert sorted(path.name for path in (project.build / "lib").glob("oglit_*.lib")) == ["oglit_tt_025C_1v80.lib"]
    rows = project.unmet()
    print(list(rows))
    corner = rows["oglit:liberty:tt_025C_0v90/present"]
    assert corner["figure"] == "timed paths"
    assert "ci_path fall arrival -10.10% against SPICE" in corner["error"]
    assert rows["path:ci_path/tt_025C_0v90/fall"]["value"] == "-10.10%"
    assert "path:ci_path/tt_025C_1v80/rise" not in rows


def test_slack_miss_leaves_the_corner_out(project, monkeypatch, capsys):
    project.twin("publish_twin")
    project.paths({("tt_025C_0v90", "hold", "rise"): 0.101})
    monkeypatch.setattr(publish, "signoff_reference", project.rerun_with("publish_rerun_pass"))
    assert cli.main(["publish", "runs/ci.toml", "--twin-exit", "1"]) == 0
    print(capsys.readouterr().out)
    assert sorted(path.name for path in (project.build / "lib").glob("oglit_*.lib")) == ["oglit_tt_025C_1v80.lib"]
    rows = project.unmet()
    corner = rows["oglit:liberty:tt_025C_0v90/present"]
    assert "ci_path hold slack rise +10.10% of the path delay against SPICE" in corner["error"]
    assert rows["path:ci_path/tt_025C_0v90/hold-slack-rise"]["value"] == "+10.10%"

    # The least hold slack is STA's smaller fall slack against SPICE's, so it is met
    assert "path:tt_025C_0v90/least-hold-slack" not in rows


def test_publish_needs_the_path_report(project, capsys):
    project.twin("publish_twin")
    (project.build / "report" / "paths.json").unlink()
    assert cli.main(["publish", "runs/ci.toml", "--twin-exit", "1"]) == 2
    assert "no path report; run oglit paths first" in capsys.readouterr().err


def test_publish_refuses_paths_timed_on_other_libraries(project, capsys):
    project.twin("publish_twin")
    data = json.loads((project.build / "report" / "paths.json").read_text())
    data["records"][1]["liberty_sha256"] = "0" * 64
    (project.build / "report" / "paths.json").write_text(json.dumps(data))
    assert cli.main(["publish", "runs/ci.toml", "--twin-exit", "1"]) == 2
    assert "was timed on another internal library" in capsys.readouterr().err


def test_publish_command_needs_the_exit_status(project, capsys):
    project.twin("publish_twin")
    assert cli.main(["publish", "runs/ci.toml"]) == 2
    assert "give its exit status with --twin-exit" in capsys.readouterr().err


def test_publish_command_of_another_run(project, capsys):
    text = (project.folder / "runs" / "ci.toml").read_text()
    (project.folder / "runs" / "other.toml").write_text(text)
    assert cli.main(["publish", "runs/other.toml", "--twin-exit", "1"]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "build/report/run.json: the last run was of runs/ci.toml, not runs/other.toml" in message


# The run that feeds the step

@pytest.fixture
def stand_in_run(project, monkeypatch, header):
    """oglit run with ngspice stood in for: each corner gets the writer tests' library."""

    def characterise_corner(setup, nominal, cells, fo4_here, fo4_nominal):
        process, temperature, vdd = CORNERS[setup.corner.name]
        library = library_cases.make_library(header, temperature, vdd)
        return {"cells": [dict(cell, complete=True) for cell in library["cells"]], "misses": [],
                "slews": [0.01, 0.1], "added_slews": [], "loads": {f"{INVERTER}/Y": [0.001, 0.1]}, "constraints": [],
                "interior": [], "cell_slews": {}}

    monkeypatch.setattr(cli, "write_models", lambda run, build: {"tt": ["tt.spice"], "ss": ["ss.spice"]})
    monkeypatch.setattr(cli.grid, "fo4", lambda setup, vdd: 2e-11)
    monkeypatch.setattr(cli.characterise, "characterise_corner", characterise_corner)
    monkeypatch.setattr(cli.pool, "ngspice_version", lambda: "ngspice-test")
    shutil.rmtree(project.build)
    (project.build / "lib").mkdir(parents=True)
    (project.build / "lib" / "oglit_tt_025C_0v80.lib").write_text("left by an earlier run\n")
    return project


def test_run_then_publish(stand_in_run, capsys):
    project = stand_in_run
    assert cli.main(["run", "runs/ci.toml"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "removed 1 published libraries of an earlier run" in out
    assert "signoff run signoff/internal.toml, then oglit publish runs/ci.toml publishes them" in out
    assert list((project.build / "lib").glob("oglit_*.lib")) == []
    assert "Nothing is published yet" in (project.build / "report" / "report.md").read_text()

    written = {corner: json.loads((project.build / "results" / f"{corner}.json").read_text()) for corner in CORNERS}
    for corner, record in written.items():
        assert record["internal"] == f"build/lib/internal/oglit_{corner}.lib"
        assert record["sha256"] == publish.sha256(record["internal"])
        assert "complete" not in record["library"]["cells"][0]
    project.written = written
    project.twin("publish_twin")
    assert not (project.build / "report" / "paths.json").exists()
    project.paths()
    assert cli.main(["publish", "runs/ci.toml", "--twin-exit", "1"]) == 0
    assert sorted(path.name for path in (project.build / "lib").glob("oglit_*.lib")) == [
        "oglit_tt_025C_0v90.lib", "oglit_tt_025C_1v80.lib"]
    assert set(project.unmet()) == {"oglit:liberty:ss_n40C_1v28/present"}


def test_run_without_twin_says_nothing_was_published(stand_in_run, capsys):
    project = stand_in_run
    text = (project.folder / "runs" / "ci.toml").read_text()
    (project.folder / "runs" / "ci.toml").write_text(text[:text.index("[signoff]")])
    assert cli.main(["run", "runs/ci.toml"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "nothing was published: runs/ci.toml names no signoff twin, so only internal libraries were written" in out
    assert list((project.build / "lib").glob("oglit_*.lib")) == []
    assert len(list((project.build / "lib" / "internal").glob("oglit_*.lib"))) == 3
    report = (project.build / "report" / "report.md").read_text()
    assert "Nothing was published: runs/ci.toml names no signoff twin" in report


# A run file with no twin

def test_run_without_twin_publishes_nothing(project, capsys):
    text = (project.folder / "runs" / "ci.toml").read_text()
    (project.folder / "runs" / "ci.toml").write_text(text[:text.index("[signoff]")])
    project.record.update(published=None, internal=None)
    (project.build / "report" / "run.json").write_text(json.dumps(project.record))
    (project.build / "lib" / "oglit_tt_025C_1v80.lib").write_text("left by an earlier run\n")

    assert cli.main(["publish", "runs/ci.toml"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "nothing was published: runs/ci.toml names no signoff twin" in out
    assert list((project.build / "lib").glob("oglit_*.lib")) == []
    report = (project.build / "report" / "report.md").read_text()
    assert "Nothing was published: runs/ci.toml names no signoff twin" in report
    assert project.unmet() == {}


def test_run_report_before_publishing(project):
    summaries = list(project.written.values())
    cli.write_report(project.build, project.record, summaries)
    report = (project.build / "report" / "report.md").read_text()
    print(report)
    assert "Nothing is published yet: `oglit publish runs/ci.toml` writes the published libraries after " \
           "`signoff run signoff/internal.toml`." in report


# Signed medians against the kit

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_signed_medians_by_hand(tmp_path, order):
    lines = (CASES / "publish_reference.csv").read_text().splitlines()
    if order == "reversed":
        lines = lines[:1] + lines[:0:-1]
    path = tmp_path / "reference.ss_n40C_1v28.csv"
    path.write_text("\n".join(lines) + "\n")
    medians = publish.signed_medians(path)
    print(medians)
    assert medians[INVERTER]["cell_rise"] == pytest.approx(-10.0)
    assert medians[INVERTER]["cell_fall"] == pytest.approx(2.5)
    assert medians[OAI] == {"cell_rise": pytest.approx(5.0)}
    assert publish.medians_text(medians) == REFERENCE_TEXT


def test_signed_medians_pass_over_constraints(tmp_path):
    lines = (CASES / "publish_reference.csv").read_text().splitlines()
    lines.insert(2, f"{INVERTER},CLK-D,setup_rising,fall_constraint,0 0,-12.5,-40")
    lines.append(f"{OAI},CLK-D,hold_rising,rise_constraint,1 1,3,0")
    path = tmp_path / "reference.ss_n40C_1v28.csv"
    path.write_text("\n".join(lines) + "\n")
    assert publish.medians_text(publish.signed_medians(path)) == REFERENCE_TEXT


def test_failed_median_without_reference_table(project):
    project.twin("publish_twin")
    (TWIN_REPORT.parent / "models" / "reference.ss_n40C_1v28.csv").unlink()
    with pytest.raises(PublishError, match=r"reference\.ss_n40C_1v28\.csv: no reference table"):
        project.publish()


@pytest.mark.parametrize("text, problem", [
    ("cell,table,own_ps\n", r":1: header lacks"),
    ("cell,table,own_ps,kit_ps\nx,cell_rise,1.0\n", r":2: 3 fields, the header has 4"),
    ("cell,table,own_ps,kit_ps\nx,cell_rise,fast,1.0\n", r":2: own_ps 'fast' or kit_ps '1.0' is not a number"),
    ("cell,table,own_ps,kit_ps\nx,cell_rise,1.0,0\n", r":2: kit_ps 0.0 is not positive"),
    ("cell,table,own_ps,kit_ps\n", r": no table entries"),
    ("cell,table,own_ps,kit_ps\nx,rise_constraint,-30,-20\n", r": no table entries"),
    ("cell,table,own_ps,kit_ps\nx,rise_constraint,-30,-20\nx,cell_rise,1.0,-2\n", r":3: kit_ps -2.0 is not positive"),
], ids=["header", "short row", "word", "zero kit", "empty", "constraints only", "negative kit delay"])
def test_garbled_reference_table(tmp_path, text, problem):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text(text)
    with pytest.raises(PublishError, match=r"reference\.tt_025C_1v80\.csv" + problem):
        publish.signed_medians(path)
