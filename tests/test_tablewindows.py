"""Table window watcher tests."""

import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from oglit import arcdeck, pool, tablewindows

TREE = Path(__file__).resolve().parent / "cases" / "tablewindows" / "tree"
SCRIPT = Path(tablewindows.__file__).resolve()
NS = 1e-9


def single(title, window, first, second, deck="cache/ab/single.sp"):
    """A lone point job and its result, times in ns."""
    job = SimpleNamespace(params={"title": title, "window": window * NS})
    return job, {"_deck": deck, "_window": window * NS, "z1": first * NS, "z2": second * NS}


def row(points, deck="cache/cd/row.sp"):
    """A row job of (title, window, z1, z2) points and its result, times in ns."""
    job = SimpleNamespace(params={"title": "row", "points": [{"title": title, "window": window * NS}
                                                             for title, window, _, _ in points]})
    result = {"_deck": deck}
    for index, (_, _, first, second) in enumerate(points):
        result[f"z1_{index}"] = None if first is None else first * NS
        result[f"z2_{index}"] = None if second is None else second * NS
    return job, result


# A 10 ns window starts its edges at 0.2 ns and 5.2 ns: responses 1 ns and 2 ns, ratio 5
FIVE = single("five", 10, 1.2, 7.2)

# Responses 2.5 ns and 0.5 ns of a 10 ns window, ratio 4
FOUR = single("four", 10, 2.7, 5.7)

# A 4 ns window starts at 0.08 ns and 2.08 ns: responses 0.5 ns and 0.3 ns, ratio 8.
# An 8 ns window starts at 0.16 ns and 4.16 ns: responses 1 ns and 1.6 ns, ratio 5.
ROW = row([("eight", 4, 0.58, 2.38), ("five in a row", 8, 1.16, 5.76)])


def watched(*pairs):
    watcher = tablewindows.Watcher()
    for job, result in pairs:
        watcher.record(job, result)
    return watcher


# Ratios

def test_single_point_ratio():
    watcher = watched(FIVE)
    print(watcher.figures())
    assert watcher.figures() == {"points": 1, "rerun": 0, "largest": pytest.approx(5.0, rel=1e-12),
                                 "where": "five"}


def test_row_points_each_count():
    watcher = watched(ROW)
    print(watcher.figures())
    assert (watcher.points, watcher.rerun) == (2, 0)
    assert watcher.largest == pytest.approx(8.0, rel=1e-12)
    assert watcher.where == "eight"


@pytest.mark.parametrize("order", [(FIVE, FOUR), (FOUR, FIVE)], ids=["larger-first", "larger-last"])
def test_largest_ratio_is_kept_in_either_order(order):
    watcher = watched(*order)
    print(f"{[job.params['title'] for job, _ in order]}: {watcher.largest:.6f} at {watcher.where}")
    assert watcher.largest == pytest.approx(5.0, rel=1e-12)
    assert watcher.where == "five"


@pytest.mark.parametrize("points, where", [
    ([("eight", 4, 0.58, 2.38), ("five", 8, 1.16, 5.76)], "eight"),
    ([("five", 8, 1.16, 5.76), ("eight", 4, 0.58, 2.38)], "eight"),
], ids=["larger-first", "larger-last"])
def test_largest_ratio_in_a_row_in_either_order(points, where):
    watcher = watched(row(points))
    assert watcher.largest == pytest.approx(8.0, rel=1e-12)
    assert watcher.where == where


def test_missing_crossing_in_a_row_is_left_to_its_rerun():
    watcher = watched(row([("eight", 4, 0.58, 2.38), ("lost", 8, 1.16, None)]))
    print(watcher.figures())
    assert (watcher.points, watcher.rerun) == (1, 1)
    assert watcher.where == "eight"


# A 1 s window starts its first edge at 0.02 s; a second crossing before the second edge leaves the first
@pytest.mark.parametrize("first, counted", [(0.02, False), (0.021, True)], ids=["at-edge-start", "just-after"])
def test_row_point_without_a_positive_response_is_left_to_its_rerun(first, counted):
    job = SimpleNamespace(params={"points": [{"title": "edge", "window": 1.0}]})
    watcher = tablewindows.Watcher()
    watcher.record(job, {"_deck": "row.sp", "z1_0": first, "z2_0": 0.1})
    print(f"z1 {first} s: {watcher.points} counted, {watcher.rerun} left")
    assert (watcher.points, watcher.rerun) == ((1, 0) if counted else (0, 1))
    if counted:
        assert watcher.largest == pytest.approx(1000.0, rel=1e-9)


@pytest.mark.parametrize("first", [0.02, 0.01], ids=["at-edge-start", "before-edge-start"])
def test_finished_point_without_a_positive_response_fails(first):
    job = SimpleNamespace(params={"title": "edge"})
    with pytest.raises(tablewindows.WindowError, match=r"deck single.sp \(edge\): response .* is not positive"):
        tablewindows.Watcher().record(job, {"_deck": "single.sp", "_window": 1.0, "z1": first, "z2": 0.1})


def test_nothing_watched_gives_no_ratio():
    with pytest.raises(tablewindows.WindowError, match="no table point finished"):
        tablewindows.Watcher().figures()


# Bad results

@pytest.mark.parametrize("key", ["z1_1", "z2_1"])
def test_row_result_without_a_crossing_key_fails_naming_the_deck(key):
    job, result = ROW
    result = {name: value for name, value in result.items() if name != key}
    with pytest.raises(tablewindows.WindowError,
                       match=rf"deck cache/cd/row.sp point 1 \(five in a row\): no {key}$"):
        watched((job, result))


@pytest.mark.parametrize("value", ["1.2e-9", float("nan"), True], ids=["text", "not-a-number", "bool"])
def test_garbled_crossing_fails_naming_the_deck(value):
    job, result = FIVE
    with pytest.raises(tablewindows.WindowError, match=r"deck cache/ab/single.sp \(five\): z1 is .*not a number"):
        watched((job, dict(result, z1=value)))
    job, result = ROW
    with pytest.raises(tablewindows.WindowError, match=r"deck cache/cd/row.sp point 0 \(eight\): z2_0 is"):
        watched((job, dict(result, z2_0=value)))


def test_single_point_without_a_crossing_fails():
    job, result = FIVE
    with pytest.raises(tablewindows.WindowError, match=r"deck cache/ab/single.sp \(five\): no z2"):
        watched((job, {name: value for name, value in result.items() if name != "z2"}))
    with pytest.raises(tablewindows.WindowError, match="a finished point has no crossing"):
        watched((job, dict(result, z2=None)))


def test_row_point_without_a_window_fails():
    _, result = ROW
    job = SimpleNamespace(params={"points": [{"title": "eight"}]})
    with pytest.raises(tablewindows.WindowError, match=r"point 0 \(eight\): no window"):
        watched((job, result))


# Stages

@pytest.mark.parametrize("stage", ["tables", "tables alone", "tables resized", "tables alone resized",
                                   "interior points", "interior points alone resized"])
def test_table_stages_are_watched(stage):
    assert tablewindows.table_stage(f"tt_025C_1v80 {stage}")


@pytest.mark.parametrize("stage", ["tt_025C_1v80 sizing", "tt_025C_1v80 screening", "tt_025C_1v80 pin capacitance",
                                   "tt_025C_1v80 drive at 1.80 V", "tt_025C_1v80 flop tables",
                                   "tt_025C_1v80 tablesize", "tables", None])
def test_other_stages_are_ignored(stage):
    assert not tablewindows.table_stage(stage)


def test_watcher_patches_arcdeck_run_jobs(monkeypatch):
    calls = []
    failure = pool.DeckError("made-up failure")

    def run_jobs(jobs, build, workers=None, stage=None):
        calls.append((stage, len(jobs)))
        return [result for _, result in (FOUR, FIVE)] + [failure]

    monkeypatch.setattr(arcdeck, "run_jobs", run_jobs)
    jobs = (job for job, _ in (FOUR, FIVE, FOUR))
    watcher = tablewindows.Watcher()
    with watcher.watching():
        ignored = arcdeck.run_jobs(jobs, "build", stage="tt_025C_1v80 sizing")
        assert watcher.points == 0
        jobs = (job for job, _ in (FOUR, FIVE, FOUR))
        results = arcdeck.run_jobs(jobs, "build", stage="tt_025C_1v80 tables alone resized")
    assert arcdeck.run_jobs is run_jobs
    print(f"calls {calls}, {watcher.figures()}")
    assert calls == [("tt_025C_1v80 sizing", 3), ("tt_025C_1v80 tables alone resized", 3)]
    assert ignored[-1] is failure and results[-1] is failure
    assert (watcher.points, watcher.where) == (2, "five")


# Script mode on another tree

def script(tmp_path, *arguments, separator="--"):
    out = tmp_path / "windows.json"
    env = dict(os.environ, PYTHONPATH=str(TREE))
    done = subprocess.run([sys.executable, str(SCRIPT), str(out), separator, *arguments], cwd=TREE, env=env,
                          capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr)
    return done, out


def test_script_watches_the_other_tree_s_bench(tmp_path):
    done, out = script(tmp_path, "run.toml")
    assert done.returncode == 0
    figures = json.loads(out.read_text())
    assert figures["package"] == str(TREE / "oglit")
    assert (figures["points"], figures["where"]) == (1, "stand-in point")
    assert figures["largest"] == pytest.approx(5.0, rel=1e-12)


def test_script_passes_on_the_bench_s_failure(tmp_path):
    done, out = script(tmp_path, "missing.toml")
    assert done.returncode == 2
    assert "run file missing.toml not found" in done.stderr
    assert not out.exists()


def test_script_without_its_separator_is_refused(tmp_path):
    done, out = script(tmp_path, "run.toml", separator="run.toml")
    assert done.returncode == 2
    assert "usage" in done.stderr
    assert not out.exists()
