"""Deck jobs, the ngspice runner and the result cache."""

import functools
import hashlib
import json
import os
import re
import shutil
import string
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from oglit import measure

DOUBLINGS = 3

_INCLUDE = re.compile(r'^\s*\.(?:include|lib)\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)

# ngspice skips a malformed element card with only a warning, so a garbled deck would still give figures
_FATAL = re.compile(r"^(?:Error on line|Error: unknown subckt|Error: .*not found|.*could not find|"
                    r"Fatal error|.*Unknown model|Error: circuit not parsed|"
                    r"Warning: .* is not a valid .* line, ignored)", re.IGNORECASE | re.MULTILINE)


class DeckError(Exception):
    """A deck that did not run to a full set of measurements."""


@dataclass
class Deck:
    """A rendered deck: its text and the measurements it must yield."""

    title: str
    text: str
    names: list
    window: float = 0.0
    check: object = None
    optional: tuple = ()


@dataclass
class Job:
    """A deck builder and its parameters; builder(params) returns a Deck."""

    builder: object
    params: dict = field(default_factory=dict)
    label: str = ""


@functools.lru_cache(maxsize=1)
def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    if done.returncode != 0 or "ngspice" not in done.stdout:
        raise DeckError(f"ngspice --version failed: {done.stdout}{done.stderr}")
    found = re.search(r"ngspice-\S+", done.stdout)
    if not found:
        raise DeckError(f"ngspice --version printed no version: {done.stdout}")
    return found.group(0)


def render(template, **values):
    """Fill a deck template from oglit/decks; every placeholder must be given."""
    path = Path(__file__).with_name("decks") / template
    return string.Template(path.read_text()).substitute(values)


def included_files(text):
    return [Path(name) for name in _INCLUDE.findall(text)]


def cache_key(text):
    """SHA-256 of the deck, every file it includes and the ngspice version."""
    digest = hashlib.sha256()
    # Hash included files by content and name only, so that a copy of the project hits the cache
    digest.update(_INCLUDE.sub(lambda hit: hit.group(0).replace(hit.group(1), Path(hit.group(1)).name),
                               text).encode())
    for path in included_files(text):
        if not path.is_file():
            raise DeckError(f"deck includes {path}, which does not exist")
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def run_deck(deck, build):
    """Run one deck in a run folder of its own, or read its result from the cache."""
    build = Path(build)
    key = cache_key(deck.text)
    cache = build / "cache" / key[:2]
    result_path = cache / f"{key}.json"
    if result_path.is_file():
        values = json.loads(result_path.read_text())
        values["_deck"] = str(cache / f"{key}.sp")
        values["_cached"] = True
        return values

    runs = build / "runs" / f"worker{os.getpid()}"
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=key[:12] + "_", dir=runs))
    deck_path = folder / "deck.sp"
    log_path = folder / "ngspice.log"
    deck_path.write_text(deck.text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    where = f"deck {deck_path} (log {log_path})"
    if done.returncode != 0:
        raise DeckError(f"{where}: ngspice exited with {done.returncode}")
    fatal = _FATAL.search(text)
    if fatal:
        raise DeckError(f"{where}: {fatal.group(0).strip()}")
    try:
        values = measure.parse(text, deck.names, str(log_path), deck.optional)
    except measure.MeasureError as error:
        raise MeasureMissing(f"{where}: {error}", deck_path, log_path) from None

    cache.mkdir(parents=True, exist_ok=True)
    (cache / f"{key}.sp").write_text(deck.text)
    scratch = result_path.with_suffix(".tmp")
    scratch.write_text(json.dumps(values, sort_keys=True))
    scratch.replace(result_path)
    shutil.rmtree(folder, ignore_errors=True)
    values["_deck"] = str(cache / f"{key}.sp")
    return values


class MeasureMissing(DeckError):
    """A deck that ran but lacked a measurement."""

    def __init__(self, message, deck_path=None, log_path=None):
        super().__init__(message)
        self.deck_path = deck_path
        self.log_path = log_path


def run_job(job, build):
    """Run a job, doubling its window while a required crossing is missing."""
    params = dict(job.params)
    for attempt in range(DOUBLINGS + 1):
        deck = job.builder(params)
        try:
            values = run_deck(deck, build)
            if deck.check is not None:
                try:
                    deck.check(params, values)
                except measure.MeasureError as error:
                    raise MeasureMissing(f"deck {values['_deck']}: {error}") from None
        except MeasureMissing as error:
            if "window" not in params or attempt == DOUBLINGS:
                if "window" in params:
                    raise DeckError(f"{error} after {DOUBLINGS} window doublings") from None
                raise
            params["window"] = params["window"] * 2
            continue
        values["_window"] = params.get("window", 0.0)
        values["_doublings"] = attempt
        return values
    raise AssertionError("unreachable")


def _guarded(job, build):
    try:
        return run_job(job, build)
    except DeckError as error:
        return error


PROGRESS_STEPS = 10


class Progress:
    """Decks done of decks planned, printed at every tenth of a stage."""

    def __init__(self, stage, planned, steps=PROGRESS_STEPS, out=None):
        self.stage = stage
        self.planned = planned
        self.steps = steps
        self.out = out or sys.stdout
        self.done = 0
        self.failed = 0
        self.cached = 0
        self.printed = 0
        self.say(f"{planned} deck{'s' if planned != 1 else ''} planned")

    def say(self, text):
        if self.stage:
            print(f"[oglit] {self.stage}: {text}", file=self.out, flush=True)

    def add(self, result):
        self.done += 1
        if isinstance(result, Exception):
            self.failed += 1
        elif result.get("_cached"):
            self.cached += 1
        # Print only the last count of a stage smaller than the step count
        mark = self.done * self.steps // self.planned
        if self.planned < self.steps and self.done < self.planned:
            mark = 0
        if mark > self.printed:
            self.printed = mark
            self.say(f"{self.done} of {self.planned} decks done ({self.cached} from the cache, "
                     f"{self.failed} failed)")


def run_jobs(jobs, build, workers=None, stage=None):
    """Run jobs in the pool; a failed job comes back as its DeckError, never a value.

    With a stage name, the count of decks done is printed as they finish.
    """
    jobs = list(jobs)
    if not jobs:
        return []
    progress = Progress(stage, len(jobs))
    workers = workers or int(os.environ.get("OGLIT_WORKERS", 0)) or os.cpu_count() or 1
    if workers == 1 or len(jobs) == 1:
        results = []
        for job in jobs:
            results.append(_guarded(job, build))
            progress.add(results[-1])
        return results
    from joblib import Parallel, delayed
    backend = os.environ.get("OGLIT_BACKEND", "loky")
    parallel = Parallel(n_jobs=workers, backend=backend, return_as="generator")
    results = []
    for result in parallel(delayed(_guarded)(job, str(build)) for job in jobs):
        results.append(result)
        progress.add(result)
    return results
