"""Bench dry run and report tests."""

import json
import math
import shutil
from types import SimpleNamespace

import pytest

from oglit import bench, flop, pool
from oglit.runfile import Corner

FLOP = "sky130_fd_sc_hd__dfrtp_4"
INVERTER = "sky130_fd_sc_hd__clkinv_8"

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
    # 35 table points and one capacitance deck for each of its 3 inputs. The 20 interior probes are the
    # inverter's, 2 for each interval of its 7 slews and 5 loads.
    _, _, counts, searches = flop_beside_inverter
    counts = dict(counts)
    constraints = counts.pop("constraints")
    assert counts == {"FO4": 1, "drive": 6, "sizing": 4, "screening": 12, "tables": 105, "interior": 20,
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
        jobs = bench.table_point(kit, run, measured, bench_folder)
    assert [job.builder for job in jobs] == [bench.characterise.arc_deck, flop.clock_deck]
    for job in jobs:
        text = job.builder(job.params).text
        print(f"{job.params['title']}: planned by {dry.seen.get(text)}")
        assert dry.seen.get(text) == "tables"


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
    points = [{"title": "made-up point", "full": 1.0, "bare": 1.0, "ratio": 1.0}]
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


def test_failed_path_step_stops_the_count(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.cli, "main", lambda argv: 1)
    with pytest.raises(bench.BenchError, match="oglit paths runs/ci.toml exited with 1"):
        bench.measure_paths(SimpleNamespace(path="runs/ci.toml"), tmp_path)


def test_path_report_names_the_ratio():
    path_run = {"records": [{}, {}], "decks": 2, "failed": 0, "cpu": 12.5, "wall": 9.0}
    costs = [{"title": "ci_path at tt_025C_0v90 clock slew 0.53 ns", "full": 11.0, "bare": 10.0, "ratio": 1.1}]
    lines = bench.path_report(path_run, costs, 5)
    print("\n".join(lines))
    assert "timed 2 cases and corners with 2 decks, the path decks and the ramp chains' arc decks" in "\n".join(lines)
    assert "| ci_path at tt_025C_0v90 clock slew 0.53 ns | 11.000 | 10.000 | 1.100 |" in lines
    assert bench.path_report(None, [], 5)[-1] == "The run file names no path cases."
