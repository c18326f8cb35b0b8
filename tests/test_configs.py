"""signoff configuration pairs and the published corners"""

import shutil
import tomllib
from pathlib import Path

import pytest

from oglit import cli, configs, publish, runfile

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CI_CORNERS = ["tt_025C_1v80", "ss_n40C_1v28", "tt_025C_0v90"]


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project folder with the locked limits and a run file that names no pair."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "runs").mkdir()
    shutil.copy(ROOT / configs.LIMITS, tmp_path / configs.LIMITS)
    text = (ROOT / "runs" / "ci.toml").read_text()
    (tmp_path / "runs" / "new.toml").write_text(text[:text.index("[signoff]")].replace('"ci"', '"new"'))
    monkeypatch.chdir(tmp_path)
    return tmp_path


# Writing a pair

def test_twins_writes_the_pair(project):
    print("oglit twins runs/new.toml new")
    assert cli.main(["twins", "runs/new.toml", "new"]) == 0
    run = runfile.load("runs/new.toml")
    assert (run.published, run.internal) == ("signoff/new.toml", "signoff/new-internal.toml")

    published, internal = configs.read(run.published), configs.read(run.internal)
    print(published.name, published.libs())
    print(internal.name, internal.libs())
    assert (published.name, internal.name) == ("oglit-new", "oglit-new-internal")
    assert published.libs() == {corner: f"build/lib/oglit_{corner}.lib" for corner in CI_CORNERS}
    assert internal.libs() == {corner: f"build/lib/internal/oglit_{corner}.lib" for corner in CI_CORNERS}
    assert published.include == internal.include == [configs.LIMITS]
    assert internal.limits["reference_extracted_pct"] == 10
    assert internal.corner("ss_n40C_1v28") | {"lib": None} == {
        "name": "ss_n40C_1v28", "process": "ss", "vdd": 1.28, "temp": -40, "lib": None}
    assert internal.library == published.library == {
        "cells": ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__o311ai_2", "sky130_fd_sc_hd__dfrtp_4",
                  "sky130_fd_sc_hd__dlygate4sd3_1"],
        "netlist": configs.NETLIST}


def test_twins_keep_the_run_files_cell_order(project):
    text = (project / "runs" / "new.toml").read_text()
    (project / "runs" / "new.toml").write_text(text.replace('"clkinv_8", "o311ai_2", "dfrtp_4"', '"o311ai_2", "dfrtp_4", "clkinv_8"'))
    assert cli.main(["twins", "runs/new.toml", "new"]) == 0
    cells = configs.read("signoff/new-internal.toml").library["cells"]
    print(cells)
    assert cells == ["sky130_fd_sc_hd__o311ai_2", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__clkinv_8",
                     "sky130_fd_sc_hd__dlygate4sd3_1"]


def test_twins_refuse_a_run_file_with_a_pair(project, capsys):
    assert cli.main(["twins", "runs/new.toml", "new"]) == 0
    assert cli.main(["twins", "runs/new.toml", "other"]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "runs/new.toml: already names signoff/new.toml and signoff/new-internal.toml" in message
    assert not (project / "signoff" / "other.toml").exists()


def test_twins_refuse_an_existing_file(project, capsys):
    (project / "signoff" / "new-internal.toml").write_text("# kept\n")
    assert cli.main(["twins", "runs/new.toml", "new"]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "signoff/new-internal.toml exists already" in message
    assert (project / "signoff" / "new-internal.toml").read_text() == "# kept\n"
    assert not (project / "signoff" / "new.toml").exists()
    assert "[signoff]" not in (project / "runs" / "new.toml").read_text()


def test_twin_prints_the_internal_configuration(project, capsys):
    assert cli.main(["twin", "runs/new.toml"]) == 0
    assert capsys.readouterr().out == ""
    cli.main(["twins", "runs/new.toml", "new"])
    capsys.readouterr()
    assert cli.main(["twin", "runs/new.toml"]) == 0
    assert capsys.readouterr().out == "signoff/new-internal.toml\n"


def test_twin_report_path(project, capsys):
    assert cli.main(["twin", "runs/new.toml", "--report"]) == 2
    assert "runs/new.toml names no signoff twin" in capsys.readouterr().err
    cli.main(["twins", "runs/new.toml", "new"])
    capsys.readouterr()
    assert cli.main(["twin", "runs/new.toml", "--report"]) == 0
    assert capsys.readouterr().out == "build/signoff/oglit-new-internal/report.json\n"


def test_committed_twins_follow_their_pairs():
    for published_path, internal_path in (("signoff/oglit.toml", "signoff/internal.toml"),
                                          ("signoff/library.toml", "signoff/library-internal.toml")):
        published, internal = configs.read(ROOT / published_path), configs.read(ROOT / internal_path)
        print(internal.name, sorted(internal.libs()))
        assert [table["name"] for table in internal.corners] == [table["name"] for table in published.corners]
        assert internal.libs() == {table["name"]: f"build/lib/internal/oglit_{table['name']}.lib"
                                   for table in internal.corners}
        assert internal.library == published.library
        assert internal.include == published.include == [configs.LIMITS]


def test_garbled_configuration(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('name = "x"\n[[corner]\n')
    with pytest.raises(configs.ConfigError, match=f"{path}: not valid TOML.*line 2"):
        configs.read(path)
    with pytest.raises(configs.ConfigError, match=f"{tmp_path / 'absent.toml'}: cannot read"):
        configs.read(tmp_path / "absent.toml")


# Published corners against the configuration and the samples

@pytest.fixture
def published(project):
    """signoff/new.toml with lib lines for tt_025C_1v80 and tt_025C_0v90 and their samples under lib/."""
    cli.main(["twins", "runs/new.toml", "new"])
    path = project / "signoff" / "new.toml"
    text = path.read_text().replace('lib = ["build/lib/oglit_ss_n40C_1v28.lib"]\n', "")
    path.write_text(text + '\n[[rebuilt]]\ncommitted = "lib/oglit_*.lib"\nbuilt = "build/lib/oglit_*.lib"\n')
    (project / "lib").mkdir()
    (project / "build" / "lib").mkdir(parents=True)
    for corner in ("tt_025C_1v80", "tt_025C_0v90"):
        (project / "lib" / f"oglit_{corner}.lib").write_text(sample_header("0123456789ab"))
        (project / "build" / "lib" / f"oglit_{corner}.lib").write_text("built\n")
    (project / "build" / "report").mkdir()
    (project / "build" / "report" / "unmet.csv").write_text("key,error\n")
    (project / "signoff" / "pending").write_text("")
    return project


def sample_header(commit):
    return f"/*\n * Generated by oglit run runs/new.toml (OGLIT {commit}) with ngspice-45.\n */\n"


def unmet(capsys):
    code = cli.main(["unmet", "build/report/unmet.csv", "signoff/pending", "--published", "signoff/new.toml"])
    out = capsys.readouterr().out
    print(out)
    return code, out


def test_published_corners_agree(published, capsys):
    code, out = unmet(capsys)
    assert code == 0
    assert "0 edits to signoff/new.toml" in out


def test_one_corner_more_is_published(published, capsys):
    (published / "build" / "lib" / "oglit_ss_n40C_1v28.lib").write_text("built\n")
    code, out = unmet(capsys)
    assert code == 1
    assert ("corner ss_n40C_1v28 was published: add a lib line for corner ss_n40C_1v28 to signoff/new.toml "
            "and copy build/lib/oglit_ss_n40C_1v28.lib to lib/oglit_ss_n40C_1v28.lib, "
            "then remove its pending row oglit-new:liberty:ss_n40C_1v28/present") in out
    assert out.count("published corners differ") == 1


def test_one_corner_less_is_published(published, capsys):
    (published / "build" / "lib" / "oglit_tt_025C_0v90.lib").unlink()
    code, out = unmet(capsys)
    assert code == 1
    assert ("corner tt_025C_0v90 was not published: drop the lib line of corner tt_025C_0v90 from "
            "signoff/new.toml and remove lib/oglit_tt_025C_0v90.lib") in out
    assert out.count("published corners differ") == 1


def test_sample_missing_or_left_over(published, capsys):
    (published / "lib" / "oglit_tt_025C_0v90.lib").unlink()
    (published / "lib" / "oglit_ss_n40C_1v28.lib").write_text(sample_header("0123456789ab"))
    code, out = unmet(capsys)
    assert code == 1
    assert "corner tt_025C_0v90 was published: copy build/lib/oglit_tt_025C_0v90.lib to lib/oglit_tt_025C_0v90.lib" in out
    assert "corner ss_n40C_1v28 was not published: remove lib/oglit_ss_n40C_1v28.lib" in out


def test_configuration_without_samples(published, capsys):
    path = published / "signoff" / "new.toml"
    path.write_text(path.read_text().split("[[rebuilt]]")[0])
    shutil.rmtree(published / "lib")
    (published / "build" / "lib" / "oglit_ss_n40C_1v28.lib").write_text("built\n")
    code, out = unmet(capsys)
    assert code == 1
    assert ("corner ss_n40C_1v28 was published: add a lib line for corner ss_n40C_1v28 to signoff/new.toml, "
            "then remove its pending row") in out


def test_unmet_rows_still_checked_with_corners_equal(published, capsys):
    (published / "build" / "report" / "unmet.csv").write_text("key,error\noglit-new:liberty:x/present,boom\n")
    code, out = unmet(capsys)
    assert code == 1
    assert "not on the pending list" in out


def test_sample_of_a_dirty_tree_fails(published, capsys):
    (published / "lib" / "oglit_tt_025C_0v90.lib").write_text(sample_header("0123456789ab-dirty"))
    code, out = unmet(capsys)
    assert code == 1
    assert ("lib/oglit_tt_025C_0v90.lib names OGLIT 0123456789ab-dirty, a tree with changes that no commit holds"
            in out)


def test_samples_of_two_commits_fail(published, capsys):
    (published / "lib" / "oglit_tt_025C_0v90.lib").write_text(sample_header("ba9876543210"))
    code, out = unmet(capsys)
    assert code == 1
    assert "the samples name more than one OGLIT commit" in out


def test_sample_without_a_generator_line_fails(published, capsys):
    (published / "lib" / "oglit_tt_025C_0v90.lib").write_text("sample\n")
    code = cli.main(["unmet", "build/report/unmet.csv", "signoff/pending", "--published", "signoff/new.toml"])
    err = capsys.readouterr().err
    print(err)
    assert code != 0
    assert "lib/oglit_tt_025C_0v90.lib: the header names no OGLIT commit" in err


def test_committed_samples_name_a_clean_commit():
    samples = sorted((ROOT / "lib").glob("**/*.lib"))
    commits = publish.sample_commits(samples)
    print(commits)
    assert samples and not [path for path, commit in commits.items() if commit.endswith("-dirty")]
