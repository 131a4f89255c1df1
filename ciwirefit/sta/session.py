"""The report's OpenSTA session of a corner: every path that its benches timed, once per Liberty."""

import csv
import re
from dataclasses import dataclass
from pathlib import Path

from ..cells import padlib
from ..kits import kit, liberty
from ..kits.pins import EDGES, PAD
from ..line import emit, geometry
from ..run import folders
from . import spef
from .paths import (CALCULATORS, GATED_CALCULATOR, SPEFS, StaError, TimedPath, libraries_of, path_key, table_indexes,
                    time_paths)

KIT = "kit"
OURS = "ours"


@dataclass
class Session:
    """Every path of a corner timed on both SPEF files with both calculators, with the path-cell Liberty (with
    its table lookups) and with the kit's, and the first path timed alone."""
    corner: str
    rows: list
    ours: dict
    kit: dict
    alone: dict
    indexes: dict


def bench_rows(folder, corner):
    """The OpenSTA rows that every bench of a corner wrote (BENCH/CORNER/BENCH.sta.txt under folder)."""
    rows = []
    for path in sorted(Path(folder).glob(f"*/{corner}/*.sta.txt")):
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                rows.append(dict(row, bench=path.parent.parent.name))
    return rows


def session_paths(rows, corner):
    """One TimedPath per bench, line and load pin of the rows, with the model's and the dense net's networks."""
    paths, keys = [], {}
    for row in rows:
        name = (row["bench"], row["line"], row["load"], row["pin"])
        if name in keys:
            continue
        try:
            line = geometry.Line(row["layer"], float(row["length_um"]), float(row["width_um"]))
            if line.name != row["line"]:
                raise ValueError
            output_load = float(row["output_load_ff"]) * 1e-15
        except (KeyError, ValueError):
            raise StaError(f"bench {row.get('bench')}: cannot read the line of row {row}") from None
        try:
            model = spef.from_model_text(emit.model_text(line.layer, line.length, line.width, corner,
                                                         name="model_net", allow_withdrawn=True))
            dense = spef.from_dense(folders.line_dir(corner, line) / "bare.spice", corner)
        except spef.SpefError as error:
            raise StaError(str(error)) from None
        keys[name] = path_key(len(paths))
        paths.append(TimedPath(keys[name], row["driver"], row["load"], row["pin"], line.name, model, dense,
                               output_load))
    return paths, keys


# OpenSTA warns once on reading the kit's gpiov2 Liberty, whose header sets default_fanout_load to 0; no fanout
# load enters a delay here, so the report's session with the kit's libraries lets that one warning pass
KIT_WARNINGS = (rf"Warning 1171: \S*{re.escape(PAD)}_\S+\.lib line \d+, default_fanout_load is 0\.0\.",)


def kit_libraries(corner):
    """The kit's Liberty of the corner for the sc_hd cells and for the pad, read by OpenSTA, never copied."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    return [liberty.liberty_path(corner), liberty.liberty_path(corner, "io")]


def corner_session(corner, bench_folder, folder, kit_liberty=None, our_liberty=None):
    """Time every path that the corner's benches timed, in one OpenSTA session per Liberty."""
    rows = bench_rows(bench_folder, corner)
    if not rows:
        raise StaError(f"no bench of corner {corner} timed a path in OpenSTA (no */{corner}/*.sta.txt in "
                       f"{bench_folder})")
    paths, keys = session_paths(rows, corner)
    ours = libraries_of(our_liberty if our_liberty else padlib.sta_library(kit.corner(corner)))
    theirs = libraries_of(kit_liberty if kit_liberty else kit_libraries(corner))
    folder = Path(folder)
    found = time_paths(paths, folder / "ours", ours, spefs=SPEFS, calculators=CALCULATORS, dcalc=True)
    kit_found = time_paths(paths, folder / "kit", theirs, spefs=SPEFS, calculators=CALCULATORS, dcalc=False,
                           tolerated=KIT_WARNINGS)
    alone = time_paths(paths[:1], folder / "alone", ours, dcalc=False)
    for edge in EDGES:
        together = found[("model", GATED_CALCULATOR, paths[0].key, edge)].arrival
        single = alone[("model", GATED_CALCULATOR, paths[0].key, edge)].arrival
        if abs(together - single) > 1e-15:
            raise StaError(f"{corner}: path {paths[0].line} into {paths[0].load} {paths[0].pin} ({edge}) arrives at "
                           f"{single * 1e12:.6f} ps timed alone but {together * 1e12:.6f} ps in the corner's session")
    for row in rows:
        row["key"] = keys[(row["bench"], row["line"], row["load"], row["pin"])]
        session = found[("model", GATED_CALCULATOR, row["key"], row["edge"])].arrival * 1e12
        if abs(session - float(row["sta_ps"])) > 1e-3:
            raise StaError(f"{corner}: bench {row['bench']} timed {row['line']} into {row['load']} {row['pin']} "
                           f"({row['edge']}) at {float(row['sta_ps']):.6f} ps, the corner's session at {session:.6f} ps")
    return Session(corner, rows, found, kit_found, alone, table_indexes(ours))
