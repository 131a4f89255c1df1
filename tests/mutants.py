"""Deliberate test bugs planted in a copy of the project, and the run of the tests that must catch them."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MUTATIONS = ROOT / "tests" / "cases" / "mutations"
FOLDERS = ("ciwirefit", "decks", "models", "signoff", "tests")
FILES = ("pyproject.toml",)
TIMEOUT_S = 900


def planted_copy(name, target, mutations=MUTATIONS):
    """The project copied into target with the named patch applied; a patch that does not apply exactly fails."""
    patch = Path(mutations) / f"{name}.patch"
    assert patch.is_file(), f"mutation missing: {patch}"
    assert patch.read_text().startswith("Deliberate test bug:"), f"{patch.name} does not open as a deliberate test bug"
    assert shutil.which("patch"), "the patch tool is not installed"
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for file in FILES:
        shutil.copy(ROOT / file, target / file)

    # No fuzz: a hunk whose context has moved must stop the run rather than land somewhere else.
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)], cwd=target,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}"
    return target


def run_tests(copy, tests):
    environment = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")

    # the copy must import its own package, not the installed one
    imported = subprocess.run([sys.executable, "-c", "import ciwirefit; print(ciwirefit.__file__)"], cwd=copy,
                              env=environment, capture_output=True, text=True)
    assert imported.stdout.strip() == str(copy / "ciwirefit" / "__init__.py"), imported.stdout + imported.stderr

    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rfE", *tests],
                          cwd=copy, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)


def assert_caught(name, tests, folder, mutations=MUTATIONS):
    """Every test the named tests collect must fail on the planted copy, and nothing else may happen in the run.
    A name without a parameter in brackets stands for each of its parameters."""
    result = run_tests(planted_copy(name, Path(folder) / "copy", mutations), tests)
    output = result.stdout + result.stderr
    assert result.returncode == 1, f"pytest exit code {result.returncode} on {name}:\n{output}"
    lines = result.stdout.strip().splitlines()
    counts = {word: int(number) for number, word in re.findall(r"(\d+) (\w+)", lines[-1] if lines else "")}
    assert counts.get("failed") and set(counts) <= {"failed", "warning", "warnings"}, \
        f"{name}: not every test failed:\n{output}"
    failed = re.findall(r"^FAILED (\S+)", result.stdout, re.M)
    for test in tests:
        assert [found for found in failed if found == test or found.startswith(f"{test}[")], \
            f"{name}: {test} did not fail:\n{output}"
