"""Bench dry run and report tests."""

import functools
import json
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from oglit import bench, characterise, flop, pool, rows
from oglit.runfile import Corner

FLOP = "sky130_fd_sc_hd__dfrtp_4"
INVERTER = "sky130_fd_sc_hd__clkinv_8"
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"

# 36 setup and hold, 12 clock pulse and 36 recovery and removal searches, each of the last two kinds
# with two variants, and 3 clear pulse searches
SEARCHES = 87

# Setup and hold of each D edge, recovery and removal of each variant, and the clock pulses of each edge and
# variant start from the wide bracket once, and so does the clear pulse
GROUPS = 13

# Every search tries at least two values in its first round, so the trial decks are at least those of the
# first round alone
FEWEST_DECKS = math.ceil(SEARCHES * 2 / flop.BATCH_TRIALS)


def batches(searches):
    """Trial decks that the searches' own rounds call for, one flop's trials batched round by round."""
    trials = {}
    for search in searches:
        for round_number in search.rounds:
            trials[round_number] = trials.get(round_number, 0) + 1
    return sum(math.ceil(count / flop.BATCH_TRIALS) for count in trials.values())


def wide_trials(search):
    """Trials of the search from its wide bracket: both ends, then the midpoints down to its resolution."""
    width = search.bisection.ceiling - search.bisection.floor
    return 2 + math.ceil(math.log2(width / search.bisection.resolution))


@pytest.fixture(scope="module")
def bench_folder(netlists, trimmed_models, tmp_path_factory):
    """A build folder laid out as a run's, with the trimmed tt models and the netlists."""
    folder = tmp_path_factory.mktemp("bench")
    (folder / "models").mkdir()
    shutil.copy(trimmed_models["tt"][0], folder / "models" / "tt.spice")
    (folder / "netlists").symlink_to(netlists)
    return folder


@pytest.fixture(scope="module")
def flop_beside_inverter(kit, bench_folder):
    """Dry run of tt_025C_1v80 with the flop beside the inverter; the flop's searches are kept."""
    setup = bench.corner_setup(kit, Corner("tt", 25, 1.8, extrapolated=False), bench_folder)
    kept = []

    def searches_of(*args):
        found = original(*args)
        kept.extend(found)
        return found

    original = flop.searches_of
    dry = bench.DryRun(spread=False)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(flop, "searches_of", searches_of)
        counts = dry.corner(setup, [FLOP, INVERTER])
    print(f"dfrtp_4 beside clkinv_8: {counts}")
    return setup, dry, counts, kept


# Deck counts

def test_dry_run_counts_the_flop_in_every_column(flop_beside_inverter):
    # The inverter's decks are those of test_dry_run_counts_shared_decks_once. The flop adds 3 drive decks,
    # clock-to-Q and both clear data levels at sizing and at 3 screened corners, clock-to-Q and clear at
    # 35 table points and one capacitance deck for each of its 3 inputs. The inverter's 35 table points
    # run as 7 rows. The 44 interior probes are the inverter's, 2 for each interval of its 7 slews and
    # 5 loads and one at the centre of each of its 24 grid cells, in 8 rows.
    _, _, counts, searches = flop_beside_inverter
    counts = dict(counts)
    constraints = counts.pop("constraints")
    assert counts == {"FO4": 1, "drive": 6, "sizing": 4, "screening": 12, "tables": 77, "interior": 8,
                      "capacitance": 4}
    print(f"{len(searches)} searches in {constraints} trial decks, at least {FEWEST_DECKS}")
    assert len(searches) == SEARCHES
    assert FEWEST_DECKS <= constraints
    assert constraints == batches(searches)

    # Seeded searches try fewer values than the wide brackets would
    trials, wide = sum(len(search.rounds) for search in searches), sum(wide_trials(search) for search in searches)
    print(f"{trials} trials, {wide} from the wide brackets")
    assert trials < wide


def test_each_search_takes_the_steps_of_its_own_bracket(flop_beside_inverter):
    _, dry, _, searches = flop_beside_inverter
    steps, seeded = {}, 0
    for search in searches:
        bisection = search.bisection
        wide = wide_trials(search) - 2
        assert bisection.low < dry.edge * search.unit <= bisection.high
        assert bisection.high - bisection.low <= bisection.resolution
        assert len(search.rounds) == len(bisection.outcomes)
        if bisection.seed is None:
            assert bisection.steps == wide
        else:
            seeded += 1
            assert bisection.steps <= wide
        steps[bisection.steps] = steps.get(bisection.steps, 0) + 1
    print(f"{seeded} seeded searches, by step count: {dict(sorted(steps.items()))}")
    assert seeded == SEARCHES - GROUPS


@pytest.mark.parametrize("edge", [1e-6, 1.0], ids=["above-low-end", "at-high-end"])
def test_edge_just_inside_the_bracket_runs_clean(corner_setup, edge):
    counts = bench.DryRun(spread=False, edge=edge).corner(corner_setup("tt_025C_1v80"), [FLOP])
    print(f"edge {edge} of the unit: {counts}")
    assert FEWEST_DECKS <= counts["constraints"]


@pytest.mark.parametrize("edge, message", [
    (1.0 + 1e-6, r"setup_rising CLK->D rise_constraint at tt_025C_1v80 slews \S+ ns: "
                 r"the trial fails at the bracket's high end"),
    (0.0, r"min_pulse_width CLK->CLK rise_constraint at tt_025C_1v80 slews \S+ ns variant 0: "
          r"the trial passes at the bracket's low end"),
    (math.nan, r"setup_rising CLK->D rise_constraint .* the trial fails at the bracket's high end"),
], ids=["past-high-end", "at-pulse-low-end", "not-a-number"])
def test_edge_outside_the_bracket_fails_naming_the_search(corner_setup, edge, message):
    with pytest.raises(bench.BenchError, match=message) as error:
        bench.DryRun(spread=False, edge=edge).corner(corner_setup("tt_025C_1v80"), [FLOP])
    print(f"edge {edge}: {str(error.value)[:200]}")


# Table point

def test_flop_table_point_is_one_of_the_run_s_table_decks(kit, flop_beside_inverter, bench_folder):
    setup, dry, _, _ = flop_beside_inverter
    result = dry.result
    measured = [{"corner": setup.corner, "slews": result["slews"], "loads": result["loads"],
                 "constraints": json.loads(json.dumps(result["constraints"]))}]
    run = SimpleNamespace(cells=[INVERTER, FLOP], cells_at=lambda corner: [INVERTER, FLOP])
    with dry.answering():
        row, point = bench.table_point(kit, run, measured, bench_folder)
    assert isinstance(row.builder, functools.partial)
    assert (row.builder.func, row.builder.args) == (rows.row_deck, (characterise.arc_deck,))
    assert point.builder is flop.clock_deck
    for job in (row, point):
        text = job.builder(job.params).text
        print(f"{job.params['title']}: {bench.points_of(job)} points, planned by {dry.seen.get(text)}")
        assert dry.seen.get(text) == "tables"

    # Every load of the middle slew is in the row, and the flop's deck is one point
    slews, loads = result["slews"], result["loads"][f"{INVERTER}/Y"]
    assert [params["load"] for params in row.params["points"]] == pytest.approx([load * 1e-15 for load in loads])
    middle = slews[len(slews) // 2] * 1e-9
    assert [params["slew"] for params in row.params["points"]] == pytest.approx([middle] * len(loads))
    assert (bench.points_of(row), bench.points_of(point)) == (len(loads), 1)


def test_bare_row_deck_keeps_its_transients_without_measurements(kit, flop_beside_inverter, bench_folder):
    setup, dry, _, _ = flop_beside_inverter
    measured = [{"corner": setup.corner, "slews": dry.result["slews"], "loads": dry.result["loads"],
                 "constraints": []}]
    with dry.answering():
        row, = bench.table_point(kit, SimpleNamespace(cells_at=lambda corner: [INVERTER]), measured, bench_folder)
    text = row.builder(row.params).text
    bare = bench.bare_lines(text)
    removed = [line for line in text.splitlines() if line not in bare]
    points = bench.points_of(row)
    print(f"{len(removed)} of {len(text.splitlines())} lines removed from the row deck of {points} points")
    assert removed and all(line.strip().lower().startswith("meas tran ") for line in removed)
    for command in ("tran ", "alter @cload", "alter @vdrive"):
        assert sum(line.startswith(command) for line in bare) == points


def test_bare_deck_keeps_an_element_named_like_a_measurement():
    text = "* deck\nmeasure1 d g s b nfet\n.meas tran d1 trig v(a) val=0.9 rise=1\n.control\nmeas tran d2 " \
           "when v(b)=0.9\nrun\n.endc\n.end"
    assert bench.bare_lines(text) == ["* deck", "measure1 d g s b nfet", ".control", "run", ".endc", ".end"]


def test_flop_without_a_table_in_the_run_is_refused(kit, flop_beside_inverter, bench_folder):
    setup, dry, _, _ = flop_beside_inverter
    loads = {key: axis for key, axis in dry.result["loads"].items() if not key.startswith(FLOP)}
    measured = [{"corner": setup.corner, "slews": dry.result["slews"], "loads": loads, "constraints": []}]
    with dry.answering(), pytest.raises(bench.BenchError, match=f"no clock-to-Q table of {FLOP}"):
        bench.table_point(kit, SimpleNamespace(cells=[FLOP], cells_at=lambda corner: [FLOP]), measured, bench_folder)
    print("refused")


def test_timed_deck_must_be_in_the_run_s_cache(kit, flop_beside_inverter, bench_folder):
    setup, dry, _, _ = flop_beside_inverter
    job = pool.Job(flop.clock_deck, flop_params(setup, dry), FLOP)
    with pytest.raises(bench.BenchError, match="not in the run's cache"):
        bench.check_cached([job], bench_folder)
    print("refused before the run's result is written")

    key = pool.cache_key(job.builder(job.params).text)
    entry = bench_folder / "cache" / key[:2] / f"{key}.json"
    entry.parent.mkdir(parents=True, exist_ok=True)
    entry.write_text("{}")
    bench.check_cached([job], bench_folder)
    print("taken once the run's result is in the cache")


def row_of(count):
    return pool.Job(rows.row_deck, {"title": "made-up row", "points": [{}] * count}, INVERTER)


@pytest.mark.parametrize("seconds, points, expected", [(2.5, 5, 0.5), (0.5, 1, 0.5), (1.0, 7, 1.0 / 7)])
def test_row_time_is_shared_among_its_points(seconds, points, expected):
    assert bench.per_point(seconds, bench.points_of(row_of(points))) == pytest.approx(expected, rel=1e-12)
    print(f"{seconds} s over {points} points: {expected:.4f} s a point")


def test_a_lone_deck_is_one_point():
    assert bench.points_of(pool.Job(flop.clock_deck, {"title": "made-up point"}, FLOP)) == 1


def test_a_row_without_points_is_refused():
    with pytest.raises(bench.BenchError, match="made-up row.* has no points"):
        bench.points_of(row_of(0))
    with pytest.raises(bench.BenchError, match="among 0 points"):
        bench.per_point(1.0, 0)


def flop_params(setup, dry):
    found = flop.flops_of(setup, [FLOP], [])[0]
    slews = dry.result["slews"]
    load = dry.result["loads"][f"{FLOP}/Q"][0]
    return flop.clock_params(setup, found, slews[0], load, 4e-9, 2e-9, slews[0])


# Report

def test_report_carries_the_constraints_column(flop_beside_inverter):
    setup, _, counts, _ = flop_beside_inverter
    full = dict(counts, constraints=150)
    rows = [(setup.corner, {"least": full, "most": dict(full, tables=full["tables"] + 10)})]
    run = SimpleNamespace(name="ci", path="runs/ci.toml", cells=[INVERTER, FLOP], every_cell=[INVERTER, FLOP])
    measured = [{"corner": setup.corner, "decks": 10, "failed": 0, "cpu": 1.0, "wall": 1.0, "added": [],
                 "misses": 0}]
    points = [{"title": "made-up row", "full": 2.5, "bare": 2.0, "ratio": 1.25, "points": 5, "per_point": 0.5}]
    lines = bench.report(run, rows, rows, measured, points, 2, 5)
    text = "\n".join(lines)
    head = ("| corner | FO4 | drive | sizing | screening | constraints | table points | interior probes "
            "| capacitance | total |")
    print(text)
    assert lines.count(head) == 2
    row = next(line for line in lines if line.startswith(f"| {setup.corner.name} |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert len(cells) == len(head.strip("|").split("|"))
    assert cells[5] == "150"
    assert "made-up edge" in text and "start from its value" in text
    assert "not written" not in text
    assert "| made-up row | 5 | 2.500 | 2.000 | 1.250 | 0.500 |" in lines


# Path cases

def write_paths(folder, records):
    (folder / "report").mkdir(parents=True, exist_ok=True)
    (folder / "report" / "paths.json").write_text(json.dumps({"records": records}))


def test_path_case_not_timed_stops_the_count(tmp_path, monkeypatch):
    run = SimpleNamespace(path="runs/ci.toml")

    def paths_step(argv):
        write_paths(tmp_path, [{"case": "ci_path", "corner": "tt_025C_0v90", "status": "not timed",
                                "reason": "OpenSTA: Warning: unsupported attribute"}])
        return 0

    monkeypatch.setattr(bench.cli, "main", paths_step)
    with pytest.raises(bench.BenchError, match="ci_path at tt_025C_0v90: OpenSTA: Warning"):
        bench.measure_paths(run, tmp_path)


def test_slack_trials_are_counted_and_a_failed_search_stops_the_count():
    search = {"slack_ns": 0.3, "trials": 8}
    record = {"case": "ci_path", "corner": "tt_025C_0v90",
              "spice_slack": {"edges": {edge: {"setup": dict(search), "hold": dict(search)} for edge in ("rise", "fall")}}}
    assert bench.slack_trials([record, record]) == 2 * 4 * 8
    record["spice_slack"]["edges"]["fall"]["hold"] = {"error": "the trial fails at the bracket's high end"}
    with pytest.raises(bench.BenchError, match="a slack search without its trial count \\(the trial fails"):
        bench.slack_trials([record])
    with pytest.raises(bench.BenchError, match="ci_path at tt_025C_0v90: no slack searches to count"):
        bench.slack_trials([{"case": "ci_path", "corner": "tt_025C_0v90"}])


def test_failed_path_step_stops_the_count(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.cli, "main", lambda argv: 1)
    with pytest.raises(bench.BenchError, match="oglit paths runs/ci.toml exited with 1"):
        bench.measure_paths(SimpleNamespace(path="runs/ci.toml"), tmp_path)


def test_path_report_names_the_ratio():
    path_run = {"records": [{}, {}], "decks": 34, "failed": 0, "cpu": 12.5, "wall": 9.0, "trials": 32}
    costs = [{"title": "ci_path at tt_025C_0v90 clock slew 0.53 ns", "full": 11.0, "bare": 10.0, "ratio": 1.1}]
    lines = bench.path_report(path_run, costs, 5)
    print("\n".join(lines))
    assert ("timed 2 cases and corners with 34 decks, the path decks, the ramp chains' arc decks and 32 slack "
            "trial decks together") in "\n".join(lines)
    assert "| ci_path at tt_025C_0v90 clock slew 0.53 ns | 11.000 | 10.000 | 1.100 |" in lines
    assert bench.path_report(None, [], 5)[-1] == "The run file names no path cases."


# Before and after

def read_case(name):
    path = CASES / name
    return bench.report_figures(path.read_text(), path)


def test_older_report_times_one_point_a_deck():
    figures = read_case("report_before.md")
    print(figures)
    assert figures["decks"] == {"tt_025C_1v80": 1200, "ss_n40C_1v28": 1100, "tt_025C_0v90": 1300, "total": 3600}
    assert figures["core_seconds"] == pytest.approx({"tt_025C_1v80": 950.2, "ss_n40C_1v28": 1020.5,
                                                     "tt_025C_0v90": 1400.0, "total": 3370.7})
    assert list(figures["costs"]) == ["clkinv_8", "dfrtp_4"]
    assert figures["costs"]["clkinv_8"]["title"].endswith("slew 0.32 ns load 12 fF")
    for cell, ratio, seconds in (("clkinv_8", 1.171, 0.410), ("dfrtp_4", 1.125, 0.900)):
        cost = figures["costs"][cell]
        assert (cost["points"], cost["ratio"], cost["per_point"]) == (1, ratio, seconds)


def test_current_report_gives_the_row_and_its_point():
    figures = read_case("report_after.md")
    print(figures)
    assert figures["decks"] == {"tt_025C_1v80": 400, "tt_025C_0v90": 450, "total": 850}
    cost = figures["costs"]["clkinv_8"]
    assert (cost["points"], cost["ratio"], cost["per_point"]) == (5, 1.25, 0.25)


@pytest.mark.parametrize("name, message", [
    ("report_garbled.md", r"report_garbled.md line 12: core-seconds '1020.x' is not a number"),
    ("report_ragged.md", r"report_ragged.md line 13: 5 cells in a table of 7 columns"),
    ("report_no_costs.md", r"report_no_costs.md: no table with the columns 'bare transient \(s\)', 'ratio' "
                           r"under the heading '## Cost of a table point'"),
])
def test_bad_report_fails_naming_the_file_and_line(name, message):
    with pytest.raises(bench.BenchError, match=message) as error:
        read_case(name)
    print(error.value)


@pytest.mark.parametrize("old, new, message", [
    ("| total | 3600 | 5 |", "| all | 3600 | 5 |", "line 9: the table of decks run has no total row"),
    ("| arc | point (s) |", "| arc | time (s) |", "line 20: the table point costs have no column 'deck \\(s\\)'"),
    ("| decks run |", "| decks |", "no table with the columns 'corner', 'decks run', 'core-seconds'"),
    ("| 0.410 | 0.350 | 1.171 |", "| 0.410 | 0.350 | inf |", "line 22: ratio 'inf' is not a number"),
    ("| 1300 | 2 |", "| 1300.5 | 2 |", "line 13: decks run '1300.5' is not a number"),
    ("| 0.350 | 1.171 |\n", "| 0.350 | 1.171\n", "line 22: table row does not end with |"),
    ("dfrtp_4 clock-to-Q", "clkinv_8 clock-to-Q", "line 23: a second table point of clkinv_8"),
], ids=["no-total", "no-time-column", "no-decks-column", "infinite", "fraction", "unclosed", "cell-twice"])
def test_edited_report_fails_naming_the_line(tmp_path, old, new, message):
    text = (CASES / "report_before.md").read_text()
    assert old in text
    path = tmp_path / "bench.md"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(bench.BenchError, match=f"{path}.* ?{message}"):
        bench.report_figures(path.read_text(), path)


WINDOWS = {"points": 700, "rerun": 3, "largest": 9.5, "where": "point a"}
BEFORE = {"name": "a1bfec3", "decks": {"tt_025C_1v80": 1200, "tt_025C_0v90": 1300, "total": 2500},
          "core_seconds": {"tt_025C_1v80": 950.0, "tt_025C_0v90": 1400.0, "total": 2350.0},
          "costs": {"clkinv_8": {"title": "one point", "ratio": 1.2, "points": 1, "per_point": 0.4},
                    "dfrtp_4": {"title": "clock-to-Q", "ratio": 1.125, "points": 1, "per_point": 0.9}},
          "windows": WINDOWS}
AFTER = {"decks": {"tt_025C_1v80": 400, "tt_025C_0v90": 500, "total": 900},
         "core_seconds": {"tt_025C_1v80": 475.0, "tt_025C_0v90": 700.0, "total": 1175.0},
         "costs": {"clkinv_8": {"title": "row", "ratio": 1.5, "points": 5, "per_point": 0.1}},
         "windows": dict(WINDOWS, largest=4.75, where="point b")}


def test_comparison_table_from_given_figures():
    lines = bench.comparison_report(BEFORE, AFTER, "fbd0967")
    print("\n".join(lines))
    assert lines[0] == "## Before and after"
    head = lines.index("| figure | before (a1bfec3) | after (fbd0967) | after/before |")
    assert lines[head + 2:] == [
        "| decks run, tt_025C_1v80 | 1200 | 400 | 0.333 |",
        "| decks run, tt_025C_0v90 | 1300 | 500 | 0.385 |",
        "| decks run, total | 2500 | 900 | 0.360 |",
        "| core-seconds, tt_025C_1v80 | 950.0 | 475.0 | 0.500 |",
        "| core-seconds, tt_025C_0v90 | 1400.0 | 700.0 | 0.500 |",
        "| core-seconds, total | 2350.0 | 1175.0 | 0.500 |",
        "| table point deck to a bare transient, clkinv_8 | 1.200 | 1.500 | 1.250 |",
        "| table point deck to a bare transient, dfrtp_4 | 1.125 | none |  |",
        "| seconds a table point, clkinv_8 | 0.400 | 0.100 | 0.250 |",
        "| seconds a table point, dfrtp_4 | 0.900 | none |  |",
        "| largest window to response | 9.50 | 4.75 | 0.500 |",
        "| deck of the largest window | point a | point b |  |",
    ]


def test_comparison_keeps_a_corner_that_only_one_side_ran():
    after = dict(AFTER, decks={"ss_n40C_1v28": 10, "total": 10}, core_seconds={"ss_n40C_1v28": 5.0, "total": 5.0})
    rows = bench.comparison_rows(BEFORE, after)
    names = [row[0] for row in rows[:4]]
    assert names == ["decks run, tt_025C_1v80", "decks run, tt_025C_0v90", "decks run, ss_n40C_1v28",
                     "decks run, total"]
    assert rows[0][1:] == ["1200", "none", ""] and rows[2][1:] == ["none", "10", ""]


def test_report_reads_back_its_own_figures():
    corners = [Corner("tt", 25, 1.8, extrapolated=False), Corner("tt", 25, 0.9, extrapolated=False)]
    counts = {column: 1 for column in bench.COLUMNS}
    sample = [(corner, {"least": counts, "most": counts}) for corner in corners]
    run = SimpleNamespace(name="ci", path="runs/ci.toml", every_cell=[INVERTER])
    measured = [{"corner": corner, "decks": 100 + number, "failed": 0, "cpu": 10.5 + number, "wall": 5.0,
                 "added": [], "misses": 0} for number, corner in enumerate(corners)]
    points = [{"title": f"{INVERTER} A->Y row", "full": 2.5, "bare": 2.0, "ratio": 1.25, "points": 5,
               "per_point": 0.5}]
    expected = bench.run_figures(measured, points, WINDOWS)

    # Without a base commit the report says so and has no comparison
    lines = bench.report(run, sample, sample, measured, points, 2, 5)
    assert "## Before and after" not in lines
    assert sum("--before" in line for line in lines) == 1
    figures = bench.report_figures("\n".join(lines), "bench.md")
    print(figures)
    assert figures["decks"] == expected["decks"] == {"tt_025C_1v80": 100, "tt_025C_0v90": 101, "total": 201}
    assert figures["core_seconds"] == expected["core_seconds"]
    assert expected["core_seconds"] == {"tt_025C_1v80": 10.5, "tt_025C_0v90": 11.5, "total": 22.0}
    assert figures["costs"] == expected["costs"]

    # With one, the comparison comes before the planned decks
    summary = bench.comparison_report(BEFORE, expected, "fbd0967")
    lines = bench.report(run, sample, sample, measured, points, 2, 5, summary)
    assert lines.count("## Before and after") == 1
    assert lines.index("## Before and after") < lines.index("## Planned decks")
    assert not any("--before" in line for line in lines)


def test_window_report_names_the_largest():
    text = "\n".join(bench.window_report(WINDOWS))
    print(text)
    assert "Of 700 point results, the largest window was 9.50 times the response, at point a." in text
    assert "3 row points had no crossing in their row" in text


def test_unknown_commit_is_refused():
    with pytest.raises(bench.BenchError, match="'no-such-commit' names no commit of the repository"):
        bench.commit_name("no-such-commit")


def test_bench_with_an_unknown_commit_stops_before_any_run(monkeypatch, capsys, tmp_path):
    def never(*args, **kwargs):
        raise AssertionError("the bench went on past an unknown base commit")

    for name in ("planned", "measure_run", "export_tree"):
        monkeypatch.setattr(bench, name, never)
    code = bench.main([str(ROOT / "runs" / "ci.toml"), "--before", "no-such-commit", "--build", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert "oglit.bench: error: 'no-such-commit' names no commit" in error


def test_folder_outside_a_repository_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(bench.BenchError, match="git rev-parse --git-dir in .* failed: .*not a git repository"):
        bench.commit_name("HEAD")


def test_missing_git_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="git is not on PATH"):
        bench.commit_name("HEAD")
    with pytest.raises(bench.BenchError, match="git is not on PATH"):
        bench.export_tree("HEAD", tmp_path)


def test_run_file_outside_the_project_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="run file .*outside.* has no copy of it"):
        bench.run_before("HEAD", tmp_path / "ci.toml", 1, tmp_path, 1, keep=False)


def test_exported_tree_holds_the_commit_s_package(tmp_path):
    bench.export_tree("HEAD", tmp_path)
    exported = sorted(path.name for path in (tmp_path / "oglit").glob("*.py"))
    print(f"{len(exported)} modules")
    assert "bench.py" in exported and (tmp_path / "runs" / "ci.toml").is_file()


def test_unknown_commit_cannot_be_exported(tmp_path):
    with pytest.raises(bench.BenchError, match="git archive no-such-commit failed"):
        bench.export_tree("no-such-commit", tmp_path)


def write_watched(path, **changes):
    figures = dict(WINDOWS, package=str(path.parent / "oglit"))
    figures.update(changes)
    path.write_text(json.dumps({key: value for key, value in figures.items() if value is not None}))
    return path


def test_watcher_figures_of_the_meant_package_are_taken(tmp_path):
    path = write_watched(tmp_path / "windows.json")
    assert bench.watcher_figures(path, tmp_path / "oglit")["largest"] == 9.5


def test_watcher_figures_of_another_package_are_refused(tmp_path):
    other = tmp_path / "current" / "oglit"
    path = write_watched(tmp_path / "windows.json", package=str(other))
    with pytest.raises(bench.BenchError, match=f"the window watcher ran {other}, not {tmp_path / 'oglit'}"):
        bench.watcher_figures(path, tmp_path / "oglit")


@pytest.mark.parametrize("key", ["points", "rerun", "largest", "where", "package"])
def test_watcher_figures_without_a_key_are_refused(tmp_path, key):
    path = write_watched(tmp_path / "windows.json", **{key: None})
    with pytest.raises(bench.BenchError, match=f"the window watcher wrote no {key}$"):
        bench.watcher_figures(path, tmp_path / "oglit")


def test_garbled_watcher_figures_fail(tmp_path):
    path = tmp_path / "windows.json"
    path.write_text("{not json")
    with pytest.raises(bench.BenchError, match="cannot read the window watcher's figures"):
        bench.watcher_figures(path, tmp_path / "oglit")
    with pytest.raises(bench.BenchError, match="cannot read the window watcher's figures"):
        bench.watcher_figures(tmp_path / "absent.json", tmp_path / "oglit")
