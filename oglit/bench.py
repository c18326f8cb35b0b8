"""Deck counts and costs of a run."""

import argparse
import contextlib
import dataclasses
import json
import os
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path
from unittest import mock

from oglit import arcdeck, characterise, cli, flop, grid, paths, pathsim, pool, runfile
from oglit.kit import Kit, KitError

REPEATS = 5


class BenchError(Exception):
    """A figure of the bench that could not be measured."""


def log(message):
    print(f"[bench] {message}", flush=True)


# Planned decks

PHASES = {"largest_loads": "drive", "size_arcs": "sizing", "screen": "screening",
          "characterise_tables": "tables", "interior_points": "interior", "capacitances": "capacitance"}
FLOP_PHASES = {"largest_loads": "drive", "size": "sizing", "screen": "screening", "run_searches": "constraints",
               "characterise_tables": "tables", "capacitances": "capacitance"}
COLUMNS = ("FO4", "drive", "sizing", "screening", "constraints", "tables", "interior", "capacitance")

# made-up drive: output slew in ns is 0.2 + 0.001 per fF, whatever the input slew
MADE_UP_SLEW_NS = 0.2
MADE_UP_SLEW_PER_FF = 0.001
MADE_UP_LARGEST_FF = (grid.THESIS_SLEWS_NS[-1] - MADE_UP_SLEW_NS) / MADE_UP_SLEW_PER_FF

# made-up flop: clock-to-Q and clear delay, and the pass edge of every constraint as a share of its unit
MADE_UP_FLOP_DELAY = 0.4e-9
MADE_UP_EDGE = 0.3


class DryRun:
    """characterise_corner run with every deck answered by a made-up response instead of ngspice.

    The made-up arcs give one FO4 delay at every supply, a drive that is linear in load
    and output slews inside the thesis axis, so no slew point is added and each secant
    stops after one step. With spread, the slowest side state of each cube moves round its
    states from one grid corner and edge to the next, so the screening keeps as many as it
    can. Without it every state ties and the screening keeps one.

    The flop's clock-to-Q and clear decks give a fixed delay and the same output slews.
    A constraint trial passes when its value is at or above edge times the search's unit,
    so each bisection takes the steps that its own bracket and resolution call for. The unit
    grows with the slews, so a seeded bracket is moved out more often than in a real run.
    """

    def __init__(self, spread, edge=MADE_UP_EDGE):
        self.spread = spread
        self.edge = edge
        self.seen = {}
        self.phase = None
        self.counts = {}
        self.states = {}
        self.result = None

    def record(self, jobs):
        for job in jobs:
            text = job.builder(job.params).text
            if text not in self.seen:
                self.seen[text] = self.phase
                self.counts[self.phase] = self.counts.get(self.phase, 0) + 1

    def run_jobs(self, jobs, build, workers=None, stage=None):
        self.phase = "FO4"
        self.record(jobs)
        return [{"trise": 1e-10, "tfall": 1e-10} for _ in jobs]

    def run_grid(self, setup, jobs, stage):
        self.record(jobs.values())
        return {key: self.response(job, setup.vdd) for key, job in jobs.items()}, {}

    def response(self, job, vdd):
        params = job.params
        if job.builder is arcdeck.capacitance_deck:
            return {"qrise": -1e-14 * vdd, "qfall": 1e-14 * vdd}
        if job.builder is flop.trial_deck:
            return self.trials(params, vdd)
        window = params["window"]
        slew = output_slew(params["load"])
        if job.builder is flop.clock_deck:
            _, first, _, second = flop.clock_times(window)
            return {"d1": MADE_UP_FLOP_DELAY, "s1": slew, "d2": MADE_UP_FLOP_DELAY, "s2": slew,
                    "z1": first + MADE_UP_FLOP_DELAY + slew, "z2": second + MADE_UP_FLOP_DELAY + slew,
                    "_window": window, "_doublings": 0}
        if job.builder is flop.clear_deck:
            return {"d1": MADE_UP_FLOP_DELAY, "s1": slew, "z1": window + MADE_UP_FLOP_DELAY + slew,
                    "_window": window, "_doublings": 0}
        start = 0.02 * window
        values = {"s1": slew, "s2": slew, "z1": start + 1e-10, "z2": start + window / 2 + 1e-10,
                  "_window": window, "_doublings": 0}
        for edge, name in enumerate(("d1", "d2")):
            values[name] = 1e-10 * (2 if self.slowest(job, edge) else 1)
        return values

    def trials(self, params, vdd):
        """One batch of constraint trials; Q stands at its watch level and moves only when it must."""
        values = {"_window": 0.0, "_doublings": 0}
        for number, entry in enumerate(params["trials"]):
            trial = flop.trial_of(params["pins"], entry)
            before = 1 - trial.level if trial.expect == "switch" else trial.level
            passed = entry["value"] >= self.edge * entry["unit"]
            after = 1 - before if passed == (trial.expect == "switch") else before
            crossing = trial.event + MADE_UP_FLOP_DELAY if after != before else None
            figures = {"qwatch": before * vdd, "qend": after * vdd, "qmax": max(before, after) * vdd,
                       "qmin": min(before, after) * vdd, "qfirst": crossing, "qlast": crossing}
            values.update({f"{name}_{number}": value for name, value in figures.items()})
        return values

    def slowest(self, job, edge):
        """Whether the job's side state is its cube's slowest at this grid corner and edge."""
        if not self.spread:
            return False
        states = self.states[job.label]
        state = states.index(characterise.state_key(job.params["sides"]))
        corner = 2 * (job.params["slew"] * 1e9 > grid.THESIS_SLEWS_NS[-1] / 2)
        corner += job.params["load"] * 1e15 > MADE_UP_LARGEST_FF / 2
        return state == (2 * corner + edge) % len(states)

    def entering(self, phase, function):
        def wrapped(*args, **kwargs):
            self.phase = phase
            return function(*args, **kwargs)
        return wrapped

    @contextlib.contextmanager
    def answering(self):
        """Answer every deck that the characterisation and the flop flow ask for."""
        with contextlib.ExitStack() as stack:
            stack.enter_context(mock.patch.object(grid, "run_jobs", self.run_jobs))
            stack.enter_context(mock.patch.object(arcdeck, "run_grid", self.run_grid))
            stack.enter_context(mock.patch.object(characterise, "run_grid", self.run_grid))
            stack.enter_context(mock.patch.object(flop, "run_grid", self.run_grid))
            yield

    def corner(self, setup, cells):
        """Decks of one corner that no earlier corner of this dry run has planned."""
        self.counts = {}
        for cell in cells:
            if not setup.view(cell).ff:
                for plan in characterise.plans_for(setup, cell):
                    self.states[plan.label] = [characterise.state_key(sides) for sides in plan.assignments]

        # Answer every deck here and note the step that asked for it
        with contextlib.ExitStack() as stack:
            stack.enter_context(self.answering())
            for module, phases in ((characterise, PHASES), (flop, FLOP_PHASES)):
                for name, phase in phases.items():
                    wrapped = self.entering(phase, getattr(module, name))
                    stack.enter_context(mock.patch.object(module, name, wrapped))
            nominal = dataclasses.replace(setup, corner=cli.nominal_corner(setup.corner))
            fo4_nominal = grid.fo4(nominal, grid.NOMINAL_VDD)
            fo4_here = grid.fo4(setup, setup.vdd)
            result = characterise.characterise_corner(setup, nominal, cells, fo4_here * 1e9, fo4_nominal * 1e9)
        self.result = result

        if result["misses"] or result["added_slews"] or result["interior"]:
            raise BenchError(f"dry run of {setup.corner.name} did not run clean: "
                             f"{result['misses'] or result['added_slews'] or result['interior']}")
        return {column: self.counts.get(column, 0) for column in COLUMNS}


def output_slew(load):
    """Made-up output slew in seconds at a load in farads."""
    return (MADE_UP_SLEW_NS + MADE_UP_SLEW_PER_FF * load * 1e15) * 1e-9


def corner_setup(kit, corner, build):
    header = kit.header(kit.nearest_shipped(corner.process, corner.temperature, corner.vdd))
    models = (Path(build) / "models" / f"{corner.process}.spice").resolve()
    return characterise.Setup(corner, models, Path(build) / "netlists", Path(build), kit, header)


def planned(kit, corners, cells, build, shared):
    """Least and most decks of each corner; with shared, decks of an earlier corner are left out.

    cells is a list of cells, or a function that gives the cells of a corner.
    """
    runs = {"least": DryRun(spread=False), "most": DryRun(spread=True)}
    rows = []
    for corner in corners:
        setup = corner_setup(kit, corner, build)
        if not shared:
            runs = {"least": DryRun(spread=False), "most": DryRun(spread=True)}
        here = cells(corner) if callable(cells) else cells
        rows.append((corner, {bound: run.corner(setup, here) for bound, run in runs.items()}))
    return rows


# Fresh run

def cache_entries(build):
    return len(list((Path(build) / "cache").glob("*/*.json")))


def failed_runs(build):
    return len([path for path in (Path(build) / "runs").glob("worker*/*") if path.is_dir()])


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fresh_build(netlists):
    folder = Path(tempfile.mkdtemp(prefix="oglit_bench_"))
    (folder / "netlists").mkdir()
    for path in cli.netlist_files(Path(netlists).parent):
        shutil.copy(path, folder / "netlists" / path.name)
    return folder


def measure_run(run, folder, workers):
    """Run every corner into folder, one after the other, and take its ngspice CPU time.

    The threading backend is used so that every ngspice child is reaped by this process
    and lands in its RUSAGE_CHILDREN. Loky workers outlive the run and would hide theirs.
    """
    os.environ["OGLIT_WORKERS"] = str(workers)
    os.environ["OGLIT_BACKEND"] = "threading"
    rows = []
    for corner in run.corners:
        entries, failures = cache_entries(folder), failed_runs(folder)
        cpu = child_seconds()
        started = time.perf_counter()
        code = cli.main(["--build", str(folder), "run", str(run.path), "--corner", corner.name])
        wall = time.perf_counter() - started
        cpu = child_seconds() - cpu
        if code != 0:
            raise BenchError(f"oglit run {run.path} --corner {corner.name} exited with {code}")
        result_path = folder / "results" / f"{corner.name}.json"
        if not result_path.is_file():
            raise BenchError(f"corner {corner.name} of {run.path} failed: see {folder / 'report' / 'report.md'}")
        result = json.loads(result_path.read_text())
        rows.append({
            "corner": corner, "wall": wall, "cpu": cpu,
            "decks": cache_entries(folder) - entries, "failed": failed_runs(folder) - failures,
            "misses": len(result["misses"]), "slews": result["slews_ns"], "added": result["added_slews_ns"],
            "loads": result["loads_ff"], "constraints": result["constraints"],
        })
        log(f"{corner.name}: {rows[-1]['decks']} decks, {cpu:.1f} core-s of ngspice in {wall:.1f} s")
    return rows


def measure_paths(run, folder):
    """Time the run's path cases on the fresh build and take their ngspice CPU time."""
    entries, failures = cache_entries(folder), failed_runs(folder)
    cpu = child_seconds()
    started = time.perf_counter()
    code = cli.main(["--build", str(folder), "paths", str(run.path)])
    wall = time.perf_counter() - started
    cpu = child_seconds() - cpu
    if code != 0:
        raise BenchError(f"oglit paths {run.path} exited with {code}")
    records = json.loads((folder / "report" / "paths.json").read_text())["records"]
    untimed = [f"{record['case']} at {record['corner']}: {record['reason']}" for record in records
               if record["status"] != "timed"]
    if untimed:
        raise BenchError(f"path cases not timed, so their decks cannot be counted: {'; '.join(untimed)}")
    row = {"records": records, "wall": wall, "cpu": cpu, "decks": cache_entries(folder) - entries,
           "failed": failed_runs(folder) - failures}
    log(f"paths: {row['decks']} decks for {len(records)} cases and corners, {cpu:.1f} core-s in {wall:.1f} s")
    return row


def path_points(kit, run, records, folder):
    """The path deck of every timed case and corner, rebuilt as oglit paths built it."""
    corners = {corner.name: corner for corner in run.corners}
    jobs = []
    for record in records:
        corner = corners[record["corner"]]
        setup = corner_setup(kit, corner, folder)
        case = paths.read(record["case_file"], kit.cell_view)
        arrival = max(record["sta"]["edges"][edge]["max"]["arrival_ns"] for edge in ("rise", "fall"))
        jobs.append(pathsim.path_job(setup, case, record["clock_slew_ns"], arrival))
    return jobs


# Cost of a table point

def bare_transient(text, folder):
    """Run the deck with its .measure lines removed; returns the wall time."""
    lines = [line for line in text.splitlines() if not line.lstrip().lower().startswith(".meas")]
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.perf_counter()
    with open(folder / "ngspice.log", "w") as stream:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=stream,
                              stderr=subprocess.STDOUT)
    elapsed = time.perf_counter() - started
    if done.returncode != 0:
        raise BenchError(f"bare deck {folder / 'deck.sp'} failed: ngspice exited with {done.returncode}")
    return elapsed


def table_point(kit, run, measured, folder):
    """A middle table point of each cell at the run's first corner, with the run's window.

    A combinational cell gives its first plan's point and a flop its clock-to-Q point.
    """
    first = measured[0]
    setup = corner_setup(kit, first["corner"], folder)
    slews = first["slews"]
    jobs = []
    for cell in run.cells_at(first["corner"]):
        if setup.view(cell).ff:
            jobs.append(flop_point(setup, cell, first))
            continue
        plan = characterise.plans_for(setup, cell)[0]
        axis = first["loads"][f"{cell}/{plan.output}"]
        loads = {(cell, plan.output): axis}

        # Size and screen the plan as the run did; its decks come from the run's cache
        misses = []
        sized = characterise.size_arcs(setup, [plan], slews, loads, misses)
        if not sized or not characterise.screen(setup, sized, slews, loads, misses):
            raise BenchError(f"sizing or screening {plan.label} failed: {misses}")
        key, sides = next(iter(plan.chosen.items()))
        slew, load = slews[len(slews) // 2], axis[len(axis) // 2]
        window = arcdeck.point_window(plan.sizing[key], slew, load, slews, axis)
        params = characterise.arc_params(setup, cell, plan.output, plan.arc, sides, slew, load, window)
        jobs.append(pool.Job(characterise.arc_deck, params, plan.label))
    return jobs


def flop_point(setup, cell, first):
    """The flop's clock-to-Q deck at the middle slew and load, rebuilt as the run's table step built it."""
    slews = first["slews"]
    misses = []
    found = flop.flops_of(setup, [cell], misses)
    axis = first["loads"].get(f"{cell}/{found[0].pins.output}") if found else None
    if not axis:
        raise BenchError(f"the run wrote no clock-to-Q table of {cell}: {misses}")
    found[0].loads = axis
    found[0].records = [record for record in first["constraints"] if record["cell"] == cell]

    # Size and screen the flop as the run did; its decks come from the run's cache
    sized = flop.size(setup, found, slews, misses)
    if not sized or not flop.screen(setup, sized, slews, misses):
        raise BenchError(f"sizing or screening {cell} failed: {misses}")
    target = sized[0]
    slew, load = slews[len(slews) // 2], axis[len(axis) // 2]
    lead = flop.LEAD * flop.setup_limit(target)
    window = flop.table_window(target, target.sizing, slew, load, slews, lead)
    params = flop.clock_params(setup, target, slew, load, window, 0.5 * window, slews[0])
    return pool.Job(flop.clock_deck, params, cell)


def check_cached(jobs, build):
    """Every timed deck must be one that the run ran, so its result must be in the run's cache."""
    for job in jobs:
        key = pool.cache_key(job.builder(job.params).text)
        if not (Path(build) / "cache" / key[:2] / f"{key}.json").is_file():
            raise BenchError(f"{job.label}: the deck {job.params['title']!r} is not in the run's cache "
                             f"in {build}, so the run never ran this deck as it stands")


def point_cost(jobs, folder, repeats):
    """Median ratio of a characterised point (fresh cache) to a bare transient of the same deck."""
    rows = []
    for number, job in enumerate(jobs):
        text = job.builder(job.params).text
        ratios, full_times, bare_times = [], [], []
        for repeat in range(repeats):
            scratch = folder / f"point{number}_{repeat}"
            bare = bare_transient(text, scratch / "bare")
            started = time.perf_counter()
            values = pool.run_job(job, scratch / "build")
            full = time.perf_counter() - started
            if values["_doublings"]:
                raise BenchError(f"{job.label}: the timed point doubled its window, so the decks differ")
            ratios.append(full / bare)
            full_times.append(full)
            bare_times.append(bare)
        rows.append({"label": job.label, "title": job.params["title"], "ratio": statistics.median(ratios),
                     "full": statistics.median(full_times), "bare": statistics.median(bare_times)})
        log(f"{job.label}: point {rows[-1]['full']:.3f} s, bare {rows[-1]['bare']:.3f} s, "
            f"ratio {rows[-1]['ratio']:.3f}")
    return rows


# Report

def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def plan_rows(rows):
    result = []
    for corner, counts in rows:
        cells = []
        for column in COLUMNS + ("total",):
            least, most = (sum(counts[bound].values()) if column == "total" else counts[bound][column]
                           for bound in ("least", "most"))
            cells.append(str(least) if least == most else f"{least} to {most}")
        result.append([corner.name] + cells)
    return result


def report(run, sample, full, measured, points, workers, repeats):
    head = ["corner", "FO4", "drive", "sizing", "screening", "constraints", "table points", "interior probes",
            "capacitance", "total"]
    cells = ", ".join(cell.removeprefix("sky130_fd_sc_hd__") for cell in run.every_cell)
    least, most = (sum(sum(counts[bound].values()) for _, counts in sample) for bound in ("least", "most"))
    lines = [f"# Bench of run {run.name}", "",
             f"Run file `{run.path}` ({cells}), {pool.ngspice_version()}, {workers} workers.", "",
             "## Planned decks", "",
             "The counts come from a dry run of the characterisation itself, in which every deck is "
             "answered by a made-up response instead of ngspice, so they follow the code's own plans. "
             "The made-up responses add no slew point, double no window and end each largest-load search "
             "after one secant step, and a real run can need more of each. For the least count every side "
             "state ties, so the screening keeps one per cube. For the most count a different state is "
             "slowest at each grid corner and edge.", "",
             "A flop is dry-run through its own flow with a made-up clock-to-Q and clear delay of "
             f"{MADE_UP_FLOP_DELAY * 1e9:g} ns. Its constraint trials pass at a made-up edge, a fixed share "
             "of each search's wide bracket, and the bracket and resolution come from the made-up delay. "
             "The searches next to a finished one start from its value, so a real run, whose values lie "
             "closer together, may take fewer trials. The constraints column counts the batched trial "
             f"decks, {flop.BATCH_TRIALS} trials to a deck.", "",
             "CI sample, with the decks that an earlier corner already ran left out:", ""]
    lines += table(head, plan_rows(sample))
    lines += ["", f"The CI sample plans {least} to {most} decks.", "",
              "Every corner alone with all six cells:", ""]
    lines += table(head, plan_rows(full))

    lines += ["", "## Fresh run of the CI sample", "",
              "Core-seconds are the user and system CPU time of the ngspice children, "
              "taken from RUSAGE_CHILDREN around each corner. The decks run are the cache entries that "
              "the corner wrote, including decks whose window was doubled after they ran. A run without a "
              "result lacked a measurement and was repeated with a longer window.", ""]
    rows = []
    for entry in measured:
        added = ", ".join(f"{slew:.4g}" for slew in entry["added"]) or "none"
        rows.append([entry["corner"].name, entry["decks"], entry["failed"], f"{entry['cpu']:.1f}",
                     f"{entry['wall']:.1f}", added, entry["misses"]])
    rows.append(["total", sum(entry["decks"] for entry in measured),
                 sum(entry["failed"] for entry in measured), f"{sum(entry['cpu'] for entry in measured):.1f}",
                 f"{sum(entry['wall'] for entry in measured):.1f}", "", ""])
    lines += table(["corner", "decks run", "runs without a result", "core-seconds", "wall (s)",
                    "added slews (ns)", "misses"], rows)

    lines += ["", "## Cost of a table point", "",
              "A table point is one deck of the middle slew and load, run through the pool with an empty "
              "cache. A combinational cell gives its first arc's deck and a flop its clock-to-Q deck, each "
              "rebuilt from the run's own sizing and screening and found in the run's cache. It is timed "
              f"against a bare transient of the same deck without its .measure lines, {repeats} times each, "
              "and the median of the paired ratios is given.", ""]
    lines += table(["arc", "point (s)", "bare transient (s)", "ratio"],
                   [[entry["title"], f"{entry['full']:.3f}", f"{entry['bare']:.3f}", f"{entry['ratio']:.3f}"]
                    for entry in points])
    return lines


def path_report(path_run, costs, repeats):
    if path_run is None:
        return ["", "## Path cases", "", "The run file names no path cases."]
    lines = ["", "## Path cases", "",
             f"`oglit paths` on the fresh build timed {len(path_run['records'])} cases and corners with "
             f"{path_run['decks']} decks, the path decks and the ramp chains' arc decks together "
             f"({path_run['failed']} runs without a result), in "
             f"{path_run['cpu']:.1f} core-seconds of ngspice and {path_run['wall']:.1f} s, OpenSTA included. "
             "Each path deck is then timed against a bare transient of the same deck, as a table point is, "
             f"{repeats} times each.", ""]
    lines += table(["path deck", "deck (s)", "bare transient (s)", "ratio"],
                   [[entry["title"], f"{entry['full']:.3f}", f"{entry['bare']:.3f}", f"{entry['ratio']:.3f}"]
                    for entry in costs])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="oglit.bench", description="Deck counts and costs of a run file")
    parser.add_argument("runfile")
    parser.add_argument("--build", default="build", help="build folder with the netlists (default: build)")
    parser.add_argument("--repeats", type=int, default=REPEATS, help=f"timed repeats (default: {REPEATS})")
    parser.add_argument("--keep", action="store_true", help="keep the temporary build folder")
    args = parser.parse_args(argv)
    workers = int(os.environ.get("OGLIT_WORKERS", 0)) or os.cpu_count() or 1
    if args.repeats < 1:
        parser.error("--repeats must be at least 1")

    try:
        kit = Kit.open()
        run = runfile.load(args.runfile, kit)
        build = Path(args.build)

        # Count the planned decks
        sample = planned(kit, run.corners, run.cells_at, build, shared=True)
        every_cell = [f"sky130_fd_sc_hd__{cell}" for cell in runfile.CELLS]
        full = planned(kit, run.corners, every_cell, build, shared=False)
        for corner, counts in sample:
            log(f"{corner.name}: the run plans {sum(counts['least'].values())} to "
                f"{sum(counts['most'].values())} decks")

        # Run the sample fresh and time a table point
        folder = fresh_build(build / "netlists")
        log(f"fresh build in {folder} with {workers} workers")
        try:
            measured = measure_run(run, folder, workers)
            jobs = table_point(kit, run, measured, folder)
            check_cached(jobs, folder)
            points = point_cost(jobs, folder / "points", args.repeats)
            path_run, path_costs = None, []
            if run.cases:
                path_run = measure_paths(run, folder)
                path_jobs = path_points(kit, run, path_run["records"], folder)
                check_cached(path_jobs, folder)
                path_costs = point_cost(path_jobs, folder / "paths", args.repeats)
        finally:
            if args.keep:
                log(f"kept {folder}")
            else:
                shutil.rmtree(folder, ignore_errors=True)
    except (KitError, runfile.RunFileError, arcdeck.CharacteriseError, grid.GridError, pool.DeckError,
            paths.CaseError, BenchError) as error:
        print(f"oglit.bench: error: {error}", file=sys.stderr)
        return 2

    lines = report(run, sample, full, measured, points, workers, args.repeats)
    lines += path_report(path_run, path_costs, args.repeats)
    path = build / "report" / "bench.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    log(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
