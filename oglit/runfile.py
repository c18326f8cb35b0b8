"""Run files."""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from oglit.kit import LIBRARY, Kit, KitError, corner_name, parse_corner_name

CELLS = ("dfrtp_4", "o311ai_2", "mux4_1", "fa_2", "dlygate4sd3_1", "clkinv_8")
TEMPERATURE_RANGE = (-40.0, 125.0)
TOP_KEYS = ("name", "process", "temperature", "supplies", "corner", "cells", "samples", "seed", "signoff", "paths")
CORNER_KEYS = ("process", "temperature", "vdd")
CORNER_OPTIONAL_KEYS = ("cells",)
SIGNOFF_KEYS = ("published", "internal")
PATHS_KEYS = ("cases", "corners")


class RunFileError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    temperature: float
    vdd: float
    extrapolated: bool
    cells: tuple[str, ...] | None = None
    name: str = field(init=False)

    def __post_init__(self):
        object.__setattr__(self, "name", corner_name(self.process, self.temperature, self.vdd))


@dataclass(frozen=True)
class RunFile:
    name: str
    path: Path
    cells: list[str]
    samples: int
    seed: int
    corners: list[Corner]
    published: str | None = None
    internal: str | None = None
    cases: list[Path] = field(default_factory=list)
    path_corners: list[str] = field(default_factory=list)

    def cells_at(self, corner: Corner) -> list[str]:
        """The cells characterised at a corner: its own list where it gives one, else the run's."""
        return list(corner.cells) if corner.cells is not None else list(self.cells)

    @property
    def every_cell(self) -> list[str]:
        """Every cell that some corner characterises, in the run's order and then the corners'."""
        result = list(self.cells)
        for corner in self.corners:
            result += [cell for cell in self.cells_at(corner) if cell not in result]
        return result


# Key lines

_TABLE_HEADER = re.compile(r"^\s*\[\[?\s*([A-Za-z0-9_.\"' -]+?)\s*\]\]?\s*(?:#.*)?$")


def _find_line(text: str, key: str, table: str | None = None, index: int = 0) -> int | None:
    """Line of a top-level key, or of a key in the index-th [[table]] (its header line when key is empty)."""
    quoted = re.escape(key)
    assignment = re.compile(rf"^\s*(?:{quoted}|\"{quoted}\"|'{quoted}')\s*[=.]")
    current = None
    seen = -1
    for number, line in enumerate(text.splitlines(), start=1):
        header = _TABLE_HEADER.match(line)
        if header:
            current = header[1].strip("\"'")
            if table is None and current == key:
                return number
            if table is not None and current == table:
                seen += 1
                if not key and seen == index:
                    return number
            continue
        in_place = current is None if table is None else (current == table and seen == index)
        if in_place and key and assignment.match(line):
            return number
    return None


class _Checker:
    def __init__(self, path: Path, text: str):
        self.path = path
        self.text = text

    def fail(self, key: str, problem: str, table: str | None = None, index: int | None = 0):
        if table is None:
            line = _find_line(self.text, key)
            label = key
        else:
            line = _find_line(self.text, key, table, index or 0) or _find_line(self.text, "", table, index or 0)
            label = f"{table}.{key}" if index is None else f"{table}[{index + 1}].{key}"
        where = f"line {line}" if line is not None else "line not found"
        raise RunFileError(f"{self.path}: {where}: key '{label}': {problem}")

    def temperature(self, value, key: str, table: str | None = None, index: int = 0) -> float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(key, f"temperature {value!r} is not a number", table, index)
        if value != round(value):
            self.fail(key, f"temperature {value!r} is not a whole number of degrees", table, index)
        return float(value)

    def supply(self, value, key: str, table: str | None = None, index: int = 0) -> float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            self.fail(key, f"supply {value!r} is not a positive number of volts", table, index)
        return float(value)

    def count(self, value, key: str) -> int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            self.fail(key, f"{value!r} is not a non-negative integer")
        return value

    def cells(self, value, key: str, table: str | None = None, index: int = 0) -> list[str]:
        if not isinstance(value, list) or not value:
            self.fail(key, "expected a non-empty list of cell names", table, index)
        for cell in value:
            if cell not in CELLS:
                self.fail(key, f"unknown cell {cell!r} (known cells: {', '.join(CELLS)})", table, index)
            if value.count(cell) > 1:
                self.fail(key, f"cell {cell!r} is listed twice", table, index)
        return value

    def configuration(self, value, key: str) -> str:
        if not isinstance(value, str) or not value.endswith(".toml") or value.startswith("/"):
            self.fail(key, f"{value!r} is not the relative path of a signoff configuration (.toml)", "signoff", None)
        return value

    def process(self, value, processes: list[str], key: str, table: str | None = None, index: int = 0) -> str:
        if not isinstance(value, str) or value not in processes:
            self.fail(key, f"process {value!r} is not one the kit models define ({', '.join(processes)})", table, index)
        return value

    def corner(self, process: str, temperature: float, vdd: float, key: str,
               table: str | None = None, index: int = 0) -> Corner:
        low, high = TEMPERATURE_RANGE
        try:
            return Corner(process, temperature, vdd, extrapolated=not low <= temperature <= high)
        except ValueError as error:
            self.fail(key, str(error), table, index)


def load(path: str | Path, kit: Kit | None = None) -> RunFile:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise RunFileError(f"{path}: cannot read run file: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise RunFileError(f"{path}: not UTF-8 text: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RunFileError(f"{path}: not valid TOML: {error}") from None
    check = _Checker(path, text)

    # Refuse unknown keys
    for key in data:
        if key not in TOP_KEYS:
            check.fail(key, f"unknown key (known keys: {', '.join(TOP_KEYS)})")
    for key in ("name", "samples", "seed"):
        if key not in data:
            raise RunFileError(f"{path}: key '{key}' is missing")

    # Check the name, sample count and seed
    name = data["name"]
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9][A-Za-z0-9_.-]*", name):
        check.fail("name", f"{name!r} is not a name of letters, digits, '_', '.' and '-'")
    samples = check.count(data["samples"], "samples")
    seed = check.count(data["seed"], "seed")

    # Check the cell list
    cells = check.cells(data.get("cells", list(CELLS)), "cells")

    # Choose between a supply sweep and a corner list
    has_supplies = "supplies" in data
    has_corners = "corner" in data
    if has_supplies and has_corners:
        check.fail("supplies", "give either 'supplies' or [[corner]] tables, not both")
    if not has_supplies and not has_corners:
        raise RunFileError(f"{path}: key 'supplies': give either 'supplies' or [[corner]] tables")

    if kit is None:
        try:
            kit = Kit.open()
        except KitError as error:
            raise RunFileError(f"{path}: cannot check the process against the kit: {error}") from None
    processes = kit.processes()

    corners = []
    if has_supplies:
        for key in ("process", "temperature"):
            if key not in data:
                raise RunFileError(f"{path}: key '{key}' is missing, and a supply sweep needs it")
        process = check.process(data["process"], processes, "process")
        temperature = check.temperature(data["temperature"], "temperature")
        supplies = data["supplies"]
        if not isinstance(supplies, list) or not supplies:
            check.fail("supplies", "expected a non-empty list of supplies in volts")
        for value in supplies:
            vdd = check.supply(value, "supplies")
            corners.append(check.corner(process, temperature, vdd, "supplies"))
    else:
        for key in ("process", "temperature"):
            if key in data:
                check.fail(key, "a run file with [[corner]] tables gives this in each corner")
        tables = data["corner"]
        if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
            check.fail("corner", "expected one or more [[corner]] tables")
        for index, table in enumerate(tables):
            for key in table:
                if key not in CORNER_KEYS + CORNER_OPTIONAL_KEYS:
                    known = ", ".join(CORNER_KEYS + CORNER_OPTIONAL_KEYS)
                    check.fail(key, f"unknown key (known keys: {known})", "corner", index)
            for key in CORNER_KEYS:
                if key not in table:
                    check.fail(key, "key is missing", "corner", index)
            process = check.process(table["process"], processes, "process", "corner", index)
            temperature = check.temperature(table["temperature"], "temperature", "corner", index)
            vdd = check.supply(table["vdd"], "vdd", "corner", index)
            corner = check.corner(process, temperature, vdd, "vdd", "corner", index)
            if "cells" in table:
                own = check.cells(table["cells"], "cells", "corner", index)
                corner = Corner(process, temperature, vdd, corner.extrapolated,
                                tuple(f"{LIBRARY}__{cell}" for cell in own))
            corners.append(corner)

    # Refuse a corner given twice
    corner_names = [corner.name for corner in corners]
    for index, corner_label in enumerate(corner_names):
        if corner_names.index(corner_label) != index:
            if has_supplies:
                check.fail("supplies", f"corner {corner_label} is given twice")
            check.fail("vdd", f"corner {corner_label} is given twice", "corner", index)

    # Read the signoff pair
    published = internal = None
    if "signoff" in data:
        table = data["signoff"]
        if not isinstance(table, dict):
            check.fail("signoff", "expected a [signoff] table with published and internal")
        for key in table:
            if key not in SIGNOFF_KEYS:
                check.fail(key, f"unknown key (known keys: {', '.join(SIGNOFF_KEYS)})", "signoff", None)
        for key in SIGNOFF_KEYS:
            if key not in table:
                check.fail(key, "key is missing", "signoff", None)
        published = check.configuration(table["published"], "published")
        internal = check.configuration(table["internal"], "internal")
        if published == internal:
            check.fail("internal", "the internal twin must be another file than the published configuration", "signoff", None)

    # Find the path cases and the corners that time them
    cases, path_corners = [], []
    if "paths" in data:
        table = data["paths"]
        if not isinstance(table, dict):
            check.fail("paths", "expected a [paths] table with cases and, optionally, corners")
        for key in table:
            if key not in PATHS_KEYS:
                check.fail(key, f"unknown key (known keys: {', '.join(PATHS_KEYS)})", "paths", None)
        if "cases" not in table:
            check.fail("cases", "key is missing", "paths", None)
        patterns = table["cases"]
        if not isinstance(patterns, list) or not patterns or not all(isinstance(item, str) for item in patterns):
            check.fail("cases", "expected a non-empty list of path case files or patterns", "paths", None)
        for pattern in patterns:
            if pattern.startswith("/"):
                check.fail("cases", f"{pattern!r} is not a relative path", "paths", None)
            found = sorted(Path().glob(pattern))
            if not found:
                check.fail("cases", f"no path case matches {pattern!r}", "paths", None)
            cases += [case for case in found if case not in cases]
        path_corners = list(corner_names)
        if "corners" in table:
            wanted = table["corners"]
            if not isinstance(wanted, list) or not wanted or not all(isinstance(item, str) for item in wanted):
                check.fail("corners", "expected a non-empty list of corner names", "paths", None)
            for corner_label in wanted:
                if corner_label not in corner_names:
                    check.fail("corners", f"corner {corner_label} is not one of the run's "
                                          f"({', '.join(corner_names)})", "paths", None)
            path_corners = [corner_label for corner_label in corner_names if corner_label in wanted]

    return RunFile(
        name=name,
        path=path,
        cells=[f"{LIBRARY}__{cell}" for cell in cells],
        samples=samples,
        seed=seed,
        corners=corners,
        published=published,
        internal=internal,
        cases=cases,
        path_corners=path_corners,
    )


# Kit corner run file

def kit_corners_text(kit: Kit, command: str) -> str:
    lines = [
        f"# Generated by `{command}` from the hd Liberty corners that the kit ships.",
        "# Regenerate it when the kit changes instead of editing it.",
        'name = "kit"',
        "samples = 200",
        "seed = 1",
    ]
    for shipped in kit.shipped_corners():
        process, temperature, vdd = parse_corner_name(shipped)
        lines += ["", "[[corner]]", f'process = "{process}"', f"temperature = {temperature}", f"vdd = {vdd!r}"]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m oglit.runfile", description="Check run files.")
    parser.add_argument("--kit-corners", metavar="OUTPUT", help="write a run file of the kit's shipped corners")
    parser.add_argument("files", nargs="*", help="run files to check")
    arguments = parser.parse_args(argv)

    try:
        if arguments.kit_corners:
            command = f"python -m oglit.runfile --kit-corners {arguments.kit_corners}"
            Path(arguments.kit_corners).write_text(kit_corners_text(Kit.open(), command))
            print(f"wrote {arguments.kit_corners}")
        for file in arguments.files:
            run = load(file)
            print(f"{file}: {run.name}, {len(run.cells)} cells, {len(run.corners)} corners")
    except (RunFileError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
