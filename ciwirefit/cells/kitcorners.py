"""Why our path-cell libraries meet or miss the kit's standard-cell tables, corner by corner."""

import csv
import json
import posixpath
import statistics
import string
from dataclasses import dataclass
from pathlib import Path

from ..kits import cards, kit, liberty
from ..run import jobs, spice
from ..run.tools import ToolError, run_tool
from . import pathcell_library, pathcells

CELLS = kit.KIT.library("sc_hd")
INV = kit.KIT.cell("inv_1")
BUF = kit.KIT.cell("buf_8")
STUDY_CELLS = (INV, BUF)
SPREAD_CORNERS = ("tt", "ss", "ff")
DELAYS = ("cell_rise", "cell_fall")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
AXES = ("input_net_transition", "total_output_net_capacitance")
OUT = Path("build") / "kitcorners"
DECK = kit.ROOT / "decks" / "oncurrent.sp"
SIGNOFF_LIMIT_S = 1800
# signoff's reference check compares an entry of ours that lies within 1% of the ends of the kit's index
INDEX_MARGIN = 0.01

# The sizes that the kit's standard cells use most (their CDL), and the ones in inv_1 and buf_8.
NFET = {"w": 0.65, "l": 0.15}
PFET = {"w": 1.0, "l": 0.15}


class StudyError(RuntimeError):
    pass


# the kit's Liberty files

@dataclass(frozen=True)
class KitCorner:
    corner: kit.Corner
    path: Path
    repeats: tuple


def kit_folder():
    return kit.described_file(posixpath.dirname(CELLS["liberty"]))


def kit_corners(folder=None):
    """Every corner that the kit ships a standard-cell Liberty for, with its file and the _ccsnoise files
    that repeat it. Returns the corners and the count of files read. The header reader holds each file's corner
    to its name, so two files of one corner differ only by the _ccsnoise suffix."""
    folder = Path(folder) if folder else kit_folder()
    paths = sorted(folder.glob(f"{CELLS['prefix']}*.lib"))
    if not paths:
        raise StudyError(f"no {CELLS['name']} Liberty in {folder}")
    plain, repeats = {}, {}
    for path in paths:
        corner = liberty.liberty_corner(path)
        if path.name.endswith("_ccsnoise.lib"):
            repeats.setdefault(corner.name, []).append(path)
        else:
            plain[corner.name] = (path, corner)
    for name, found in repeats.items():
        if name not in plain:
            raise StudyError(f"{found[0]} repeats corner {name}, which no other file holds")
    corners = [KitCorner(corner, path, tuple(repeats.get(name, ()))) for name, (path, corner) in plain.items()]
    return corners, len(paths)


@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple


def kit_tables(path, cell):
    """The delay and transition tables of one cell in a kit Liberty, by (output, related pin, table), in seconds
    and farads."""
    from liberty.parser import parse_liberty

    header = liberty.read_header(path)
    units = liberty.read_units(path)
    time_unit, cap_unit = units["time_unit"][1], units["capacitive_load_unit"][1]
    text = liberty.cell_group_text(path, cell)
    try:
        group = parse_liberty("library (cell) {\n" + text + "\n}\n").get_groups("cell")[0]
    except Exception as error:
        raise StudyError(f"{path}: cannot parse cell {cell} ({error})") from None
    templates = {str(entry.args[0]).strip('"'): entry for entry in header.get_groups("lu_table_template")}

    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing.get("related_pin") or "").strip('"')
            for kind in TABLES:
                tables = timing.get_groups(kind)
                if not tables:
                    continue
                key = (str(pin.args[0]).strip('"'), related, kind)
                where = f"{path}: {cell} {key[1]} to {key[0]} {kind}"
                if len(tables) != 1 or key in found:
                    raise StudyError(f"{where}: several tables, which this study does not tell apart")
                name = str(tables[0].args[0]).strip('"')
                template = templates.get(name)
                if template is None:
                    raise StudyError(f"{where}: no lu_table_template {name}")
                axes = tuple(str(template.get(f"variable_{number}") or "").strip('"') for number in (1, 2))
                if axes != AXES:
                    raise StudyError(f"{where}: the table's axes are {' and '.join(axes)}, not {' and '.join(AXES)}")
                try:
                    slews = tuple(float(value) * time_unit for value in tables[0].get_array("index_1")[0])
                    loads = tuple(float(value) * cap_unit for value in tables[0].get_array("index_2")[0])
                    values = tuple(tuple(float(value) * time_unit for value in row)
                                   for row in tables[0].get_array("values"))
                except (KeyError, IndexError, TypeError, ValueError) as error:
                    raise StudyError(f"{where}: cannot read the table ({error})") from None
                if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
                    raise StudyError(f"{where}: the values are not {len(slews)} by {len(loads)}")
                found[key] = Table(slews, loads, values)
    if not found:
        raise StudyError(f"{path}: cell {cell} has no delay or transition table")
    return found


def inside(points, index):
    """Those of our index points that signoff compares with a kit table over this index."""
    return tuple(point for point in points
                 if (1 - INDEX_MARGIN) * index[0] <= point <= (1 + INDEX_MARGIN) * index[-1])


def compared_points(cell, tables):
    """Our slews and loads of a cell that lie inside every one of the kit's tables of it."""
    slews, loads = pathcells.spec(cell).slews, pathcells.spec(cell).loads
    for table in tables.values():
        slews, loads = inside(slews, table.slews), inside(loads, table.loads)
    if len(slews) < 2 or len(loads) < 2:
        raise StudyError(f"{cell}: only {len(slews)} slews and {len(loads)} loads of our index lie inside the "
                         "kit's tables")
    return slews, loads


# arithmetic

def ratios(numerator, denominator, where):
    """The ratio at every point of two tables of the same shape."""
    if len(numerator) != len(denominator) or any(len(top) != len(bottom)
                                                  for top, bottom in zip(numerator, denominator)):
        raise StudyError(f"{where}: the tables differ in shape")
    found = []
    for top_row, bottom_row in zip(numerator, denominator):
        for top, bottom in zip(top_row, bottom_row):
            if not bottom > 0 or not top > 0:
                raise StudyError(f"{where}: a delay of {top:.4g} over {bottom:.4g} s has no ratio")
            found.append(top / bottom)
    return found


def median(values, where):
    values = list(values)
    if not values:
        raise StudyError(f"{where}: nothing to take the median of")
    return statistics.median(values)


# corner spread

def header_path(corner, model_set, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{model_set}_{corner.name}.spice"
    path.write_text("\n".join(cards.model_includes(corner, model_set)) + "\n")
    return path


def delay_grid(characterised, kind):
    """Our delays at the characterised points, rows over slews, in the kit's table order."""
    state = pathcells.states(characterised.cell)[0].name
    edge = kind.removeprefix("cell_")
    return pathcell_library.grid(characterised.results[state], characterised.slews, characterised.loads, edge, "delay")


def spread(netlists, out, count=None):
    """buf_8's ss/tt and ff/tt delay ratios at the kit's own table points: the kit's, and ngspice's in each model
    set. Returns the rows, the points left out and the core-seconds."""
    corners = {name: kit.corner(name) for name in SPREAD_CORNERS}
    tables = {name: kit_tables(liberty.liberty_path(corner), BUF) for name, corner in corners.items()}
    first = tables["tt"][("X", "A", "cell_rise")]
    for name in SPREAD_CORNERS:
        for kind in DELAYS:
            table = tables[name][("X", "A", kind)]
            if (table.slews, table.loads) != (first.slews, first.loads):
                raise StudyError(f"the kit's {kind} of buf_8 at {name} is not on the index of its tt cell_rise")

    work = []
    for model_set in cards.MODEL_SETS:
        for name, corner in corners.items():
            folder = Path(out) / "spread" / model_set / name
            work.append(jobs.Job(f"buf_8 at {name}, {model_set} set", pathcells.characterise,
                                 (BUF, corner, Path(netlists) / f"{BUF}.spice", folder, first.slews, first.loads),
                                 {"header": header_path(corner, model_set, folder)}))
    done = jobs.run(work, "spread sessions", count)
    delays = {"kit": {name: {kind: tables[name][("X", "A", kind)].values for kind in DELAYS} for name in corners}}
    for model_set in cards.MODEL_SETS:
        delays[model_set] = {name: {kind: delay_grid(done[f"buf_8 at {name}, {model_set} set"], kind)
                                    for kind in DELAYS} for name in corners}
    seconds = sum(sum(entry.seconds) for entry in done.values())
    rows, dropped = spread_rows(delays, first.slews, first.loads)
    return rows, dropped, seconds


def spread_rows(delays, slews, loads):
    """One row per delay table and diagonal point, then its median over the points: each source's ss/tt and
    ff/tt ratios, and each model set's delay over the kit's at every corner. A point where any source gives a
    delay of zero or less at any corner has no ratio, so it is left out of every column and returned."""
    sources = list(delays)
    rows, dropped = [], []
    for kind in DELAYS:
        points = [(row, column) for row in range(len(slews)) for column in range(len(loads))
                  if all(delays[source][name][kind][row][column] > 0 for source in sources for name in SPREAD_CORNERS)]
        dropped += [(kind, slews[row], loads[column]) for row in range(len(slews)) for column in range(len(loads))
                    if (row, column) not in points]

        def kept(source, name):
            return [[delays[source][name][kind][row][column] for row, column in points]]

        found = {}
        for source in sources:
            for name in ("ss", "ff"):
                found[f"{source} {name}/tt"] = ratios(kept(source, name), kept(source, "tt"),
                                                      f"{source} {kind} {name}/tt")
        for source in sources[1:]:
            for name in SPREAD_CORNERS:
                found[f"{source} {name}/kit"] = ratios(kept(source, name), kept("kit", name),
                                                       f"{source} {kind} {name} over the kit")
        for position, (row, column) in enumerate(points):
            if row == column:
                rows.append({"table": kind, "slew_ps": slews[row] / pathcells.PS, "load_ff": loads[column] / pathcells.FF,
                             **{key: values[position] for key, values in found.items()}})
        rows.append({"table": kind, "slew_ps": None, "load_ff": None, "points": len(points),
                     **{key: median(values, f"{kind} {key}") for key, values in found.items()}})
    return rows, dropped


def spread_text(rows):
    keys = [key for key in rows[0] if key not in ("table", "slew_ps", "load_ff", "points")]
    lines = ["| table | slew (ps) | load (fF) | " + " | ".join(keys) + " |", "|" + "---|" * (3 + len(keys))]
    for row in rows:
        point = (f"median of {row['points']}", "") if row["slew_ps"] is None else (f"{row['slew_ps']:.4g}",
                                                                                  f"{row['load_ff']:.4g}")
        lines.append(f"| {row['table']} | {point[0]} | {point[1]} | "
                     + " | ".join(f"{row[key]:.3f}" for key in keys) + " |")
    return "\n".join(lines)


# on-current

CURRENTS = ("nfet_id", "pfet_id")


def current_deck(corner, model_set):
    return string.Template(DECK.read_text()).substitute(
        corner=corner.name, model_set=model_set, includes="\n".join(cards.model_includes(corner, model_set)),
        vdd=f"{corner.vdd:g}", nfet_w=f"{NFET['w']:g}", nfet_l=f"{NFET['l']:g}", pfet_w=f"{PFET['w']:g}",
        pfet_l=f"{PFET['l']:g}")


def parse_currents(output, where):
    """Both drain currents from the deck's print line; each must be printed once and flow the right way."""
    found = {}
    for line in output.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[0] in CURRENTS and words[1] == "=":
            if words[0] in found:
                raise StudyError(f"{where}: ngspice printed {words[0]} twice")
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise StudyError(f"{where}: ngspice printed {words[0]} as {words[2]!r}") from None
    for name in CURRENTS:
        if name not in found:
            raise StudyError(f"{where}: ngspice printed no {name}")
        if not found[name] > 0:
            raise StudyError(f"{where}: {name} is {found[name]:g} A, which does not flow from the supply")
    return found


def on_current(corner_name, model_set, folder):
    corner = kit.corner(corner_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"oncurrent_{model_set}_{corner.name}.sp"
    deck.write_text(current_deck(corner, model_set))
    try:
        output, seconds = spice.run(deck, limit_s=600, init=pathcells.INIT)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    return parse_currents(output, deck), seconds


def currents(out, count=None):
    work = [jobs.Job(f"{model_set} {name}", on_current, (name, model_set, Path(out) / "current"))
            for model_set in cards.MODEL_SETS for name in SPREAD_CORNERS]
    done = jobs.run(work, "on-current sessions", count)
    rows = []
    for model_set in cards.MODEL_SETS:
        typical = done[f"{model_set} tt"][0]
        for name in SPREAD_CORNERS:
            corner, found = kit.corner(name), done[f"{model_set} {name}"][0]
            rows.append({"set": model_set, "corner": name, "vdd": corner.vdd, "temp": corner.temp,
                         **{f"{device}_ua": found[device] * 1e6 for device in CURRENTS},
                         **{f"{device}_ratio": found[device] / typical[device] for device in CURRENTS}})
    return rows, sum(seconds for _, seconds in done.values())


def currents_text(rows):
    lines = ["| set | corner | supply (V) | temperature (C) | nfet_01v8 (uA) | to tt | pfet_01v8_hvt (uA) | to tt |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['set']} | {row['corner']} | {row['vdd']:g} | {row['temp']:g} | {row['nfet_id_ua']:.1f} | "
                     f"{row['nfet_id_ratio']:.3f} | {row['pfet_id_ua']:.1f} | {row['pfet_id_ratio']:.3f} |")
    return "\n".join(lines)


# every kit corner through signoff

GROUPS = {"inv_1": (INV,), "buf_8": (BUF,), "both": STUDY_CELLS}
SIGNED_COLUMNS = [f"{cell} {table}" for cell in GROUPS if cell != "both" for table in TABLES]


def signoff_config(name, cells, corners, libraries, root=None):
    """A models configuration of signoff for some cells at the given kit corners, each with its library."""
    root = Path(root) if root else kit.ROOT
    lines = [f"# written by python3 -m ciwirefit.kitcorners libraries", f'name = "{name}"', 'kind = "models"',
             f'kit = "{kit.KIT["signoff"]}"', "", "[library]", 'parasitics = "c"',
             f'lef = ["$PDK_ROOT/{kit.KIT["pdk"]}/{CELLS["lef"]}"]',
             "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]"]
    for corner in corners:
        path = Path(libraries[corner.name]).resolve()
        shown = path.relative_to(root.resolve()) if path.is_relative_to(root.resolve()) else path
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                  f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}", f'res = "{corner.res}"',
                  f'cap = "{corner.cap}"', f'lib = ["{shown}"]']
    return "\n".join(lines) + "\n"


def read_medians(path, corners):
    """Each corner's median error against the kit, and whether signoff's reference item passed, from the
    report.json of a signoff run."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        figures = report["figures"]
        items = {item["name"]: item for item in report["checks"]["reference"]["items"]}
    except FileNotFoundError:
        raise StudyError(f"{path}: no report from signoff") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: cannot read the reference check ({error})") from None
    found = {}
    for name in corners:
        figure, item = figures.get(f"kit_median_error_{name}_extracted_pct"), items.get(f"{name}/extracted")
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or item is None:
            notes = "; ".join(report["checks"]["reference"].get("notes", [])) or "no note"
            raise StudyError(f"{path}: no median against the kit at {name} ({notes})")
        if item.get("status") not in ("pass", "fail"):
            raise StudyError(f"{path}: the reference item {name}/extracted is {item.get('status')!r}")
        found[name] = (float(figure), item["status"] == "pass")
    return found


def signed_errors(path):
    """The median of (ours - kit) / |kit| for each cell and table in the entries that signoff's reference check
    compared, read from its models/reference.CORNER.csv. It is our own summary of signoff's pairs, and its size
    follows signoff's relative error."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no reference pairs from signoff")
    found = {}
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                own, theirs = float(row["own_ps"]), float(row["kit_ps"])
                key = (row["cell"], row["table"])
            except (KeyError, TypeError, ValueError):
                raise StudyError(f"{path} line {number}: cannot read the pair") from None
            if theirs == 0:
                raise StudyError(f"{path} line {number}: the kit's entry is zero, so it has no relative error")
            found.setdefault(key, []).append((own - theirs) / abs(theirs))
    if not found:
        raise StudyError(f"{path}: signoff compared no entry")
    return {key: median(values, f"{path} {key}") for key, values in found.items()}


def run_signoff(config, name, corners, log):
    command = ["signoff", "run", str(config), "--only", "reference"]
    try:
        code, output = run_tool(command, kit.ROOT, SIGNOFF_LIMIT_S, f"signoff run {config}", log=log)
    except ToolError as error:
        raise StudyError(str(error)) from None
    # a failed reference item makes the verdict FAIL (exit 1), which is a result here; exit 2 is a bad configuration
    if code not in (0, 1):
        lines = output.strip().splitlines() or ["no output"]
        raise StudyError(f"signoff run {config} exited {code}: {lines[-1]}")
    return read_medians(signoff_folder(name) / "report.json", corners)


def signoff_folder(name):
    return kit.ROOT / "build" / "signoff" / name


def characterise_corners(corners, netlists, out, count=None):
    """inv_1 and buf_8 at every kit corner, on our own index points that signoff compares there."""
    work = []
    for entry in corners:
        for cell in STUDY_CELLS:
            slews, loads = compared_points(cell, kit_tables(entry.path, cell))
            work.append(jobs.Job(f"{cell} at {entry.corner.name}", pathcells.characterise,
                                 (cell, entry.corner, Path(netlists) / f"{cell}.spice",
                                  Path(out) / entry.corner.name / cell, slews, loads)))
    work.sort(key=lambda job: -len(job.args[4]) * len(job.args[5]))
    return jobs.run(work, "kit-corner sessions", count)


def libraries(netlists, out, count=None, command="python3 -m ciwirefit.kitcorners libraries"):
    """Every kit corner's medians for inv_1, buf_8 and both, read from signoff. Returns the rows, the count of
    files, and the ngspice core-seconds."""
    corners, files = kit_corners()
    done = characterise_corners(corners, netlists, out, count)
    out = Path(out)
    medians = {}
    for group, cells in GROUPS.items():
        paths = {}
        for entry in corners:
            path = out / entry.corner.name / f"{group}.lib"
            characterised = [done[f"{cell} at {entry.corner.name}"] for cell in cells]
            path.write_text(pathcell_library.library_text(entry.corner, characterised, command))
            paths[entry.corner.name] = path
        name = f"kitcorners_{group}"
        config = out / f"{name}.toml"
        config.write_text(signoff_config(name, cells, [entry.corner for entry in corners], paths))
        medians[group] = run_signoff(config, name, [entry.corner.name for entry in corners], out / f"{name}.log")
        pathcell_library.same_netlists(netlists, signoff_folder(name) / "netlists", cells)
    rows = []
    for entry in corners:
        name = entry.corner.name
        signed = {}
        for cell in STUDY_CELLS:
            group = kit.KIT.short_name(cell)
            found = signed_errors(signoff_folder(f"kitcorners_{group}") / "models" / f"reference.{name}.csv")
            signed.update({f"{group} {table}": value for (_, table), value in found.items()})
        rows.append({"file": entry.path.name, "repeats": [path.name for path in entry.repeats],
                     "process": entry.corner.process, "vdd": entry.corner.vdd, "temp": entry.corner.temp,
                     **{f"{group}_pct": medians[group][name][0] for group in GROUPS},
                     "passes": medians["both"][name][1], "signed": signed})
    return rows, files, sum(sum(entry.seconds) for entry in done.values())


def libraries_text(rows):
    lines = ["| file | process | supply (V) | temperature (C) | inv_1 (%) | buf_8 (%) | both (%) | passes |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['file']} | {row['process']} | {row['vdd']:g} | {row['temp']:g} | {row['inv_1_pct']:.1f} | "
                     f"{row['buf_8_pct']:.1f} | {row['both_pct']:.1f} | {'yes' if row['passes'] else 'no'} |")
    lines += ["", "| corner | " + " | ".join(f"{key} (%)" for key in SIGNED_COLUMNS) + " |",
              "|---|" + "---|" * len(SIGNED_COLUMNS)]
    for row in rows:
        lines.append(f"| {row['file'].removeprefix(CELLS['prefix']).removesuffix('.lib')} | "
                     + " | ".join(f"{100 * row['signed'][key]:+.1f}" for key in SIGNED_COLUMNS) + " |")
    return "\n".join(lines)
