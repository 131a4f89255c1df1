import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = "ciwirefit"
# each package and the packages below it that it may import; the top may import every one
ALLOWED = {
    "run": set(),
    "kits": {"run"},
    "line": {"run", "kits"},
    "cells": {"run", "kits"},
    "sta": {"run", "kits", "line", "cells"},
    "bench": {"run", "kits", "line", "cells", "sta"},
}
LONGEST = 600
KIT_NAMES = ("sky130_fd_", "res_generic")


# the checks

def modules(root):
    """Every module of the package under root, by its dotted name."""
    found = {}
    for path in sorted((Path(root) / PACKAGE).rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        found[name] = path
    return found


def package_of(name):
    parts = name.split(".")
    return parts[1] if len(parts) > 2 and parts[1] in ALLOWED else "top"


def imported(name, path, known):
    """The modules of ours that one module imports, at its top or inside a function, absolute or relative."""
    try:
        tree = ast.parse(path.read_text(), str(path))
    except (SyntaxError, UnicodeDecodeError) as error:
        raise AssertionError(f"{path}: cannot read its imports ({error})") from None
    here = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(here):
                    raise AssertionError(f"{path}:{node.lineno}: the relative import leaves the package")
                base = here[:len(here) - node.level + 1]
                module = ".".join(base + ([node.module] if node.module else []))
            else:
                module = node.module
            targets = [f"{module}.{alias.name}" if f"{module}.{alias.name}" in known else module
                       for alias in node.names]
        else:
            continue
        for target in targets:
            if target == PACKAGE or target.startswith(PACKAGE + "."):
                while target not in known and "." in target:
                    target = target.rsplit(".", 1)[0]
                if target != name:
                    found.add((target, node.lineno))
    return found


def circles(graph):
    """Every group of modules that import each other round a loop, by Tarjan's strongly connected components."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in graph.get(node, ()):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return groups


def layout_problems(root):
    """One line for each upward import, each circle of modules and each module past LONGEST lines."""
    known = modules(root)
    if not known:
        raise AssertionError(f"no package {PACKAGE} under {root}")
    problems, graph = [], {}
    for name, path in known.items():
        lines = len(path.read_text().splitlines())
        if lines > LONGEST:
            problems.append(f"{path.relative_to(root)} has {lines} lines, more than {LONGEST}")
        graph[name] = set()
        for target, line in sorted(imported(name, path, known)):
            graph[name].add(target)
            source, goal = package_of(name), package_of(target)
            if source != "top" and goal != source and goal not in ALLOWED[source]:
                problems.append(f"{path.relative_to(root)}:{line}: {source} imports {target}, in {goal}")
    problems += [f"modules import each other in a circle: {', '.join(group)}" for group in circles(graph)]
    return problems


def kit_name_problems(root):
    """Every line of the package's sources that names a kit cell or resistor outside the kits' data files."""
    problems = []
    for path in sorted((Path(root) / PACKAGE).rglob("*")):
        if not path.is_file() or path.suffix == ".pyc":
            continue
        if path.parent == Path(root) / PACKAGE / "kits" and path.suffix == ".toml":
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            if any(name in line for name in KIT_NAMES):
                problems.append(f"{path.relative_to(root)}:{number}: {line.strip()}")
    return problems


# the project

def test_packages_import_only_downward_with_no_circle_or_long_module():
    assert layout_problems(ROOT) == []


def test_kit_names_stand_only_in_the_kit_description():
    assert kit_name_problems(ROOT) == []


# the checks on small trees

def tree(root, files):
    for name, text in {**{f"{PACKAGE}/__init__.py": ""}, **files}.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


CLEAN = {
    f"{PACKAGE}/run/__init__.py": "",
    f"{PACKAGE}/run/jobs.py": "import os\n",
    f"{PACKAGE}/kits/__init__.py": "",
    f"{PACKAGE}/kits/kit.py": "from ..run import jobs\n",
    f"{PACKAGE}/line/__init__.py": "",
    f"{PACKAGE}/line/emit.py": "from ..kits.kit import KIT\nfrom . import model\n",
    f"{PACKAGE}/line/model.py": "def read():\n    from ciwirefit.kits import kit\n",
    f"{PACKAGE}/cli.py": "from .line import emit\nfrom .run.jobs import run\n",
}


def test_a_clean_tree_passes(tmp_path):
    assert layout_problems(tree(tmp_path, CLEAN)) == []


@pytest.mark.parametrize("name, text, problem", [
    (f"{PACKAGE}/kits/kit.py", "from ..line import emit\n", "kits imports ciwirefit.line.emit, in line"),
    (f"{PACKAGE}/run/jobs.py", "def later():\n    from ciwirefit.kits import kit\n",
     "run imports ciwirefit.kits.kit, in kits"),
    (f"{PACKAGE}/kits/kit.py", "from .. import cli\n", "kits imports ciwirefit.cli, in top"),
    (f"{PACKAGE}/line/model.py", "from . import emit\n",
     "modules import each other in a circle: ciwirefit.line.emit, ciwirefit.line.model"),
    (f"{PACKAGE}/line/model.py", "x = 1\n" * 601, "ciwirefit/line/model.py has 601 lines, more than 600"),
])
def test_an_upward_import_a_circle_or_a_long_module_fails(tmp_path, name, text, problem):
    problems = layout_problems(tree(tmp_path, {**CLEAN, name: text}))
    assert problem in " ".join(problems), problems


def test_a_module_of_600_lines_passes(tmp_path):
    assert layout_problems(tree(tmp_path, {**CLEAN, f"{PACKAGE}/line/model.py": "x = 1\n" * 600})) == []


def test_a_module_whose_imports_cannot_be_read_fails(tmp_path):
    with pytest.raises(AssertionError, match="cannot read its imports"):
        layout_problems(tree(tmp_path, {**CLEAN, f"{PACKAGE}/line/model.py": "from . import (\n"}))


def test_a_tree_without_the_package_fails(tmp_path):
    with pytest.raises(AssertionError, match="no package ciwirefit"):
        layout_problems(tmp_path)


def test_a_kit_name_outside_the_kit_description_is_found(tmp_path):
    root = tree(tmp_path, {**CLEAN, f"{PACKAGE}/kits/sky130.toml": 'cell = "sky130_fd_sc_hd__buf_8"\n'})
    assert kit_name_problems(root) == []
    tree(root, {f"{PACKAGE}/line/model.py": 'CARD = "sky130_fd_pr__res_generic_m4"\n',
                f"{PACKAGE}/bench/deck.sp": "* res_generic_m5\n"})
    assert kit_name_problems(root) == ['ciwirefit/bench/deck.sp:1: * res_generic_m5',
                                       'ciwirefit/line/model.py:1: CARD = "sky130_fd_pr__res_generic_m4"']
