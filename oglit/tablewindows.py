"""Windows of the table points a run ran."""

import contextlib
import json
import math
import runpy
import sys
from pathlib import Path
from unittest import mock

# The table steps of characterise, and their reruns ("tables alone", "tables resized", ...)
TABLE_STEPS = ("tables", "interior points")

# Input edges start at this share of the window, the second half a window later
EDGE_START = 0.02


class WindowError(Exception):
    """A table point whose window or response cannot be read."""


def log(message):
    print(f"[tablewindows] {message}", flush=True)


def table_stage(stage):
    """Whether a run_jobs stage name, "{corner} {step}", belongs to a table step."""
    if not stage or " " not in stage:
        return False
    step = stage.split(" ", 1)[1]
    return any(step == name or step.startswith(name + " ") for name in TABLE_STEPS)


def number(values, key, where):
    """A measured value or None; a missing or non-numeric one is an error."""
    if key not in values:
        raise WindowError(f"{where}: no {key}")
    value = values[key]
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WindowError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def response(window, first, second):
    """Later of the two edges' times from input start to the output passing 90% of its swing."""
    start = EDGE_START * window
    return max(first - start, second - start - window / 2)


class Watcher:
    """Largest ratio of window to measured response over the table points that a run ran.

    Every deck that ran counts, so a row point whose check sent it to a rerun alone counts twice.
    """

    def __init__(self):
        self.points = 0
        self.rerun = 0
        self.largest = None
        self.where = None

    def take(self, window, first, second, title, where):
        if window is None or not window > 0:
            raise WindowError(f"{where}: window {window!r} is not a positive time")
        measured = response(window, first, second)
        if not measured > 0:
            raise WindowError(f"{where}: response {measured:.4g} s is not positive")
        ratio = window / measured
        self.points += 1
        if self.largest is None or ratio > self.largest:
            self.largest, self.where = ratio, title

    def record(self, job, result):
        """Take the window and response of every point of one job's result."""
        deck = result.get("_deck", "(not cached)")
        points = job.params.get("points")
        if points is None:
            title = job.params.get("title", deck)
            where = f"deck {deck} ({title})"
            first, second = number(result, "z1", where), number(result, "z2", where)
            if first is None or second is None:
                raise WindowError(f"{where}: a finished point has no crossing")
            self.take(number(result, "_window", where), first, second, title, where)
            return

        for index, params in enumerate(points):
            title = params.get("title", f"point {index}")
            where = f"deck {deck} point {index} ({title})"
            first = number(result, f"z1_{index}", where)
            second = number(result, f"z2_{index}", where)
            window = number(params, "window", where)

            # The run repeats such a point alone, and that rerun is recorded as a deck of its own
            if first is None or second is None or (window and response(window, first, second) <= 0):
                self.rerun += 1
                continue
            self.take(window, first, second, title, where)

    def wrap(self, original):
        def run_jobs(jobs, build, workers=None, stage=None):
            jobs = list(jobs)
            results = original(jobs, build, workers=workers, stage=stage)
            if table_stage(stage):
                for job, result in zip(jobs, results):
                    if not isinstance(result, Exception):
                        self.record(job, result)
            return results
        return run_jobs

    @contextlib.contextmanager
    def watching(self):
        """Watch every job that oglit.arcdeck hands to run_jobs."""
        from oglit import arcdeck
        with mock.patch.object(arcdeck, "run_jobs", self.wrap(arcdeck.run_jobs)):
            yield self

    def figures(self):
        if not self.points:
            raise WindowError("no table point finished under the watcher, so there is no window ratio")
        return {"points": self.points, "rerun": self.rerun, "largest": self.largest, "where": self.where}


def main(argv=None):
    """Run oglit.bench of the oglit package on the path under the watcher and write its figures."""
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) < 2 or argv[1] != "--":
        print("usage: tablewindows.py OUT.json -- RUNFILE [oglit.bench options]", file=sys.stderr)
        return 2
    out, arguments = Path(argv[0]), argv[2:]

    # Load the package that the path gives, which may be an older tree's
    import oglit
    package = Path(oglit.__file__).resolve().parent
    log(f"watching the table points of {package}")

    # Run the bench as its own program under the watcher
    watcher = Watcher()
    sys.argv = ["oglit.bench", *arguments]
    code = None
    try:
        with watcher.watching():
            runpy.run_module("oglit.bench", run_name="__main__", alter_sys=True)
    except SystemExit as stop:
        code = stop.code
    except WindowError as error:
        print(f"tablewindows: error: {error}", file=sys.stderr)
        return 2
    if code is not None and not isinstance(code, int):
        print(code, file=sys.stderr)
        return 1
    if code:
        return code

    # Check the figures before writing them
    try:
        figures = watcher.figures()
    except WindowError as error:
        print(f"tablewindows: error: {error}", file=sys.stderr)
        return 2

    # Write the figures
    figures["package"] = str(package)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(figures, indent=2) + "\n")
    log(f"{figures['points']} table points, largest window {figures['largest']:.3f} times the response "
        f"at {figures['where']}; wrote {out}")
    return 0


if __name__ == "__main__":
    # Drop this file's own folder from the path, so that its neighbours cannot load as top-level modules
    here = Path(__file__).resolve().parent
    sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != here]
    sys.exit(main())
