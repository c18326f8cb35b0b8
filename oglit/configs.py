"""signoff configurations"""

import json
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = "signoff/oglit.limits.toml"
NETLIST = "build/netlists/{cell}.spice"


class ConfigError(Exception):
    pass


@dataclass
class Configuration:
    path: Path
    name: str
    include: list
    corners: list
    library: dict
    rebuilt: list
    limits: dict

    def corner(self, name):
        return next((table for table in self.corners if table.get("name") == name), None)

    def lib_corners(self):
        return [table["name"] for table in self.corners if table.get("lib")]

    def libs(self):
        """{corner: the one lib file it names}"""
        found = {}
        for table in self.corners:
            lib = table.get("lib")
            if lib is None:
                continue
            files = [lib] if isinstance(lib, str) else lib
            if len(files) != 1 or not isinstance(files[0], str):
                raise ConfigError(f"{self.path}: corner {table.get('name')} must name exactly one lib file")
            found[table["name"]] = files[0]
        return found


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ConfigError(f"{path}: cannot read the signoff configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML: {error}") from None


def read(path):
    """A configuration with the [limits] of every file it includes."""
    path = Path(path)
    data = _load(path)
    include = data.get("include", [])
    include = [include] if isinstance(include, str) else list(include)

    # Gather the limits of the included files
    limits = {}
    for other in include:
        limits.update(_load(other).get("limits", {}))
    limits.update(data.get("limits", {}))

    corners = data.get("corner", [])
    if not isinstance(corners, list) or not all(isinstance(table, dict) and "name" in table for table in corners):
        raise ConfigError(f"{path}: each [[corner]] needs a name")
    name = data.get("name", "main" if path.stem == "signoff" else path.stem)
    return Configuration(path, name, include, corners, data.get("library", {}), data.get("rebuilt", []), limits)


# TOML text

def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(value_text(entry) for entry in value) + "]"
    raise ConfigError(f"cannot write {value!r} into a signoff configuration")


def text(title, name, include, corners, library):
    lines = [f"# {title}"]
    lines += [f"include = {value_text(include if len(include) != 1 else include[0])}", f"name = {value_text(name)}"]
    for table in corners:
        lines += ["", "[[corner]]"] + [f"{key} = {value_text(value)}" for key, value in table.items()]
    lines += ["", "[library]"] + [f"{key} = {value_text(value)}" for key, value in library.items()]
    return "\n".join(lines) + "\n"


def corner_table(corner, lib):
    return {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": int(corner.temperature),
            "lib": [lib]}


def pair_text(run, name, cells):
    """(published, internal) configuration text for a run file."""
    library = {"cells": cells, "netlist": NETLIST}
    published = [corner_table(corner, f"build/lib/oglit_{corner.name}.lib") for corner in run.corners]
    internal = [corner_table(corner, f"build/lib/internal/oglit_{corner.name}.lib") for corner in run.corners]
    return (text(f"Published libraries of {run.path.name}", f"oglit-{name}", [LIMITS], published, library),
            text(f"Internal libraries of {run.path.name}, the twin of {name}.toml", f"oglit-{name}-internal",
                 [LIMITS], internal, library))


def write_pair(run, name, cells, folder=Path("signoff")):
    """Write signoff/NAME.toml and signoff/NAME-internal.toml and name them in the run file."""
    if not re.fullmatch(r"[A-Za-z0-9][A-Za-z0-9_.-]*", name):
        raise ConfigError(f"{name!r} is not a name of letters, digits, '_', '.' and '-'")
    if run.published or run.internal:
        raise ConfigError(f"{run.path}: already names {run.published} and {run.internal}")
    paths = (Path(folder) / f"{name}.toml", Path(folder) / f"{name}-internal.toml")
    for path in paths:
        if path.exists():
            raise ConfigError(f"{path} exists already; choose another name")
    for path, body in zip(paths, pair_text(run, name, cells)):
        path.write_text(body)

    # Name the pair in the run file
    text = run.path.read_text()
    table = f'[signoff]\npublished = "{paths[0].as_posix()}"\ninternal = "{paths[1].as_posix()}"\n'
    run.path.write_text(text.rstrip("\n") + "\n\n" + table)
    return paths
