"""A kit description: the names that the flow takes from a kit, and where each fact is read in the kit."""

import functools
import re
import tomllib
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
DEFAULT = "sky130"


class KitError(RuntimeError):
    pass


# the shape of a description

PATH = "path"
NAME = "name"
LEVEL = "level"
PAIR = "pair"
BIT = "bit"
ANY = "*"

LAYER = {"drawing": PAIR, "label": PAIR, "magic": NAME, "width_rule": NAME, "spacing_rule": NAME, "resistor": NAME}
WIRES = {"magic_style": NAME, "parameters": NAME, "rescap": NAME}
LIBRARY = {"name": NAME, "prefix": NAME, "spice": PATH, "lef": PATH, "liberty": PATH, "cells": [NAME],
           "supplies?": {ANY: LEVEL}}
CHANGE = {"subcircuit": NAME, "instance": NAME, "kit": NAME, "build": NAME, "reason": NAME}
SHAPE = {
    "signoff": NAME,
    "pdk": NAME,
    "corner_table": NAME,
    "technology_lef": PATH,
    "magic": {"technology": PATH, "startup": PATH},
    "layers": {ANY: LAYER},
    "wires": {ANY: WIRES},
    "models": {"combined": {"devices": [PATH], "wire_parameters": PATH, "scale": PATH, "wire_models": PATH},
               "ngspice": {"library": PATH, "scale": PATH, "wires": PATH}},
    "libraries": {ANY: LIBRARY},
    "pad": {"cell": NAME, "devices": NAME, "input_path": NAME, "output_latch": NAME, "analog_decoder": NAME,
            "changes": [CHANGE]},
    "drivers": [{"cell": NAME, "input": NAME, "output": NAME}],
    "loads": [{"cell": NAME, "pin": NAME, "side": {ANY: BIT}}],
}
LEVELS = ("vdd", "vddio", "0")
FIELD = re.compile(r"\{(\w+)\}")


def known():
    return sorted(path.stem for path in FOLDER.glob("*.toml"))


def source(name):
    """The file of a kit description, by kit name or as a path."""
    if isinstance(name, Path) or "/" in str(name) or str(name).endswith(".toml"):
        path = Path(name)
        if not path.is_file():
            raise KitError(f"kit description missing: {path}")
        return path
    path = FOLDER / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"no kit description {name}; known: {', '.join(known())}")
    return path


def read(name=DEFAULT, root=None):
    """A kit description, checked against its shape; with root, the kit's folder, every path it names must be
    there too."""
    path = source(name)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: cannot read the kit description ({error})") from None
    check(data, SHAPE, path, "")
    description = Description(data, path)
    if root is not None:
        description.check_paths(root)
    return description


@functools.lru_cache(maxsize=None)
def current():
    """The description of the kit that the flow runs on."""
    return read(DEFAULT)


def check(value, shape, path, key):
    where = key or "the top level"
    if isinstance(shape, dict):
        if not isinstance(value, dict):
            raise KitError(f"{path}: {where} must be a table")
        fixed = {name.rstrip("?"): name.endswith("?") for name in shape if name != ANY}
        for name, item in value.items():
            inner = f"{key}.{name}" if key else name
            if name in fixed:
                check(item, shape[name + "?" if fixed[name] else name], path, inner)
            elif ANY in shape:
                check(item, shape[ANY], path, inner)
            else:
                raise KitError(f"{path}: unknown key {inner}")
        missing = [name for name, optional in fixed.items() if not optional and name not in value]
        if missing:
            raise KitError(f"{path}: {where} has no {', '.join(missing)}")
    elif isinstance(shape, list):
        if not isinstance(value, list) or not value:
            raise KitError(f"{path}: {where} must be a list of one or more entries")
        for number, item in enumerate(value, 1):
            check(item, shape[0], path, f"{key}[{number}]")
    elif shape in (NAME, PATH):
        if not isinstance(value, str) or not value.strip():
            raise KitError(f"{path}: {where} must be a name, not {value!r}")
    elif shape == LEVEL:
        if value not in LEVELS:
            raise KitError(f"{path}: {where} must be one of {', '.join(LEVELS)}, not {value!r}")
    elif shape == BIT:
        if value not in (0, 1) or isinstance(value, bool):
            raise KitError(f"{path}: {where} must be 0 or 1, not {value!r}")
    elif shape == PAIR:
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(item, int) and not isinstance(item, bool) and item >= 0 for item in value)):
            raise KitError(f"{path}: {where} must be a GDS layer and datatype, not {value!r}")


def paths(value, shape, key=""):
    """Every kit path of a description, as (key, path)."""
    if isinstance(shape, dict):
        for name, item in value.items():
            inner = f"{key}.{name}" if key else name
            yield from paths(item, shape.get(name, shape.get(name + "?", shape.get(ANY))), inner)
    elif isinstance(shape, list):
        for number, item in enumerate(value, 1):
            yield from paths(item, shape[0], f"{key}[{number}]")
    elif shape == PATH:
        yield key, value


class Description:
    """The data of a kit description, with the names that the flow asks of it."""

    def __init__(self, data, path):
        self.data = data
        self.path = path

    def __getitem__(self, key):
        return self.data[key]

    def check_paths(self, root):
        """Every path must name a file under the kit's folder; a path with fields must match one at least."""
        root = Path(root)
        for key, text in paths(self.data, SHAPE):
            text = text.replace("{pdk}", root.name)
            if FIELD.search(text):
                found = any(root.glob(FIELD.sub("*", text)))
            else:
                found = (root / text).exists()
            if not found:
                raise KitError(f"{self.path}: {key} names {text}, which is not in the kit at {root}")

    def library(self, key):
        return self.data["libraries"][key]

    def library_of(self, cell):
        """The key of the library that holds a cell."""
        for key, library in self.data["libraries"].items():
            if cell in library["cells"]:
                return key
        raise KitError(f"{self.path}: no library holds {cell}")

    def cell(self, short):
        """A cell by its short name, as buf_8."""
        for library in self.data["libraries"].values():
            for cell in library["cells"]:
                if cell.removeprefix(library["prefix"]) == short:
                    return cell
        raise KitError(f"{self.path}: no library holds a cell {short}")

    def short_name(self, cell):
        """A cell's name less its library's prefix."""
        for library in self.data["libraries"].values():
            if cell.startswith(library["prefix"]):
                return cell.removeprefix(library["prefix"])
        return cell
