#!/usr/bin/env python3
"""Emission against re-characterisation, a two-Pi path transient against the dense net's, and OpenSTA against
ngspice per whole path."""

import argparse
import datetime
import json
import os
import platform
import re
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ciwirefit.bench import deck as bench_deck  # noqa: E402
from ciwirefit.bench import session, timing  # noqa: E402
from ciwirefit.cells import netlists, padlib, pathcell_library  # noqa: E402
from ciwirefit.kits import kit, liberty, pins  # noqa: E402
from ciwirefit.line import deembed, densify, draw, emit, extract, fit, geometry, measure, nets  # noqa: E402
from ciwirefit.run import folders  # noqa: E402
from ciwirefit.sta import paths as sta  # noqa: E402
from ciwirefit.sta import spef  # noqa: E402

LINE = geometry.Line("met5", 333.0, 7.0)
CORNER = "tt"
DRIVER = "sky130_fd_sc_hd__buf_8"
LOAD, PIN = "sky130_fd_sc_hd__mux2_1", "A0"
EDGE = "rise"
QUERY_COUNT = 1000
QUERY_REPEATS = 3
COMMAND_COUNT = 5
CHARACTERISE_COUNT = 3
TRANSIENT_COUNT = 5
SESSION_COUNT = 3
# the paths that OpenSTA and ngspice each time: the CI sample's held-out lines of one layer, behind the driver
# into every pin of the load cell, as that bench times them at the corner
SESSION_LAYER = "met5"
STAGES = ("draw", "extract", "densify", "measure", "deembed", "fit")
NGSPICE_PROBLEMS = ("Timestep too small", "simulation(s) aborted", "could not find a valid modelname",
                    "Unknown parameter", "no such device", "Error on line", "unknown subckt")
ARRIVAL = re.compile(r"^\s*arrive\s*=\s*([-+0-9.eE]+)", re.M)
ANALYSIS = re.compile(r"^\s*Transient analysis time\s*=\s*([-+0-9.eE]+)", re.M)
TIMEPOINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)", re.M)


class BenchmarkError(RuntimeError):
    pass


def step(what, function, *arguments, **keywords):
    try:
        return function(*arguments, **keywords)
    except BenchmarkError:
        raise
    except Exception as error:
        raise BenchmarkError(f"{what}: {error}") from None


# emission

QUERIES = f"""
import sys
import time
from ciwirefit.line import emit
started = time.perf_counter()
for number in range({QUERY_COUNT}):
    text = emit.model_text("{LINE.layer}", 100.0 + 0.7 * number, 2.0 + number % 13, "{CORNER}")
    if ".subckt" not in text:
        sys.exit(f"no subcircuit in query {{number}}")
print(time.perf_counter() - started)
"""


def queries_in_process():
    """Seconds per query of a thousand queries of other lengths and widths in one fresh process, the first of which
    reads the kit and the coefficient file."""
    result = subprocess.run([sys.executable, "-c", QUERIES], cwd=ROOT, capture_output=True, text=True,
                            timeout=bench_deck.SESSION_BASE_S)
    try:
        if result.returncode != 0:
            raise ValueError
        return float(result.stdout.strip()) / QUERY_COUNT
    except ValueError:
        raise BenchmarkError(f"the {QUERY_COUNT} queries failed: {(result.stderr.strip().splitlines() or ['no output'])[-1]}") from None


def query_from_the_command_line():
    """Wall seconds of one ciwirefit model command, as a designer runs it."""
    command = [sys.executable, "-m", "ciwirefit", "model", "--layer", LINE.layer, "--length", f"{LINE.length:g}",
               "--width", f"{LINE.width:g}", "--corner", CORNER]
    started = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=bench_deck.SESSION_BASE_S)
    seconds = time.perf_counter() - started
    if result.returncode != 0 or ".subckt" not in result.stdout:
        raise BenchmarkError(f"{' '.join(command[1:])}: {(result.stderr.strip().splitlines() or ['no model'])[-1]}")
    return seconds


# re-characterisation

def characterise(folder, pins):
    corner = kit.corner(CORNER)
    line_folder = folder / CORNER / LINE.layer / LINE.name
    open_folder = folder / CORNER / LINE.layer / LINE.open_name
    seconds = {}

    started = time.perf_counter()
    step("draw test", draw.draw_test, LINE, line_folder / "test.gds")
    step("draw open", draw.draw_open, LINE, open_folder / "open.gds")
    step("draw bare", draw.draw_bare, LINE, line_folder / "bare.gds")
    seconds["draw"] = time.perf_counter() - started

    started = time.perf_counter()
    test_extraction = step("extract test", extract.extract, line_folder / "test.gds", "test", corner,
                           line_folder / "extract")
    open_extraction = step("extract open", extract.extract, open_folder / "open.gds", "open", corner,
                           open_folder / "extract")
    bare_extraction = step("extract bare", extract.extract, line_folder / "bare.gds", "bare", corner,
                           line_folder / "extract")
    seconds["extract"] = time.perf_counter() - started

    started = time.perf_counter()
    step("densify", densify.densify, LINE, open_extraction, test_extraction, bare_extraction, line_folder)
    seconds["densify"] = time.perf_counter() - started

    started = time.perf_counter()
    for structure in ("open", "test"):
        step(f"measure {structure}", measure.measure, line_folder / f"{structure}.spice", structure, corner,
             line_folder / "ac", structure)
    seconds["measure"] = time.perf_counter() - started

    started = time.perf_counter()
    y_path = step("deembed", deembed.deembed_files, line_folder / "ac" / "test.npz", line_folder / "ac" / "open.npz",
                  line_folder, name=fit.Y_NAME.removesuffix(".npz"))
    seconds["deembed"] = time.perf_counter() - started

    started = time.perf_counter()
    freq, y = step("fit", fit.read_y, y_path)
    step("fit", fit.fit_line, freq, y, pins=pins)
    seconds["fit"] = time.perf_counter() - started

    # the bare line's dense net, the reference of the timing benches
    return seconds, line_folder / "bare.spice"


# transient decks

def cut_cells(source, cells, target):
    """Copy the named subcircuits out of the kit's cell netlist."""
    found = {}
    current = None
    for raw in Path(source).read_text(errors="replace").splitlines():
        words = raw.split()
        if current is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in cells:
                current = words[1]
                found[current] = [raw]
            continue
        found[current].append(raw)
        if words and words[0].lower() == ".ends":
            current = None
    if current is not None:
        raise BenchmarkError(f"{source}: subcircuit {current} has no .ends")
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise BenchmarkError(f"{source}: no subcircuit {', '.join(missing)}")
    Path(target).write_text("\n".join(line for cell in cells for line in found[cell]) + "\n")
    return target


def path_deck(title, wire_text, header, cells, corner, level):
    ports = netlists.read_ports(cells)
    driver_in, driver_out = pins.DRIVERS[DRIVER].input, pins.DRIVERS[DRIVER].output
    side = dict(pins.LOADS[(LOAD, PIN)].side)

    connections = dict(pins.SUPPLIES)
    connections[driver_in] = "in"
    connections[driver_out] = "out"
    driver = bench_deck.instance("Xdrv", DRIVER, ports[DRIVER], connections)

    connections = dict(pins.SUPPLIES)
    connections[PIN] = "ld"
    for name, value in side.items():
        connections[name] = "vpwr" if value else "0"
    outputs = [port for port in ports[LOAD] if port not in connections]
    if len(outputs) != 1:
        raise BenchmarkError(f"{LOAD}: expected one output pin left over, found {', '.join(outputs) or 'none'}")
    connections[outputs[0]] = "nc"
    load = bench_deck.instance("Xload", LOAD, ports[LOAD], connections)

    stop = bench_deck.WINDOW_S
    ramp = (f"PWL(0 0 {bench_deck.START_S:.6g} 0 {bench_deck.START_S + bench_deck.RAMP_S:.6g} {corner.vdd:g} "
            f"{stop:.6g} {corner.vdd:g})")
    return "\n".join([
        f"* ciwirefit benchmark: {DRIVER} into {LOAD} {PIN} at {corner.name}, {title}",
        f".include {header}",
        f".include {cells}",
        wire_text.rstrip(),
        f"Vsupply vpwr 0 {corner.vdd:g}",
        f"Vin in 0 {ramp}",
        driver,
        "Xwire out ld 0 wire",
        load,
        ".control",
        "set noaskquit",
        "set num_threads=1",
        f"tran 1p {stop:.6g} 0 {bench_deck.MAX_STEP_S:.6g}",
        f"meas tran arrive when v(ld)={level:.6g} {EDGE}=1",
        "rusage trantime",
        "rusage tranpoints",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run_transient(deck):
    """Wall and CPU seconds of one ngspice process, and what it reported of its own run."""
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.perf_counter()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=bench_deck.session_limit(1, 1, 1))
        except FileNotFoundError:
            raise BenchmarkError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BenchmarkError(f"ngspice did not finish {deck} within {bench_deck.session_limit(1, 1, 1)} s") from None
    wall = time.perf_counter() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchmarkError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for problem in NGSPICE_PROBLEMS:
        if problem.lower() in output.lower():
            raise BenchmarkError(f"ngspice reported '{problem}' on {deck}; see {log}")
    arrival = ARRIVAL.search(output)
    if not arrival:
        raise BenchmarkError(f"no arrival at the load pin within {bench_deck.WINDOW_S * 1e9:g} ns in {deck}; see {log}")
    analysis, timepoints = ANALYSIS.search(output), TIMEPOINTS.search(output)
    if not analysis or not timepoints:
        raise BenchmarkError(f"ngspice printed no transient analysis time or timepoints for {deck}; see {log}")
    reported = {"arrival_s": float(arrival.group(1)), "analysis_s": float(analysis.group(1)),
                "timepoints": int(timepoints.group(1))}
    return wall, cpu, reported


# whole paths in ngspice and OpenSTA

def session_setup(folder):
    """The bench's setup at the corner, on the path cells that signoff extracts and the corner's model includes."""
    corner = kit.corner(CORNER)
    netlists_folder = ROOT / pathcell_library.NETLISTS
    cells = [netlists_folder / f"{cell}.spice" for cell in (DRIVER, LOAD)]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise BenchmarkError(f"no extracted cell {', '.join(missing)}; run 'signoff extract signoff/pathcells.toml "
                             f"--to {pathcell_library.NETLISTS}' first")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in cells))
    header = folder / "header.spice"
    header.write_text("\n".join(kit.corner_includes(corner)) + "\n")
    thresholds = liberty.read_thresholds(liberty.liberty_path(corner))
    return bench_deck.Setup(corner, header, netlist, folder, thresholds, corner.vdd)


def session_pins():
    return [key for key in pins.LOADS if key[0] == LOAD]


def time_sessions(folder):
    """ngspice and OpenSTA each over the same whole paths, as the bench runs them: one ngspice session per load pin
    with the dense and model copies of every line and both edges, then one OpenSTA session of every path on the
    model's SPEF with the corner's libraries. Returns the count of paths and the seconds of each tool."""
    setup = session_setup(folder)
    lines = timing.line_inputs(setup, [SESSION_LAYER], "ci")
    keys = session_pins()
    started = time.perf_counter()
    for number, key in enumerate(keys):
        bench = bench_deck.Bench(DRIVER, (key,), bench_deck.GATED_COPIES)
        session.run(bench, bench_deck.Setup(setup.corner, setup.header, setup.netlist, folder / f"pin{number}",
                                            setup.thresholds, setup.vdd), lines)
    ngspice_seconds = time.perf_counter() - started

    paths = []
    for line in lines:
        network = spef.from_model_text(line["model_text"])
        for load, pin in keys:
            paths.append(sta.TimedPath(sta.path_key(len(paths)), DRIVER, load, pin, line["line"].name, network))
    started = time.perf_counter()
    sta.time_paths(paths, folder / "sta", session_libraries())
    return len(paths), ngspice_seconds, time.perf_counter() - started


def session_libraries():
    """The committed libraries of the corner, which the build writes again in build/lib/."""
    found = [pathcell_library.sample_path(), padlib.sample_path()]
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise BenchmarkError(f"no Liberty {', '.join(missing)}")
    return found


# summary

def summary(samples, **extra):
    entry = {"count": len(samples), "median_s": statistics.median(samples), "samples_s": samples}
    entry.update(extra)
    return entry


def print_table(record):
    def cell(value):
        return "" if value is None else f"{value:.4g}"

    print(f"{'what':<16} {'count':>5} {'median wall (s)':>16} {'median CPU (s)':>15} {'ngspice tran (s)':>17}")
    for what, entry in record["measurements"].items():
        print(f"{what:<16} {entry['count']:>5} {entry['median_s']:>16.4g} {cell(entry.get('median_cpu_s')):>15} "
              f"{cell(entry.get('ngspice_analysis_median_s')):>17}")
    ratios = record["ratios"]
    print(f"characterise / emit, a query in a loaded process: {ratios['characterise_over_emit_in_process']:.4g}")
    print(f"characterise / emit, one query from the command line: {ratios['characterise_over_emit_command']:.4g}")
    print(f"ngspice / OpenSTA per whole path: {ratios['ngspice_over_sta_path']:.4g}")
    print(f"dense / two-Pi transient: {ratios['dense_over_twopi_wall']:.4g} wall, "
          f"{ratios['dense_over_twopi_cpu']:.4g} CPU")


def benchmark(folder):
    corner = kit.corner(CORNER)
    pins_file = fit.pins_path(LINE.layer, CORNER)
    pins = step("pins", fit.read_pins, pins_file)["pinned"]
    built = folders.layer_dir(CORNER, LINE.layer) / LINE.name
    if built.exists():
        raise BenchmarkError(f"{LINE.name} is already in the build ({built}), so it is not a new geometry")

    # emission, a thousand queries in one process and one from the command line
    query_seconds = [step("queries", queries_in_process) for _ in range(QUERY_REPEATS)]
    print(f"emit: {QUERY_COUNT} queries in one process, median {statistics.median(query_seconds) * 1e3:.3g} ms a "
          "query", file=sys.stderr)
    command_seconds = [step("command", query_from_the_command_line) for _ in range(COMMAND_COUNT)]
    print(f"emit: one query from the command line, median {statistics.median(command_seconds):.3g} s",
          file=sys.stderr)

    # re-characterisation, each in its own build folder
    characterise_seconds, stage_seconds = [], {stage: [] for stage in STAGES}
    for repeat in range(CHARACTERISE_COUNT):
        seconds, dense_net = characterise(folder / f"characterise{repeat}", pins)
        characterise_seconds.append(sum(seconds.values()))
        for stage in STAGES:
            stage_seconds[stage].append(seconds[stage])
        print(f"characterise {repeat + 1}/{CHARACTERISE_COUNT}: {characterise_seconds[-1]:.2f} s", file=sys.stderr)

    # path decks
    header = folder / "header.spice"
    header.write_text("\n".join(step("header", kit.corner_includes, corner)) + "\n")
    cells = step("cells", cut_cells, kit.described_file(kit.KIT.library("sc_hd")["spice"]), [DRIVER, LOAD],
                 folder / "cells.spice")
    thresholds = step("thresholds", liberty.read_thresholds, liberty.liberty_path(corner))
    level = thresholds[f"input_threshold_pct_{EDGE}"] / 100.0 * corner.vdd
    step("dense net", nets.read_line_net, dense_net)
    wires = {
        "twopi": step("emit", emit.model_text, LINE.layer, LINE.length, LINE.width, CORNER, name="wire"),
        "dense": bench_deck.rename_subckt(dense_net.read_text(), "wire"),
    }
    decks = {}
    for wire, text in wires.items():
        decks[wire] = folder / f"path_{wire}.sp"
        decks[wire].write_text(step(f"{wire} deck", path_deck, f"{wire} wire", text, header, cells,
                                    corner, level))

    # Alternate the two decks so that a slow spell on the shared machine falls on both alike.
    walls = {wire: [] for wire in wires}
    cpus = {wire: [] for wire in wires}
    reports = {wire: [] for wire in wires}
    for repeat in range(TRANSIENT_COUNT):
        for wire in (wires if repeat % 2 == 0 else reversed(list(wires))):
            wall, cpu, reported = run_transient(decks[wire])
            walls[wire].append(wall)
            cpus[wire].append(cpu)
            reports[wire].append(reported)
    print(f"transient: {TRANSIENT_COUNT} runs of each wire", file=sys.stderr)

    # whole paths: ngspice per path against OpenSTA per path on the same paths
    ngspice_seconds, sta_seconds = [], []
    for repeat in range(SESSION_COUNT):
        count, ngspice_total, sta_total = step("sessions", time_sessions, folder / f"sessions{repeat}")
        ngspice_seconds.append(ngspice_total / count)
        sta_seconds.append(sta_total / count)
        print(f"sessions {repeat + 1}/{SESSION_COUNT}: {count} paths, ngspice {ngspice_total:.1f} s, OpenSTA "
              f"{sta_total:.2f} s", file=sys.stderr)

    trigger = bench_deck.START_S + bench_deck.RAMP_S * thresholds[f"input_threshold_pct_{EDGE}"] / 100.0
    measurements = {
        "emit_in_process": summary(query_seconds, queries=QUERY_COUNT),
        "emit_command": summary(command_seconds),
        "characterise": summary(characterise_seconds,
                                stages_median_s={stage: statistics.median(values)
                                                 for stage, values in stage_seconds.items()}),
    }
    for wire in wires:
        measurements[f"transient_{wire}"] = summary(
            walls[wire], median_cpu_s=statistics.median(cpus[wire]), cpu_samples_s=cpus[wire],
            ngspice_analysis_median_s=statistics.median([report["analysis_s"] for report in reports[wire]]),
            timepoints=reports[wire][-1]["timepoints"],
            delay_ps=(reports[wire][-1]["arrival_s"] - trigger) * 1e12)
    measurements["ngspice_path"] = summary(ngspice_seconds, paths=count)
    measurements["sta_path"] = summary(sta_seconds, paths=count)
    return {
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "machine": {"node": platform.node(), "cpu_count": os.cpu_count()},
        "line": {"layer": LINE.layer, "length_um": LINE.length, "width_um": LINE.width, "corner": CORNER,
                 "pins": pins, "pins_file": str(pins_file)},
        "path": {"driver": DRIVER, "load": LOAD, "pin": PIN, "edge": EDGE, "stop_s": bench_deck.WINDOW_S,
                 "max_step_s": bench_deck.MAX_STEP_S},
        "sessions": {"driver": DRIVER, "load": LOAD, "pins": [pin for _, pin in session_pins()], "layer": SESSION_LAYER,
                     "set": "ci", "corner": CORNER, "copies": list(bench_deck.GATED_COPIES), "paths": count,
                     "liberty": [str(path.relative_to(ROOT)) for path in session_libraries()]},
        "measurements": measurements,
        "ratios": {
            "characterise_over_emit_in_process": measurements["characterise"]["median_s"]
            / measurements["emit_in_process"]["median_s"],
            "characterise_over_emit_command": measurements["characterise"]["median_s"]
            / measurements["emit_command"]["median_s"],
            "ngspice_over_sta_path": measurements["ngspice_path"]["median_s"] / measurements["sta_path"]["median_s"],
            "dense_over_twopi_wall": measurements["transient_dense"]["median_s"]
            / measurements["transient_twopi"]["median_s"],
            "dense_over_twopi_cpu": measurements["transient_dense"]["median_cpu_s"]
            / measurements["transient_twopi"]["median_cpu_s"],
        },
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", action="store_true", help="keep the temporary build folder and print its path")
    arguments = parser.parse_args()

    output = folders.build_root() / "benchmark.json"
    folder = Path(tempfile.mkdtemp(prefix="ciwirefit_benchmark_"))
    try:
        record = benchmark(folder)
    except (BenchmarkError, kit.KitError, bench_deck.TimingError, sta.StaError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        if not arguments.keep:
            print("benchmark: run again with --keep to look at the decks and logs", file=sys.stderr)
        return 1
    finally:
        if arguments.keep:
            print(f"benchmark: temporary build folder kept in {folder}", file=sys.stderr)
        else:
            shutil.rmtree(folder, ignore_errors=True)

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(record, indent=1) + "\n")
    print_table(record)
    print(f"written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
