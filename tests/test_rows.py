"""Rows of table points in one ngspice run."""

import os
import shutil
from pathlib import Path

import pytest

from oglit import arcdeck, characterise, pool, rows
from oglit.pool import DeckError, Job

CASES = Path(__file__).resolve().parent / "cases" / "rows"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
O311AI = "sky130_fd_sc_hd__o311ai_2"
FIGURES = ("d1", "s1", "d2", "s2")
SLEW_NS = 0.1


def point_job(setup, cell, load_ff, window, plan_index=0, slew_ns=SLEW_NS):
    plan = characterise.plans_for(setup, cell)[plan_index]
    params = characterise.arc_params(setup, cell, plan.output, plan.arc, plan.assignments[-1], slew_ns,
                                     load_ff, window)
    return Job(characterise.arc_deck, params, plan.label)


def row_of(setup, cell, loads, plan_index=0):
    """Point jobs of one row, each with a window of its own and long enough not to double."""
    return {(cell, load): point_job(setup, cell, load, 4 * characterise.sizing_window(SLEW_NS, load), plan_index)
            for load in loads}


def runner(setup, calls=None):
    def run(jobs, stage):
        if calls is not None:
            calls.append((stage, dict(jobs)))
        return characterise.run_grid(setup, jobs, stage)
    return run


# Row deck text

def test_a_row_deck_alters_the_ramp_and_load_and_runs_one_transient_a_point(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    jobs = list(row_of(setup, INVERTER, (5.0, 20.0, 60.0)).values())
    deck = rows.row_deck(characterise.arc_deck, rows.row_job(jobs).params)
    lines = deck.text.splitlines()
    print(lines[0])
    assert lines[0].startswith("* OGLIT arc row ") and lines[0].endswith("loads 3")
    assert not [line for line in lines if line.lower().startswith((".tran", ".meas"))]
    assert sum(line.startswith("tran ") for line in lines) == 3
    assert sum(line.startswith("alter @cload[capacitance]") for line in lines) == 3
    assert sum(line.startswith("alter @vdrive[pwl]") for line in lines) == 3
    assert deck.names == [] and "d1_2" in deck.optional and "z2_0" in deck.optional


def test_points_of_different_side_states_make_no_row(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    plan = characterise.plans_for(setup, O311AI)[3]
    assert len(plan.assignments) > 1
    jobs = []
    for sides in plan.assignments[:2]:
        params = characterise.arc_params(setup, O311AI, plan.output, plan.arc, sides, SLEW_NS, 5.0, 2e-9)
        jobs.append(Job(characterise.arc_deck, params, plan.label))
    with pytest.raises(rows.RowError, match="point 1 differs from point 0"):
        rows.row_deck(characterise.arc_deck, rows.row_job(jobs).params)


def test_a_row_takes_one_deck_builder(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    job = point_job(setup, INVERTER, 5.0, 2e-9)
    other = Job(characterise.capacitance_deck, job.params, job.label)
    with pytest.raises(rows.RowError, match="mixes 2 deck builders"):
        rows.row_job([job, other])


# Each point against its own deck

@pytest.mark.parametrize("cell, plan_index", [(INVERTER, 0), (O311AI, 0), (O311AI, 6)])
def test_a_row_gives_each_point_as_run_alone(corner_setup, cell, plan_index):
    setup = corner_setup("tt_025C_1v80")
    jobs = row_of(setup, cell, (5.0, 20.0, 60.0), plan_index)
    done, failed, alone = rows.run_rows({"row": jobs}, runner(setup), "row")
    assert not failed and not alone
    for key, job in jobs.items():
        single = pool.run_job(job, setup.build)
        print(key, [(name, done[key][name], single[name]) for name in FIGURES])
        assert done[key]["_row"] == list(jobs).index(key)
        assert done[key]["_window"] == single["_window"]
        for name in FIGURES:
            assert done[key][name] == pytest.approx(single[name], rel=1e-6)


def test_a_row_is_one_cache_entry(corner_setup, tmp_path):
    setup = corner_setup("tt_025C_1v80", tmp_path / "build")
    jobs = row_of(setup, INVERTER, (5.0, 20.0))
    first, _, _ = rows.run_rows({"row": jobs}, runner(setup), "row")
    entries = sorted((tmp_path / "build" / "cache").glob("*/*.json"))
    row = rows.row_job(list(jobs.values()))
    print(entries)
    assert [entry.stem for entry in entries] == [pool.cache_key(row.builder(row.params).text)]

    again, _, _ = rows.run_rows({"row": jobs}, runner(setup), "row")
    assert all(values.get("_cached") for values in again.values())
    assert len(list((tmp_path / "build" / "cache").glob("*/*.json"))) == 1
    for key in jobs:
        assert [again[key][name] for name in FIGURES] == [first[key][name] for name in FIGURES]


def test_a_row_of_one_point_runs_its_own_deck(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    calls = []
    jobs = row_of(setup, INVERTER, (5.0,))
    done, failed, _ = rows.run_rows({"row": jobs}, runner(setup, calls), "row")
    assert not failed and "_row" not in done[(INVERTER, 5.0)]
    assert [job.builder for job in calls[0][1].values()] == [characterise.arc_deck]


# Missing crossings

def test_a_point_that_misses_its_crossing_runs_alone_with_its_doublings(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    jobs = {
        "fits": point_job(setup, INVERTER, 5.0, 1e-9),
        "short": point_job(setup, INVERTER, 40.0, 0.4e-9),
        "never": point_job(setup, INVERTER, 20000.0, 0.4e-9),
    }
    calls = []
    done, failed, alone = rows.run_rows({"row": jobs}, runner(setup, calls), "row")
    print(alone, {key: str(error)[-120:] for key, error in failed.items()})
    assert alone == ["never", "short"]
    assert [stage for stage, _ in calls] == ["row", "row alone"]
    assert calls[1][1]["short"] is jobs["short"]

    # The short point ends exactly as its own job does, one doubling later
    single = pool.run_job(jobs["short"], setup.build)
    assert done["short"]["_doublings"] == single["_doublings"] == 1
    assert done["short"]["_window"] == pytest.approx(0.8e-9)
    assert [done["short"][name] for name in FIGURES] == [single[name] for name in FIGURES]
    assert done["fits"]["_row"] == 0

    # A point still short after the third doubling fails, and its row stands
    assert list(failed) == ["never"]
    assert f"after {pool.DOUBLINGS} window doublings" in str(failed["never"])


def test_a_failed_measurement_sends_only_its_point_alone():
    params = [{"title": f"cell slew 1 ns load {load} fF", "window": 1e-9} for load in (1, 2, 3)]

    def builder(point):
        return pool.Deck(point["title"], "", ["d1"], point["window"])

    jobs = {number: Job(builder, point) for number, point in enumerate(params)}
    calls = []

    def run(batch, stage):
        calls.append((stage, dict(batch)))
        if stage == "row":
            return {key: {"d1_0": 1e-10, "d1_1": None, "d1_2": 3e-10, "_deck": "row.sp"} for key in batch}, {}
        return {key: {"d1": 2e-10, "_doublings": 1} for key in batch}, {}

    done, failed, alone = rows.run_rows({"row": jobs}, run, "row")
    assert not failed and alone == [1]
    assert list(calls[1][1]) == [1] and calls[1][1][1] is jobs[1]
    assert [done[number]["d1"] for number in range(3)] == [1e-10, 2e-10, 3e-10]


# Long windows

def row_with_a_long_window(setup):
    """A row of two loads whose first point's window is far longer than its response."""
    jobs = row_of(setup, INVERTER, (5.0, 20.0))
    long_job = jobs[(INVERTER, 5.0)]
    jobs[(INVERTER, 5.0)] = Job(long_job.builder, dict(long_job.params, response=1e-11, window=40e-9),
                                long_job.label)
    return jobs


def test_a_point_whose_window_is_long_runs_alone_and_is_resized(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    jobs = row_with_a_long_window(setup)
    calls = []
    done, failed, alone = characterise.rows.run_rows({"row": jobs}, runner(setup, calls), "row",
                                                      alone=(arcdeck.WindowTooLong,))
    print([stage for stage, _ in calls], alone, {key: str(error)[-160:] for key, error in failed.items()})
    assert not failed and alone == [(INVERTER, 5.0)]
    assert [stage for stage, _ in calls] == ["row", "row alone"]

    # Its window is now sized from its measured response, as for a point of its own
    resized = done[(INVERTER, 5.0)]
    ratio = resized["_window"] / arcdeck.response_time({"window": resized["_window"]}, resized)
    print(f"resized window {resized['_window']:.4g} s, {ratio:.3g} times the response")
    assert arcdeck.WINDOW_LEAST <= ratio <= arcdeck.WINDOW_MOST
    assert done[(INVERTER, 20.0)]["_row"] == 1


def test_a_long_window_in_a_row_fails_where_no_rerun_is_asked(corner_setup):
    setup = corner_setup("tt_025C_1v80")
    jobs = row_with_a_long_window(setup)
    done, failed, alone = rows.run_rows({"row": jobs}, runner(setup), "row")
    print({key: str(error) for key, error in failed.items()})
    assert list(failed) == [(INVERTER, 5.0)] and not alone
    assert isinstance(failed[(INVERTER, 5.0)], arcdeck.WindowTooLong)
    assert "point 0" in str(failed[(INVERTER, 5.0)]) and failed[(INVERTER, 5.0)].response > 0


# Garbled and missing values

@pytest.fixture
def canned_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints a stored log for any deck and asks the real one for its version."""

    def use(log):
        real = shutil.which("ngspice")
        assert real, "ngspice is not on PATH"
        script = tmp_path / "bin" / "ngspice"
        script.parent.mkdir()
        script.write_text(f'#!/bin/sh\nif [ "$1" = --version ]; then exec {real} --version; fi\n'
                          f'cat "{CASES / log}"\n')
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{script.parent}{os.pathsep}{os.environ['PATH']}")
        return tmp_path / "build"
    return use


def stored_row(setup):
    return {(INVERTER, load): point_job(setup, INVERTER, load, window) for load, window in ((5.0, 1e-9), (20.0, 2e-9))}


def test_the_stored_row_log_reads_clean(corner_setup, canned_ngspice):
    build = canned_ngspice("clkinv_8_row.log")
    setup = corner_setup("tt_025C_1v80", build)
    done, failed, alone = rows.run_rows({"row": stored_row(setup)}, runner(setup), "row")
    assert not failed and not alone
    assert done[(INVERTER, 20.0)]["d1"] == 6.520627e-11


@pytest.mark.parametrize("log, message", [("clkinv_8_row_garbled.log", "d1_1 has an unreadable value"),
                                          ("clkinv_8_row_missing.log", "measurement missing: s2_0")])
def test_a_bad_value_fails_every_point_naming_the_deck(corner_setup, canned_ngspice, log, message):
    build = canned_ngspice(log)
    setup = corner_setup("tt_025C_1v80", build)
    done, failed, alone = rows.run_rows({"row": stored_row(setup)}, runner(setup), "row")
    print({key: str(error) for key, error in failed.items()})
    assert not done and not alone and len(failed) == 2
    for error in failed.values():
        assert message in str(error)
        assert f"deck {build}" in str(error) and "deck.sp" in str(error)
