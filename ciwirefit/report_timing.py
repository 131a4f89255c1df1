"""The report's timing sections: the held-out and long lines that signoff timed, and their misses."""

import contextlib
import csv
import io
import json
import shlex
from pathlib import Path

from .options import parser
from .bench.deck import KINDS
from .kits import kit
from .line import geometry, linesets
from .report_tables import SIGNOFF, ReportError, short, signoff_report, table
from .run import figures, folders

def timing_rows(corner, kind="heldout"):
    folder = folders.build_root() / "signoff" / SIGNOFF / "spec"
    rows = []
    for path in sorted(folder.glob(f"{kind}_*/{corner}/*.csv")):
        with open(path, newline="") as handle:
            rows += list(csv.DictReader(handle))
    return rows


# the set that signoff timed

def bench_folder():
    return folders.build_root() / "signoff" / SIGNOFF / "spec"


def bench_command(path):
    """The ciwirefit time arguments of a bench run, from the command line that signoff records beside its log."""
    try:
        words = shlex.split(path.read_text())
        command = shlex.split(words[words.index("-c") + 1])
        start = command.index("ciwirefit") + 1
    except (OSError, ValueError, IndexError):
        raise ReportError(f"{path}: cannot read the bench's command line") from None
    if command[start:start + 1] != ["time"]:
        raise ReportError(f"{path}: the bench runs {' '.join(command)}, not ciwirefit time")
    try:
        with contextlib.redirect_stderr(io.StringIO()):
            return parser().parse_args(command[start:])
    except SystemExit:
        raise ReportError(f"{path}: cannot read the bench's command line: {' '.join(command)}") from None


def timed_set():
    """The line set that the held-out and long benches of signoff's run timed, a built-in one or a listed one,
    or None where no such bench ran. Every bench must name the same set."""
    named = {}
    for path in sorted(bench_folder().glob("*/*/command.log.cmd")):
        if not path.parent.parent.name.startswith(tuple(f"{kind}_" for kind in KINDS)):
            continue
        arguments = bench_command(path)
        named.setdefault(arguments.lines or arguments.heldout, path)
    if len(named) > 1:
        raise ReportError(f"the benches under {bench_folder()} timed different sets: {', '.join(named)}")
    if not named:
        return None
    which = next(iter(named))
    if which in linesets.BUILT_IN_SETS:
        return linesets.line_set(which)
    try:
        return linesets.read_lines(kit.ROOT / which if not Path(which).is_absolute() else which)
    except linesets.LineListError as error:
        raise ReportError(f"the benches timed the line list {which}, which cannot be read again: {error}") from None


def set_counts(chosen, kind, timed):
    """Per layer, how many of the set's lines of a kind were timed, as 'N of the M held-out met4 lines'."""
    words = {"heldout": "held-out", "long": "long"}[kind]
    out = []
    for layer, names in sorted(timed.items()):
        if chosen.listed:
            lines = chosen.heldout(layer) if kind == "heldout" else chosen.long(layer)
            # the list is read again here, and it may have changed since the run
            stale = sorted(names - {line.name for line in lines})
            if stale:
                raise ReportError(f"the {words} benches timed {', '.join(stale)}, which the {chosen.name} set does "
                                  "not hold now")
        else:
            lines = geometry.heldout(layer) if kind == "heldout" else geometry.long_lines(layer)
        out.append(f"{len(names)} of the {len(lines)} {words} {layer} lines")
    return ", ".join(out)


def set_text(chosen):
    if chosen.listed:
        return f"the line set {chosen.name}, listed in {shown_file(chosen.path)},"
    return f"the {chosen.name} set,"


def shown_file(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(kit.ROOT))
    except ValueError:
        return str(path)


def grid_section(chosen):
    """Each line of a listed set against the training grid, since a designer's line may lie on it."""
    rows = []
    for line in chosen.lines:
        check = geometry.grid_check(line)
        kind = "long" if line.length > geometry.MAX_SECTION_UM else "held-out"
        rows.append([line.name, kind, check.text()])
    return ["Each line of the set against its layer's training grid. A training line was fitted, so it is timed "
            "but it is not held out, and a chain of training lines tests the chaining and not the forms.", "",
            table(["line", "benches", "training grid"], rows), ""]


def chain_note(chosen, names):
    """A sentence on the timed long lines that are chains of training lines, or nothing."""
    checks = [geometry.grid_check(line) for line in chosen.lines if line.name in names]
    fitted = [check for check in checks if check.pieces > 1 and check.fitted]
    if not fitted:
        return ""
    chains = "; ".join(f"{check.line.name} is chained from {check.pieces} pieces of {check.piece_length:.6g} um"
                       for check in fitted)
    return (f" Of these, {chains}. Those pieces are training lines, so such a line tests the chaining and not "
            "the forms.")


def timing_section(corners):
    """The timing tables, the misses, and the corners that have no timing rows."""
    out = ["## Held-out timing", ""]
    verdict = signoff_report()
    if not verdict.is_file():
        return out + ["signoff has not run on this build, so there is no timing table.", ""], [], list(corners)
    data = json.loads(verdict.read_text())
    lines = {}
    for corner in corners:
        for row in timing_rows(corner):
            lines.setdefault(row["layer"], set()).add(row["line"])
    chosen = timed_set()
    if lines and chosen is None:
        raise ReportError(f"no bench under {bench_folder()} names the set it timed, though it wrote timing rows")
    not_run = data.get("not_run") or []
    out.append(f"From `signoff run signoff/{SIGNOFF}.toml`, verdict {data.get('verdict', 'unknown')}"
               + (f" (checks not run in it: {', '.join(not_run)})" if not_run else "") + ". "
               + (f"It timed {set_text(chosen)} {set_counts(chosen, 'heldout', lines)}" if lines else
                  "It timed no held-out line")
               + ". Each row is one path and edge over its held-out lines. Errors are against the bare line's dense net, and the "
               "worst is the one of largest size. The bound is 5% or 2 ps, whichever is larger, and the two share "
               "columns give the path's worst model delay and slew error as a share of it. The wire share is "
               "the dense path's delay less the no-wire path's, as a share of the dense path's. The last two "
               "columns count the lines on which a lumped capacitance, or no wire at all, would be inside the "
               "bound too. Where no wire passes on every line, the wire moves that path's delay by less than "
               "the bound. The CI sample runs the dense and model copies only, so there the lumped and "
               "no-wire columns read 'not run'.")
    out.append("")
    if chosen is not None and chosen.listed:
        out += grid_section(chosen)
    misses = []
    untimed = []
    for corner in corners:
        rows = timing_rows(corner)
        if not rows:
            out += [f"No timing rows for {corner}.", ""]
            untimed.append(corner)
            continue
        groups = {}
        for row in rows:
            key = (short(row["driver"]), f"{short(row['load'])} {row['pin']}", row["edge"])
            groups.setdefault(key, []).append(row)
            for what in ("delay", "slew"):
                if float(row[f"model_{what}_of_bound"]) > 1.0:
                    misses.append(f"{corner} {key[0]} → {key[1]} {row['line']} {row['edge']} {what}: "
                                  f"{float(row[f'model_{what}_err_pct']):+.2f}% "
                                  f"({float(row[f'model_{what}_of_bound']):.2f} of the bound)"
                                  + (", withdrawn class" if row.get("withdrawn") == "True" else ""))
        body = []
        for (driver, load, edge), group in groups.items():
            def worst_of(column):
                return max((float(row[column]) for row in group), key=abs)

            cells = [corner, driver, load, edge, len(group),
                     f"{worst_of('model_delay_err_pct'):+.3f}", f"{worst_of('model_slew_err_pct'):+.3f}",
                     f"{max(float(row['model_delay_of_bound']) for row in group):.3f}",
                     f"{max(float(row['model_slew_of_bound']) for row in group):.3f}"]
            lumped_ran, nowire_ran = ran(group, "lumped_delay_err_pct"), ran(group, "wire_delay_ps")
            if lumped_ran:
                lumped_pass = sum(float(row["lumped_delay_of_bound"]) <= 1.0
                                  and float(row["lumped_slew_of_bound"]) <= 1.0 for row in group)
                cells.append(f"{worst_of('lumped_delay_err_pct'):+.2f}")
            else:
                cells.append("not run")
            if nowire_ran:
                nowire_pass = sum(abs(float(row["wire_delay_ps"])) * 1e-12
                                  <= timing_bound(float(row["dense_delay_ps"]) * 1e-12) for row in group)
                shares = [float(row["wire_share_pct"]) for row in group]
                cells.append(f"{min(shares):.0f} to {max(shares):.0f}")
            else:
                cells.append("not run")
            cells.append(f"{lumped_pass} of {len(group)}" if lumped_ran else "not run")
            cells.append(f"{nowire_pass} of {len(group)}" if nowire_ran else "not run")
            body.append(cells)
        out.append(table(["corner", "driver", "load pin", "edge", "lines", "model delay error (%)",
                          "model slew error (%)", "delay share of bound", "slew share of bound",
                          "lumped-C delay error (%)", "wire share (%)",
                          "lumped C passes", "no wire passes"], body))
        out.append("")
        passing = {}
        for (driver, load, edge), group in groups.items():
            if not ran(group, "wire_delay_ps"):
                continue
            names = tuple(sorted(row["line"] for row in group if abs(float(row["wire_delay_ps"])) * 1e-12
                                 <= timing_bound(float(row["dense_delay_ps"]) * 1e-12)))
            if names:
                passing.setdefault(names, []).append(f"{driver} → {load} {edge}")
        if not any(ran(group, "wire_delay_ps") for group in groups.values()):
            out.append(f"At {corner} no bench ran the no-wire copy.")
        elif not passing:
            out.append(f"At {corner}, the wire moves the delay by more than the bound on every line of every path, "
                       "so a model with no wire would miss everywhere.")
        for names, paths in passing.items():
            out.append(f"At {corner}, the wire moves the delay by less than the bound on {', '.join(names)} for "
                       f"{', '.join(paths)}, so there a model with no wire would pass too.")
        out.append("")
    return out, misses, untimed


def long_rows(corner):
    return timing_rows(corner, "long")


def share(value):
    return "not run" if value in ("", None) else f"{float(value):.3f}"


def long_section(corners):
    """Per long line, corner and path: the chained model's error, the lumped capacitance's and the wire share."""
    out = ["## Long lines", ""]
    if not signoff_report().is_file():
        return out + ["signoff has not run on this build, so no long line was timed.", ""], [], list(corners)
    timed = {}
    for corner in corners:
        for row in long_rows(corner):
            timed.setdefault(row["layer"], set()).add(row["line"])
    chosen = timed_set() if timed else None
    if timed and chosen is None:
        raise ReportError(f"no bench under {bench_folder()} names the set it timed, though it wrote long-line rows")
    counts = ""
    if timed:
        counts = (f" It timed {set_counts(chosen, 'long', timed)} of {set_text(chosen).rstrip(',')}."
                  + chain_note(chosen, set().union(*timed.values())))
    out += ["Each long line's chained model, and its lumped capacitance (the whole line's capacitance at the "
            "driver's output with no resistance), against the line's own dense net, from the same signoff run. "
            "Errors are given as a share of the bound (5% or 2 ps), so 1.0 is the limit, and the wire share is "
            "the dense path's delay less the no-wire path's, as a share of the dense path's." + counts, ""]
    misses, untimed, lumped, paths, worst_model = [], [], {}, 0, None
    for corner in corners:
        rows = long_rows(corner)
        if not rows:
            out += [f"No long-line rows for {corner}.", ""]
            untimed.append(corner)
            continue
        body = []
        for row in rows:
            path = f"{short(row['driver'])} → {short(row['load'])} {row['pin']}"
            model = max(float(row["model_delay_of_bound"]), float(row["model_slew_of_bound"]))
            paths += 1
            if worst_model is None or model > worst_model[0]:
                worst_model = (model, corner, row["line"], path, row["edge"])
            for what in ("delay", "slew"):
                if float(row[f"model_{what}_of_bound"]) > 1.0:
                    misses.append(f"{corner} {path} {row['line']} {row['edge']} {what}: "
                                  f"{float(row[f'model_{what}_err_pct']):+.2f}% "
                                  f"({float(row[f'model_{what}_of_bound']):.2f} of the bound)")
            shares = [row[f"lumped_{what}_of_bound"] for what in ("delay", "slew")]
            if "" not in shares and None not in shares:
                lumped.setdefault(row["layer"], []).append(
                    (max(map(float, shares)), corner, row["line"], path, row["edge"]))
            wire = row["wire_share_pct"]
            body.append([corner, row["line"], path, row["edge"], share(row["model_delay_of_bound"]),
                         share(row["model_slew_of_bound"]), share(shares[0]), share(shares[1]),
                         "not run" if wire in ("", None) else f"{float(wire):.1f}"])
        out += [table(["corner", "line", "path", "edge", "model delay", "model slew", "lumped C delay",
                       "lumped C slew", "wire share (%)"], body), ""]
    if paths:
        lumped_misses = [miss for found in lumped.values() for miss in found if miss[0] > 1.0]
        out += [long_reading(paths, worst_model, lumped_misses), ""]
        if lumped_misses:
            out += [" ".join(layer_reading(layer, found) for layer, found in sorted(lumped.items())), ""]
    return out, misses, untimed


def layer_reading(layer, found):
    """Where a lumped capacitance fails on one layer: the lines and the worst of its paths past the bound."""
    missed = [entry for entry in found if entry[0] > 1.0]
    top = max(found)
    if not missed:
        return (f"On {layer} a lumped capacitance stayed inside the bound on all {len(found)} paths and edges "
                f"where it ran (at most {top[0]:.2f} of it, {top[2]}).")
    lines = sorted({entry[2] for entry in missed})
    return (f"On {layer} a lumped capacitance missed on {len(missed)} of the {len(found)} paths and edges where it "
            f"ran, on {', '.join(lines)}, and reached {top[0]:.2f} of the bound ({top[2]}, {top[3]} {top[4]} at "
            f"{top[1]}).")


def long_reading(paths, worst_model, lumped_misses):
    model = (f"The chained two-Π stayed within {worst_model[0]:.3f} of the bound on all {paths} timed paths and "
             f"edges (worst {worst_model[2]}, {worst_model[3]} {worst_model[4]} at {worst_model[1]}).")
    if not lumped_misses:
        return (model + " A lumped capacitance passed on every one of them too, so on these lines the wire's "
                "resistance moves no delay or slew past the bound.")
    top = max(lumped_misses)
    lines = sorted({miss[2] for miss in lumped_misses})
    return (model + f" A lumped capacitance missed on {len(lumped_misses)} of them, on {', '.join(lines)}, and "
            f"reached {top[0]:.2f} of the bound ({top[2]}, {top[3]} {top[4]} at {top[1]}). A lumped "
            "capacitance puts the whole line on the driver's output and leaves out its resistance, so the load "
            "pin switches with the driver. An Elmore delay added to that arrival moves the delay but not the "
            "slew, so the lumped slew error above is also the slew error of a lumped capacitance with an Elmore "
            "delay. Its delay is wrong both ways at once: the driver sees less than the whole capacitance where "
            "the resistance shields the far end, and the Elmore term, the first moment of the response, is "
            "about 0.5 RC where the far end of a distributed line crosses half swing after about 0.38 RC. Both "
            "errors grow with the square of the length, so they show on the narrow long lines first. The "
            "two-Π keeps each piece's series resistance between two halves of its capacitance, so it carries "
            "the shielding and the far end's RC, and it stays inside the bound on the same paths.")


def misses_section(corners, misses, untimed, long_untimed=()):
    """A pass is claimed only at the corners that signoff timed, for each set on its own."""
    out = ["## Misses", ""]
    if not signoff_report().is_file():
        return out + ["signoff has not run on this build, so no held-out or long line was timed and no miss "
                      "could be seen.", ""]
    if misses:
        out += [f"- {miss}" for miss in misses] + [""]
    text = []
    for kind, skipped in (("held-out", untimed), ("long", long_untimed)):
        timed = [corner for corner in corners if corner not in skipped]
        if not misses and timed and skipped:
            text.append(f"No {kind} line timed at {', '.join(timed)} misses its bound.")
        elif not misses and timed:
            text.append(f"No {kind} line misses its bound in this run.")
        if skipped:
            text.append(f"There are no {kind} timing rows for {', '.join(skipped)}, so a miss there could not be "
                        "seen.")
    return out + ([" ".join(text), ""] if text else [])


def ran(group, column):
    """Whether the bench ran the copy behind a column; a bench runs it on every line or on none."""
    filled = {row[column] not in ("", None) for row in group}
    if len(filled) != 1:
        raise ReportError(f"column {column} is filled on some lines of a path and empty on others")
    return filled.pop()


def timing_bound(dense):
    return figures.bound(dense, float(kit.limits_var("heldout_bound_pct")), float(kit.limits_var("heldout_bound_ps")))
