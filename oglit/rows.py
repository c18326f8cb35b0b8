"""Rows of table points in one ngspice run"""

import functools
import re
from dataclasses import dataclass

from oglit import measure
from oglit.pool import Deck, DeckError, Job

_DRIVE = re.compile(r"^vdrive\s+\S+\s+\S+\s+pwl\s*\((.*)\)\s*$", re.IGNORECASE)
_LOAD = re.compile(r"^cload\s+\S+\s+\S+\s+(\S+)\s*$", re.IGNORECASE)
_TRAN = re.compile(r"^\.tran\s+(.*\S)\s*$", re.IGNORECASE)
_MEASURE = re.compile(r"^\.meas(?:ure)?\s+tran\s+([a-z_][a-z0-9_]*)\s+(.*\S)\s*$", re.IGNORECASE)


class RowError(DeckError):
    """A row whose points cannot share one deck, or whose values cannot be split by point."""


@dataclass
class Point:
    """The parts of one point's own deck that change along a row."""

    drive: str
    load: str
    drive_line: str
    load_line: str
    tran: str
    measures: list
    frame: list
    control: list


def point_parts(text, where):
    """Split a single-point arc deck into what varies along a row and the frame that must not."""
    lines = text.splitlines()
    frame, control, measures = [], [], []
    drive = load = tran = drive_line = load_line = None
    inside = False
    for number, line in enumerate(lines[1:], start=2):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered == ".control":
            inside = True
            continue
        if lowered == ".endc":
            inside = False
            continue
        if inside:
            if lowered == "run":
                control.append(None)
            elif lowered != "quit":
                if None in control:
                    raise RowError(f"{where} line {number}: a row deck takes no command after run "
                                   f"({stripped})")
                control.append(stripped)
            continue
        if _DRIVE.match(stripped):
            drive, drive_line = _DRIVE.match(stripped).group(1).strip(), line
            frame.append("<drive>")
        elif _LOAD.match(stripped):
            load, load_line = _LOAD.match(stripped).group(1), line
            frame.append("<load>")
        elif _TRAN.match(stripped):
            if tran is not None:
                raise RowError(f"{where} line {number}: a second .tran")
            tran = _TRAN.match(stripped).group(1)
        elif _MEASURE.match(stripped):
            measures.append(_MEASURE.match(stripped).groups())
        elif lowered.startswith(".meas"):
            raise RowError(f"{where} line {number}: a row deck takes transient measurements only ({stripped})")
        else:
            frame.append(line)
    for name, value in (("input source Vdrive", drive), ("load Cload", load), (".tran line", tran)):
        if value is None:
            raise RowError(f"{where}: no {name}")
    if None not in control:
        raise RowError(f"{where}: the control block has no run")
    return Point(drive, load, drive_line, load_line, tran, measures, frame,
                 [line for line in control if line is not None])


def row_title(points):
    """The first point's title without its load, and the number of loads."""
    return f"{points[0]['title'].rsplit(' load ', 1)[0]} loads {len(points)}"


def row_deck(builder, params):
    """Points of one row in one deck, each a transient from its own operating point.

    Each point k alters the input ramp and the load to its own, runs its own transient and
    measures name_k. Every measurement may fail, so that one point's missing crossing leaves
    the others' values readable; a value that ngspice printed garbled, or did not print, is an error.
    """
    title = params["title"]
    decks = [builder(point) for point in params["points"]]
    parts = [point_parts(deck.text, f"row {title} point {number}") for number, deck in enumerate(decks)]
    for number, part in enumerate(parts[1:], start=1):
        if part.frame != parts[0].frame or part.control != parts[0].control:
            extra = next((line for line in part.frame + part.control
                          if line not in parts[0].frame + parts[0].control), "their order")
            raise RowError(f"row {title}: point {number} differs from point 0 in more than its ramp, load, "
                           f"transient and measurements ({extra})")

    # Frame of the first point, with its ramp and load
    first = parts[0]
    body = []
    for line in first.frame:
        body.append({"<drive>": first.drive_line, "<load>": first.load_line}.get(line, line))
    while body and not body[-1].strip():
        body.pop()
    if body and body[-1].strip().lower() == ".end":
        body.pop()

    # One transient per point
    commands = list(first.control)
    optional = []
    for number, (deck, part) in enumerate(zip(decks, parts)):
        commands.append(f"* point {number}: {deck.title}")
        commands.append(f"alter @vdrive[pwl] = [ {part.drive} ]")
        commands.append(f"alter @cload[capacitance] = {part.load}")
        commands.append(f"tran {part.tran}")
        commands += [f"meas tran {name}_{number} {rest}" for name, rest in part.measures]
        commands.append("destroy all")
        optional += [f"{name}_{number}" for name in list(deck.names) + list(deck.optional)]
    for number, (deck, part) in enumerate(zip(decks, parts)):
        lacking = [name for name in list(deck.names) + list(deck.optional)
                   if name.lower() not in {own.lower() for own, _ in part.measures}]
        if lacking:
            raise RowError(f"row {title} point {number}: no measurement line for {', '.join(lacking)}")
    text = "\n".join([f"* OGLIT arc row {title}", *body, ".control", *commands, "quit", ".endc", ".end", ""])
    return Deck(title, text, [], 0.0, None, optional=tuple(optional))


def row_job(jobs, label=""):
    """One job for the point jobs of a row; all of them must share one deck builder."""
    builders = {job.builder for job in jobs}
    if len(builders) != 1:
        raise RowError(f"row of {len(jobs)} points mixes {len(builders)} deck builders")
    points = [job.params for job in jobs]
    return Job(functools.partial(row_deck, jobs[0].builder), {"title": row_title(points), "points": points},
               label or jobs[0].label)


class Missing(Exception):
    """A point of a row whose crossing is missing; it is run again alone."""


def point_result(job, values, number):
    """Values of point number of a row, checked as its own deck would be.

    Raises Missing when a measurement failed or the point's check finds one missing,
    and a DeckError naming the row deck for anything else its check rejects.
    """
    deck = job.builder(job.params)
    where = f"deck {values.get('_deck', '(not cached)')} point {number}"
    result = {}
    for name in list(deck.names) + list(deck.optional):
        key = f"{name}_{number}".lower()
        if key not in values:
            raise RowError(f"{where}: measurement {name} is missing")
        result[name.lower()] = values[key]
    failed = [name for name in deck.names if result[name.lower()] is None]
    if failed:
        raise Missing(f"{where}: measurement failed: {', '.join(failed)}")
    if deck.check is not None:
        try:
            deck.check(job.params, result)
        except measure.MeasureError as error:
            raise Missing(f"{where}: {error}") from None
        except DeckError as error:
            # Keep the error's own type and fields (a long window carries its measured response)
            error.args = (f"{where}: {error}",) + error.args[1:]
            raise
    result.update(_deck=values.get("_deck"), _window=job.params.get("window", 0.0), _doublings=0, _row=number)
    if values.get("_cached"):
        result["_cached"] = True
    return result


def run_rows(rows, run, stage, alone=()):
    """Run rows of point jobs, one deck a row, and return their results and failures by point key.

    rows maps a row key to {point key: Job}; run(jobs, stage) runs keyed jobs and returns
    (done, failed), as arcdeck.run_grid does. A row of one point runs as its own deck.
    A point whose crossing is missing in its row deck is run again alone from its own
    window, through the pool's window doublings, so its windows and their limit are those
    of a point that never shared a deck. So is a point whose check raised one of the error
    types in alone, so that run handles it as it would a point of its own (run_grid sizes a
    long window afresh). Returns done, failed and the keys run alone.
    """
    jobs, members = {}, {}
    for row_key, points in rows.items():
        if len(points) == 1:
            (point_key, job), = points.items()
            jobs[("point", point_key)] = job
        else:
            jobs[("row", row_key)] = row_job(list(points.values()))
            members[("row", row_key)] = points
    ran, broken = run(jobs, stage)

    done, failed, again = {}, {}, {}
    for key in jobs:
        if key[0] == "point":
            if key in broken:
                failed[key[1]] = broken[key]
            else:
                done[key[1]] = ran[key]
            continue
        for number, (point_key, job) in enumerate(members[key].items()):
            if key in broken:
                failed[point_key] = broken[key]
                continue
            try:
                done[point_key] = point_result(job, ran[key], number)
            except Missing:
                again[point_key] = job
            except alone:
                again[point_key] = job
            except DeckError as error:
                failed[point_key] = error

    # Run each point with a missing crossing alone
    if again:
        ran, broken = run(again, f"{stage} alone")
        done.update(ran)
        failed.update(broken)
    return done, failed, sorted(again, key=str)
