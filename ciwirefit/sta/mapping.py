"""Yosys maps a small design on each corner's path-cell library, the mapping is proved equal to its source,
and OpenSTA times it with the same library."""

import itertools
import json
import os
import re
from pathlib import Path
from string import Template

from ..cells import pathcell_library
from ..kits import kit, liberty
from ..run import folders
from ..run.tools import ToolError, run_tool

SCRIPTS = kit.ROOT / "scripts"
DESIGN = kit.ROOT / "tests" / "cases" / "mapping" / "cmp4.v"
TOP = "cmp4"
SDC = SCRIPTS / "cmp4.sdc"
OUT = Path("build") / "mapping"
YOSYS_LIMIT_S = 300
STA_LIMIT_S = 120
OUTPUT_LINE = re.compile(r"^OUTPUT (\S+) (\S+)(?: (\S+))?$")
# Yosys writes its readline history under XDG_STATE_HOME, or under HOME without it, even when it runs a script
STATE = kit.ROOT / "build" / "state"


class MappingError(RuntimeError):
    pass


# the library

def library_cells(path):
    """Each cell's inputs and output function, from the Liberty."""
    library = liberty.read_library(path, MappingError)
    cells = {}
    for cell in library.get_groups("cell"):
        pins = cell.get_groups("pin")
        inputs = tuple(pin.args[0] for pin in pins if str(pin["direction"]) == "input")
        functions = [str(pin["function"]).strip('"') for pin in pins
                     if str(pin["direction"]) == "output" and pin.get("function") is not None]
        if len(functions) == 1:
            cells[cell.args[0]] = (inputs, functions[0])
    return cells


def truth(inputs, function):
    return tuple(liberty.evaluate_function(function, dict(zip(inputs, levels)))
                 for levels in itertools.product((0, 1), repeat=len(inputs)))


def needs(path):
    """ABC maps only on a library with an inverter and a two-input NAND, NOR, AND or OR; name what is missing."""
    cells = library_cells(path)
    inverters = [name for name, (inputs, function) in cells.items()
                 if len(inputs) == 1 and truth(inputs, function) == (True, False)]
    gates = [name for name, (inputs, function) in cells.items()
             if len(inputs) == 2 and truth(inputs, function) in {(True, True, True, False), (True, False, False, False),
                                                                 (False, False, False, True), (False, True, True, True)}]
    missing = [what for what, found in (("inverter", inverters), ("two-input NAND, NOR, AND or OR", gates))
               if not found]
    if missing:
        raise MappingError(f"{path} has no {' and no '.join(missing)}, so ABC cannot map on it")
    return inverters, gates


# the three tools

def run(command, cwd, limit, what, env=None):
    """A tool's exit code and output, its log named after the tool (yosys.log, opensta.log) in cwd."""
    try:
        return run_tool(command, cwd, limit, what, env, log=Path(cwd) / f"{what.split()[0].lower()}.log")
    except ToolError as error:
        raise MappingError(str(error)) from None


def yosys(script, values, folder, what):
    text = Template((SCRIPTS / script).read_text()).substitute({key: str(value) for key, value in values.items()})
    (folder / script).write_text(text)
    code, output = run(["yosys", "-q", "-s", script], folder, YOSYS_LIMIT_S, what,
                            dict(os.environ, XDG_STATE_HOME=str(STATE)))
    errors = [line.strip() for line in output.splitlines() if "ERROR" in line or "Assertion" in line]
    if code != 0 or errors:
        raise MappingError(f"{what} failed: {'; '.join(errors[:2]) or 'exit ' + str(code)}")
    return output


def map_design(liberty, folder, design=DESIGN, top=TOP):
    """ABC maps the design; every cell of the result must be a cell of the library."""
    folder.mkdir(parents=True, exist_ok=True)
    needs(liberty)
    values = {"design": Path(design).resolve(), "top": top, "liberty": Path(liberty).resolve(),
              "stat": "stat.json", "mapped": "mapped.v"}
    yosys("map.ys", values, folder, f"Yosys mapping of {top} on {liberty}")
    try:
        modules = json.loads((folder / "stat.json").read_text())["modules"]
        used = modules[f"\\{top}"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError) as error:
        raise MappingError(f"{folder / 'stat.json'}: no cell count of {top} ({error})") from None
    library = library_cells(liberty)
    unmapped = sorted(name for name in used if name not in library)
    if unmapped or not used:
        raise MappingError(f"the mapping of {top} on {liberty} left cells unmapped: {', '.join(unmapped) or 'none used'}")
    return folder / "mapped.v", dict(sorted(used.items()))


def prove(liberty, mapped, folder, design=DESIGN, top=TOP):
    """Yosys's equivalence commands on the source and the mapped netlist; every output must be proved."""
    folder.mkdir(parents=True, exist_ok=True)
    values = {"design": Path(design).resolve(), "top": top, "liberty": Path(liberty).resolve(),
              "mapped": Path(mapped).resolve(), "status": "equiv.txt"}
    try:
        yosys("prove.ys", values, folder, f"Equivalence proof of {Path(mapped).name}")
    except MappingError as error:
        status = folder / "equiv.txt"
        unproven = re.search(r"(\d+) are unproven", status.read_text()) if status.is_file() else None
        if unproven:
            raise MappingError(f"{mapped} is not proved equal to {design}: {unproven.group(1)} outputs unproven") from None
        raise
    found = re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", (folder / "equiv.txt").read_text())
    if not found or found.group(2) != "0" or found.group(1) == "0":
        raise MappingError(f"{folder / 'equiv.txt'}: no complete proof")
    return int(found.group(1))


def time_mapped(liberty, mapped, folder, top=TOP, sdc=SDC):
    """OpenSTA's arrival at every output; a warning, an error or an output with no path fails."""
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, MAPPING_LIBERTY=str(Path(liberty).resolve()),
               MAPPING_NETLIST=str(Path(mapped).resolve()), MAPPING_TOP=top, MAPPING_SDC=str(Path(sdc).resolve()))
    code, output = run(["sta", "-no_init", "-exit", str(SCRIPTS / "time_mapped.tcl")], folder, STA_LIMIT_S,
                            "OpenSTA timing", env)
    trouble = [line.strip() for line in output.splitlines() if re.match(r"\s*(Error|Warning)", line)]
    if code != 0 or trouble:
        raise MappingError(f"OpenSTA on {mapped}: {'; '.join(trouble[:3]) or 'exit ' + str(code)}")
    return arrivals(output)


def arrivals(output):
    """The OUTPUT lines of the timing script: port, arrival in the library's time unit, and start point."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("OUTPUT"):
            continue
        match = OUTPUT_LINE.match(line.strip())
        if not match or match.group(2) == "none":
            raise MappingError(f"OpenSTA found no timed path in: {line.strip()}")
        try:
            found[match.group(1)] = (float(match.group(2)), match.group(3))
        except ValueError:
            raise MappingError(f"cannot read the arrival in: {line.strip()}") from None
    if not found:
        raise MappingError("OpenSTA printed no output arrival")
    return found


def worst(found):
    """The output that arrives last; the first of equals wins."""
    port = None
    for name, (arrival, _) in found.items():
        if port is None or arrival > found[port][0]:
            port = name
    return port, found[port][0], found[port][1]


def check(corners, libraries=None, out=None):
    libraries = Path(libraries) if libraries else kit.ROOT / pathcell_library.OUT
    out = Path(out) if out else folders.build_root() / "mapping"
    summary = {}
    for corner in corners:
        kit.corner(corner)
        liberty = pathcell_library.library_path(libraries, corner)
        folder = folders.make_folder(out / corner)
        mapped, used = map_design(liberty, folder)
        proved = prove(liberty, mapped, folder)
        found = time_mapped(liberty, mapped, folder)
        port, arrival, start = worst(found)
        summary[corner] = {"liberty": str(liberty), "cells": used, "proved_outputs": proved,
                           "worst": {"from": start, "to": port, "arrival_ns": arrival}}
        print(f"{corner}: {sum(used.values())} cells ({', '.join(f'{count} {name}' for name, count in used.items())}), "
              f"{proved} outputs proved equal, worst path {start} to {port} {arrival:.3f} ns")
    folders.write_out(json.dumps(summary, indent=1) + "\n", folders.make_folder(out) / "summary.json")
    return summary
