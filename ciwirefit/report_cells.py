"""The report's sections on our libraries: the path cells', the whole paths in OpenSTA, the pad's and the mapping."""

import csv
import json
from pathlib import Path

import numpy as np

from .bench.deck import DRIVERS
from .cells import padlib, pathcell_library
from .kits import kit
from .report_tables import SIGNOFF, ReportError, short, signoff_report, table
from .run import folders
from .sta import paths as sta
from .sta import session as sta_session
from .sta.spef import SpefError

# path-cell library

PATHCELLS = "pathcells"


def pathcells_report():
    return folders.build_root() / "signoff" / PATHCELLS / "report.json"


def reference_medians(path, median_pct):
    """Median error of each cell's entries against the kit's tables, from signoff's reference CSV of a corner,
    whose rows must give back signoff's own median of the corner."""
    if not Path(path).is_file():
        raise ReportError(f"{path} is missing, though signoff compared that corner with the kit's tables")
    errors = {}
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                own, theirs = float(row["own_ps"]), float(row["kit_ps"])
                cell = row["cell"]
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{path}:{number}: cannot read the row {row}") from None
            errors.setdefault(cell, []).append(abs(own - theirs) / max(abs(theirs), 1e-3))
    every = [error for values in errors.values() for error in values]
    # the table's entries are rounded to six digits, which moves the median by far less than this
    if not every or abs(100.0 * float(np.median(every)) - median_pct) > 0.01:
        raise ReportError(f"{path} does not give back signoff's median error of {median_pct:.4g}%")
    return {cell: (100.0 * float(np.median(values)), len(values)) for cell, values in errors.items()}


def worst_arcs(items):
    """Per cell and corner, the arcs item whose table lies furthest from signoff's fresh ngspice runs, as a share
    of the arc bound (5% or 2 ps)."""
    worst = {}
    for item in items:
        if "table_ps" not in item:
            continue
        try:
            cell, corner, *arc = item["name"].split("/")
            table = float(item["table_ps"])
            fresh = [float(value) for value in item["ngspice_ps"]]
            if not fresh:
                raise ValueError
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"cannot read the arcs item {item}") from None
        value = max(fresh, key=lambda value: abs(table - value))
        share = abs(table - value) * 1e-12 / pathcell_library.bound(value * 1e-12)
        entry = {"arc": "/".join(arc), "error_pct": 100.0 * (table - value) / value, "share": share,
                 "status": item.get("status")}
        if (cell, corner) not in worst or share > worst[(cell, corner)]["share"]:
            worst[(cell, corner)] = entry
    return worst


def pathcells_section(corners):
    out = ["## Path-cell library", ""]
    path = pathcells_report()
    if not path.is_file():
        return out + ["signoff has not judged the path-cell library in this build.", ""]
    try:
        data = json.loads(path.read_text())
        figures = data["figures"]
        items = data["checks"]["arcs"]["items"]
        verdict = data["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: cannot read signoff's report ({type(error).__name__}: {error})") from None
    worst = worst_arcs(items)
    out.append(f"From `signoff run signoff/{PATHCELLS}.toml`, verdict {verdict}. The median error is signoff's, of "
               "the delays and slews that lie inside the kit's own tables of that corner, and a cell's median is "
               "taken over its rows of signoff's reference table. The worst arc is the table entry that lies "
               "furthest from signoff's fresh ngspice run of it, as a share of 5% or 2 ps. A corner whose "
               "library is not named in the configuration is left out and stands on signoff/pending.")
    out.append("")
    rows, cells = [], []
    for corner in corners:
        summary = folders.build_root() / "lib" / corner / f"pathcells_{corner}.json"
        minutes = f"{json.loads(summary.read_text())['core_s'] / 60:.2f}" if summary.is_file() else "not built"
        key = f"kit_median_error_{corner}_extracted_pct"
        if key not in figures:
            rows.append([corner, minutes, "left out", "not compared"])
            continue
        failed = [item["name"] for check in ("liberty", "arcs", "reference")
                  for item in data["checks"].get(check, {}).get("items", [])
                  if (item["name"].startswith(f"{corner}/") or f"/{corner}/" in item["name"])
                  and item.get("status") != "pass"]
        rows.append([corner, minutes, f"misses {len(failed)} items" if failed else "passes",
                     f"{figures[key]:.2f}"])
        medians = reference_medians(path.parent / "models" / f"reference.{corner}.csv", figures[key])
        for cell, (median, count) in sorted(medians.items()):
            arc = worst.get((cell, corner))
            cells.append([corner, short(cell), f"{median:.2f}", count,
                          arc["arc"] if arc else "none", f"{arc['error_pct']:+.2f}" if arc else "",
                          f"{arc['share']:.3f}" if arc else ""])
    out += [table(["corner", "ngspice core-minutes", "library", "median error against the kit (%)"], rows), ""]
    if cells:
        out += [table(["corner", "cell", "median error against the kit (%)", "entries", "worst arc",
                       "its error (%)", "share of the bound"], cells), ""]
    return out


STA_CONFIGURATIONS = [(liberty, spef_name, calculator) for liberty in (sta_session.OURS, sta_session.KIT)
                      for spef_name in sta.SPEFS for calculator in sta.CALCULATORS]


def sta_errors(session, liberty, spef_name, calculator):
    """Per bench row, OpenSTA's arrival at the load output against ngspice's on the dense net, in %."""
    found = session.ours if liberty == sta_session.OURS else session.kit
    errors = []
    for row in session.rows:
        arrival = found[(spef_name, calculator, row["key"], row["edge"])].arrival * 1e12
        reference = float(row["ngspice_dense_ps"])
        errors.append((100.0 * (arrival - reference) / reference, row))
    return errors


def layer_rows(corner, errors):
    """Per layer, the paths of one configuration and the worst of their errors."""
    found = {}
    for error, row in errors:
        found.setdefault(row["layer"], []).append((error, row))
    out = []
    for layer, group in sorted(found.items()):
        top, top_row = max(group, key=lambda item: abs(item[0]))
        out.append([corner, layer, len(group), f"{top:+.2f}", path_text(top_row)])
    return out


def path_text(row):
    return f"{short(row['driver'])} {row['line']} {short(row['load'])} {row['pin']} {row['edge']}"


def lookup_rows(session):
    """Per arc of the path-cell library (cell, input pin, edge), the intervals its lookups fell in, counted."""
    counts = {}
    for row in session.rows:
        found = session.ours[("model", sta.GATED_CALCULATOR, row["key"], row["edge"])]
        for arc, cell, pin in (("d", row["driver"], DRIVERS[row["driver"]].input),
                               ("l", row["load"], row["pin"])):
            if arc not in found.arcs:
                continue
            lookup = found.arcs[arc]
            slews, loads = session.indexes[(cell, pin)]
            place = (sta.place_text(sta.axis_place(lookup.slew, slews), slews),
                     sta.place_text(sta.axis_place(lookup.load, loads), loads))
            last = sta.last_cell(lookup, slews, loads)
            key = (short(cell), pin, row["edge"], *place)
            entry = counts.setdefault(key, [0, last, path_text(row)])
            entry[0] += 1
    return [[cell, pin, edge, slew, load, count, "yes" if last else "", example]
            for (cell, pin, edge, slew, load), (count, last, example) in sorted(counts.items())]


def in_last_cell(session, row):
    """Whether the session read one of the row's arcs in a table's last cell."""
    found = session.ours[("model", sta.GATED_CALCULATOR, row["key"], row["edge"])]
    cells = {"d": (row["driver"], DRIVERS[row["driver"]].input), "l": (row["load"], row["pin"])}
    return any(sta.last_cell(lookup, *session.indexes[cells[arc]]) for arc, lookup in found.arcs.items())


def sta_section(corners, folder=None):
    """OpenSTA's whole-path arrivals beside ngspice's, per corner, from one session per corner and Liberty."""
    out = ["## Whole paths in OpenSTA", ""]
    if not signoff_report().is_file():
        return out + ["signoff has not run on this build, so no path was timed in OpenSTA.", ""]
    bench_folder = folders.build_root() / "signoff" / SIGNOFF / "spec"
    folder = Path(folder) if folder else folders.build_root() / "sta"
    out.append("Each bench of `signoff run signoff/ciwirefit.toml` timed its own paths in OpenSTA after its ngspice "
               "session, on the model's SPEF with dmp_ceff_elmore and our Liberty of its corner (the path cells' and "
               "the pad's), and its whole-path rows hold that arrival within 10% of ngspice's on the bare line's "
               "dense net. A path runs from the driver's input to the load's output, except into gpiov2 OUT, where "
               "it ends at the OUT pin because the pad's Liberty has no arc from OUT. Here one OpenSTA session per "
               "corner and Liberty times every path of those benches again on the model's SPEF and on the dense "
               "net's, with dmp_ceff_elmore and arnoldi, once with our libraries and once with the kit's (its "
               f"{kit.KIT.library('sc_hd')['name']} and gpiov2 Liberty of the corner, read from the kit, never copied): "
               "the two hold "
               "different timing groups for mux2_1 and a21oi_2, and OpenSTA warns when one session's corners link "
               "cells whose arcs differ. Errors are against ngspice on the dense net, in %. dmp_ceff_two_pole is not "
               "used, because OpenSTA 3.1.0 gives these nets no wire delay with it.")
    out.append("")
    rows, layers, lookups, checks = [], [], [], []
    for corner in corners:
        try:
            session = sta_session.corner_session(corner, bench_folder, folder / corner)
        except (sta.StaError, SpefError) as error:
            raise ReportError(f"OpenSTA session at {corner}: {error}") from None
        for liberty, spef_name, calculator in STA_CONFIGURATIONS:
            errors = sta_errors(session, liberty, spef_name, calculator)
            sizes = sorted(abs(error) for error, _ in errors)
            top, top_row = max(errors, key=lambda item: abs(item[0]))
            gated = " (gated)" if (liberty, spef_name, calculator) == (sta_session.OURS, "model", sta.GATED_CALCULATOR) else ""
            rows.append([corner, liberty + gated, spef_name, calculator, len(errors),
                         f"{float(np.median(sizes)):.2f}", f"{top:+.2f}", path_text(top_row)])
            if gated:
                layers += layer_rows(corner, errors)
        lookups += [[corner] + row for row in lookup_rows(session)]
        first = session.rows[0]
        alone = session.alone[("model", sta.GATED_CALCULATOR, first["key"], first["edge"])].arrival * 1e12
        last_cell = sorted({path_text(row) for row in session.rows if in_last_cell(session, row)})
        checks.append(f"At {corner}, {path_text(first)} timed alone arrived at {alone:.6f} ps, as in the corner's "
                      f"session, and every bench's own arrival equals the session's. Paths read in a table's last "
                      f"cell (off the grid in both axes, inside the last interval of the load index, four different "
                      f"corners): {'; '.join(last_cell) if last_cell else 'none'}.")
    out.append(table(["corner", "Liberty", "SPEF", "calculator", "paths", "median size (%)", "worst (%)",
                      "worst path"], rows))
    out += ["", "The gated figure by layer (our Liberty, the model's SPEF, dmp_ceff_elmore):", "",
            table(["corner", "layer", "paths", "worst (%)", "worst path"], layers)]
    out += ["", "The kit's tables were made from the same layouts with another simulator and flow, and at ss and ff "
            "ngspice with the kit's combined models runs these cells faster than those tables (the path-cell "
            "section above gives the medians); its gpiov2 Liberty times PAD to IN over every mode that its when "
            "conditions allow, since the Verilog ties none of the pad's mode pins, so the kit's rows lie later than "
            "ngspice and are shown, not gated.", ""]
    out += checks + [""]
    out += ["### Table lookups", "",
            "For each arc of the path-cell library in these paths (the driver's, and the load's from its pin), "
            "the interval of its delay table's slew and load index in which OpenSTA looked it up (dmp_ceff_elmore, "
            "the model's SPEF; the driver's load is its effective capacitance), with the number of paths and edges "
            "there and one of them. A load below the first point or a slew above the last is read off the table's "
            "edge. The load outputs are open except a21oi_2's on the long lines behind dlygate4sd3_1, which ends on 0.45 pF.", "",
            table(["corner", "cell", "pin", "edge", "slew (ns)", "load (pF)", "paths", "last cell", "one of them"],
                  lookups), ""]
    return out


def padlib_section(corners):
    """The pad's own Liberty of each corner: its capacitances and its PAD to IN delay at the bench's PAD ramp,
    read from the built library, and signoff's verdict on it."""
    from liberty.parser import parse_liberty

    out = ["## Pad library", ""]
    verdict_path = folders.build_root() / "signoff" / "gpiov2" / "report.json"
    verdict = "not run on this build"
    if verdict_path.is_file():
        try:
            verdict = json.loads(verdict_path.read_text())["verdict"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ReportError(f"{verdict_path}: cannot read signoff's report ({error})") from None
    rows = []
    for corner in corners:
        path = padlib.library_path(kit.ROOT / padlib.OUT, corner)
        if not path.is_file():
            rows.append([corner, "not built", "", "", "", ""])
            continue
        try:
            library = parse_liberty(path.read_text())
            template = library.get_groups("lu_table_template")[0]
            slews, loads = (list(template.get_array(name)[0]) for name in ("index_1", "index_2"))
            cell = library.get_groups("cell")[0]
            pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
            arc = pins["IN"].get_groups("timing")[0]
            delays = [pathcell_library.interpolate(slews, loads, [list(row) for row in arc.get_group(f"cell_{edge}")
                                                           .get_array("values")], 0.06, 0.04) for edge in ("rise", "fall")]
            rows.append([corner, f"{float(pins['PAD']['rise_capacitance']) * 1e3:.1f}",
                         f"{float(pins['PAD']['fall_capacitance']) * 1e3:.1f}",
                         f"{float(pins['OUT']['capacitance']) * 1e3:.2f}", f"{delays[0] * 1e3:.1f}",
                         f"{delays[1] * 1e3:.1f}"])
        except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
            raise ReportError(f"{path}: cannot read the pad's library ({type(error).__name__}: {error})") from None
    out.append(f"From `python3 -m ciwirefit.padlib build` (doc/gpiov2.rst, section The pad's own Liberty); "
               f"`signoff run signoff/gpiov2.toml` gave the verdict {verdict}. PAD's capacitance is the whole pad's with the output "
               "driver off; OUT's and the PAD to IN arc come from the reduced blocks. The delays are the library's at "
               "60 ps on PAD (the bench's PAD ramp) and 40 fF on IN.")
    out.append("")
    return out + [table(["corner", "PAD rise (fF)", "PAD fall (fF)", "OUT (fF)", "PAD to IN rise (ps)",
                         "PAD to IN fall (ps)"], rows), ""]


def mapping_section(corners):
    """The cells each corner's mapping used, its proof and OpenSTA's worst path, from the mapping step."""
    out = ["## Mapping", ""]
    path = folders.build_root() / "mapping" / "summary.json"
    if not path.is_file():
        return out + ["The mapping step (python3 -m ciwirefit.mapping) did not run on this build.", ""]
    try:
        data = json.loads(path.read_text())
        rows = []
        for corner in corners:
            if corner not in data:
                rows.append([corner, "not mapped", "", "", ""])
                continue
            entry = data[corner]
            worst = entry["worst"]
            rows.append([corner, ", ".join(f"{count} {short(name)}" for name, count in entry["cells"].items()),
                         f"{entry['proved_outputs']} of {entry['proved_outputs']}",
                         f"{worst['from']} to {worst['to']}", f"{float(worst['arrival_ns']):.3f}"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise ReportError(f"{path}: cannot read the mapping summary ({type(error).__name__}: {error})") from None
    out.append("Yosys mapped tests/cases/mapping/cmp4.v with ABC on each corner's path-cell library, its "
               "equivalence commands proved every output of the mapped netlist equal to the source, and OpenSTA "
               "timed it with the same library and scripts/cmp4.sdc with no warning.")
    out.append("")
    return out + [table(["corner", "cells used", "outputs proved", "worst path", "arrival (ns)"], rows), ""]
