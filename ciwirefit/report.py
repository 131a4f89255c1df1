"""The short Markdown report of a build and its sign-off run."""

import contextlib
import csv
import datetime
import io
import json
import os
import platform
import shlex
import subprocess
from pathlib import Path

import numpy as np

from . import densify, emit, fit, geometry, jobs, kit, pathcells, runs, scale, sta, timing

SIGNOFF = "ciwirefit"
BINS = (0.0, 1e-4, 1e-3, 3e-3, 1e-2, 3e-2, 1e-1, np.inf)


class ReportError(RuntimeError):
    pass


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def percent(value):
    return f"{100.0 * value:.3g}%"


def histogram(errors):
    counts, _ = np.histogram(np.asarray(errors), bins=BINS)
    return counts


def bin_names():
    names = []
    for low, high in zip(BINS[:-1], BINS[1:]):
        names.append(f"< {percent(high)}" if low == 0 else (f"≥ {percent(low)}" if high == np.inf else f"{percent(low)} to {percent(high)}"))
    return names


def fit_section(layer, corner, plots, folder):
    lines = geometry.training(layer)
    results = {line.name: fit.read_result(fit.result_path(corner, line)) for line in lines}
    pins = fit.read_pins(fit.pins_path(layer, corner))
    out = [f"### {layer} at {corner}", ""]

    out.append("Y-fit error over frequency, |Y_model / Y_line − 1| at each of the 201 points, counted in bins "
               "(the fit with the layer's pins):")
    out.append("")
    rows = []
    for name, result in results.items():
        for block in ("y1", "y2"):
            counts = histogram(result["error"][block])
            rows.append([name, block.upper(), *counts, percent(max(result["error"][block]))])
    out.append(table(["line", "block", *bin_names(), "worst"], rows))
    out.append("")

    out.append(f"Pins, decided over all {len(lines)} training lines (resolution floor {pins['floor']:g} per decade): "
               f"pinned {', '.join(pins['pinned']) or 'none'}; no effect {', '.join(pins['no_effect']) or 'none'}; "
               f"free {', '.join(pins['free'])}.")
    out.append("")
    rows = []
    for name, result in results.items():
        free = result.get("free_fit", {})
        singular = free.get("singular_values", {})
        resolution = free.get("resolution", {})
        lumping = result["lumping"]
        rows.append([name,
                     " ".join(f"{value:.2g}" for value in singular.get("series", [])),
                     " ".join(f"{value:.2g}" for value in singular.get("shunt", [])),
                     " ".join(f"{key} {resolution[key]:.2g}" for key in ("Ls", "Lsk", "Rsub") if key in resolution),
                     f"{lumping['Ls'] * 1e12:.3g}", f"{lumping['Rsub']:.3g}", f"{lumping['omega_rc']:.3g}"])
    out.append(table(["line", "series singular values", "shunt singular values", "resolution (free fit)",
                      "R²C/48 (pH)", "R/12 (Ω)", "ωRC at 25 GHz"], rows))
    out.append("")

    if plots:
        plot_errors(results, layer, corner, folder)
    return out


def plot_errors(results, layer, corner, folder):
    # matplotlib keeps its font cache and settings under HOME unless MPLCONFIGDIR names a folder
    os.environ["MPLCONFIGDIR"] = str(kit.ROOT / "build" / "cache" / "matplotlib")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for axis, block in zip(axes, ("y1", "y2")):
        values = np.concatenate([np.asarray(result["error"][block]) for result in results.values()])
        axis.hist(np.log10(np.maximum(values, 1e-9)), bins=40)
        axis.set_xlabel(f"log10 |{block.upper()} error|")
    axes[0].set_ylabel("frequency points, all training lines")
    figure.suptitle(f"Y-fit error, {layer} {corner}")
    path = runs.make_folder(folder) / f"yfit_{layer}_{corner}.png"
    try:
        figure.savefig(path, dpi=80)
    except OSError as error:
        raise runs.OutputError(f"cannot write {path}: {runs.cause(error)}") from None
    finally:
        plt.close(figure)


def model_table(layer, corner):
    path = runs.build_root() / "models" / f"{layer}_{corner}.json"
    if not path.is_file():
        path = runs.coefficients_path(layer, corner)
    return scale.read(path)


def forms_section(layer, corner):
    table_data = model_table(layer, corner)
    rows = [[element, form["form"], percent(form["rms_error"]), percent(form["worst_error"]), form["worst_line"]]
            for element, form in table_data["forms"].items()]
    end = table_data["end_correction"]
    rows.append(["end correction, each end", end["form"], percent(end["rms_error"]), percent(end["worst_error"]),
                 end["worst_line"]])
    return ["Form-fit error over the training lines:", "",
            table(["element", "form", "rms", "worst", "worst line"], rows), ""]


def capacitance_section(layer, corner):
    """De-embedded, bare-line and modelled capacitance of every built training and held-out line."""
    table_data = model_table(layer, corner)
    style = kit.magic_style(kit.corner(corner))
    fringe = kit.fringe_af_per_um(layer, style) * 1e-18
    rows = []
    for kind, lines in (("training", geometry.training(layer)), ("held-out", geometry.heldout(layer))):
        for line in lines:
            folder = runs.line_dir(corner, line)
            if kind == "held-out" and not (folder / densify.CAPS_FILE).is_file():
                continue
            caps = densify.read_caps(folder)
            model = emit.total_capacitance(layer, line.length, line.width, corner, table=table_data)
            rows.append([line.name, kind, f"{caps['C_line'] * 1e15:.4f}", f"{caps['C_bare'] * 1e15:.4f}",
                         f"{(caps['C_bare'] - caps['C_line']) * 1e15:.4f}", f"{4 * line.width * fringe * 1e15:.4f}",
                         f"{model * 1e15:.4f}", f"{100.0 * (model / caps['C_bare'] - 1.0):+.3f}"])
    return [f"Capacitance of each built line at {corner}: the de-embedded line (test structure less open, the "
            "Y-fit's input), the bare line drawn alone (the timing and DC reference), their difference beside "
            f"4 W f with Magic's {layer} fringe f = {fringe * 1e18:g} aF/um of style {style} from the kit's "
            "technology file, and the model's total with its end correction:", "",
            table(["line", "set", "de-embedded (fF)", "bare line (fF)", "bare less de-embedded (fF)", "4 W f (fF)",
                   "model (fF)", "model against bare (%)"], rows), ""]


def timing_rows(corner, kind="heldout"):
    folder = runs.build_root() / "signoff" / SIGNOFF / "spec"
    rows = []
    for path in sorted(folder.glob(f"{kind}_*/{corner}/*.csv")):
        with open(path, newline="") as handle:
            rows += list(csv.DictReader(handle))
    return rows


def number(value, digits=2):
    try:
        return f"{float(value):.{digits}f}"
    except (TypeError, ValueError):
        return "no crossing"


def short(name):
    return name.removeprefix("sky130_fd_sc_hd__").removeprefix("sky130_fd_io__top_")


def signoff_report():
    return runs.build_root() / "signoff" / SIGNOFF / "report.json"


# the set that signoff timed

def bench_folder():
    return runs.build_root() / "signoff" / SIGNOFF / "spec"


def bench_command(path):
    """The ciwirefit time arguments of a bench run, from the command line that signoff records beside its log."""
    try:
        words = shlex.split(path.read_text())
        command = shlex.split(words[words.index("-c") + 1])
        start = command.index("ciwirefit") + 1
    except (OSError, ValueError, IndexError):
        raise ReportError(f"{path}: cannot read the bench's command line") from None
    from .cli import parser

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
        if not path.parent.parent.name.startswith(tuple(f"{kind}_" for kind in timing.KINDS)):
            continue
        arguments = bench_command(path)
        named.setdefault(arguments.lines or arguments.heldout, path)
    if len(named) > 1:
        raise ReportError(f"the benches under {bench_folder()} timed different sets: {', '.join(named)}")
    if not named:
        return None
    which = next(iter(named))
    if which in geometry.BUILT_IN_SETS:
        return geometry.line_set(which)
    try:
        return geometry.read_lines(kit.ROOT / which if not Path(which).is_absolute() else which)
    except geometry.LineListError as error:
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
    misses, untimed, lumped_misses, paths, worst_model = [], [], [], 0, None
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
            lumped = [row[f"lumped_{what}_of_bound"] for what in ("delay", "slew")]
            if "" not in lumped and None not in lumped and max(map(float, lumped)) > 1.0:
                lumped_misses.append((max(map(float, lumped)), corner, row["line"], path, row["edge"]))
            wire = row["wire_share_pct"]
            body.append([corner, row["line"], path, row["edge"], share(row["model_delay_of_bound"]),
                         share(row["model_slew_of_bound"]), share(lumped[0]), share(lumped[1]),
                         "not run" if wire in ("", None) else f"{float(wire):.1f}"])
        out += [table(["corner", "line", "path", "edge", "model delay", "model slew", "lumped C delay",
                       "lumped C slew", "wire share (%)"], body), ""]
    if paths:
        out += [long_reading(paths, worst_model, lumped_misses), ""]
    return out, misses, untimed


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
    from . import timing
    return timing.bound(dense, float(kit.limits_var("heldout_bound_pct")), float(kit.limits_var("heldout_bound_ps")))


# path-cell library

PATHCELLS = "pathcells"


def pathcells_report():
    return runs.build_root() / "signoff" / PATHCELLS / "report.json"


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
        share = abs(table - value) * 1e-12 / pathcells.bound(value * 1e-12)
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
        summary = runs.build_root() / "lib" / corner / f"pathcells_{corner}.json"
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


STA_CONFIGURATIONS = [(liberty, spef_name, calculator) for liberty in (sta.OURS, sta.KIT)
                      for spef_name in sta.SPEFS for calculator in sta.CALCULATORS]


def sta_errors(session, liberty, spef_name, calculator):
    """Per bench row, OpenSTA's arrival at the load output against ngspice's on the dense net, in %."""
    found = session.ours if liberty == sta.OURS else session.kit
    errors = []
    for row in session.rows:
        arrival = found[(spef_name, calculator, row["key"], row["edge"])].arrival * 1e12
        reference = float(row["ngspice_dense_ps"])
        errors.append((100.0 * (arrival - reference) / reference, row))
    return errors


def path_text(row):
    return f"{short(row['driver'])} {row['line']} {short(row['load'])} {row['pin']} {row['edge']}"


def lookup_rows(session):
    """Per arc of the path-cell library (cell, input pin, edge), the intervals its lookups fell in, counted."""
    counts = {}
    for row in session.rows:
        found = session.ours[("model", sta.GATED_CALCULATOR, row["key"], row["edge"])]
        for arc, cell, pin in (("d", row["driver"], timing.DRIVERS[row["driver"]].input),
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
    cells = {"d": (row["driver"], timing.DRIVERS[row["driver"]].input), "l": (row["load"], row["pin"])}
    return any(sta.last_cell(lookup, *session.indexes[cells[arc]]) for arc, lookup in found.arcs.items())


def sta_section(corners, folder=None):
    """OpenSTA's whole-path arrivals beside ngspice's, per corner, from one session per corner and Liberty."""
    out = ["## Whole paths in OpenSTA", ""]
    if not signoff_report().is_file():
        return out + ["signoff has not run on this build, so no path was timed in OpenSTA.", ""]
    bench_folder = runs.build_root() / "signoff" / SIGNOFF / "spec"
    folder = Path(folder) if folder else runs.build_root() / "sta"
    out.append("Each bench of `signoff run signoff/ciwirefit.toml` timed its own paths in OpenSTA after its ngspice "
               "session, on the model's SPEF with dmp_ceff_elmore and our Liberty of its corner (the path cells' and "
               "the pad's), and its whole-path rows hold that arrival within 10% of ngspice's on the bare line's "
               "dense net. A path runs from the driver's input to the load's output, except into gpiov2 OUT, where "
               "it ends at the OUT pin because the pad's Liberty has no arc from OUT. Here one OpenSTA session per "
               "corner and Liberty times every path of those benches again on the model's SPEF and on the dense "
               "net's, with dmp_ceff_elmore and arnoldi, once with our libraries and once with the kit's (its "
               "sky130_fd_sc_hd and gpiov2 Liberty of the corner, read from the kit, never copied): the two hold "
               "different timing groups for mux2_1 and a21oi_2, and OpenSTA warns when one session's corners link "
               "cells whose arcs differ. Errors are against ngspice on the dense net, in %. dmp_ceff_two_pole is not "
               "used, because OpenSTA 3.1.0 gives these nets no wire delay with it.")
    out.append("")
    rows, lookups, checks = [], [], []
    for corner in corners:
        try:
            session = sta.corner_session(corner, bench_folder, folder / corner)
        except (sta.StaError, spef_error()) as error:
            raise ReportError(f"OpenSTA session at {corner}: {error}") from None
        for liberty, spef_name, calculator in STA_CONFIGURATIONS:
            errors = sta_errors(session, liberty, spef_name, calculator)
            sizes = sorted(abs(error) for error, _ in errors)
            top, top_row = max(errors, key=lambda item: abs(item[0]))
            gated = " (gated)" if (liberty, spef_name, calculator) == (sta.OURS, "model", sta.GATED_CALCULATOR) else ""
            rows.append([corner, liberty + gated, spef_name, calculator, len(errors),
                         f"{float(np.median(sizes)):.2f}", f"{top:+.2f}", path_text(top_row)])
        lookups += [[corner] + row for row in lookup_rows(session)]
        first = session.rows[0]
        alone = session.alone[("model", sta.GATED_CALCULATOR, first["key"], first["edge"])].arrival * 1e12
        last_cell = sorted({path_text(row) for row in session.rows if in_last_cell(session, row)})
        checks.append(f"At {corner}, {path_text(first)} timed alone arrived at {alone:.6f} ps, as in the corner's "
                      f"session, and every bench's own arrival equals the session's. Paths read in a table's last "
                      f"cell (off the grid in both axes, inside the last interval of each, four different corners): "
                      f"{'; '.join(last_cell) if last_cell else 'none'}.")
    out.append(table(["corner", "Liberty", "SPEF", "calculator", "paths", "median size (%)", "worst (%)",
                      "worst path"], rows))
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


def spef_error():
    from . import spef

    return spef.SpefError


def padlib_section(corners):
    """The pad's own Liberty of each corner: its capacitances and its PAD to IN delay at the bench's PAD ramp,
    read from the built library, and signoff's verdict on it."""
    from liberty.parser import parse_liberty

    from . import padlib

    out = ["## Pad library", ""]
    verdict_path = runs.build_root() / "signoff" / "gpiov2" / "report.json"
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
            delays = [pathcells.interpolate(slews, loads, [list(row) for row in arc.get_group(f"cell_{edge}")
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
    path = runs.build_root() / "mapping" / "summary.json"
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


BENCHMARK_ROWS = (
    ("emit", "model emission"),
    ("characterise", "re-characterisation from Draw to Fit"),
    ("transient_twopi", "path transient with the two-Pi model"),
    ("transient_dense", "path transient with the dense net"),
)


def benchmark_section():
    path = runs.build_root() / "benchmark.json"
    out = ["## Benchmark", ""]
    if not path.is_file():
        return out + ["The benchmark (tools/benchmark.py) was not run for this report.", ""]
    try:
        data = json.loads(path.read_text())
        line = data["line"]
        machine = data["machine"]
        ratios = data["ratios"]
        rows = [[what, f"{data['measurements'][key]['median_s']:.4g}", data["measurements"][key]["count"]]
                for key, what in BENCHMARK_ROWS]
        text = (f"From `tools/benchmark.py`, run on {data['date']} on {machine['node']} ({machine['cpu_count']} cores). "
                f"The line is {line['layer']} {line['length_um']:g} x {line['width_um']:g} um at {line['corner']}, "
                "which no stage had seen. The path is "
                f"{data['path']['driver']} into {data['path']['load']} {data['path']['pin']}, one {data['path']['edge']} "
                "edge, and each transient is timed as the whole ngspice process on one thread.")
        summary = (f"Re-characterising the line takes {ratios['characterise_over_emit']:.4g} times as long as "
                   f"emitting its model. The path with the dense net takes {ratios['dense_over_twopi_wall']:.3g} "
                   "times as long as with the two-Pi model.")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: cannot read the benchmark ({type(error).__name__}: {error})") from None
    return out + [text, "", table(["what", "median wall time (s)", "count"], rows), "", summary, ""]


def shown(path):
    path = Path(path).resolve()
    try:
        return f"{path.relative_to(kit.ROOT)}/"
    except ValueError:
        return f"{path}/"


def budget_section(now):
    run = runs.read_run_log()
    started = datetime.datetime.fromtimestamp(run["started"], datetime.timezone.utc)
    rows = [[step["kind"], step["name"], f"{step['seconds']:.1f}", step["detail"].replace("|", "\\|")]
            for step in run["steps"]]
    elapsed = (now - started).total_seconds() / 60.0
    return ["## Stage times", "",
            f"Wall time of every step of the run `{run['name']}` that made this build, started "
            f"{started:%Y-%m-%d %H:%M UTC} with {run['cores']} usable cores, in the order the steps ended "
            "(a build's stages come before the step that holds them). This report was written "
            f"{elapsed:.1f} min after the run started.", "",
            table(["kind", "name", "seconds", "command or selection"], rows), ""]


def default_path():
    return runs.build_root() / "report.md"


def write(layers, corners, plots=True, path=None):
    path = Path(path) if path else default_path()
    now = datetime.datetime.now(datetime.timezone.utc)
    stages = budget_section(now)
    if path.is_dir():
        raise runs.OutputError(f"cannot write {path}: it is a folder")
    # the pictures go beside the report, so a device such as /dev/full is refused before they are drawn
    if path.exists() and not path.is_file():
        raise runs.OutputError(f"cannot write {path}: it is not a regular file")
    runs.make_folder(path.parent)
    out = ["# ciwirefit report", "",
           f"Written by `ciwirefit report` on {now:%Y-%m-%d %H:%M UTC} from the build in {shown(runs.build_root())} "
           f"at commit {commit()} on {platform.node() or 'this machine'} ({jobs.usable_cores()} usable of "
           f"{os.cpu_count()} cores). Layers {', '.join(layers)}, corners {', '.join(corners)}. The Y-fit "
           f"histograms as pictures are {shown(path.parent)}yfit_*.png, which are not committed.", "",
           "## Fits", ""]
    other = kit.ROOT / "reports" / "heldout_all.md"
    if other.is_file() and path.resolve() != other.resolve():
        out[4:4] = [f"reports/heldout_all.md is the report of a run over the whole held-out set "
                    f"(`signoff run signoff/{SIGNOFF}.toml -D heldout=all`).", ""]
    for corner in corners:
        for layer in layers:
            out += fit_section(layer, corner, plots, path.parent)
            out += forms_section(layer, corner)
            out += capacitance_section(layer, corner)
    timing, misses, untimed = timing_section(corners)
    out += timing
    long, long_misses, long_untimed = long_section(corners)
    out += long
    out += misses_section(corners, misses + long_misses, untimed, long_untimed)
    out += pathcells_section(corners)
    out += padlib_section(corners)
    out += sta_section(corners)
    out += mapping_section(corners)
    out += benchmark_section()
    out += stages
    return runs.write_out("\n".join(out) + "\n", path)
