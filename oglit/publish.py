"""Publish step"""

import copy
import fnmatch
import hashlib
import json
import os
import re
import shutil
import subprocess
from dataclasses import asdict, dataclass, field
from pathlib import Path

from oglit import configs, liberty

DECIDING = ("arcs", "reference")
FAILED = ("fail", "error")
MEDIANS = ("extracted", "plain")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
REPORTS = Path("build") / "signoff"


class PublishError(Exception):
    pass


@dataclass
class Miss:
    figure: str
    value: float | None
    bound: str
    text: str


@dataclass
class Publication:
    name: str
    twin: str
    report: str
    published: dict = field(default_factory=dict)
    corners_out: dict = field(default_factory=dict)
    cells_out: dict = field(default_factory=dict)
    reruns: dict = field(default_factory=dict)

    def record(self):
        return asdict(self)


def log(message):
    print(f"[oglit] {message}", flush=True)


def relative(path):
    return os.path.normpath(os.path.relpath(os.path.abspath(path)))


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# Read a signoff report

def read_report(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PublishError(f"{path}: no report; the signoff run wrote none") from None
    except OSError as error:
        raise PublishError(f"{path}: cannot read the report ({error.strerror})") from None
    try:
        report = json.loads(text)
    except ValueError as error:
        raise PublishError(f"{path}: not JSON ({error})") from None
    problem = shape_problem(report)
    if problem:
        raise PublishError(f"{path}: not a signoff report: {problem}")
    return report


def shape_problem(report):
    if not isinstance(report, dict):
        return "not an object"
    for key, kind in (("verdict", str), ("checks", dict), ("not_run", list), ("inputs", dict), ("figures", dict)):
        if not isinstance(report.get(key), kind):
            return f"no {key}"
    for name, result in report["checks"].items():
        if not isinstance(result, dict) or not isinstance(result.get("status"), str) \
                or not isinstance(result.get("items"), list):
            return f"check {name} has no status or items"
        for item in result["items"]:
            if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
                return f"an item of check {name} has no name, status or text"
    return None


def check_ran(report, path, names):
    for name in names:
        if name in report["not_run"]:
            raise PublishError(f"{path}: check {name} was not run")
        if name not in report["checks"]:
            raise PublishError(f"{path}: holds no check {name}")


def check_inputs(report, path, libraries):
    """The report judged exactly these files, {path: sha256}."""
    inputs = {os.path.normpath(key): value for key, value in report["inputs"].items()}
    for lib, digest in libraries.items():
        found = inputs.get(relative(lib))
        if found is None:
            raise PublishError(f"{path}: its inputs do not list {lib}, so it did not judge the library just written")
        if found != digest:
            raise PublishError(f"{path}: it judged another {lib} than the one just written "
                               f"(sha256 {str(found)[:12]}, written {digest[:12]}); run signoff again")


# Decide from the report

def arc_error(item):
    """Percent error of a table entry against the nearest ngspice value, or None."""
    table, measured = item.get("table_ps"), item.get("ngspice_ps")
    numbers = isinstance(measured, list) and measured and all(isinstance(value, (int, float)) for value in measured)
    if not isinstance(table, (int, float)) or not numbers:
        return None
    nearest = min(max(table, min(measured)), max(measured))
    return 100 * (table / nearest - 1) if nearest else None


def worst_arc(items):
    """The failed item furthest from ngspice. Items without figures rank last."""
    return max(items, key=lambda item: (arc_error(item) is not None, abs(arc_error(item) or 0)))


def arc_bound(limits):
    if "arc_error_pct" not in limits or "arc_error_ps" not in limits:
        return ""
    return f"{limits['arc_error_pct']}% or {limits['arc_error_ps']} ps"


def failed_cells(report, path, corners, cells, limits, skipped=()):
    """{corner: {cell: Miss}} of every cell with a failed arcs item; items of skipped corners are passed over."""
    result = report["checks"]["arcs"]
    if result["status"] == "n/a":
        raise PublishError(f"{path}: arcs judged nothing")
    counts, failed = {}, {}
    for item in result["items"]:
        parts = item["name"].split("/", 2)
        if len(parts) == 3 and parts[1] in skipped:
            continue
        owned = len(parts) == 3 and parts[0] in cells and parts[1] in corners
        if owned:
            counts[parts[0], parts[1]] = counts.get((parts[0], parts[1]), 0) + 1
        if item["status"] not in FAILED:
            continue
        if not owned:
            raise PublishError(f"{path}: arcs item {item['name']} failed and names no cell and corner "
                               f"of the run: {item['text']}")
        failed.setdefault((parts[0], parts[1]), []).append(item)

    misses = {}
    for (cell, corner), items in failed.items():
        worst = worst_arc(items)
        figure = worst["name"].split("/", 2)[2]
        text = (f"{len(items)} of {counts[cell, corner]} arcs items failed; worst {figure}: {worst['text']}")
        misses.setdefault(corner, {})[cell] = Miss(figure, arc_error(worst), arc_bound(limits), text)
    return misses


def reference_items(report, path, corners, skipped=()):
    """{corner: its items} of the reference check; items of skipped corners are passed over."""
    found = {}
    for item in report["checks"]["reference"]["items"]:
        corner = item["name"].split("/")[0]
        if corner in skipped:
            continue
        if corner in corners:
            found.setdefault(corner, []).append(item)
        elif item["status"] in FAILED:
            raise PublishError(f"{path}: reference item {item['name']} failed and names no corner of the run: "
                               f"{item['text']}")
    return found


def has_median(items):
    return any(item["name"].split("/", 1)[-1] in MEDIANS for item in items)


def failed_corner(items, corner, figures, limits):
    """The worst failed median or range item of a corner, or None."""
    failed = [item for item in items if item["status"] in FAILED]
    if not failed:
        return None

    def median(item):
        value = figures.get(f"kit_median_error_{corner}_{item['name'].split('/', 1)[-1]}_pct")
        return value if isinstance(value, (int, float)) else None

    worst = max(failed, key=lambda item: (median(item) is not None, median(item) or 0))
    kind = worst["name"].split("/", 1)[-1]
    if median(worst) is None:
        return Miss(worst["name"], None, "", worst["text"])
    bound = limits.get(f"reference_{kind}_pct")
    return Miss(f"kit_median_error_{corner}_{kind}_pct", median(worst), "" if bound is None else f"{bound}%",
                worst["text"])


def signed_medians(path):
    """Median signed error of each cell's delay and slew tables against the kit, {cell: {table: percent}}.

    Reads signoff's models/reference.CORNER.csv, one row per table entry with own_ps and kit_ps.
    Constraint rows are passed over, because the median that signoff judges leaves them out and a
    constraint may be zero or negative.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PublishError(f"{path}: no reference table; the signed medians can't be given") from None
    columns = lines[0].split(",") if lines else []
    if not {"cell", "table", "own_ps", "kit_ps"} <= set(columns):
        raise PublishError(f"{path}:1: header lacks cell, table, own_ps or kit_ps")
    errors = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise PublishError(f"{path}:{number}: {len(fields)} fields, the header has {len(columns)}")
        row = dict(zip(columns, fields))
        if row["table"] in CONSTRAINT_TABLES:
            continue
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except ValueError:
            raise PublishError(f"{path}:{number}: own_ps {row['own_ps']!r} or kit_ps {row['kit_ps']!r} "
                               "is not a number") from None
        if kit <= 0:
            raise PublishError(f"{path}:{number}: kit_ps {kit} is not positive")
        errors.setdefault(row["cell"], {}).setdefault(row["table"], []).append(100 * (own / kit - 1))
    if not errors:
        raise PublishError(f"{path}: no table entries")
    return {cell: {table: median(values) for table, values in tables.items()}
            for cell, tables in errors.items()}


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])


def medians_text(medians):
    cells = []
    for cell, tables in sorted(medians.items()):
        figures = ", ".join(f"{table} {value:+.1f}%" for table, value in sorted(tables.items()))
        cells.append(f"{cell.split('__')[-1]} {figures}")
    return "signed median against the kit by table: " + "; ".join(cells)


# Reference check of a candidate library

def reference_config(twin, corner, candidate, cells):
    table = {key: value for key, value in twin.corner(corner).items() if key != "lib"}
    table["lib"] = [relative(candidate)]
    library = dict(twin.library, cells=cells)
    name = f"{twin.name}-candidate-{corner}"
    return configs.text(f"Candidate library of {corner} for the reference check", name, twin.include, [table],
                        library)


def signoff_reference(twin, corner, candidate, cells, folder):
    """Run signoff's reference check on a candidate library; returns (report, its path)."""
    config = folder / "reference.toml"
    config.write_text(reference_config(twin, corner, candidate, cells))
    out = folder / "signoff"
    command = ["signoff", "run", relative(config), "--only", "reference", "--out", relative(out), "-j", "1"]
    log(f"{corner}: {' '.join(command)}")
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise PublishError("signoff is not on PATH") from None
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise PublishError(f"{' '.join(command)} exited with {done.returncode}; see {folder / 'signoff.log'}")
    path = out / "report.json"
    return read_report(path), path


# Publish

def check_twin_libs(twin, written, failed=()):
    """The twin reads exactly the internal libraries that the run wrote, and those of failed corners."""
    libs = twin.libs()
    for corner, lib in libs.items():
        if corner in failed and corner not in written:
            continue
        if corner not in written:
            raise PublishError(f"{twin.path}: corner {corner} reads {lib}, which this run did not write")
        if relative(lib) != relative(written[corner]["internal"]):
            raise PublishError(f"{twin.path}: corner {corner} reads {lib}, not {written[corner]['internal']}")
    for corner in written:
        if corner not in libs:
            raise PublishError(f"{twin.path}: no lib line for corner {corner}, which this run wrote")


def kept_cells(library, left_out):
    whole = {miss["cell"] for miss in library["misses"] if "arc" not in miss}
    return [cell["name"] for cell in library["cells"] if cell["name"] not in whole and cell["name"] not in left_out]


def publish(run, build, twin_exit, written, rerun=None, failed=(), path_misses=None):
    """Write the published libraries of a run from its twin's report.

    written holds, for each corner the run wrote, its library, internal path and sha256. rerun
    judges a candidate library's kit median, by default with signoff.
    """
    build = Path(build)
    rerun = rerun or signoff_reference
    twin = configs.read(run.internal)
    published_config = configs.read(run.published)
    path = REPORTS / twin.name / "report.json"
    check_twin_libs(twin, written, failed)

    # A corner that failed characterisation has no library, so the twin's items of it say nothing
    skipped = {corner for corner in failed if corner not in written}

    # Trust the twin's report
    if twin_exit not in (0, 1):
        raise PublishError(f"signoff run {run.internal} exited with {twin_exit}, so {path} can't be used")
    report = read_report(path)
    check_ran(report, path, DECIDING)
    check_inputs(report, path, {record["internal"]: record["sha256"] for record in written.values()})
    log(f"{path}: {report['verdict']}, judged the internal libraries of {len(written)} corners")

    # Read what missed
    corners = [corner.name for corner in run.corners if corner.name in written]
    cells_out = failed_cells(report, path, corners, run.every_cell, twin.limits, skipped)
    references = reference_items(report, path, corners, skipped)
    publication = Publication(published_config.name, str(run.internal), str(path))
    for corner in corners:
        miss = failed_corner(references.get(corner, []), corner, report["figures"], twin.limits)
        if miss:
            if miss.value is not None:
                table = path.parent / "models" / f"reference.{corner}.csv"
                miss.text += "; " + medians_text(signed_medians(table))
            publication.corners_out[corner] = miss

    # Leave out every corner where a timed path missed or could not be timed
    for corner, text in (path_misses or {}).items():
        if corner not in corners:
            continue
        if corner in publication.corners_out:
            publication.corners_out[corner].text += f"; timed paths also missed: {text}"
        else:
            publication.corners_out[corner] = Miss("timed paths", None, "10%", text)

    # Clear what an earlier step published
    for old in (build / "lib").glob("oglit_*.lib"):
        old.unlink()
    shutil.rmtree(build / "publish", ignore_errors=True)

    for corner in corners:
        left_out = cells_out.get(corner, {})
        if corner in publication.corners_out:
            miss = publication.corners_out[corner]
            if left_out:
                miss.text += f"; arcs also failed for {', '.join(sorted(left_out))}"
            log(f"{corner}: left out, {miss.figure} {miss.text}")
            continue

        # Write the candidate without the cells that missed
        library = copy.deepcopy(written[corner]["library"])
        for cell, miss in sorted(left_out.items()):
            library["misses"].append({"cell": cell, "reason": f"left out of the published library: {miss.text}"})
        kept = kept_cells(library, left_out)
        if not kept:
            publication.corners_out[corner] = Miss("cells", None, "", "every cell was left out: " + "; ".join(
                f"{cell}: {miss.text}" for cell, miss in sorted(left_out.items())))
            log(f"{corner}: left out, no cell is left")
            continue
        folder = build / "publish" / corner
        candidate = liberty.write(library, folder / f"oglit_{corner}.lib", published=True)

        # Judge the median again where a cell went
        if left_out and has_median(references.get(corner, [])):
            log(f"{corner}: {', '.join(sorted(left_out))} left out, so the kit median is judged again")
            again, again_path = rerun(twin, corner, candidate, kept, folder)
            check_ran(again, again_path, ["reference"])
            check_inputs(again, again_path, {candidate: sha256(candidate)})
            publication.reruns[corner] = str(again_path)
            items = reference_items(again, again_path, [corner]).get(corner, [])
            miss = failed_corner(items, corner, again["figures"], twin.limits)
            if miss:
                if miss.value is not None:
                    table = again_path.parent / "models" / f"reference.{corner}.csv"
                    miss.text += "; " + medians_text(signed_medians(table))
                miss.text = f"after leaving out {', '.join(sorted(left_out))}: {miss.text}"
                publication.corners_out[corner] = miss
                log(f"{corner}: left out, {miss.figure} {miss.text}")
                continue

        target = build / "lib" / f"oglit_{corner}.lib"
        shutil.copyfile(candidate, target)
        publication.published[corner] = str(target)
        publication.cells_out[corner] = left_out
        for cell, miss in sorted(left_out.items()):
            log(f"{corner}: {cell} left out, {miss.text}")
        log(f"{corner}: published {target} with {len(kept)} cells")
    return publication


# Published corners against the configuration and the samples

def published_corners(build):
    return sorted(path.name[len("oglit_"):-len(".lib")] for path in (Path(build) / "lib").glob("oglit_*.lib"))


def sample_pattern(config):
    """The committed pattern of the [[rebuilt]] entry of the published libraries, or None."""
    for entry in config.rebuilt:
        built, committed = entry.get("built", ""), entry.get("committed", "")
        if fnmatch.fnmatchcase("build/lib/oglit_corner.lib", built):
            if committed.count("*") != 1:
                raise PublishError(f"{config.path}: [[rebuilt]] committed {committed!r} needs exactly one *")
            return committed
    return None


def sample_corners(pattern):
    head, tail = pattern.split("*")
    shape = re.compile(re.escape(head) + r"(.+)" + re.escape(tail))
    return sorted(shape.fullmatch(path.as_posix())[1] for path in Path(".").glob(pattern))


GENERATOR = re.compile(r"Generated by oglit run \S+ \(OGLIT ([0-9a-f]+)(-dirty)?\)")


def sample_commits(paths):
    """The OGLIT commit that each committed sample names in its header; raise on a sample that names none."""
    commits = {}
    for path in paths:
        try:
            head = Path(path).read_text().splitlines()[:5]
        except OSError as error:
            raise PublishError(f"{path}: cannot read ({error.strerror})") from error
        found = next((GENERATOR.search(line) for line in head if GENERATOR.search(line)), None)
        if found is None:
            raise PublishError(f"{path}: the header names no OGLIT commit")
        commits[str(path)] = found.group(1) + (found.group(2) or "")
    return commits


def sample_edits(pattern):
    """Edits for committed samples that no single clean commit reproduces."""
    commits = sample_commits(sorted(Path(".").glob(pattern)))
    edits = [f"{path} names OGLIT {commit}, a tree with changes that no commit holds: regenerate the samples"
             f" with make samples from a clean tree" for path, commit in commits.items() if commit.endswith("-dirty")]
    if len(set(commits.values())) > 1:
        named = ", ".join(f"{path} {commit}" for path, commit in commits.items())
        edits.append(f"the samples name more than one OGLIT commit ({named}): regenerate them with make samples"
                     f" from a clean tree at one commit")
    return edits


def corner_edits(config, published, build):
    """The edits that bring the configuration and its samples to the published corners."""
    lines = set(config.lib_corners())
    pattern = sample_pattern(config)
    samples = set(sample_corners(pattern)) if pattern else None
    edits = []
    for corner in sorted(set(published) | lines | (samples or set())):
        built = Path(build) / "lib" / f"oglit_{corner}.lib"
        sample = pattern.replace("*", corner) if pattern else None
        row = f"{config.name}:liberty:{corner}/present"
        if corner in published and corner not in lines:
            copy_step = f" and copy {built} to {sample}" if samples is not None and corner not in samples else ""
            edits.append(f"corner {corner} was published: add a lib line for corner {corner} to {config.path}"
                         f"{copy_step}, then remove its pending row {row}")
        elif corner in published and samples is not None and corner not in samples:
            edits.append(f"corner {corner} was published: copy {built} to {sample}")
        elif corner not in published and corner in lines:
            remove = f" and remove {sample}" if samples is not None and corner in samples else ""
            edits.append(f"corner {corner} was not published: drop the lib line of corner {corner} "
                         f"from {config.path}{remove}")
        elif corner not in published and samples is not None and corner in samples:
            edits.append(f"corner {corner} was not published: remove {sample}")
    if pattern:
        edits += sample_edits(pattern)
    return edits
