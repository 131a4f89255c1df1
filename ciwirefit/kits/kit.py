"""Kit facts: the kit's location, layers and rules, corners and model includes."""

import decimal
import functools
import os
import posixpath
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..run.folders import ROOT
from .description import KitError, current

KIT = current()
LIMITS = ROOT / "signoff" / "ciwirefit.limits.toml"
CORNERS = ROOT / KIT["corner_table"]


def pdk_path():
    return kit_folder(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", KIT["pdk"]))


# Each kit folder and file that is found is looked up once per process, because a query reads a dozen of them and
# the kit does not change under a run. One that is missing is looked for again at every call.
@functools.lru_cache(maxsize=None)
def kit_folder(root, name):
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under {Path(root)}")
    return path


@functools.lru_cache(maxsize=None)
def found_file(folder, parts):
    path = folder.joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


def kit_file(*parts):
    return found_file(pdk_path(), parts)


def kit_path(text, **fields):
    """A path that the kit description names, with its fields filled in, whether or not the file is there."""
    folder = pdk_path()
    return folder.joinpath(*text.format(pdk=folder.name, **fields).split("/"))


def described_file(text, **fields):
    """A file that the kit description names, which must be in the kit."""
    folder = pdk_path()
    return found_file(folder, tuple(text.format(pdk=folder.name, **fields).split("/")))


# layers

@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple
    label: tuple
    rule: str
    resistor: str
    magic_types: str
    spacing_rule: str


LAYERS = {name: Layer(name, tuple(entry["drawing"]), tuple(entry["label"]), entry["width_rule"], entry["resistor"],
                      entry["magic"], entry["spacing_rule"]) for name, entry in KIT["layers"].items()}


def layer(name):
    if name not in LAYERS:
        raise KitError(f"unknown layer {name!r}; known: {', '.join(sorted(LAYERS))}")
    return LAYERS[name]


def magic_tech():
    return described_file(KIT["magic"]["technology"])


def magic_startup():
    return described_file(KIT["magic"]["startup"])


def min_width_um(name, tech=None):
    """Minimum width of a layer in um, from its width rule in the Magic technology file (nm there)."""
    rule = layer(name).rule
    if tech is None:
        return kit_width(rule, magic_tech())
    return file_width(rule, Path(tech))


@functools.lru_cache(maxsize=None)
def kit_width(rule, path):
    return file_width(rule, path)


def file_width(rule, path):
    if not path.is_file():
        raise KitError(f"technology file missing: {path}")
    return read_width(rule, path, path.stat().st_mtime_ns)


# the technology file is large, so each rule is read once from each version of it
@functools.lru_cache(maxsize=16)
def read_width(rule, path, stamp):
    pattern = re.compile(r"^\s*width\s+\S+\s+(\S+)\s+\".*\(" + re.escape(rule) + r"\)\"")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if f"({rule})" not in line or not line.strip().startswith("width"):
            continue
        match = pattern.match(line)
        if not match or not match.group(1).isdigit():
            raise KitError(f"{path}: cannot read rule {rule} from: {line.strip()}")
        found.append(int(match.group(1)))
    if not found:
        raise KitError(f"{path}: no width rule {rule}")
    if len(set(found)) != 1:
        raise KitError(f"{path}: rule {rule} has several widths {sorted(set(found))}")
    return found[0] / 1000.0


def tech_lef():
    return described_file(KIT["technology_lef"])


def manufacturing_grid_um(path=None):
    """The kit's manufacturing grid in um, from MANUFACTURINGGRID in the technology LEF, as an exact decimal."""
    if path is None:
        return kit_grid(tech_lef())
    return file_grid(Path(path))


@functools.lru_cache(maxsize=None)
def kit_grid(path):
    return file_grid(path)


def file_grid(path):
    if not path.is_file():
        raise KitError(f"technology LEF missing: {path}")
    return read_grid(path, path.stat().st_mtime_ns)


@functools.lru_cache(maxsize=8)
def read_grid(path, stamp):
    found = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.replace(";", " ; ").split()
        if not words or words[0].upper() != "MANUFACTURINGGRID":
            continue
        try:
            if len(words) != 3 or words[2] != ";":
                raise decimal.InvalidOperation
            grid = decimal.Decimal(words[1])
        except decimal.InvalidOperation:
            raise KitError(f"{path}: cannot read MANUFACTURINGGRID from: {line.strip()}") from None
        if not grid.is_finite() or grid <= 0:
            raise KitError(f"{path}: MANUFACTURINGGRID {words[1]} is not a positive length")
        found.add(grid)
    if not found:
        raise KitError(f"{path}: no MANUFACTURINGGRID")
    if len(found) != 1:
        raise KitError(f"{path}: several MANUFACTURINGGRID values {sorted(found)}")
    return found.pop()


STYLE = re.compile(r"^\s*style\s+([A-Za-z0-9_]+)(?:\s+variants\s+(\S+))?\s*$")
VARIANTS = re.compile(r"^\s*variants\s+(\S+)\s*$")


def fringe_af_per_um(name, style, tech=None):
    """Magic's fringe (perimeter) capacitance to substrate of a layer in aF/um under one extraction style,
    from the defaultperimeter line of the style's variant in the technology file."""
    types = layer(name).magic_types
    base, _, variant = style.partition("(")
    variant = f"({variant}"
    if not base or not variant.endswith(")"):
        raise KitError(f"cannot read the extraction style {style!r} (expected a name and a variant, as ngspice())")
    path = Path(tech) if tech else magic_tech()
    if not path.is_file():
        raise KitError(f"technology file missing: {path}")
    inside = False
    current = "*"
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        match = STYLE.match(line)
        if words[0] == "style":
            inside = bool(match) and match.group(1) == base and variant in (match.group(2) or "()").split(",")
            current = "*"
            continue
        if not inside:
            continue
        if words[0] == "end" and not line.startswith((" ", "\t")):
            inside = False
            continue
        match = VARIANTS.match(line)
        if match:
            current = match.group(1)
            continue
        if words[0] == "defaultperimeter" and len(words) >= 2 and words[1] == types:
            if current != "*" and variant not in current.split(","):
                continue
            try:
                if len(words) != 4:
                    raise ValueError
                found.append(float(words[3]))
            except ValueError:
                raise KitError(f"{path}:{number}: cannot read defaultperimeter: {line.strip()}") from None
    if not found:
        raise KitError(f"{path}: no defaultperimeter for {types} in extraction style {style}")
    if len(set(found)) != 1:
        raise KitError(f"{path}: {types} has several defaultperimeter values {sorted(set(found))} in style {style}")
    return found[0]


# netlists

INCLUDE_DEPTH = 8


def netlist_text(path, depth=0):
    """A SPICE netlist with its .include lines replaced by the files they name."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"netlist missing: {path}")
    if depth > INCLUDE_DEPTH:
        raise KitError(f"{path}: includes nest deeper than {INCLUDE_DEPTH}")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        words = raw.split(None, 1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise KitError(f"{path}: .include without a file")
            target = Path(words[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            lines.append(netlist_text(target, depth + 1))
        else:
            lines.append(raw)
    return "\n".join(lines) + "\n"


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    vddio: float = None


def load_corners(path=None):
    path = Path(path) if path else CORNERS
    if not path.is_file():
        raise KitError(f"corner table missing: {path}")
    return dict(read_corners(str(path), path.read_bytes()))


@functools.lru_cache(maxsize=8)
def read_corners(path, content):
    data = tomllib.loads(content.decode())
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry["res"], entry["cap"], float(entry["params"]["vddio"]))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: corner entry {entry.get('name', '?')} lacks {error}") from None
        corners[corner.name] = corner
    if not corners:
        raise KitError(f"{path}: no [[corner]] entries")
    return corners


def corner(name, path=None):
    corners = load_corners(path)
    if name not in corners:
        raise KitError(f"corner {name!r} is not in the corner table ({', '.join(corners)})")
    return corners[name]


def limits_var(name, path=None):
    path = Path(path) if path else LIMITS
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        return data["vars"][name]
    except KeyError:
        raise KitError(f"{path}: [vars] has no {name}") from None


WIRES = KIT["wires"]
MAGIC_STYLES = {(name, name): entry["magic_style"] for name, entry in WIRES.items()}
RES_FILES = {name: entry["parameters"] for name, entry in WIRES.items()}
RESCAP_FILES = {name: entry["rescap"] for name, entry in WIRES.items()}


def magic_style(corner):
    try:
        return MAGIC_STYLES[(corner.res, corner.cap)]
    except KeyError:
        raise KitError(f"corner {corner.name}: no Magic style for res {corner.res}, cap {corner.cap}") from None


def corner_includes(corner, wires_only=False):
    """Model include lines for a corner, built as the sign-off header is.

    With wires_only the deck gets only the resistor parameters and models, which load in a
    fraction of the time of the FET models and give the same metal resistors.
    """
    if corner.res not in RES_FILES or corner.cap not in RES_FILES:
        raise KitError(f"corner {corner.name}: res and cap must be one of {', '.join(RES_FILES)}")
    models = KIT["models"]["combined"]
    model_folder("combined")
    fields = wire_fields(corner)
    lines = [
        f"* corner {corner.name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    if wires_only:
        # the global models need the FET parameters, so we take only their scale options
        lines.append(f".include {kit_path(models['wire_parameters'], **fields)}")
        lines += scale_options(kit_path(models["scale"], **fields))
        files = [kit_path(models["wire_models"], **fields)]
    else:
        files = [kit_path(text, **fields) for text in models["devices"]]
    for path in files:
        if not path.is_file():
            raise KitError(f"kit model file missing: {path}")
        lines.append(f".include {path}")
    lines.append(f".temp {corner.temp:g}")
    return lines


def wire_fields(corner):
    """The fields of a corner in the model sets' paths."""
    return {"process": corner.process, "res": RES_FILES[corner.res], "cap": RES_FILES[corner.cap],
            "rescap_res": RESCAP_FILES[corner.res], "rescap_cap": RESCAP_FILES[corner.cap]}


def model_folder(model_set):
    """The folder that holds every file of a model set, which must be in the kit."""
    texts = []
    for value in KIT["models"][model_set].values():
        texts += [value] if isinstance(value, str) else value
    return described_file(posixpath.commonpath(texts))


def scale_options(path):
    if not path.is_file():
        raise KitError(f"kit model file missing: {path}")
    found = [line.strip() for line in path.read_text().splitlines()
             if re.match(r"\s*\.options?\s+(parser\s+)?scale\s*=", line, re.I)]
    if not found:
        raise KitError(f"{path}: no .option scale line")
    return found
