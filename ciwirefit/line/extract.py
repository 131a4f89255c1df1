"""Node capacitances to substrate from a Magic extraction."""

import json
import os
import re
import shutil
from pathlib import Path

from ..kits import kit
from ..run.tools import ToolError, run_tool

ATTOFARADS_PER_FARAD = 1e18
PORTS = ("p1", "p2")

NODE = re.compile(r'^node\s+"([^"]+)"\s+(-?\d+)\s+(-?[\d.]+(?:[eE][-+]?\d+)?)\s+(-?\d+)\s+(-?\d+)\s+(\S+)(\s+-?\d+)*\s*$')
EQUIV = re.compile(r'^equiv\s+"([^"]+)"\s+"([^"]+)"\s*$')
CAP = re.compile(r'^cap\s+"([^"]+)"\s+"([^"]+)"\s+(-?[\d.]+(?:[eE][-+]?\d+)?)\s*$')
SCALE = re.compile(r"^scale\s+(\d+)\s+(\d+)\s+(\d+)\s*$")

# Lines that carry nothing we use from a flat metal cell. Anything else (use, merge, device,
# fet, killnode) means the cell is not a plain wire, so we stop rather than guess.
IGNORED = {"timestamp", "version", "tech", "resistclasses", "substrate", "port", "attr", "parameters"}


class ExtractError(RuntimeError):
    pass


def magic_command(script):
    rcfile = kit.kit_file("libs.tech", "magic", f"{kit.pdk_path().name}.magicrc")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def tail(path, count=12):
    if not path.is_file():
        return "(no log)"
    return "\n".join(path.read_text(errors="replace").splitlines()[-count:])


def run_magic(gds_path, cell, style, workdir):
    """Run Magic on one cell of a GDS file and return the path of the .ext file it wrote."""
    gds_path = Path(gds_path).resolve()
    workdir = Path(workdir)
    if not gds_path.is_file():
        raise ExtractError(f"GDS file missing: {gds_path}")
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)

    # stale results
    ext = workdir / f"{cell}.ext"
    for old in (ext, workdir / f"{cell}.json"):
        old.unlink(missing_ok=True)

    # Leave out "extract no all", which turns capacitance extraction off as well.
    script = workdir / f"extract_{cell}.tcl"
    script.write_text(
        f"gds read {{{gds_path}}}\n"
        f"load {cell}\n"
        f"extract style {style}\n"
        "extract all\n"
        "quit -noprompt\n"
    )
    log = workdir / f"extract_{cell}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(kit.pdk_path().parent))
    try:
        code, text = run_tool(magic_command(script.name), workdir, None, env=env, log=log, merged=True, replace=True)
    except ToolError as error:
        raise ExtractError(str(error)) from None

    # Magic exits 0 after most errors, so the log and the .ext decide
    if code != 0:
        raise ExtractError(f"magic exited with {code} on {cell}; log {log}:\n{tail(log)}")
    if "is not one of the extraction styles" in text:
        raise ExtractError(f"magic does not know extraction style {style}; log {log}:\n{tail(log)}")
    if f"Reading \"{cell}\"" not in text:
        raise ExtractError(f"magic did not read cell {cell} from {gds_path}; log {log}:\n{tail(log)}")
    if not ext.is_file():
        raise ExtractError(f"magic wrote no {ext.name} for {cell}; log {log}:\n{tail(log)}")
    return ext


def read_ext(path, style=None):
    """Parse a flat .ext file into node capacitances (F), equivalent names and coupling."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f".ext file missing: {path}")
    found_style = None
    cscale = None
    raw_nodes = {}
    equiv = []
    raw_caps = []

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0]
        where = f"{path}:{number}"
        if keyword == "node":
            match = NODE.match(line)
            if not match:
                raise ExtractError(f"{where}: cannot parse node line: {line.strip()}")
            name = match.group(1)
            if name in raw_nodes:
                raise ExtractError(f"{where}: node {name} appears twice")
            raw_nodes[name] = float(match.group(3))
        elif keyword == "equiv":
            match = EQUIV.match(line)
            if not match:
                raise ExtractError(f"{where}: cannot parse equiv line: {line.strip()}")
            equiv.append([match.group(1), match.group(2)])
        elif keyword == "cap":
            match = CAP.match(line)
            if not match:
                raise ExtractError(f"{where}: cannot parse cap line: {line.strip()}")
            raw_caps.append((match.group(1), match.group(2), float(match.group(3))))
        elif keyword == "style":
            found_style = line.split(None, 1)[1].strip() if len(words) > 1 else ""
        elif keyword == "scale":
            match = SCALE.match(line)
            if not match:
                raise ExtractError(f"{where}: cannot parse scale line: {line.strip()}")
            cscale = int(match.group(2))
        elif keyword not in IGNORED:
            raise ExtractError(f"{where}: unexpected {keyword!r} line in a flat metal cell")

    # header checks
    if found_style is None:
        raise ExtractError(f"{path}: no style line")
    if style is not None and found_style != style:
        raise ExtractError(f"{path}: extracted with style {found_style}, expected {style}")
    if cscale is None:
        raise ExtractError(f"{path}: no scale line")
    if cscale <= 0:
        raise ExtractError(f"{path}: capacitance scale {cscale} is not positive")
    if not raw_nodes:
        raise ExtractError(f"{path}: no node lines")

    # merge equivalent names onto the node that carries the capacitance
    owner = {name: name for name in raw_nodes}
    for first, second in equiv:
        known = [owner[name] for name in (first, second) if name in owner]
        if not known:
            raise ExtractError(f"{path}: equiv {first} {second} names no node")
        root = known[0]
        if len(known) == 2 and known[1] != root:
            raise ExtractError(f"{path}: equiv {first} {second} joins two nodes that each carry capacitance")
        owner[first] = owner[second] = root

    nodes = {}
    for name, value in raw_nodes.items():
        if not value > 0:
            raise ExtractError(f"{path}: node {name} has capacitance {value:g} aF")
        nodes[name] = value * cscale / ATTOFARADS_PER_FARAD

    coupling = {}
    for first, second, value in raw_caps:
        for name in (first, second):
            if name not in owner:
                raise ExtractError(f"{path}: cap line names unknown node {name}")
        if not value > 0:
            raise ExtractError(f"{path}: coupling {first} {second} has capacitance {value:g} aF")
        pair = " ".join(sorted((owner[first], owner[second])))
        coupling[pair] = coupling.get(pair, 0.0) + value * cscale / ATTOFARADS_PER_FARAD

    missing = [port for port in PORTS if port not in owner]
    if missing:
        raise ExtractError(f"{path}: no node for {', '.join(missing)}")

    return {
        "nodes": nodes,
        "ports": {port: owner[port] for port in PORTS},
        "equiv": equiv,
        "coupling": coupling,
        "style": found_style,
    }


def extract(gds_path, cell, corner, workdir):
    """Extract one cell at a corner's cap style and write the result as <cell>.json in workdir."""
    try:
        style = kit.magic_style(corner)
    except kit.KitError as error:
        raise ExtractError(str(error)) from None
    ext = run_magic(gds_path, cell, style, workdir)
    result = read_ext(ext, style)
    result.update(cell=cell, corner=corner.name, gds=str(Path(gds_path).resolve()))
    (Path(workdir) / f"{cell}.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def read_extraction(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"extraction missing: {path}")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ExtractError(f"{path}: not JSON ({error})") from None
    for key in ("nodes", "ports", "coupling", "style"):
        if key not in result:
            raise ExtractError(f"{path}: no {key}")
    return result
