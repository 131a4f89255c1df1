"""The timing bench's figures: each copy's error against the dense net, per load pin, and the bench's printout."""

import csv

from ..run.figures import bound, worst
from .deck import COPIES, EDGES, OUTPUT_COPIES, TimingError, pin_name
from .session import Copy

def error_of(copy, dense, stop, what):
    """Model error against dense in seconds, and whether it is only a lower bound (no crossing)."""
    value = getattr(copy, what)
    if value is not None:
        return value - getattr(dense, what), False
    if what == "delay":
        # no crossing by the stop time, so the copy arrives at least that late
        return stop - dense.arrive, True
    # a slew whose first threshold was crossed lasts at least until the stop time
    if copy.first is not None:
        return max(stop - copy.first - dense.slew, 0.0), True
    return 0.0, True


def dc_figures(rows):
    summary = {}
    for layer in sorted({row["layer"] for row in rows}):
        group = [row for row in rows if row["layer"] == layer]
        for what in ("resistance", "capacitance"):
            top = worst(group, lambda row: abs(row[f"{what}_err_pct"]))
            summary[f"{layer}_dc_{what}_err_abs_pct"] = abs(top[f"{what}_err_pct"])
    return summary


def figures(results, percent, picoseconds):
    rows = []
    for result in results:
        dense = result.copies["dense"]
        row = {"layer": result.line.layer, "line": result.line.name, "edge": result.edge,
               "stop_ps": result.stop * 1e12, "dense_settle_ps": dense.last * 1e12}
        for copy in COPIES:
            entry = result.copies.get(copy, Copy())
            row[f"{copy}_delay_ps"] = None if entry.delay is None else entry.delay * 1e12
            row[f"{copy}_slew_ps"] = None if entry.slew is None else entry.slew * 1e12
        for copy in OUTPUT_COPIES:
            entry = result.copies.get(copy, Copy())
            row[f"{copy}_path_ps"] = None if entry.path is None else entry.path * 1e12
        for what in ("delay", "slew"):
            error, lower_bound = error_of(result.copies["model"], dense, result.stop, what)
            reference = getattr(dense, what)
            row[f"model_{what}_err_ps"] = error * 1e12
            row[f"model_{what}_err_pct"] = 100.0 * error / reference
            row[f"model_{what}_of_bound"] = abs(error) / bound(reference, percent, picoseconds)
            row[f"model_{what}_miss"] = lower_bound
            row[f"lumped_{what}_err_pct"] = row[f"lumped_{what}_of_bound"] = None
            if "lumped" in result.copies:
                lumped, _ = error_of(result.copies["lumped"], dense, result.stop, what)
                row[f"lumped_{what}_err_pct"] = 100.0 * lumped / reference
                row[f"lumped_{what}_of_bound"] = abs(lumped) / bound(reference, percent, picoseconds)
        row["wire_delay_ps"] = row["wire_share_pct"] = None
        if "nowire" in result.copies:
            nowire = result.copies["nowire"].delay
            row["wire_delay_ps"] = (dense.delay - nowire) * 1e12
            row["wire_share_pct"] = 100.0 * (dense.delay - nowire) / dense.delay
        rows.append(row)

    summary = {}
    for layer in sorted({row["layer"] for row in rows}):
        for edge in EDGES:
            group = [row for row in rows if row["layer"] == layer and row["edge"] == edge]
            if not group:
                raise TimingError(f"no {edge} results for {layer}")
            for what in ("delay", "slew"):
                top = worst(group, lambda row: row[f"model_{what}_of_bound"])
                summary[f"{layer}_{what}_{edge}_of_bound"] = top[f"model_{what}_of_bound"]
                summary[f"{layer}_{what}_{edge}_err_pct"] = top[f"model_{what}_err_pct"]
                summary[f"{layer}_{what}_{edge}_err_ps"] = top[f"model_{what}_err_ps"]
                if group[0][f"lumped_{what}_of_bound"] is not None:
                    lumped = worst(group, lambda row: row[f"lumped_{what}_of_bound"])
                    summary[f"{layer}_lumped_{what}_{edge}_err_pct"] = lumped[f"lumped_{what}_err_pct"]
                    summary[f"{layer}_lumped_{what}_{edge}_of_bound"] = lumped[f"lumped_{what}_of_bound"]
            if group[0]["wire_share_pct"] is not None:
                share = worst(group, lambda row: row["wire_share_pct"])
                summary[f"{layer}_wire_share_{edge}_max_pct"] = share["wire_share_pct"]
                least = worst(group, lambda row: -row["wire_share_pct"])
                summary[f"{layer}_wire_share_{edge}_min_pct"] = least["wire_share_pct"]
    return rows, summary


def write_csv(rows, path):
    if not rows:
        raise TimingError("no timing rows to write")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def pin_figures(results, pins, withdrawn, percent, picoseconds):
    """Rows and figures of every load pin apart: a pin's worst is taken over its own paths only."""
    rows, summary = [], {}
    for load, pin in pins:
        prefix = pin_name(load, pin) + "_"
        mine = [result for result in results if result.pin == (load, pin)]
        if not mine:
            raise TimingError(f"no results for load {load} pin {pin}")
        kept, found = figures([result for result in mine if result.line.name not in withdrawn], percent, picoseconds)
        if withdrawn & {result.line.name for result in mine}:
            # measured and listed, but the class is not written, so no gate holds it
            extra, extra_summary = figures([result for result in mine if result.line.name in withdrawn],
                                           percent, picoseconds)
            kept += [dict(row, withdrawn=True) for row in extra]
            found.update({f"withdrawn_{name}": value for name, value in extra_summary.items()})
        found.update(edge_figures(kept))
        rows += [dict(row, load=load, pin=pin, withdrawn=row.get("withdrawn", False)) for row in kept]
        summary.update({prefix + name: value for name, value in found.items()})
    return rows, summary


NOT_RUN = "not run"


def printout(rows, dc_rows, summary, copies, sta_rows=(), sta_notes=()):
    """The bench's text: a comment line per path and edge, then every figure as name = value.

    A copy that the bench left out is written as not run, never as a number.
    """
    report = [f"# {note}" for note in sta_notes]
    if "lumped" not in copies or "nowire" not in copies:
        left = [copy for copy in ("lumped", "nowire") if copy not in copies]
        report.append(f"# copies {NOT_RUN}: {', '.join(left)} (this set runs {', '.join(copies)} only)")
    for row in rows:
        miss = " (no crossing: at least)" if row["model_delay_miss"] else ""
        mark = " [withdrawn class]" if row.get("withdrawn") else ""
        text = f"# {pin_name(row['load'], row['pin'])} {row['line']} {row['edge']}{mark}: dense " \
               f"{row['dense_delay_ps']:.2f} ps, model error {row['model_delay_err_pct']:+.2f}%{miss}"
        if row["lumped_delay_err_pct"] is not None:
            text += f", lumped C {row['lumped_delay_err_pct']:+.2f}%"
        else:
            text += f", lumped C {NOT_RUN}"
        if row["wire_delay_ps"] is not None:
            text += f", wire {row['wire_delay_ps']:.2f} ps ({row['wire_share_pct']:.1f}% of the path)"
        else:
            text += f", wire share {NOT_RUN}"
        report.append(text)
    for row in dc_rows:
        report.append(f"# {row['line']} DC: dense {row['dense_ohm']:.4g} ohm, model {row['resistance_err_pct']:+.2f}%; "
                      f"dense {row['dense_ff']:.4g} fF, model {row['capacitance_err_pct']:+.2f}%")
    for row in sta_rows:
        end = (f"the path ends at {row['pin']}" if row["ends_at_pin"] else
               f"load arc at slew {row['l_slew_interval']}, load {row['l_load_interval']}")
        report.append(f"# OpenSTA {pin_name(row['load'], row['pin'])} {row['line']} {row['edge']}: ngspice "
                      f"{row['ngspice_dense_ps']:.2f} ps, OpenSTA on the model's SPEF {row['sta_ps']:.2f} ps "
                      f"({row['sta_err_pct']:+.2f}%); driver arc at slew {row['d_slew_interval']}, load "
                      f"{row['d_load_interval']}; {end}")
    for name, value in summary.items():
        if value is None:
            raise TimingError(f"figure {name} has no value")
        report.append(f"{name} = {value:.6g}")
    return "\n".join(report)


def edge_figures(rows):
    """The gated figures: worst delay and slew share of the bound per edge, over the written layers."""
    summary = {}
    for edge in EDGES:
        group = [row for row in rows if row["edge"] == edge and not row.get("withdrawn")]
        if not group:
            raise TimingError(f"no {edge} results from any written model")
        for what in ("delay", "slew"):
            top = worst(group, lambda row: row[f"model_{what}_of_bound"])
            summary[f"{what}_{edge}_of_bound"] = top[f"model_{what}_of_bound"]
    return summary
