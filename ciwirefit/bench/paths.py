"""The timing bench's whole paths in OpenSTA, on the SPEF of the model that the bench simulated."""

from ..cells import padlib
from ..kits.pins import DRIVERS
from ..run.figures import worst
from ..sta import paths as sta
from ..sta import spef
from .deck import EDGES, TimingError, pin_name
from .figures import NOT_RUN

STA_FOLDER = "sta"


def sta_figures(timed, setup, lines, results, withdrawn):
    """OpenSTA times every path of the bench on the model's SPEF, and each path's arrival at the load output is
    set against the dense copy's in ngspice. A path into the pad's OUT ends at that pin, in OpenSTA and in
    ngspice alike, because the pad's Liberty has no arc from OUT."""
    notes = []
    pins = list(timed.pins)
    by_path = {(result.line.name, result.pin, result.edge): result for result in results}
    paths, ngspice = [], {}
    for line in lines:
        if line["line"].name in withdrawn:
            continue
        try:
            model = spef.from_model_text(line["model_text"])
        except spef.SpefError as error:
            raise TimingError(f"{line['line'].name}: {error}") from None
        for load, pin in pins:
            key = sta.path_key(len(paths))
            paths.append(sta.TimedPath(key, timed.driver, load, pin, line["line"].name, model,
                                       output_load=timed.output_load((load, pin))))
            for edge in EDGES:
                result = by_path.get((line["line"].name, (load, pin), edge))
                if result is None:
                    raise TimingError(f"no ngspice result for {line['line'].name} {edge} into {load} {pin}")
                ngspice[(key, edge)] = result
    if not paths:
        notes.append(f"OpenSTA {NOT_RUN}: every line of the bench is withdrawn")
        return [], {}, notes
    liberty = padlib.sta_library(setup.corner)
    try:
        found = sta.time_paths(paths, setup.workdir / STA_FOLDER, liberty)
        indexes = sta.table_indexes(liberty)
    except (sta.StaError, spef.SpefError) as error:
        raise TimingError(str(error)) from None

    rows = []
    for path in paths:
        for edge in EDGES:
            result = ngspice[(path.key, edge)]
            timed_path = found[("model", sta.GATED_CALCULATOR, path.key, edge)]
            dense, model = result.copies["dense"], result.copies["model"]
            pin_point = timed_path.point(f"l{path.key}/{path.pin}")
            # ngspice's arrival at the path's end: the load output, or the load pin where the path ends there
            reference = dense.delay if path.ends_at_pin else dense.path
            modelled = model.delay if path.ends_at_pin else model.path
            row = {"layer": result.line.layer, "line": path.line, "length_um": result.line.length,
                   "width_um": result.line.width, "load": path.load, "pin": path.pin, "edge": edge,
                   "key": path.key, "ends_at_pin": path.ends_at_pin, "output_load_ff": path.output_load * 1e15,
                   "ngspice_dense_ps": reference * 1e12,
                   "ngspice_model_ps": None if modelled is None else modelled * 1e12,
                   "sta_ps": timed_path.arrival * 1e12,
                   "sta_err_pct": 100.0 * (timed_path.arrival - reference) / reference,
                   "ngspice_pin_ps": dense.delay * 1e12, "sta_pin_ps": pin_point.arrival * 1e12,
                   "ngspice_pin_slew_ps": dense.slew * 1e12, "sta_pin_slew_ps": pin_point.slew * 1e12,
                   "last_cell": False}
            for arc, cell, pin in (("d", path.driver, DRIVERS[path.driver].input), ("l", path.load, path.pin)):
                if arc not in timed_path.arcs:
                    row[f"{arc}_slew_interval"] = row[f"{arc}_load_interval"] = "no arc"
                    continue
                lookup = timed_path.arcs[arc]
                slews, loads = indexes.get((cell, pin), (None, None))
                if slews is None:
                    raise TimingError(f"{liberty}: no delay table of {cell} from {pin}")
                row[f"{arc}_slew_interval"] = sta.place_text(sta.axis_place(lookup.slew, slews), slews)
                row[f"{arc}_load_interval"] = sta.place_text(sta.axis_place(lookup.load, loads), loads)
                row["last_cell"] = row["last_cell"] or sta.last_cell(lookup, slews, loads)
            rows.append(row)

    summary = {}
    for load, pin in pins:
        for edge in EDGES:
            group = [row for row in rows if (row["load"], row["pin"], row["edge"]) == (load, pin, edge)]
            top = worst(group, lambda row: abs(row["sta_err_pct"]))
            summary[f"{pin_name(load, pin)}_sta_{edge}_err_abs_pct"] = abs(top["sta_err_pct"])
    summary["sta_last_cell_paths"] = sum(1 for row in rows if row["last_cell"])
    return rows, summary, notes
