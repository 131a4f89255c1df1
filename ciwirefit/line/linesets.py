"""The line sets that a build and its benches take: the built-in ones, and a designer's list read from a file."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..kits import kit
from .geometry import LONG_CI, MAX_SECTION_UM, Line, ci_sample, heldout, long_lines
from .model import EmitError, snap_query


class LineListError(ValueError):
    pass


def long_set(layer, which):
    if isinstance(which, LineSet):
        return which.long(layer)
    if which == "ci":
        return [Line(layer, length, width) for length, width in LONG_CI[layer]]
    if which == "all":
        return long_lines(layer)
    raise ValueError(f"long set must be 'ci' or 'all', not {which!r}")


def heldout_set(layer, which):
    if isinstance(which, LineSet):
        return which.heldout(layer)
    if which == "ci":
        return ci_sample(layer)
    if which == "all":
        return heldout(layer)
    raise ValueError(f"held-out set must be 'ci' or 'all', not {which!r}")



# line sets

BUILT_IN_SETS = ("ci", "all")
# names that the build and bench commands already give a meaning
RESERVED_NAMES = BUILT_IN_SETS + ("none", "minimum")
SET_NAME = re.compile(r"[A-Za-z0-9_]+")


@dataclass(frozen=True)
class LineSet:
    """The lines one sign-off run times: a built-in set, or a designer's list read from a file. Lines up to
    MAX_SECTION_UM are timed as held-out lines, longer ones as chains on the long-line benches."""
    name: str
    lines: tuple
    path: Path = None

    @property
    def listed(self):
        return self.path is not None

    def heldout(self, layer):
        return [line for line in self.lines if line.layer == layer and line.length <= MAX_SECTION_UM]

    def long(self, layer):
        return [line for line in self.lines if line.layer == layer and line.length > MAX_SECTION_UM]

    def layers(self, kind=None):
        """The layers with a line of the kind (heldout or long), or with any line."""
        chosen = {"heldout": self.heldout, "long": self.long}
        found = [line.layer for line in self.lines
                 if kind is None or line in chosen[kind](line.layer)]
        return list(dict.fromkeys(found))


def line_set(which):
    """A built-in set by name, or a listed set as it is."""
    if isinstance(which, LineSet):
        return which
    if which not in BUILT_IN_SETS:
        raise ValueError(f"line set must be one of {', '.join(BUILT_IN_SETS)} or a line list, not {which!r}")
    layers = sorted(kit.LAYERS)
    return LineSet(which, tuple(line for layer in layers
                                for line in heldout_set(layer, which) + long_set(layer, which)))


def set_name(path):
    """The name of a listed set: its file's stem, a plain name that no built-in set or keyword has."""
    name = Path(path).stem
    if not SET_NAME.fullmatch(name):
        raise LineListError(f"{path}: the set takes its name from the file, and {name!r} is not a plain name "
                            "(letters, digits and _ only)")
    if name.lower() in RESERVED_NAMES:
        raise LineListError(f"{path}: the set name {name!r} is taken; {', '.join(RESERVED_NAMES)} are reserved")
    return name


def read_lines(path):
    """A line list: one line a row as 'layer length width' in um, with # comments and blank rows. Each length
    and width is put on the kit's grid as 'ciwirefit model' does, and a row that no model could be emitted for
    is refused with its number."""
    path = Path(path)
    name = set_name(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LineListError(f"{path}: no such line list") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LineListError(f"{path}: cannot read the line list ({error})") from None
    lines, rows = [], {}
    for number, raw in enumerate(text.splitlines(), 1):
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 3:
            raise LineListError(f"{where}: expected 'layer length width', found {len(fields)} fields")
        layer, length_text, width_text = fields
        if layer not in kit.LAYERS:
            raise LineListError(f"{where}: unknown layer {layer!r}; known: {', '.join(sorted(kit.LAYERS))}")
        values = []
        for what, word in (("length", length_text), ("width", width_text)):
            try:
                value = float(word)
            except ValueError:
                raise LineListError(f"{where}: {what} {word!r} is not a number") from None
            if not (math.isfinite(value) and value > 0.0):
                raise LineListError(f"{where}: {what} {word} um is not a positive number")
            values.append(value)
        try:
            length, width, _ = snap_query(layer, *values)
        except EmitError as error:
            raise LineListError(f"{where}: {error}") from None
        line = Line(layer, length, width)
        if line in rows:
            raise LineListError(f"{where}: {line.name} repeats row {rows[line]} once on the kit's grid")
        rows[line] = number
        lines.append(line)
    if not lines:
        raise LineListError(f"{path}: the line list holds no line")
    return LineSet(name, tuple(lines), path)
