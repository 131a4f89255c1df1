"""The benches' slews and OpenSTA's lookups against the indexes of each corner's path-cell and pad libraries."""

import csv
import re
from dataclasses import dataclass
from pathlib import Path

from ..kits import kit, liberty
from . import padlib
from .pathcells import CELLS, PS, PathcellError, spec

PAD = padlib.CELL

BENCHES = Path("build") / "signoff" / "ciwirefit" / "spec"
SLEW_INDEX_ROW = "plan:pathcells:slew_index"
# where ciwirefit.sta.paths.place_text puts a lookup on an index, with its points printed to six digits
NUMBER = r"(\d+\.?\d*(?:e[-+]\d+)?)"
PLACE = re.compile(rf"(?:(on|below|above) {NUMBER}|{NUMBER}-{NUMBER}( \(last\))?)")
SAME_PRINTED = 1e-5
# a path into the pad's OUT ends at that pin, so the bench writes this for its load arc
NO_ARC = "no arc"
ROLES = (("d", "driver"), ("l", "load"))
AXES = ("slew", "load")


def bench_folders(folder):
    folder = Path(folder) if folder else kit.ROOT / BENCHES
    found = sorted({path.parent for path in folder.glob("*/*/*.csv")})
    if not found:
        raise PathcellError(f"no bench results under {folder}; run signoff/ciwirefit.toml first")
    return folder, found


# slews at the load pins

@dataclass(frozen=True)
class Slew:
    """The dense copy's slew at a path-cell load pin in ngspice."""
    slew: float
    cell: str
    pin: str
    line: str
    edge: str
    corner: str

    @property
    def index(self):
        return spec(self.cell).slews_at(self.corner)

    @property
    def outside(self):
        return not min(self.index) <= self.slew <= max(self.index)


def bench_slews(folder=None):
    """The dense copy's slew at every path-cell load pin, from the CSV of each held-out and long-line bench."""
    folder, benches = bench_folders(folder)
    slews = []
    for bench in benches:
        for path in sorted(bench.glob("*.csv")):
            with open(path, newline="") as handle:
                for number, row in enumerate(csv.DictReader(handle), 2):
                    if row.get("load") not in CELLS:
                        continue
                    try:
                        slew = float(row["dense_slew_ps"]) * PS
                    except (KeyError, TypeError, ValueError):
                        raise PathcellError(f"{path} line {number}: no dense slew in "
                                            f"{row.get('dense_slew_ps')!r}") from None
                    slews.append(Slew(slew, row["load"], row["pin"], row["line"], row["edge"], bench.name))
    if not slews:
        raise PathcellError(f"no bench under {folder} times a path-cell load pin")
    return slews


# OpenSTA's lookups

@dataclass(frozen=True)
class Lookup:
    """Where OpenSTA read one arc of a bench path on one axis of its table: a path cell's, or the pad's PAD to
    IN."""
    cell: str
    arc: str
    axis: str
    place: str
    path: str
    corner: str

    @property
    def outside(self):
        return self.place.split()[0] in ("below", "above")

    @property
    def index(self):
        """The index of this arc and axis in the corner's library, in the library's units."""
        units = library_units(self.corner)
        if self.cell == PAD:
            values, unit = (padlib.SLEWS, units[0]) if self.axis == "slew" else (padlib.LOADS, units[1])
        elif self.axis == "slew":
            values, unit = spec(self.cell).slews_at(self.corner), units[0]
        else:
            values, unit = spec(self.cell).loads, units[1]
        return [value / unit for value in values]

    def check_index(self):
        """The place must name points of the corner's own index, so a bench that read another corner's library
        fails here."""
        match = PLACE.fullmatch(self.place)
        kind, point, low, high, last = match.groups()
        index = self.index
        positions = {"on": range(len(index)), "below": [0], "above": [len(index) - 1]}
        if kind:
            fits = any(same(float(point), index[number]) for number in positions[kind])
        else:
            fits = any(same(float(low), index[number]) and same(float(high), index[number + 1])
                       and bool(last) == (number == len(index) - 2) for number in range(len(index) - 1))
        if not fits:
            raise PathcellError(f"{self.path}: the {self.arc} arc of {self.cell} was read {self.place} in "
                                f"{self.axis}, which is not on the {self.axis} index of the {self.corner} "
                                f"library ({', '.join(f'{value:g}' for value in index)})")


def same(printed, value):
    return abs(printed - value) <= SAME_PRINTED * max(abs(printed), abs(value))


UNITS = {}


def library_units(corner):
    """The time and capacitance units of the corner's libraries, which take the kit header's, in s and F."""
    if corner not in UNITS:
        units = liberty.read_units(liberty.liberty_path(kit.corner(corner)))
        UNITS[corner] = (units["time_unit"][1], units["capacitive_load_unit"][1])
    return UNITS[corner]


def bench_lookups(folder=None):
    """Every lookup of a driver's and a load's arc, in slew and in load, from the OpenSTA rows that each bench
    wrote beside its CSV, and the number of paths that end at the pad's OUT, which has no arc."""
    folder, benches = bench_folders(folder)
    lookups, ends = [], 0
    for bench in benches:
        paths = sorted(bench.glob("*.sta.txt"))
        if not paths:
            raise PathcellError(f"{bench} has no OpenSTA rows (*.sta.txt)")
        for path in paths:
            with open(path, newline="") as handle:
                for number, row in enumerate(csv.DictReader(handle), 2):
                    where = (f"{row.get('line')} {row.get('edge')} into {row.get('pin')}, {bench.parent.name} at "
                             f"{bench.name}")
                    for arc, role in ROLES:
                        cell = row.get(role)
                        if cell not in CELLS and cell != PAD:
                            raise PathcellError(f"{path} line {number}: the {role} {cell!r} is no path cell and "
                                                "not the pad")
                        places = [row.get(f"{arc}_{axis}_interval") for axis in AXES]
                        if role == "load" and cell == PAD:
                            if places != [NO_ARC, NO_ARC]:
                                raise PathcellError(f"{path} line {number}: a path into the pad ends at its pin, "
                                                    f"but its load arc reads {places}")
                            ends += 1
                            continue
                        for axis, place in zip(AXES, places):
                            if not PLACE.fullmatch(place or ""):
                                raise PathcellError(f"{path} line {number}: cannot read the {role} arc's "
                                                    f"{axis} lookup from {place!r}")
                            lookup = Lookup(cell, role, axis, place, where, bench.name)
                            lookup.check_index()
                            lookups.append(lookup)
    if not lookups:
        raise PathcellError(f"no bench under {folder} times an arc in OpenSTA")
    return lookups, ends


# the check

def first_text(found, what):
    first = found[0]
    return (f"{len(found)} OpenSTA lookups lie outside their cell's {what} index, the first {first.cell} as "
            f"{first.arc} {first.place} ({first.path})")


def covered(slews, lookups, ends=0, listed=False):
    """Each load pin's slew in ngspice, and each lookup of a path-cell or pad arc in OpenSTA, must lie inside the
    index of its corner's library, so OpenSTA never reads a table past its edge. While signoff/pending holds
    SLEW_INDEX_ROW, what lies outside a path cell's slew index is a listed miss, and the row must go once nothing
    is. A load outside, and the pad's slew outside, always fail."""
    for cell, corner in sorted({(entry.cell, entry.corner) for entry in slews}):
        mine = [entry for entry in slews if (entry.cell, entry.corner) == (cell, corner)]
        top = max(mine, key=lambda entry: entry.slew)
        print(f"{cell} at {corner}: {len(mine)} slews, the largest {top.slew / PS:.1f} ps ({top.line} {top.edge} "
              f"into {top.pin}), index {min(top.index) / PS:g} to {max(top.index) / PS:g} ps")
    for cell, corner in sorted({(entry.cell, entry.corner) for entry in lookups}):
        mine = [entry for entry in lookups if (entry.cell, entry.corner) == (cell, corner)]
        print(f"{cell} at {corner}: {len(mine)} OpenSTA lookups, {sum(entry.outside for entry in mine)} outside "
              "its index")
    if ends:
        print(f"{ends} paths end at the pad's OUT pin, which has no arc, so OpenSTA looks nothing up there")

    hard = [entry for entry in lookups if entry.outside and (entry.axis == "load" or entry.cell == PAD)]
    if hard:
        off_load = [entry for entry in hard if entry.axis == "load"]
        raise PathcellError(first_text(off_load, "load") if off_load else first_text(hard, "slew"))
    outside = [entry for entry in slews if entry.outside]
    off_slew = [entry for entry in lookups if entry.outside]
    if not outside and not off_slew:
        if listed:
            raise PathcellError(f"every load-pin slew and OpenSTA lookup lies inside its cell's slew index, so "
                                f"{SLEW_INDEX_ROW} must come off signoff/pending")
        return
    found = []
    if outside:
        top = max(outside, key=lambda entry: entry.slew)
        found.append(f"{len(outside)} load-pin slews lie outside their cell's slew index, the largest "
                     f"{top.slew / PS:.1f} ps at {top.cell} {top.pin} ({top.line} {top.edge} at {top.corner}), "
                     f"index {min(top.index) / PS:g} to {max(top.index) / PS:g} ps")
    if off_slew:
        found.append(first_text(off_slew, "slew"))
    text = "; ".join(found)
    if not listed:
        raise PathcellError(text)
    print(f"listed miss ({SLEW_INDEX_ROW} on signoff/pending): {text}")
