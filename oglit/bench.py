"""Deck counts and costs of a run."""

import argparse
import contextlib
import dataclasses
import json
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path
from unittest import mock

from oglit import arcdeck, characterise, cli, flop, grid, paths, pathsim, pool, rows, runfile, tablewindows
from oglit.kit import Kit, KitError

REPEATS = 5
ROOT = Path(__file__).resolve().parent.parent
CELL_PREFIX = "sky130_fd_sc_hd__"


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

    def run_points(self, setup, jobs, stage):
        """Table points, counted as one deck a row as characterise.run_points runs them."""
        grouped = {}
        for key, job in jobs.items():
            grouped.setdefault(key[:3], []).append(job)
        self.record(rows.row_job(group) if len(group) > 1 else group[0] for group in grouped.values())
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
            stack.enter_context(mock.patch.object(characterise, "run_points", self.run_points))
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
            "loads": result["loads_ff"], "cell_slews": result["cell_slews_ns"],
            "constraints": result["constraints"],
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
           "failed": failed_runs(folder) - failures, "trials": slack_trials(records)}
    log(f"paths: {row['decks']} decks for {len(records)} cases and corners, {row['trials']} of them slack trials, "
        f"{cpu:.1f} core-s in {wall:.1f} s")
    return row


def slack_trials(records):
    """Trial decks of every slack search of the records; a search without its count stops the bench."""
    count = 0
    for record in records:
        edges = record.get("spice_slack", {}).get("edges")
        if not isinstance(edges, dict):
            raise BenchError(f"{record['case']} at {record['corner']}: no slack searches to count")
        for edge in edges.values():
            for search in edge.values():
                if not isinstance(search.get("trials"), int):
                    raise BenchError(f"{record['case']} at {record['corner']}: a slack search without its "
                                     f"trial count ({search.get('error', 'no error given')})")
                count += search["trials"]
    return count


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

def bare_lines(text):
    """The deck without its .measure lines and the meas commands of its control block."""
    lines, inside = [], False
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered == ".control":
            inside = True
        elif lowered == ".endc":
            inside = False

        # Match meas only inside the control block, where no element line can start with it
        if lowered.startswith(".meas") or (inside and lowered.split(" ", 1)[0] == "meas"):
            continue
        lines.append(line)
    return lines


def bare_transient(text, folder):
    """Run the deck with its measurements removed; returns the wall time."""
    lines = bare_lines(text)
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
    """A middle table deck of each cell at the run's first corner, as the run built it.

    A combinational cell gives the row deck of its first plan's middle slew, with every
    load of the row, and a flop its clock-to-Q point.
    """
    first = measured[0]
    setup = corner_setup(kit, first["corner"], folder)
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
        sized = characterise.size_arcs(setup, [plan], first["slews"], loads, misses)
        if not sized or not characterise.screen(setup, sized, first["slews"], loads, misses):
            raise BenchError(f"sizing or screening {plan.label} failed: {misses}")

        # Build the middle slew's row of the first chosen state, on the cell's own slews where
        # the run added interior points to them, as the run's second table step did
        slews = first.get("cell_slews", {}).get(cell, first["slews"])
        key = next(iter(plan.chosen))
        slew = slews[len(slews) // 2]
        points = characterise.point_jobs(setup, plan, [(slew, load) for load in axis], slews, axis)
        row = [job for (_, state, _, _), job in points.items() if state == key]
        jobs.append(rows.row_job(row) if len(row) > 1 else row[0])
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


def points_of(job):
    """Table points in a job's deck: those of a row, or one."""
    if "points" not in job.params:
        return 1
    count = len(job.params["points"])
    if count < 1:
        raise BenchError(f"{job.label}: the row {job.params.get('title')!r} has no points")
    return count


def per_point(seconds, points):
    if points < 1:
        raise BenchError(f"cannot share {seconds:.3f} s among {points} points")
    return seconds / points


def point_cost(jobs, folder, repeats):
    """Median ratio of a characterised deck (fresh cache) to a bare transient of the same deck.

    A row deck's time is also given per point.
    """
    costs = []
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
        points = points_of(job)
        full = statistics.median(full_times)
        costs.append({"label": job.label, "title": job.params["title"], "ratio": statistics.median(ratios),
                      "full": full, "bare": statistics.median(bare_times), "points": points,
                      "per_point": per_point(full, points)})
        log(f"{job.label}: {points} point deck {full:.3f} s, bare {costs[-1]['bare']:.3f} s, "
            f"ratio {costs[-1]['ratio']:.3f}, {costs[-1]['per_point']:.3f} s a point")
    return costs


# Base commit

def git(*args):
    """Output of a git command in the project root."""
    try:
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("git is not on PATH, so no base commit can be exported") from None
    if done.returncode != 0:
        raise BenchError(f"git {' '.join(args)} in {ROOT} failed: {done.stderr.strip() or done.returncode}")
    return done.stdout.strip()


def commit_name(revision):
    """Short hash of a commit of the project's repository."""
    git("rev-parse", "--git-dir")
    try:
        return git("rev-parse", "--verify", "--quiet", "--short", f"{revision}^{{commit}}")
    except BenchError:
        raise BenchError(f"{revision!r} names no commit of the repository in {ROOT}") from None


def head_name():
    name = commit_name("HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        name += " with local changes"
    return name


def export_tree(revision, folder):
    """Unpack the commit's tree into folder with git archive and tar."""
    with tempfile.TemporaryFile() as stderr:
        try:
            archive = subprocess.Popen(["git", "archive", "--format=tar", revision], cwd=ROOT,
                                       stdout=subprocess.PIPE, stderr=stderr)
        except FileNotFoundError:
            raise BenchError("git is not on PATH, so no base commit can be exported") from None
        try:
            unpacked = subprocess.run(["tar", "-x", "-C", str(folder)], stdin=archive.stdout,
                                      capture_output=True, text=True)
        except FileNotFoundError:
            archive.kill()
            raise BenchError("tar is not on PATH, so the base commit cannot be unpacked") from None
        finally:
            archive.stdout.close()
            archive.wait()
        stderr.seek(0)
        message = stderr.read().decode(errors="replace").strip()
    if archive.returncode != 0:
        raise BenchError(f"git archive {revision} failed: {message or archive.returncode}")
    if unpacked.returncode != 0:
        raise BenchError(f"tar could not unpack {revision} into {folder}: {unpacked.stderr.strip()}")


def run_before(revision, run_path, repeats, build, workers, keep):
    """Bench of an older commit on this machine, run through the window watcher as a script.

    The commit's tree is exported to a temporary folder and given copies of the current
    netlists. Its own bench report is kept as bench_before.md in build/report, and its
    figures are returned with the watcher's.
    """
    name = commit_name(revision)
    try:
        relative = Path(run_path).resolve().relative_to(ROOT)
    except ValueError:
        raise BenchError(f"run file {run_path} lies outside {ROOT}, so commit {name} has no copy of it") from None
    folder = Path(tempfile.mkdtemp(prefix="oglit_before_"))
    try:
        export_tree(revision, folder)
        if not (folder / relative).is_file():
            raise BenchError(f"commit {name} has no run file {relative}")
        (folder / "build" / "netlists").mkdir(parents=True)
        for path in cli.netlist_files(Path(build)):
            shutil.copy(path, folder / "build" / "netlists" / path.name)

        # Run the commit's bench on its own package, with this bench's repeats and workers
        watched = folder / "tablewindows.json"
        command = [sys.executable, str(Path(__file__).with_name("tablewindows.py")), str(watched), "--",
                   str(relative), "--repeats", str(repeats)]
        search = [str(folder)] + [entry for entry in os.environ.get("PYTHONPATH", "").split(os.pathsep) if entry]
        env = dict(os.environ, PYTHONPATH=os.pathsep.join(search), OGLIT_WORKERS=str(workers))
        log(f"bench of {name} in {folder}")
        done = subprocess.run(command, cwd=folder, env=env, stderr=subprocess.PIPE, text=True)
        sys.stderr.write(done.stderr)
        if done.returncode != 0:
            last = (done.stderr.strip().splitlines() or ["no message"])[-1]
            raise BenchError(f"the bench of {name} exited with {done.returncode}: {last}")

        # Keep the commit's report beside ours, then read it
        report_path = folder / "build" / "report" / "bench.md"
        if not report_path.is_file():
            raise BenchError(f"the bench of {name} wrote no {report_path}")
        kept = Path(build) / "report" / "bench_before.md"
        kept.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(report_path, kept)
        figures = report_figures(kept.read_text(), kept)
        figures["windows"] = watcher_figures(watched, folder / "oglit")
    finally:
        if keep:
            log(f"kept {folder}")
        else:
            shutil.rmtree(folder, ignore_errors=True)
    figures["name"] = name
    return figures


def watcher_figures(path, package):
    """The watcher's figures, which must come from the package that was meant to run."""
    try:
        figures = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the window watcher's figures {path}: {error}") from None
    missing = [key for key in ("points", "rerun", "largest", "where", "package") if key not in figures]
    if missing:
        raise BenchError(f"{path}: the window watcher wrote no {', '.join(missing)}")
    if Path(figures["package"]).resolve() != Path(package).resolve():
        raise BenchError(f"{path}: the window watcher ran {figures['package']}, not {package}")
    return figures


# Report figures read back

SEPARATOR = re.compile(r"^\|(?:\s*:?-+:?\s*\|)+$")


def row_cells(line, path, number):
    stripped = line.strip()
    if not stripped.endswith("|") or len(stripped) < 2:
        raise BenchError(f"{path} line {number}: table row does not end with |: {stripped!r}")
    return [cell.strip() for cell in stripped[1:-1].split("|")]


def markdown_tables(text, path):
    """Every table of a markdown report, with its section, head line, head cells and (line, cells) rows."""
    lines = text.splitlines()
    tables = []
    section = None
    index = 0
    while index < len(lines):
        if lines[index].startswith("## "):
            section = lines[index][3:].strip()
        if not (lines[index].startswith("|") and index + 1 < len(lines)
                and SEPARATOR.match(lines[index + 1].strip())):
            index += 1
            continue
        head_line = index + 1
        head = row_cells(lines[index], path, head_line)
        body = []
        index += 2
        while index < len(lines) and lines[index].startswith("|"):
            cells = row_cells(lines[index], path, index + 1)
            if len(cells) != len(head):
                raise BenchError(f"{path} line {index + 1}: {len(cells)} cells in a table of {len(head)} columns")
            body.append((index + 1, cells))
            index += 1
        tables.append({"section": section, "line": head_line, "head": head, "rows": body})
    return tables


def find_table(tables, section, columns, path):
    """The section's first table with these columns."""
    for found in tables:
        if found["section"] == section and all(column in found["head"] for column in columns):
            return found
    raise BenchError(f"{path}: no table with the columns {', '.join(repr(column) for column in columns)} "
                     f"under the heading '## {section}'")


def cell_value(found, cells, number, column, kind, path):
    """One cell of a table row by its column name, as an int or a finite float."""
    text = cells[found["head"].index(column)]
    try:
        value = kind(text)
    except ValueError:
        raise BenchError(f"{path} line {number}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{path} line {number}: {column} {text!r} is not a number")
    return value


def report_figures(text, path):
    """Decks run and core-seconds of each corner and the table point costs of a bench report.

    Older reports time one point a deck, with the columns "point (s)" and no "per point (s)".
    """
    tables = markdown_tables(text, path)

    # Fresh run of the CI sample
    found = find_table(tables, "Fresh run of the CI sample", ("corner", "decks run", "core-seconds"), path)
    decks, seconds = {}, {}
    for number, cells in found["rows"]:
        corner = cells[found["head"].index("corner")]
        if corner in decks:
            raise BenchError(f"{path} line {number}: a second row of corner {corner!r}")
        decks[corner] = cell_value(found, cells, number, "decks run", int, path)
        seconds[corner] = cell_value(found, cells, number, "core-seconds", float, path)
    if "total" not in decks:
        raise BenchError(f"{path} line {found['line']}: the table of decks run has no total row")

    # Cost of a table point
    found = find_table(tables, "Cost of a table point", ("bare transient (s)", "ratio"), path)
    timed = next((column for column in ("deck (s)", "point (s)") if column in found["head"]), None)
    if timed is None:
        raise BenchError(f"{path} line {found['line']}: the table point costs have no column 'deck (s)' "
                         "or 'point (s)'")
    costs = {}
    for number, cells in found["rows"]:
        cell = cells[0].split(" ", 1)[0].removeprefix(CELL_PREFIX)
        if not cell:
            raise BenchError(f"{path} line {number}: a table point without a deck title")
        if cell in costs:
            raise BenchError(f"{path} line {number}: a second table point of {cell}")
        points = cell_value(found, cells, number, "points", int, path) if "points" in found["head"] else 1
        if points < 1:
            raise BenchError(f"{path} line {number}: a deck of {points} points")
        deck = cell_value(found, cells, number, timed, float, path)
        each = (cell_value(found, cells, number, "per point (s)", float, path)
                if "per point (s)" in found["head"] else per_point(deck, points))
        costs[cell] = {"title": cells[0], "ratio": cell_value(found, cells, number, "ratio", float, path),
                       "points": points, "per_point": each}
    if not costs:
        raise BenchError(f"{path} line {found['line']}: the table point costs have no rows")
    return {"decks": decks, "core_seconds": seconds, "costs": costs}


def run_figures(measured, points, windows):
    """The same figures for this run, taken from its measurements."""
    decks = {entry["corner"].name: entry["decks"] for entry in measured}
    seconds = {entry["corner"].name: entry["cpu"] for entry in measured}
    decks["total"], seconds["total"] = sum(decks.values()), sum(seconds.values())
    costs = {entry["title"].split(" ", 1)[0].removeprefix(CELL_PREFIX):
             {"title": entry["title"], "ratio": entry["ratio"], "points": entry["points"],
              "per_point": entry["per_point"]} for entry in points}
    return {"decks": decks, "core_seconds": seconds, "costs": costs, "windows": windows}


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


def report(run, sample, full, measured, points, workers, repeats, summary=None):
    head = ["corner", "FO4", "drive", "sizing", "screening", "constraints", "table points", "interior probes",
            "capacitance", "total"]
    cells = ", ".join(cell.removeprefix("sky130_fd_sc_hd__") for cell in run.every_cell)
    least, most = (sum(sum(counts[bound].values()) for _, counts in sample) for bound in ("least", "most"))
    lines = [f"# Bench of run {run.name}", "",
             f"Run file `{run.path}` ({cells}), {pool.ngspice_version()}, {workers} workers.", ""]
    if summary is None:
        lines += ["No base commit was given with `--before`, so the report has no comparison.", ""]
    else:
        lines += summary + [""]
    lines += ["## Planned decks", "",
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
              "A combinational cell's table points run a row to a deck, every load of one slew in one "
              "ngspice process. The deck timed here is the row of the middle slew of the cell's first arc. "
              "A flop's table point is its clock-to-Q deck at the middle slew and load. Each deck is rebuilt "
              "from the run's own sizing and screening, found in the run's cache and run through the pool "
              "with an empty cache. It is timed against a bare transient of the same deck without its "
              f"measurements, {repeats} times each, and the median of the paired ratios is given. The cost "
              "of a point is the deck's median time divided by its points.", ""]
    lines += table(["deck", "points", "deck (s)", "bare transient (s)", "ratio", "per point (s)"],
                   [[entry["title"], entry["points"], f"{entry['full']:.3f}", f"{entry['bare']:.3f}",
                     f"{entry['ratio']:.3f}", f"{entry['per_point']:.3f}"] for entry in points])
    return lines


def window_report(windows):
    return ["", "## Windows of the table points", "",
            "Every table and interior point deck of the fresh run is read as it finishes, its reruns "
            "included. A point's response is the later of its two edges' times from the input's start to "
            "the output passing 90% of its swing, and the run holds each window to "
            f"{arcdeck.WINDOW_LEAST} to {arcdeck.WINDOW_MOST} times it. A row point may come out longer "
            "than that, and it is then run again alone.", "",
            f"Of {windows['points']} point results, the largest window was {windows['largest']:.2f} times "
            f"the response, at {windows['where']}. {windows['rerun']} row points had no crossing in their row, "
            "and only their reruns alone are counted."]


def ratio_text(before, after, form):
    """The two values in a form, and after/before; a figure that one side lacks is none."""
    shown = [form.format(value) if value is not None else "none" for value in (before, after)]
    change = f"{after / before:.3f}" if before and after is not None else ""
    return shown + [change]


def comparison_rows(before, after):
    rows = []
    corners = list(dict.fromkeys(list(before["decks"]) + list(after["decks"])))
    corners.sort(key=lambda corner: corner == "total")
    for corner in corners:
        rows.append([f"decks run, {corner}"]
                    + ratio_text(before["decks"].get(corner), after["decks"].get(corner), "{:d}"))
    for corner in corners:
        rows.append([f"core-seconds, {corner}"]
                    + ratio_text(before["core_seconds"].get(corner), after["core_seconds"].get(corner), "{:.1f}"))

    # Table point costs by cell
    cells = list(dict.fromkeys(list(before["costs"]) + list(after["costs"])))
    for name, form, figure in (("ratio", "{:.3f}", "table point deck to a bare transient"),
                               ("per_point", "{:.3f}", "seconds a table point")):
        for cell in cells:
            values = [side["costs"][cell][name] if cell in side["costs"] else None for side in (before, after)]
            rows.append([f"{figure}, {cell}"] + ratio_text(*values, form))

    # Windows of the table points
    rows.append(["largest window to response"]
                + ratio_text(before["windows"]["largest"], after["windows"]["largest"], "{:.2f}"))
    rows.append(["deck of the largest window", before["windows"]["where"], after["windows"]["where"], ""])
    return rows


def comparison_report(before, after, after_name):
    """Figures of the base commit's bench and this one, both run by this invocation."""
    lines = ["## Before and after", "",
             f"The bench of commit {before['name']} ran first in this invocation, on the same machine, "
             "from an export of the commit with the current netlists, the same repeats and the same workers. "
             "Its full report is kept as `bench_before.md` beside this one. Each side times its own table "
             "point decks, so a cell's deck can hold one point on one side and a row on the other, and the "
             "seconds a table point are the figure to compare.", ""]
    lines += table(["figure", f"before ({before['name']})", f"after ({after_name})", "after/before"],
                   comparison_rows(before, after))
    return lines


def path_report(path_run, costs, repeats):
    if path_run is None:
        return ["", "## Path cases", "", "The run file names no path cases."]
    lines = ["", "## Path cases", "",
             f"`oglit paths` on the fresh build timed {len(path_run['records'])} cases and corners with "
             f"{path_run['decks']} decks, the path decks, the ramp chains' arc decks and "
             f"{path_run['trials']} slack trial decks together ({path_run['failed']} runs without a result), in "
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
    parser.add_argument("--keep", action="store_true", help="keep the temporary build folders")
    parser.add_argument("--before", metavar="REV",
                        help="also bench this older commit first, and compare its figures with this run's")
    args = parser.parse_args(argv)
    workers = int(os.environ.get("OGLIT_WORKERS", 0)) or os.cpu_count() or 1
    if args.repeats < 1:
        parser.error("--repeats must be at least 1")

    try:
        kit = Kit.open()
        run = runfile.load(args.runfile, kit)
        build = Path(args.build)

        # Bench the older commit first, so that both sides run on this machine in this invocation
        before = after_name = None
        if args.before:
            after_name = head_name()
            before = run_before(args.before, args.runfile, args.repeats, build, workers, args.keep)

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
            watcher = tablewindows.Watcher()
            with watcher.watching():
                measured = measure_run(run, folder, workers)
            windows = watcher.figures()
            log(f"largest window {windows['largest']:.2f} times the response of {windows['points']} "
                f"table points, at {windows['where']}")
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
            paths.CaseError, tablewindows.WindowError, BenchError) as error:
        print(f"oglit.bench: error: {error}", file=sys.stderr)
        return 2

    summary = None
    if before is not None:
        summary = comparison_report(before, run_figures(measured, points, windows), after_name)
    lines = report(run, sample, full, measured, points, workers, args.repeats, summary)
    lines += window_report(windows)
    lines += path_report(path_run, path_costs, args.repeats)
    path = build / "report" / "bench.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    log(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
