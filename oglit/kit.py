"""Process kit views."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
DEFAULT_KIT = "sky130A"
REFERENCE_CORNER = "tt_025C_1v80"
AREA_TOLERANCE = 1e-3

HEADER_KEYS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "delay_model",
)
NUMERIC_HEADER_KEYS = {key for key in HEADER_KEYS if "threshold" in key or "derate" in key}


class KitError(Exception):
    pass


# Corner names

_CORNER_NAME = re.compile(
    r"^(?P<process>[a-z][a-z0-9]*(?:_[a-z][a-z0-9]*)*)"
    r"_(?:n(?P<below>\d{2,})|(?P<above>\d{3,}))C"
    r"_(?P<volts>\d+)v(?P<fraction>\d{2,4})$"
)


def corner_name(process: str, temperature: float, vdd: float) -> str:
    if not re.fullmatch(r"[a-z][a-z0-9]*(?:_[a-z][a-z0-9]*)*", str(process)):
        raise ValueError(f"process {process!r} cannot go into a corner name")
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)):
        raise ValueError(f"temperature {temperature!r} is not a number")
    if not math.isfinite(temperature) or temperature != round(temperature):
        raise ValueError(f"temperature {temperature!r} is not a whole number of degrees")
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)):
        raise ValueError(f"supply {vdd!r} is not a number")
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply {vdd!r} is not a positive number of volts")

    # Keep two decimals, or up to four where the supply needs them
    tenths_of_millivolts = round(vdd * 10000)
    if abs(tenths_of_millivolts - vdd * 10000) > 1e-6:
        raise ValueError(f"supply {vdd!r} has more than four decimals")
    volts, fraction = divmod(tenths_of_millivolts, 10000)
    fraction_text = f"{fraction:04d}"
    while len(fraction_text) > 2 and fraction_text.endswith("0"):
        fraction_text = fraction_text[:-1]

    # Write temperatures below zero as the kit does (n40 for -40 C)
    whole = int(round(temperature))
    temperature_text = f"n{-whole:02d}" if whole < 0 else f"{whole:03d}"
    return f"{process}_{temperature_text}C_{volts}v{fraction_text}"


def parse_corner_name(name: str) -> tuple[str, int, float]:
    match = _CORNER_NAME.match(name) if isinstance(name, str) else None
    if match is None:
        raise ValueError(
            f"corner name {name!r} is not of the form PROCESS_TEMPC_VvMM (e.g. tt_025C_1v80, ss_n40C_1v28)"
        )
    temperature = -int(match["below"]) if match["below"] else int(match["above"])
    vdd = round(int(match["volts"]) + int(match["fraction"]) / 10 ** len(match["fraction"]), 4)
    return match["process"], temperature, vdd


# Liberty reader

class LibertySyntaxError(Exception):
    pass


_TOKEN = re.compile(
    r"""
      (?P<space>[ \t\r\n\f]+|\\\r?\n)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"(?:[^"\\]|\\.)*")
    | (?P<unclosed>/\*|")
    | (?P<punct>[{}():;,])
    | (?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
    """,
    re.VERBOSE | re.DOTALL,
)
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class LibertyGroup:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex_attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def find(self, kind: str) -> list[LibertyGroup]:
        return [group for group in self.groups if group.kind == kind]


def _value(kind: str, text: str):
    if kind == "string":
        return text[1:-1].replace("\\\r\n", "").replace("\\\n", "")
    if _NUMBER.fullmatch(text):
        return float(text)
    return text


class _LibertyReader:
    def __init__(self, text: str, start: int = 0):
        self.text = text
        self.position = start
        self.pending = None
        self.counted = (0, 1)

    def line(self, position: int) -> int:
        # Count newlines from the last answer, because cell groups sit deep in a large file
        counted_position, counted_line = self.counted
        if position < counted_position:
            counted_position, counted_line = 0, 1
        line = counted_line + self.text.count("\n", counted_position, position)
        self.counted = (position, line)
        return line

    def fail(self, position: int, problem: str):
        raise LibertySyntaxError(f"line {self.line(position)}: {problem}")

    def next(self):
        if self.pending is not None:
            token, self.pending = self.pending, None
            return token
        while self.position < len(self.text):
            match = _TOKEN.match(self.text, self.position)
            if match is None:
                self.fail(self.position, f"unexpected character {self.text[self.position]!r}")
            self.position = match.end()
            kind = match.lastgroup
            if kind in ("space", "comment"):
                continue
            if kind == "unclosed":
                what = "comment" if match.group() == "/*" else "string"
                self.fail(match.start(), f"unterminated {what}")
            return kind, match.group(), match.start()
        return "end", "", len(self.text)

    def peek(self):
        if self.pending is None:
            self.pending = self.next()
        return self.pending

    def expect(self, text: str):
        kind, found, position = self.next()
        if found != text or kind not in ("punct", "word"):
            self.fail(position, f"expected {text!r}, found {found or 'end of file'!r}")
        return position

    def group(self, stop_at: str | None = None) -> LibertyGroup:
        kind, name, position = self.next()
        if kind != "word":
            self.fail(position, f"expected a group name, found {name or 'end of file'!r}")
        self.expect("(")
        args = self.arguments()
        self.expect("{")
        group = LibertyGroup(name, args, self.line(position))
        self.body(group, stop_at)
        return group

    def arguments(self) -> list:
        args = []
        words = []
        while True:
            kind, text, position = self.next()
            if kind == "end":
                self.fail(position, "unterminated argument list")
            if text in (")", ",") and kind == "punct":
                if words:
                    args.append(words[0] if len(words) == 1 else " ".join(str(word) for word in words))
                    words = []
                if text == ")":
                    return args
                continue
            if kind == "punct":
                self.fail(position, f"unexpected {text!r} in an argument list")
            words.append(_value(kind, text))

    def body(self, group: LibertyGroup, stop_at: str | None):
        while True:
            kind, name, position = self.peek()
            if kind == "end":
                if stop_at is not None:
                    return
                self.fail(position, f"group {group.kind} opened on line {group.line} is not closed")
            if name == "}" and kind == "punct":
                self.next()
                return
            if kind != "word":
                self.fail(position, f"expected an attribute or group name, found {name!r}")
            if name == stop_at:
                return
            self.statement(group)

    def statement(self, group: LibertyGroup):
        _, name, position = self.next()
        kind, separator, separator_position = self.next()

        # Read a simple attribute
        if separator == ":" and kind == "punct":
            words = []
            while True:
                kind, text, text_position = self.next()
                if text == ";" and kind == "punct":
                    break
                if kind in ("end", "punct") and text not in ("(", ")"):
                    self.fail(text_position, f"attribute {name} is not closed by ';'")
                words.append((kind, text))
            if not words:
                self.fail(position, f"attribute {name} has no value")
            if len(words) == 1:
                group.attributes[name] = _value(*words[0])
            else:
                group.attributes[name] = " ".join(text for _, text in words)
            return

        # Read a group or a complex attribute
        if separator == "(" and kind == "punct":
            args = self.arguments()
            following_kind, following, _ = self.peek()
            if following == "{" and following_kind == "punct":
                self.next()
                child = LibertyGroup(name, args, self.line(position))
                self.body(child, None)
                group.groups.append(child)
                return
            if following == ";" and following_kind == "punct":
                self.next()
            group.complex_attributes.append((name, args))
            return

        self.fail(separator_position, f"expected ':' or '(' after {name}, found {separator or 'end of file'!r}")


def read_liberty_group(text: str, start: int = 0, stop_at: str | None = None) -> LibertyGroup:
    return _LibertyReader(text, start).group(stop_at)


# Kit

@dataclass(frozen=True)
class PinView:
    name: str
    direction: str
    function: str | None


@dataclass(frozen=True)
class CellView:
    name: str
    area: float
    pins: list[PinView]
    pg_pins: list[tuple[str, str]]
    cdl_ports: list[str]
    ff: dict | None = None

    def pin(self, name: str) -> PinView:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KitError(f"cell {self.name} has no signal pin {name}")

    @property
    def inputs(self) -> list[str]:
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [pin.name for pin in self.pins if pin.direction == "output"]


_CELL_START = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)', re.MULTILINE)


class Kit:
    def __init__(self, name: str, root: Path):
        self.name = name
        self.root = root
        self.library_dir = root / "libs.ref" / LIBRARY
        self._processes = None
        self._cell_offsets = {}
        self._text_cache = {}

    @classmethod
    def open(cls, name: str | None = None) -> Kit:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set: point it at the folder that holds the sky130A kit")
        if name is None:
            name = os.environ.get("PDK") or DEFAULT_KIT
        root = Path(pdk_root) / name
        if not root.is_dir():
            raise KitError(f"kit {name!r} not found: {root} is not a folder")
        kit = cls(name, root)
        if not kit.library_dir.is_dir():
            raise KitError(f"kit {name!r} has no {LIBRARY} library: {kit.library_dir} is not a folder")
        return kit

    def __repr__(self):
        return f"Kit({self.name!r}, {str(self.root)!r})"

    # Kit files

    def _require(self, path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"kit {self.name!r} lacks {path}")
        return path

    @property
    def gds(self) -> Path:
        return self._require(self.library_dir / "gds" / f"{LIBRARY}.gds")

    @property
    def cdl(self) -> Path:
        return self._require(self.library_dir / "cdl" / f"{LIBRARY}.cdl")

    @property
    def lef(self) -> Path:
        return self._require(self.library_dir / "lef" / f"{LIBRARY}.lef")

    @property
    def combined_models(self) -> Path:
        return self._require(self.root / "libs.tech" / "combined" / "sky130.lib.spice")

    def _read(self, path: Path) -> str:
        if path not in self._text_cache:
            try:
                self._text_cache[path] = path.read_text(encoding="utf-8", errors="replace")
            except OSError as error:
                raise KitError(f"cannot read {path}: {error.strerror}") from None
        return self._text_cache[path]

    # Process corners and shipped Liberty corners

    def processes(self) -> list[str]:
        if self._processes is None:
            path = self.combined_models
            names = []
            for line in self._read(path).splitlines():
                fields = line.split()
                if len(fields) == 2 and fields[0].lower() == ".lib":
                    names.append(fields[1])
            if not names:
                raise KitError(f"{path} defines no .lib section")
            self._processes = names
        return list(self._processes)

    def shipped_corners(self) -> list[str]:
        lib_dir = self.library_dir / "lib"
        if not lib_dir.is_dir():
            raise KitError(f"kit {self.name!r} has no Liberty folder {lib_dir}")
        corners = []
        for path in lib_dir.glob(f"{LIBRARY}__*.lib"):
            stem = path.name[len(LIBRARY) + 2:-len(".lib")]
            if _CORNER_NAME.match(stem):
                corners.append(stem)
                continue

            # Skip variants of a corner (e.g. _ccsnoise), which add noise data to the same tables
            variant = re.fullmatch(r"(.+)_[a-z]+", stem)
            if variant and _CORNER_NAME.match(variant[1]):
                continue
            raise KitError(f"{path}: Liberty file name does not end in a corner name")
        if not corners:
            raise KitError(f"{lib_dir} holds no {LIBRARY} Liberty file")
        return sorted(corners)

    def liberty_path(self, corner: str) -> Path:
        if not _CORNER_NAME.match(corner):
            raise KitError(f"{corner!r} is not a corner name (e.g. tt_025C_1v80)")
        path = self.library_dir / "lib" / f"{LIBRARY}__{corner}.lib"
        if not path.is_file():
            raise KitError(f"kit {self.name!r} ships no Liberty file for corner {corner!r}: {path} is missing")
        return path

    def nearest_shipped(self, process: str, temperature: float, vdd: float) -> str:
        shipped = [(name, *parse_corner_name(name)) for name in self.shipped_corners()]
        same_process = [entry for entry in shipped if entry[1] == process]
        candidates = same_process or shipped

        # Rank by supply distance, then temperature distance, then name
        def distance(entry):
            name, _, shipped_temperature, shipped_vdd = entry
            return (
                round(abs(shipped_vdd - vdd), 6),
                round(abs(shipped_temperature - temperature), 6),
                name,
            )

        return min(candidates, key=distance)[0]

    # Liberty header

    def header(self, corner: str) -> dict:
        path = self.liberty_path(corner)

        # Read only up to the first cell group
        lines = []
        try:
            with path.open(encoding="utf-8", errors="replace") as handle:
                for line in handle:
                    if _CELL_START.match(line):
                        break
                    lines.append(line)
        except OSError as error:
            raise KitError(f"cannot read {path}: {error.strerror}") from None
        try:
            library = read_liberty_group("".join(lines), stop_at="cell")
        except LibertySyntaxError as error:
            raise KitError(f"{path}: {error}") from None
        if library.kind != "library":
            raise KitError(f"{path}: line {library.line}: expected a library group, found {library.kind}")

        header = {}
        complex_attributes = dict(library.complex_attributes)
        for key in HEADER_KEYS:
            if key == "capacitive_load_unit":
                args = complex_attributes.get(key)
                if args is None:
                    raise KitError(f"{path}: library header lacks {key}")
                if len(args) != 2 or not isinstance(args[0], float) or not isinstance(args[1], str):
                    raise KitError(f"{path}: {key} is not a (value, unit) pair: {args!r}")
                header[key] = (args[0], args[1])
                continue
            if key not in library.attributes:
                raise KitError(f"{path}: library header lacks {key}")
            value = library.attributes[key]
            if key in NUMERIC_HEADER_KEYS and not isinstance(value, float):
                raise KitError(f"{path}: {key} is not a number: {value!r}")
            if key not in NUMERIC_HEADER_KEYS and not isinstance(value, str):
                raise KitError(f"{path}: {key} is not a string: {value!r}")
            header[key] = value
        return header

    # Cell views

    def _liberty_cell(self, corner: str, cell: str) -> tuple[Path, LibertyGroup]:
        path = self.liberty_path(corner)
        text = self._read(path)
        if path not in self._cell_offsets:
            self._cell_offsets[path] = {match[1]: match.start() for match in _CELL_START.finditer(text)}
        offset = self._cell_offsets[path].get(cell)
        if offset is None:
            raise KitError(f"{path}: no cell group {cell}")
        try:
            return path, read_liberty_group(text, offset)
        except LibertySyntaxError as error:
            raise KitError(f"{path}: {error}") from None

    def _lef_size(self, cell: str) -> tuple[float, float]:
        path = self.lef
        text = self._read(path)
        start = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", text, re.MULTILINE)
        if start is None:
            raise KitError(f"{path}: no MACRO {cell}")
        end = re.compile(rf"^\s*END\s+{re.escape(cell)}\s*$", re.MULTILINE).search(text, start.end())
        if end is None:
            raise KitError(f"{path}: MACRO {cell} is not closed")
        size = re.search(
            r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text[start.end():end.start()], re.MULTILINE
        )
        if size is None:
            raise KitError(f"{path}: MACRO {cell} has no SIZE")
        try:
            return float(size[1]), float(size[2])
        except ValueError:
            raise KitError(f"{path}: MACRO {cell} has a garbled SIZE: {size.group().strip()}") from None

    def _cdl_ports(self, cell: str) -> list[str]:
        path = self.cdl
        text = self._read(path)
        start = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s(.*)$", text, re.MULTILINE | re.IGNORECASE)
        if start is None:
            raise KitError(f"{path}: no .SUBCKT {cell}")

        # Follow continuation lines
        ports = start[1].split()
        for line in text[start.end() + 1:].splitlines():
            if not line.startswith("+"):
                break
            ports.extend(line[1:].split())
        return [port for port in ports if "=" not in port]

    def cell_view(self, cell: str) -> CellView:
        name = cell if cell.startswith(f"{LIBRARY}__") else f"{LIBRARY}__{cell}"
        path, group = self._liberty_cell(REFERENCE_CORNER, name)

        # Compare the Liberty area with the LEF size
        width, height = self._lef_size(name)
        area = round(width * height, 6)
        liberty_area = group.attributes.get("area")
        if not isinstance(liberty_area, float):
            raise KitError(f"{path}: line {group.line}: cell {name} has no numeric area")
        if abs(liberty_area - area) > AREA_TOLERANCE:
            raise KitError(
                f"cell {name}: LEF size {width} x {height} = {area:.6f} um2 disagrees with "
                f"Liberty area {liberty_area} in {path}"
            )

        # Collect power and signal pins
        pg_pins = []
        for pg_pin in group.find("pg_pin"):
            pg_type = pg_pin.attributes.get("pg_type")
            if len(pg_pin.args) != 1 or not isinstance(pg_type, str):
                raise KitError(f"{path}: line {pg_pin.line}: pg_pin without a name or pg_type")
            pg_pins.append((str(pg_pin.args[0]), pg_type))
        signal_pins = {}
        for pin in group.find("pin"):
            direction = pin.attributes.get("direction")
            if len(pin.args) != 1 or direction not in ("input", "output", "inout"):
                raise KitError(f"{path}: line {pin.line}: pin without a name or a known direction")
            function = pin.attributes.get("function")
            if function is not None and not isinstance(function, str):
                raise KitError(f"{path}: line {pin.line}: function of pin {pin.args[0]} is not a string")
            signal_pins[str(pin.args[0])] = PinView(str(pin.args[0]), direction, function)
        if group.find("bus") or group.find("bundle"):
            raise KitError(f"{path}: line {group.line}: cell {name} has bus pins, which are not handled")

        # Order signal pins as the CDL port list does
        cdl_ports = self._cdl_ports(name)
        liberty_ports = set(signal_pins) | {pin for pin, _ in pg_pins}
        if set(cdl_ports) != liberty_ports or len(cdl_ports) != len(liberty_ports):
            raise KitError(
                f"cell {name}: CDL ports {' '.join(cdl_ports)} in {self.cdl} differ from "
                f"Liberty pins {' '.join(sorted(liberty_ports))} in {path}"
            )
        pins = [signal_pins[port] for port in cdl_ports if port in signal_pins]

        # Keep the flop state description
        ff = None
        ff_groups = group.find("ff")
        if len(ff_groups) > 1:
            raise KitError(f"{path}: line {group.line}: cell {name} has more than one ff group")
        if ff_groups:
            ff = self._ff_view(path, name, ff_groups[0])

        return CellView(name, area, pins, pg_pins, cdl_ports, ff)

    @staticmethod
    def _ff_view(path: Path, cell: str, group: LibertyGroup) -> dict:
        where = f"{path}: line {group.line}: cell {cell} ff group"
        if len(group.args) != 2 or not all(isinstance(arg, str) and arg for arg in group.args):
            raise KitError(f"{where} needs two variable names, found {len(group.args)}")
        for key in ("clocked_on", "next_state"):
            if key not in group.attributes:
                raise KitError(f"{where} has no {key}")
        for key, value in group.attributes.items():
            if not isinstance(value, str):
                raise KitError(f"{where}: {key} is not a string: {value!r}")
        return {"variables": tuple(group.args), **group.attributes}
