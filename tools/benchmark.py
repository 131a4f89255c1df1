#!/usr/bin/env python3
"""Emission against re-characterisation, and a two-Pi path transient against the dense net's."""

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
from ciwirefit.cells import netlists  # noqa: E402
from ciwirefit.kits import kit, liberty, pins  # noqa: E402
from ciwirefit.line import deembed, densify, draw, emit, extract, fit, geometry, measure, nets  # noqa: E402
from ciwirefit.run import folders  # noqa: E402

LINE = geometry.Line("met5", 333.0, 7.0)
CORNER = "tt"
DRIVER = "sky130_fd_sc_hd__buf_8"
LOAD, PIN = "sky130_fd_sc_hd__mux2_1", "A0"
EDGE = "rise"
EMIT_COUNT = 20
CHARACTERISE_COUNT = 3
TRANSIENT_COUNT = 5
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

def emit_once():
    started = time.perf_counter()
    text = emit.model_text(LINE.layer, LINE.length, LINE.width, CORNER)
    seconds = time.perf_counter() - started
    if ".subckt" not in text:
        raise BenchmarkError(f"emit: no subcircuit in the model of {LINE.name}")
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
    print(f"characterise / emit: {ratios['characterise_over_emit']:.4g}")
    print(f"dense / two-Pi transient: {ratios['dense_over_twopi_wall']:.4g} wall, "
          f"{ratios['dense_over_twopi_cpu']:.4g} CPU")


def benchmark(folder):
    corner = kit.corner(CORNER)
    pins_file = fit.pins_path(LINE.layer, CORNER)
    pins = step("pins", fit.read_pins, pins_file)["pinned"]
    built = folders.layer_dir(CORNER, LINE.layer) / LINE.name
    if built.exists():
        raise BenchmarkError(f"{LINE.name} is already in the build ({built}), so it is not a new geometry")

    # emission
    emit_seconds = [step("emit", emit_once) for _ in range(EMIT_COUNT)]
    print(f"emit: {EMIT_COUNT} runs, median {statistics.median(emit_seconds) * 1e3:.3g} ms", file=sys.stderr)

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
    cells = step("cells", cut_cells, kit.kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"),
                 [DRIVER, LOAD], folder / "cells.spice")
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

    trigger = bench_deck.START_S + bench_deck.RAMP_S * thresholds[f"input_threshold_pct_{EDGE}"] / 100.0
    measurements = {
        "emit": summary(emit_seconds),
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
    return {
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "machine": {"node": platform.node(), "cpu_count": os.cpu_count()},
        "line": {"layer": LINE.layer, "length_um": LINE.length, "width_um": LINE.width, "corner": CORNER,
                 "pins": pins, "pins_file": str(pins_file)},
        "path": {"driver": DRIVER, "load": LOAD, "pin": PIN, "edge": EDGE, "stop_s": bench_deck.WINDOW_S,
                 "max_step_s": bench_deck.MAX_STEP_S},
        "measurements": measurements,
        "ratios": {
            "characterise_over_emit": measurements["characterise"]["median_s"] / measurements["emit"]["median_s"],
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
    except (BenchmarkError, kit.KitError, bench_deck.TimingError) as error:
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
