"""Run folders: one per structure and corner, so each stage can be rerun alone."""

import contextlib
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class RunLogError(RuntimeError):
    pass


class OutputError(RuntimeError):
    pass


def build_root():
    return Path(os.environ.get("CIWIREFIT_BUILD", ROOT / "build"))


def layer_dir(corner, layer):
    return build_root() / corner / layer


def line_dir(corner, line):
    return layer_dir(corner, line.layer) / line.name


def open_dir(corner, line):
    return layer_dir(corner, line.layer) / line.open_name


def models_dir():
    return ROOT / "models"


def coefficients_path(layer, corner):
    return models_dir() / f"{layer}_{corner}.json"


# outputs

def cause(error):
    return error.strerror or str(error)


def make_folder(path):
    path = Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
    except FileExistsError:
        raise OutputError(f"cannot make the folder {path}: it exists and is not a folder") from None
    except OSError as error:
        raise OutputError(f"cannot make the folder {path}: {cause(error)}") from None
    return path


def write_out(text, path=None):
    """Text to a file, or to standard output without a path; a failed write is one OutputError."""
    if path is None:
        try:
            sys.stdout.write(text)
            sys.stdout.flush()
        except OSError as error:
            # The interpreter flushes what is left in the buffer once more at exit and would print a second
            # error there, so standard output is pointed at /dev/null first.
            with contextlib.suppress(OSError, ValueError):
                null = os.open(os.devnull, os.O_WRONLY)
                os.dup2(null, sys.stdout.fileno())
                os.close(null)
            raise OutputError(f"cannot write standard output: {cause(error)}") from None
        return None
    path = Path(path)
    try:
        with open(path, "w") as handle:
            handle.write(text)
    except OSError as error:
        # a file cut short must not pass for a whole one
        if path.is_file():
            with contextlib.suppress(OSError):
                path.unlink()
        raise OutputError(f"cannot write {path}: {cause(error)}") from None
    return path


# run log

# tools/main and tools/check write the same rows from bash (tools/setup.sh) and set CIWIREFIT_RUN
RUN_LOG = "run.tsv"


def run_log():
    return build_root() / RUN_LOG


def begin_run(name, cores):
    path = run_log()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"run\t{name}\t{int(time.time())}\t{cores}\n")


def log_step(kind, name, seconds, detail):
    with open(run_log(), "a") as handle:
        handle.write(f"{kind}\t{name}\t{seconds:.1f}\t{detail}\n")


def read_run_log(path=None):
    """The run that made the build, and each of its steps and build stages with its wall time."""
    path = Path(path) if path else run_log()
    if not path.is_file():
        raise RunLogError(f"no run log {path}: build with tools/main, tools/check or ciwirefit run")
    rows = [line.split("\t") for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0][0] != "run" or len(rows[0]) != 4:
        raise RunLogError(f"{path}: the first row must name the run")
    try:
        run = {"name": rows[0][1], "started": int(rows[0][2]), "cores": int(rows[0][3]), "steps": []}
    except ValueError:
        raise RunLogError(f"{path}: cannot read the run row {rows[0]}") from None
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 4 or row[0] not in ("step", "stage"):
            raise RunLogError(f"{path}: cannot read row {number}: {row}")
        try:
            seconds = float(row[2])
        except ValueError:
            seconds = -1.0
        if not 0.0 <= seconds < float("inf"):
            raise RunLogError(f"{path}: row {number} has no time: {row}")
        run["steps"].append({"kind": row[0], "name": row[1], "seconds": seconds, "detail": row[3]})
    return run
