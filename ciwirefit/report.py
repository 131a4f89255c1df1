"""The short Markdown report of a build and its sign-off run."""

import datetime
import json
import os
import platform
import subprocess
from pathlib import Path

import numpy as np

from .kits import kit
from .line import densify, fit, geometry
from .line.model import Model, check_class
from .report_cells import mapping_section, padlib_section, pathcells_section, sta_section
from .report_tables import SIGNOFF, ReportError, percent, table
from .report_timing import long_section, misses_section, timing_section
from .run import folders, jobs

BINS = (0.0, 1e-4, 1e-3, 3e-3, 1e-2, 3e-2, 1e-1, np.inf)


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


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
    path = folders.make_folder(folder) / f"yfit_{layer}_{corner}.png"
    try:
        figure.savefig(path, dpi=80)
    except OSError as error:
        raise folders.OutputError(f"cannot write {path}: {folders.cause(error)}") from None
    finally:
        plt.close(figure)


def model_table(layer, corner):
    path = folders.build_root() / "models" / f"{layer}_{corner}.json"
    if not path.is_file():
        path = folders.coefficients_path(layer, corner)
    return Model.from_file(path)


def forms_section(layer, corner):
    table_data = model_table(layer, corner).table
    rows = [[element, form["form"], percent(form["rms_error"]), percent(form["worst_error"]), form["worst_line"]]
            for element, form in table_data["forms"].items()]
    end = table_data["end_correction"]
    rows.append(["end correction, each end", end["form"], percent(end["rms_error"]), percent(end["worst_error"]),
                 end["worst_line"]])
    return ["Form-fit error over the training lines:", "",
            table(["element", "form", "rms", "worst", "worst line"], rows), ""]


def capacitance_section(layer, corner):
    """De-embedded, bare-line and modelled capacitance of every built training and held-out line."""
    model = model_table(layer, corner)
    check_class(model.table, layer, corner)
    style = kit.magic_style(kit.corner(corner))
    fringe = kit.fringe_af_per_um(layer, style) * 1e-18
    rows = []
    for kind, lines in (("training", geometry.training(layer)), ("held-out", geometry.heldout(layer))):
        for line in lines:
            folder = folders.line_dir(corner, line)
            if kind == "held-out" and not (folder / densify.CAPS_FILE).is_file():
                continue
            caps = densify.read_caps(folder)
            total = model.total_capacitance(line.length, line.width)
            rows.append([line.name, kind, f"{caps['C_line'] * 1e15:.4f}", f"{caps['C_bare'] * 1e15:.4f}",
                         f"{(caps['C_bare'] - caps['C_line']) * 1e15:.4f}", f"{4 * line.width * fringe * 1e15:.4f}",
                         f"{total * 1e15:.4f}", f"{100.0 * (total / caps['C_bare'] - 1.0):+.3f}"])
    return [f"Capacitance of each built line at {corner}: the de-embedded line (test structure less open, the "
            "Y-fit's input), the bare line drawn alone (the timing and DC reference), their difference beside "
            f"4 W f with Magic's {layer} fringe f = {fringe * 1e18:g} aF/um of style {style} from the kit's "
            "technology file, and the model's total with its end correction:", "",
            table(["line", "set", "de-embedded (fF)", "bare line (fF)", "bare less de-embedded (fF)", "4 W f (fF)",
                   "model (fF)", "model against bare (%)"], rows), ""]


BENCHMARK_ROWS = (
    ("emit_in_process", "model emission, a query among a thousand in one process"),
    ("emit_command", "model emission, one query from the command line"),
    ("characterise", "re-characterisation from Draw to Fit"),
    ("transient_twopi", "path transient with the two-Pi model"),
    ("transient_dense", "path transient with the dense net"),
    ("ngspice_path", "whole path in ngspice, per path"),
    ("sta_path", "whole path in OpenSTA, per path"),
)


def benchmark_section():
    path = folders.build_root() / "benchmark.json"
    out = ["## Benchmark", ""]
    if not path.is_file():
        return out + ["The benchmark (tools/benchmark.py) was not run for this report.", ""]
    try:
        data = json.loads(path.read_text())
        line = data["line"]
        machine = data["machine"]
        ratios = data["ratios"]
        sessions = data["sessions"]
        rows = [[what, f"{data['measurements'][key]['median_s']:.4g}", data["measurements"][key]["count"]]
                for key, what in BENCHMARK_ROWS]
        text = (f"From `tools/benchmark.py`, run on {data['date']} on {machine['node']} ({machine['cpu_count']} cores). "
                f"The line is {line['layer']} {line['length_um']:g} x {line['width_um']:g} um at {line['corner']}, "
                "which no stage had seen. A query in one process is the time of a thousand queries of other lengths "
                "and widths in a fresh process, the first of which reads the kit and the coefficient file, divided "
                "by a thousand. The path is "
                f"{data['path']['driver']} into {data['path']['load']} {data['path']['pin']}, one {data['path']['edge']} "
                "edge, and each transient is timed as the whole ngspice process on one thread. The whole paths are "
                f"the {sessions['paths']} paths of the {sessions['set']} sample's {sessions['layer']} held-out lines "
                f"behind {sessions['driver']} into {sessions['load']} {', '.join(sessions['pins'])} at "
                f"{sessions['corner']}, both edges of each: ngspice runs them as that bench does, one session per load "
                f"pin with the {' and '.join(sessions['copies'])} copies, and OpenSTA in one session on the model's "
                "SPEF, each divided by the count of paths.")
        summary = (f"Re-characterising the line takes {ratios['characterise_over_emit_in_process']:.4g} times as "
                   "long as emitting its model in a loaded process, and "
                   f"{ratios['characterise_over_emit_command']:.4g} times as long as one query from the command "
                   f"line. The path with the dense net takes {ratios['dense_over_twopi_wall']:.3g} times as long as "
                   f"with the two-Pi model, and ngspice takes {ratios['ngspice_over_sta_path']:.4g} times as long "
                   "as OpenSTA for a whole path.")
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
    run = folders.read_run_log()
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
    return folders.build_root() / "report.md"


def write(layers, corners, plots=True, path=None):
    path = Path(path) if path else default_path()
    now = datetime.datetime.now(datetime.timezone.utc)
    stages = budget_section(now)
    if path.is_dir():
        raise folders.OutputError(f"cannot write {path}: it is a folder")
    # the pictures go beside the report, so a device such as /dev/full is refused before they are drawn
    if path.exists() and not path.is_file():
        raise folders.OutputError(f"cannot write {path}: it is not a regular file")
    folders.make_folder(path.parent)
    out = ["# ciwirefit report", "",
           f"Written by `ciwirefit report` on {now:%Y-%m-%d %H:%M UTC} from the build in {shown(folders.build_root())} "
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
    return folders.write_out("\n".join(out) + "\n", path)
