"""Trimmed sky130 device models."""

from __future__ import annotations

import ast
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RANDOM_FUNCTIONS = re.compile(r"\b(agauss|gauss|aunif|unif|limit)\s*\(", re.IGNORECASE)
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")
ASSIGNED = re.compile(r"(?<![<>=!])\b([A-Za-z_]\w*)\s*=(?!=)")
BIN_SUFFIX = re.compile(r"\.\d+$")
INLINE_COMMENT = re.compile(r";|\s\$")


class ModelError(ValueError):
    pass


@dataclass
class Statement:
    kind: str
    name: str
    text: str
    source: Path
    line: int
    defines: tuple = ()
    words: set = field(default_factory=set)


def kit_root() -> Path:
    """Return $PDK_ROOT/$PDK, failing when it is not set or absent."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set; point it at the folder that holds the sky130 kit")
    kit = Path(root) / (os.environ.get("PDK") or "sky130A")
    if not kit.is_dir():
        raise ModelError(f"kit folder {kit} does not exist (check PDK_ROOT and PDK)")
    return kit


def combined_library() -> Path:
    library = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise ModelError(f"model library {library} does not exist")
    return library


def section_name(process, mismatch):
    if process not in PROCESSES:
        raise ModelError(f"unknown process corner {process!r}; expected one of {', '.join(PROCESSES)}")
    return f"{process}_mm" if mismatch else process


def full_library_lines(process: str, mismatch: bool = False) -> str:
    """Return the .lib card that loads one section of the kit's full library."""
    return f'.lib "{combined_library()}" {section_name(process, mismatch)}\n'


def read_lines(path):
    try:
        return Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from error


def logical_lines(lines, path, first=1):
    """Yield (line number, text) with continuations joined and comments dropped."""
    number, text = None, None
    for index, line in enumerate(lines, start=first):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue

        # drop inline comments before joining, as ngspice does
        stripped = INLINE_COMMENT.split(stripped, maxsplit=1)[0].rstrip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if text is None:
                raise ModelError(f"{path}:{index}: continuation line with nothing to continue")
            text += " " + stripped[1:]
            continue
        if text is not None:
            yield number, text
        number, text = index, stripped
    if text is not None:
        yield number, text


def device_uses(paths) -> dict[str, str]:
    """Map each device name that the netlists instantiate to its first use (file:line)."""
    uses = {}
    for path in paths:
        count = 0
        for number, text in logical_lines(read_lines(path), path):
            if text[0].upper() not in "XMD":
                continue
            fields = re.sub(r"\s*=\s*", "=", text).split()
            positional = [word for word in fields if "=" not in word]
            if len(positional) < 3:
                raise ModelError(f"{path}:{number}: device card has no model or subcircuit name")
            uses.setdefault(positional[-1], f"{path}:{number}")
            count += 1
        if count == 0:
            raise ModelError(f"{path}: no devices found")
    return uses


def device_names(paths) -> list[str]:
    """Return the sorted device names that the netlists instantiate."""
    return sorted(device_uses(paths))


def include_target(text, path, number):
    parts = text.split(None, 1)
    if len(parts) < 2:
        raise ModelError(f"{path}:{number}: .include without a file name")
    target = parts[1].strip().strip("'\"")
    resolved = (Path(path).parent / target).resolve()
    if not resolved.is_file():
        raise ModelError(f"{path}:{number}: included file {target} does not exist")
    return resolved


def read_section(library, section):
    """Return the lines of one .lib section and the line number of its first line."""
    lines = read_lines(library)
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".lib" and fields[1] == section:
            start = index + 1
        elif start is not None and fields[:1] and fields[0].lower() == ".endl":
            return lines[start:index], start + 1
    raise ModelError(f"{library}: no complete .lib {section} section")


def collect(lines, path, first, statements):
    """Append the top-level statements and subcircuit blocks of lines, following includes."""
    block = None
    depth = 0
    for number, text in logical_lines(lines, path, first):
        keyword = text.split()[0].lower()

        # gather subcircuit bodies whole
        if keyword == ".subckt":
            if block is None:
                name = text.split()[1] if len(text.split()) > 1 else ""
                if not name:
                    raise ModelError(f"{path}:{number}: .subckt without a name")
                block = Statement("subckt", name, "", Path(path), number)
                body = []
            depth += 1
        if block is not None:
            if keyword in (".include", ".inc", ".lib"):
                raise ModelError(f"{path}:{number}: {keyword} inside .subckt {block.name} is not handled")
            body.append(text)
            if keyword == ".ends":
                depth -= 1
                if depth == 0:
                    block.text = "\n".join(body)
                    block.words = set(IDENTIFIER.findall(block.text))
                    statements.append(block)
                    block = None
            continue

        if keyword in (".include", ".inc"):
            target = include_target(text, path, number)
            collect(read_lines(target), target, 1, statements)
        elif keyword == ".param":
            body = text[len(".param"):]
            names = tuple(ASSIGNED.findall(body))
            if not names:
                raise ModelError(f"{path}:{number}: .param without an assignment")
            statements.append(
                Statement("param", names[0], text, Path(path), number, names, set(IDENTIFIER.findall(body)))
            )
        elif keyword in (".option", ".options"):
            statements.append(Statement("option", "", text, Path(path), number))
        elif keyword == ".model":
            fields = text.split()
            if len(fields) < 3:
                raise ModelError(f"{path}:{number}: .model without a name and type")
            name = BIN_SUFFIX.sub("", fields[1])
            words = set(IDENTIFIER.findall(text))
            statements.append(Statement("model", name, text, Path(path), number, (), words))
        elif keyword == ".ends":
            raise ModelError(f"{path}:{number}: .ends without a .subckt")
        else:
            raise ModelError(f"{path}:{number}: unexpected top-level card {text.split()[0]}")
    if block is not None:
        raise ModelError(f"{block.source}:{block.line}: .subckt {block.name} has no .ends")


def trim(statements, devices, section):
    """Return the statements that the devices need, in library order."""
    subckts, models, params = {}, {}, {}
    for statement in statements:
        if statement.kind == "subckt":
            subckts.setdefault(statement.name, []).append(statement)
        elif statement.kind == "model":
            models.setdefault(statement.name, []).append(statement)
        elif statement.kind == "param":
            for name in statement.defines:
                params.setdefault(name, []).append(statement)

    # refuse devices the kit does not define
    for name, use in devices.items():
        if name not in subckts and name not in models:
            raise ModelError(f"{use}: device {name} is not defined in section {section} of the kit library")

    # Keep every top-level random draw, so that the draws are taken in the same
    # order as with the full library and a seed gives the same mismatch sample.
    kept = {id(statement) for statement in statements if statement.kind == "option"}
    pending = [s for name in devices for s in subckts.get(name, []) + models.get(name, [])]
    pending += [s for s in statements if s.kind != "subckt" and RANDOM_FUNCTIONS.search(s.text)]

    # close over the names each kept statement uses
    while pending:
        statement = pending.pop()
        if id(statement) in kept:
            continue
        kept.add(id(statement))
        for word in statement.words:
            for table in (subckts, models, params):
                pending.extend(table.get(word, []))
    return [statement for statement in statements if id(statement) in kept]


def write_section(process, mismatch, devices, path):
    library = combined_library()
    kit = kit_root()
    section = section_name(process, mismatch)
    lines, first = read_section(library, section)
    statements = []
    collect(lines, library, first, statements)
    kept = trim(statements, devices, section)

    # name the kit files the kept text came from
    sources = []
    for source in [library] + [statement.source for statement in kept]:
        relative = source.relative_to(kit.parent) if source.is_relative_to(kit.parent) else source
        if relative not in sources:
            sources.append(relative)
    header = [
        f"* sky130 {section} models trimmed to the extracted devices",
        f"* Generated by oglit.models from section {section} of the kit library, do not edit.",
        "* Kit files:",
        *[f"*   {source}" for source in sources],
        f"* Devices: {' '.join(sorted(devices))}",
        "",
    ]
    Path(path).write_text("\n".join(header + [statement.text for statement in kept]) + "\n")
    return path


def write_models(process: str, netlists, out_dir) -> tuple[Path, Path]:
    """Write out_dir/PROCESS.spice and out_dir/PROCESS_mm.spice; return both paths."""
    netlists = list(netlists)
    if not netlists:
        raise ModelError("no extracted netlists given; run make netlists first")
    devices = device_uses(netlists)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    nominal = write_section(process, False, devices, out_dir / f"{process}.spice")
    mismatch = write_section(process, True, devices, out_dir / f"{process}_mm.spice")
    return nominal, mismatch


ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")
ARITHMETIC = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load,
              ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)


def evaluate(expression, names):
    """Value of a model parameter expression of numbers, names and arithmetic, or None."""
    text = expression.strip().strip("{}'").strip()
    try:
        tree = ast.parse(text.replace("^", "**"), mode="eval")
    except SyntaxError:
        return None
    if not all(isinstance(node, ARITHMETIC) for node in ast.walk(tree)):
        return None
    if any(isinstance(node, ast.Name) and node.id not in names for node in ast.walk(tree)):
        return None
    try:
        value = eval(compile(tree, "<model>", "eval"), {"__builtins__": {}}, dict(names))
    except (ArithmeticError, TypeError):
        return None
    return float(value)


@dataclass
class Extrinsic:
    """A device's extrinsic terminal resistance as its model gives it.

    sheet is the expression of the model's rsh (None for a model with no extrinsic term),
    defaults the subcircuit's instance parameters and polarity 'n' or 'p'.
    """

    device: str
    polarity: str
    defaults: dict
    sheet: str | None
    source: str

    def values(self, instance):
        """Evaluate the defaults with the instance's own parameters; None where one cannot be."""
        names = {key: value for key, value in instance.items() if value is not None}
        values = {}
        for key, expression in self.defaults.items():
            if key in names:
                values[key] = names[key]
                continue
            value = evaluate(expression, {**values, **names})
            values[key] = value
        return values

    def resistances(self, instance):
        """Return (rsh, nrd, nrs) of the model's default for one instance; raise when they cannot be evaluated."""
        values = self.values(instance)
        known = {key: value for key, value in values.items() if value is not None}
        terms = []
        for name in ("nrd", "nrs"):
            if values.get(name) is None:
                raise ModelError(f"{self.source}: default {name} of {self.device} cannot be evaluated")
            terms.append(values[name])
        if self.sheet is None:
            return None, *terms
        rsh = evaluate(self.sheet, known)
        if rsh is None or rsh <= 0:
            raise ModelError(f"{self.source}: rsh = {self.sheet} of {self.device} cannot be evaluated"
                             f" for {' '.join(f'{key}={value:g}' for key, value in sorted(instance.items()))}")
        return rsh, *terms


def model_cards(subckt, statements):
    """The .model cards that the device line of a subcircuit names, in the subcircuit or at the top level."""
    lines = subckt.text.splitlines()
    devices = [line for line in lines if line[:1].upper() == "M"]
    if len(devices) != 1:
        raise ModelError(f"{subckt.source}:{subckt.line}: .subckt {subckt.name} holds {len(devices)} device lines, not one")
    fields = re.sub(r"\s*=\s*", "=", devices[0]).split()
    positional = [word for word in fields if "=" not in word]
    if len(positional) < 6:
        raise ModelError(f"{subckt.source}:{subckt.line}: device line of {subckt.name} names no model")
    name = positional[5]
    cards = [line for line in lines if line.split()[:1] == [".model"] and BIN_SUFFIX.sub("", line.split()[1]) == name]
    cards += [statement.text for statement in statements if statement.kind == "model" and statement.name == name]
    if not cards:
        raise ModelError(f"{subckt.source}:{subckt.line}: model {name} of {subckt.name} is not defined")
    return cards


def extrinsic_terms(devices, library=None, section="tt"):
    """Map each device of {name: first use} to its Extrinsic, from one section of the kit library.

    A device is of the combined kind when its model's rsh is the subcircuit's swx_nrds, or
    of the legacy kind when its default nrd and nrs are 0. Any other device is refused.
    """
    library = Path(library) if library else combined_library()
    lines, first = read_section(library, section)
    statements = []
    collect(lines, library, first, statements)
    subckts = {statement.name: statement for statement in statements if statement.kind == "subckt"}
    found = {}
    for name, use in devices.items():
        if name not in subckts:
            raise ModelError(f"{use}: device {name} is not a subcircuit of section {section} of {library}")
        subckt = subckts[name]
        source = f"{subckt.source}:{subckt.line}"
        defaults = {}
        for line in subckt.text.splitlines():
            if line.split()[:1] == [".param"]:
                defaults.update((key.lower(), value) for key, value in ASSIGNMENT.findall(line[len(".param"):]))
        cards = model_cards(subckt, statements)

        # one polarity and one rsh over every bin
        polarities = {card.split()[2].lower() for card in cards if len(card.split()) > 2}
        if len(polarities) != 1 or not polarities <= {"nmos", "pmos"}:
            raise ModelError(f"{use}: model of {name} is neither nmos nor pmos ({', '.join(sorted(polarities))})")
        sheets = {value.replace(" ", "") for card in cards
                  for key, value in ASSIGNMENT.findall(card) if key.lower() == "rsh"}
        polarity = polarities.pop()[0]
        if sheets == {"{swx_nrds}"} and "swx_nrds" in defaults:
            found[name] = Extrinsic(name, polarity, defaults, defaults["swx_nrds"], source)
            continue
        legacy = Extrinsic(name, polarity, defaults, None, source)
        values = legacy.values({})
        if "swx_nrds" not in defaults and values.get("nrd") == 0 and values.get("nrs") == 0:
            found[name] = legacy
            continue
        raise ModelError(f"{use}: device {name} has neither the combined models' swx_nrds extrinsic"
                         f" resistance nor the legacy default nrd = nrs = 0 ({source})")
    return found
