"""Package import layout."""

import ast
import re
import textwrap
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "oglit"
NAME = "oglit"
DECK_MODULES = ("arcdeck", "characterise", "flop")


class LayoutError(Exception):
    """A package whose imports cannot be read or that imports itself in a circle."""


def parse(path):
    try:
        return ast.parse(path.read_text(), filename=str(path))
    except SyntaxError as error:
        raise LayoutError(f"{path}:{error.lineno}: {error.msg}") from error


def bound_names(tree):
    """Names that a module binds at its top level."""
    names = set()
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            names.update((alias.asname or alias.name).split(".")[0] for alias in node.names)
        elif isinstance(node, (ast.Assign, ast.AnnAssign)):
            for target in node.targets if isinstance(node, ast.Assign) else [node.target]:
                names.update(name.id for name in ast.walk(target) if isinstance(name, ast.Name))
    return names


def targets(node, modules, init_names, package):
    """Package modules that one import statement loads, and what it asks for that the package lacks.

    The package's own __init__ goes by the package name.
    """
    found, lacking = [], []
    if isinstance(node, ast.Import):
        for alias in node.names:
            parts = alias.name.split(".")
            if parts[0] == package:
                found.append(parts[1] if len(parts) > 1 else package)
    elif isinstance(node, ast.ImportFrom):
        if node.level > 1:
            return [], ["a relative import reaches above the package"]
        parts = node.module.split(".") if node.module else []
        if node.level == 0:
            if not parts or parts[0] != package:
                return [], []
            parts = parts[1:]
        if parts:
            found.append(parts[0])
        for alias in node.names if not parts else []:
            if alias.name in modules:
                found.append(alias.name)
            elif alias.name in init_names:
                found.append(package)
            else:
                lacking.append(f"there is no module or name {package}.{alias.name}")
    lacking += [f"there is no module {package}.{target}" for target in found
                if target != package and target not in modules]
    return [target for target in found if target == package or target in modules], lacking


def import_graph(folder, package=NAME):
    """Imports of package modules by every module, at any depth, and the imports that name nothing.

    Returns {module: {imported module: first line}} and [(module, line, reason)].
    """
    paths = sorted(Path(folder).glob("*.py"))
    if not paths:
        raise LayoutError(f"{folder}: no modules to read")
    modules = {path.stem for path in paths if path.stem != "__init__"}
    init = Path(folder) / "__init__.py"
    init_names = bound_names(parse(init)) if init.is_file() else set()
    graph, unresolved = {}, []
    for path in paths:
        name = package if path.stem == "__init__" else path.stem
        edges = graph.setdefault(name, {})
        for node in ast.walk(parse(path)):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            found, lacking = targets(node, modules, init_names, package)
            for target in found:
                edges[target] = min(edges.get(target, node.lineno), node.lineno)
            unresolved += [(name, node.lineno, f"{path}:{node.lineno}: {reason}") for reason in lacking]
    return graph, sorted(unresolved)


def import_cycles(graph):
    """One shortest cycle per group of modules that reach each other, each starting at its first module by name."""
    index, low, stack, groups = {}, {}, [], []

    # Group the modules with Tarjan's strongly connected components
    def visit(module):
        index[module] = low[module] = len(index)
        stack.append(module)
        for target in graph.get(module, {}):
            if target not in index:
                visit(target)
                low[module] = min(low[module], low[target])
            elif target in stack:
                low[module] = min(low[module], index[target])
        if low[module] == index[module]:
            group = []
            while not group or group[-1] != module:
                group.append(stack.pop())
            groups.append(set(group))

    for module in sorted(graph):
        if module not in index:
            visit(module)

    # Walk breadth first from each circular group's first module back to itself
    cycles = []
    for group in groups:
        start = min(group)
        if len(group) == 1 and start not in graph.get(start, {}):
            continue
        paths, seen = [[start]], set()
        while paths:
            path = paths.pop(0)
            following = sorted(target for target in graph.get(path[-1], {}) if target in group)
            if start in following:
                cycles.append(path + [start])
                break
            for target in following:
                if target not in seen:
                    seen.add(target)
                    paths.append(path + [target])
    return sorted(cycles)


def describe(cycle, graph, package=NAME):
    names = [module if module == package else f"{package}.{module}" for module in cycle]
    files = ["__init__" if module == package else module for module in cycle]
    lines = [f"{name}.py line {graph[module][target]}" for name, module, target in zip(files, cycle, cycle[1:])]
    return f"import cycle {' -> '.join(names)} ({', '.join(lines)})"


def check_layout(folder, package=NAME):
    """The import graph of a package folder; every import that names nothing and every cycle is an error."""
    graph, unresolved = import_graph(folder, package)
    problems = [reason for _, _, reason in unresolved]
    problems += [describe(cycle, graph, package) for cycle in import_cycles(graph)]
    if problems:
        raise LayoutError(f"{folder}: " + "; ".join(problems))
    return graph


def reached(graph, module):
    """Every module that importing module can load, directly, inside a function or through another module."""
    found, pending = set(), [module]
    while pending:
        for target in graph.get(pending.pop(), {}):
            if target not in found:
                found.add(target)
                pending.append(target)
    return found


def made_up(folder, **modules):
    """Write made-up modules of a package called oglit into folder."""
    package = Path(folder) / NAME
    package.mkdir(exist_ok=True)
    (package / "__init__.py").write_text('"""Made-up package."""\n\n__version__ = "0.0"\n')
    for name, text in modules.items():
        (package / f"{name}.py").write_text(textwrap.dedent(text))
    return package


# The package itself

def test_package_has_no_import_cycle():
    graph = check_layout(PACKAGE)
    edges = sum(len(imported) for imported in graph.values())
    print(f"{len(graph)} modules, {edges} imports of package modules, no cycle")
    assert set(DECK_MODULES) <= set(graph)


def test_flop_and_arcdeck_never_load_characterise():
    graph, unresolved = import_graph(PACKAGE)
    deck_side = {module for start in DECK_MODULES for module in reached(graph, start) | {start}}
    for module in ("arcdeck", "flop"):
        print(f"{module} loads {', '.join(sorted(reached(graph, module))) or 'no package module'}")
        assert "characterise" not in reached(graph, module)
    assert "flop" not in reached(graph, "arcdeck")
    assert {"arcdeck", "flop"} <= set(graph["characterise"])
    assert [reason for module, _, reason in unresolved if module in deck_side] == []
    assert [cycle for cycle in import_cycles(graph) if deck_side & set(cycle)] == []


# The checker on made-up packages

@pytest.mark.parametrize("first", ["a", "b"])
def test_two_module_cycle_is_found_in_both_orders(tmp_path, first):
    at_top = {"a": "from oglit import b\n", "b": "from oglit.a import run\n"}
    in_function = {"a": "def load():\n    import oglit.b\n", "b": "def load():\n    from . import a\n"}
    second = "b" if first == "a" else "a"
    package = made_up(tmp_path, **{first: at_top[first] + "\n\ndef run():\n    pass\n", second: in_function[second]})
    with pytest.raises(LayoutError, match="import cycle") as error:
        check_layout(package)
    print(error.value)
    lines = "a.py line 1, b.py line 2" if first == "a" else "a.py line 2, b.py line 1"
    assert f"import cycle oglit.a -> oglit.b -> oglit.a ({lines})" in str(error.value)


def test_three_module_cycle_is_found(tmp_path):
    package = made_up(tmp_path, a="import oglit.b\n", b="def load():\n    from oglit.c import run\n",
                      c="from oglit import a, d\n", d="import json\n")
    with pytest.raises(LayoutError) as error:
        check_layout(package)
    print(error.value)
    assert "import cycle oglit.a -> oglit.b -> oglit.c -> oglit.a (a.py line 1, b.py line 2, c.py line 1)" \
        in str(error.value)
    assert "oglit.d" not in str(error.value)


def test_every_cycle_is_named(tmp_path):
    package = made_up(tmp_path, a="from oglit import b\n", b="from oglit import a\n",
                      c="def load():\n    from .c import run\n")
    with pytest.raises(LayoutError) as error:
        check_layout(package)
    print(error.value)
    assert str(error.value).count("import cycle") == 2
    assert "oglit.c -> oglit.c (c.py line 2)" in str(error.value)


def test_acyclic_package_passes(tmp_path):
    package = made_up(tmp_path, a="import oglit\nfrom oglit import b, c, __version__\n",
                      b="import os\nfrom oglit.c import run\n", c="def run():\n    import oglit\n")
    graph = check_layout(package)
    print(graph)
    assert graph == {"oglit": {}, "a": {"oglit": 1, "b": 2, "c": 2}, "b": {"c": 2}, "c": {"oglit": 2}}


def test_syntax_error_names_the_file_and_line(tmp_path):
    package = made_up(tmp_path, a="import oglit.b\n", b="import os\n\ndef broken(:\n    pass\n")
    with pytest.raises(LayoutError, match=re.escape(f"{package / 'b.py'}:3: ")) as error:
        check_layout(package)
    print(error.value)


@pytest.mark.parametrize("line", ["from oglit.nokit import run", "import oglit.nokit", "from oglit import nokit"])
def test_import_of_a_module_that_is_not_there_fails(tmp_path, line):
    package = made_up(tmp_path, a=f"import os\n\n\ndef load():\n    {line}\n")
    with pytest.raises(LayoutError, match=re.escape(f"{package / 'a.py'}:5: there is no module")) as error:
        check_layout(package)
    print(error.value)
    assert "oglit.nokit" in str(error.value)


def test_folder_without_modules_fails(tmp_path):
    with pytest.raises(LayoutError, match="no modules to read"):
        check_layout(tmp_path)
