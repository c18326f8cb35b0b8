"""Deck counts and costs of a run."""

import argparse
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

from oglit import characterise, cli, grid, pool, runfile
from oglit.kit import Kit, KitError

REPEATS = 5


class BenchError(Exception):
    """A figure of the bench that could not be measured."""


def log(message):
    print(f"[bench] {message}", flush=True)


# Planned decks

@dataclasses.dataclass
class Tally:
    """Decks one corner plans, before window doublings and added slew points."""

    fo4: int = 0
    drive: int = 0
    sizing: int = 0
    screening: int = 0
    table_least: int = 0
    table_most: int = 0
    capacitance: int = 0
    estimated: list = dataclasses.field(default_factory=list)

    def add(self, other):
        for name in ("fo4", "drive", "sizing", "screening", "table_least", "table_most", "capacitance"):
            setattr(self, name, getattr(self, name) + getattr(other, name))
        self.estimated += other.estimated

    @property
    def least(self):
        return self.fo4 + self.drive + self.sizing + self.screening + self.table_least + self.capacitance

    @property
    def most(self):
        return self.fo4 + self.drive + self.sizing + self.screening + self.table_most + self.capacitance


def fo4_ladder(vdd):
    """Supplies at which grid.fo4 runs a deck on its way down from 1.80 V to vdd."""
    supplies = [grid.NOMINAL_VDD]
    level = grid.NOMINAL_VDD
    while level - grid.FO4_STEP_V > vdd + 1e-9:
        level = round(level - grid.FO4_STEP_V, 6)
        supplies.append(level)
    if abs(supplies[-1] - vdd) > 1e-9:
        supplies.append(vdd)
    return supplies


def grid_points():
    slews, loads = grid.THESIS_SLEWS_NS, grid.THESIS_LOADS_FF
    corners = characterise.corner_points(slews, loads)
    return len(slews) * len(loads), len(corners)


def flop_pins(view):
    """Pins that start a delay arc of a flop: its clock and its clear or preset."""
    names = [view.ff["clocked_on"]] + [view.ff[key] for key in ("clear", "preset") if key in view.ff]
    return [name.strip().lstrip("!") for name in names]


def cell_tally(setup, cell):
    """Decks of one cell at one corner, from its sensitising cubes and the thesis grid."""
    points, corners = grid_points()
    drive_loads = len(characterise.DRIVE_LOADS_FF)
    view = setup.view(cell)
    tally = Tally()

    # Count a flop's clock and clear arcs as single-state arcs
    # The flop flow is not written, so its plans cannot be asked for. Constraint searches
    # (setup, hold, recovery, removal) are left out because their step count is not known.
    if view.ff is not None:
        arcs = len(flop_pins(view))
        tally.drive = drive_loads * arcs
        tally.sizing = arcs
        tally.table_least = tally.table_most = arcs * points
        tally.capacitance = len(view.inputs)
        tally.estimated.append(cell)
        return tally

    # Count the combinational flow from its plans
    # The screening runs three grid corners; the fourth is the sizing run's own.
    plans = characterise.plans_for(setup, cell)
    tally.drive = drive_loads * len(plans)
    tally.sizing = sum(len(plan.assignments) for plan in plans)
    tally.screening = sum((corners - 1) * len(plan.assignments) for plan in plans if len(plan.assignments) > 1)
    tally.table_least = points * len(plans)
    tally.table_most = points * sum(min(len(plan.assignments), 2 * corners) for plan in plans)
    tally.capacitance = len(plans)
    return tally


def corner_setup(kit, corner, build):
    header = kit.header(kit.nearest_shipped(corner.process, corner.temperature, corner.vdd))
    models = (Path(build) / "models" / f"{corner.process}.spice").resolve()
    setup = characterise.Setup(corner, models, Path(build) / "netlists", Path(build), kit, header)
    nominal = characterise.Setup(cli.nominal_corner(corner), models, Path(build) / "netlists", Path(build),
                                 kit, header)
    return setup, nominal


def planned(kit, corners, cells, shared):
    """Tally per corner; with shared, decks that an earlier corner already ran are left out."""
    fo4_seen, drive_seen = set(), set()
    rows = []
    for corner in corners:
        setup, _ = corner_setup(kit, corner, "build")
        thresholds = tuple(sorted(setup.thresholds.items()))
        tally = Tally()

        # Count the FO4 ladder once per process, temperature and supply
        for supply in fo4_ladder(corner.vdd):
            key = (corner.process, corner.temperature, supply, thresholds)
            if key not in fo4_seen:
                tally.fo4 += 1
            if shared:
                fo4_seen.add(key)

        # Count the drive decks at 1.80 V once per process and temperature
        for cell in cells:
            counted = cell_tally(setup, cell)
            key = (corner.process, corner.temperature, cell, thresholds)
            if key in drive_seen:
                counted.drive = 0
            if shared:
                drive_seen.add(key)
            tally.add(counted)
        rows.append((corner, tally))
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
    and lands in its RUSAGE_CHILDREN; loky workers outlive the run and would hide theirs.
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
            "loads": result["loads_ff"],
        })
        log(f"{corner.name}: {rows[-1]['decks']} decks, {cpu:.1f} core-s of ngspice in {wall:.1f} s")
    return rows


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
    """A middle table point of each cell's first plan at the run's first corner, as the flow runs it."""
    corner = measured[0]["corner"]
    setup, _ = corner_setup(kit, corner, folder)
    slews = measured[0]["slews"]
    jobs = []
    for cell in run.cells:
        plan = characterise.plans_for(setup, cell)[0]
        loads = {(cell, plan.output): measured[0]["loads"][f"{cell}/{plan.output}"]}

        # Size the plan as the run did; its decks come from the run's cache
        misses = []
        if not characterise.size_arcs(setup, [plan], slews, loads, misses):
            raise BenchError(f"sizing {plan.label} failed: {misses}")
        key, sides = next(iter(plan.sizing)), plan.assignments[0]
        window = plan.sizing[key]["window"]
        axis = loads[(cell, plan.output)]
        slew, load = slews[len(slews) // 2], axis[len(axis) // 2]
        params = characterise.arc_params(setup, cell, plan.output, plan.arc, sides, slew, load, window)
        jobs.append(pool.Job(characterise.arc_deck, params, plan.label))
    return jobs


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


def report(run, sample, full, measured, points, workers, repeats):
    head = ["corner", "FO4", "drive", "sizing", "screening", "table points", "capacitance", "total"]

    def plan_rows(rows):
        result = []
        for corner, tally in rows:
            tables = (str(tally.table_least) if tally.table_least == tally.table_most
                      else f"{tally.table_least} to {tally.table_most}")
            total = str(tally.least) if tally.least == tally.most else f"{tally.least} to {tally.most}"
            result.append([corner.name, tally.fo4, tally.drive, tally.sizing, tally.screening, tables,
                           tally.capacitance, total])
        return result

    sample_least = sum(tally.least for _, tally in sample)
    sample_most = sum(tally.most for _, tally in sample)
    estimated = sorted({cell for _, tally in full for cell in tally.estimated})
    cells = ", ".join(cell.removeprefix("sky130_fd_sc_hd__") for cell in run.cells)
    lines = [f"# Bench of run {run.name}", "",
             f"Run file `{run.path}` ({cells}), {pool.ngspice_version()}, {workers} workers.", "",
             "## Planned decks", "",
             "The counts come from the same plan functions as the run, on the thesis grid of "
             f"{len(grid.THESIS_SLEWS_NS)} slews by {len(grid.THESIS_LOADS_FF)} loads. "
             "They leave out window doublings and the sizing pass that each added slew point repeats. "
             "The table points range from one side state per cube to every state the screening can keep.", "",
             "CI sample, with the decks that an earlier corner already ran left out:", ""]
    lines += table(head, plan_rows(sample))
    lines += ["", f"The CI sample plans {sample_least} to {sample_most} decks.", "",
              "Every corner alone with all six cells:", ""]
    lines += table(head, plan_rows(full))
    if estimated:
        names = ", ".join(cell.removeprefix("sky130_fd_sc_hd__") for cell in estimated)
        lines += ["", f"The flop flow is not written yet, so {names} is counted from its clock and clear "
                      "arcs as single-state arcs on the same grid, with one capacitance deck per input. "
                      "Its setup, hold, recovery and removal searches are not counted."]

    lines += ["", "## Fresh run of the CI sample", "",
              "Core-seconds are the user and system CPU time of the ngspice children, "
              "taken from RUSAGE_CHILDREN around each corner.", ""]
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
              f"A table point is one arc deck run through the pool with an empty cache. It is timed against "
              f"a bare transient of the same deck without its .measure lines, {repeats} times each, "
              "and the median of the paired ratios is given.", ""]
    lines += table(["arc", "point (s)", "bare transient (s)", "ratio"],
                   [[entry["title"], f"{entry['full']:.3f}", f"{entry['bare']:.3f}", f"{entry['ratio']:.3f}"]
                    for entry in points])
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
        sample = planned(kit, run.corners, run.cells, shared=True)
        every_cell = [f"sky130_fd_sc_hd__{cell}" for cell in runfile.CELLS]
        full = planned(kit, run.corners, every_cell, shared=False)
        for corner, tally in sample:
            log(f"{corner.name}: CI sample plans {tally.least} to {tally.most} decks")

        # Run the sample fresh and time a table point
        folder = fresh_build(build / "netlists")
        log(f"fresh build in {folder} with {workers} workers")
        try:
            measured = measure_run(run, folder, workers)
            points = point_cost(table_point(kit, run, measured, folder), folder / "points", args.repeats)
        finally:
            if args.keep:
                log(f"kept {folder}")
            else:
                shutil.rmtree(folder, ignore_errors=True)
    except (KitError, runfile.RunFileError, characterise.CharacteriseError, grid.GridError, pool.DeckError,
            BenchError) as error:
        print(f"oglit.bench: error: {error}", file=sys.stderr)
        return 2

    lines = report(run, sample, full, measured, points, workers, args.repeats)
    path = build / "report" / "bench.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    log(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
