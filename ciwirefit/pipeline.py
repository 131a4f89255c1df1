"""The build stages from Draw to Scale, each a flat list of jobs over run folders."""

import json
import shutil
import sys
import time

from . import (deembed, densify, draw, extract, fit, geometry, jobs, kit, measure, runs, scale)

STAGES = ("draw", "extract", "densify", "measure", "deembed", "fit", "scale")
TRAINING_ONLY = ("measure", "deembed", "fit", "scale")
Y_NAME = fit.Y_NAME.removesuffix(".npz")


class PipelineError(RuntimeError):
    pass


# selection

def selection(layers, corners, heldout="ci"):
    plan = []
    for corner in corners:
        kit.corner(corner)
        for layer in layers:
            geometry.check_disjoint(layer)
            training = geometry.training(layer)
            held = geometry.heldout_set(layer, heldout) if heldout != "none" else []
            plan.append((corner, layer, training, held))
    return plan


def opens(lines):
    seen = {}
    for line in lines:
        seen.setdefault(line.open_name, line)
    return list(seen.values())


# per-structure jobs

def draw_job(corner, line, is_open):
    if is_open:
        folder = runs.open_dir(corner, line)
        return draw.draw_open(line, folder / "open.gds")
    folder = runs.line_dir(corner, line)
    return draw.draw_test(line, folder / "test.gds")


def extract_job(corner, line, is_open):
    cell = "open" if is_open else "test"
    folder = runs.open_dir(corner, line) if is_open else runs.line_dir(corner, line)
    extract.extract(folder / f"{cell}.gds", cell, kit.corner(corner), folder / "extract")


def densify_job(corner, line):
    open_extraction = extract.read_extraction(runs.open_dir(corner, line) / "extract" / "open.json")
    test_extraction = extract.read_extraction(runs.line_dir(corner, line) / "extract" / "test.json")
    return densify.densify(line, open_extraction, test_extraction, runs.line_dir(corner, line))


def measure_job(corner, line):
    folder = runs.line_dir(corner, line)
    corner_entry = kit.corner(corner)
    seconds = {}
    for structure in ("open", "test"):
        result = measure.measure(folder / f"{structure}.spice", structure, corner_entry, folder / "ac", structure)
        seconds[structure] = result.seconds
    return seconds


def deembed_job(corner, line):
    folder = runs.line_dir(corner, line)
    return deembed.deembed_files(folder / "ac" / "test.npz", folder / "ac" / "open.npz", folder, name=Y_NAME)


# layer jobs

def fit_layer(corner, layer, lines):
    results, decision = fit.fit_lines(lines, corner)
    return decision


def scale_layer(corner, layer, lines, install):
    command = f"ciwirefit scale --layers {layer} --corners {corner}"
    results = {line.name: fit.read_result(fit.result_path(corner, line)) for line in lines}
    table = scale.fit_forms(results, lines, layer, corner, command)
    built = runs.build_root() / "models" / f"{layer}_{corner}.json"
    built.parent.mkdir(parents=True, exist_ok=True)
    scale.write(table, built)
    if install:
        target = runs.coefficients_path(layer, corner)
        shutil.copyfile(built, target)
    return str(built)


# driver

def run(stages, layers, corners, heldout="ci", install=False, count=None):
    plan = selection(layers, corners, heldout)
    times = {}
    for stage in stages:
        if stage not in STAGES:
            raise PipelineError(f"unknown stage {stage!r}; stages are {', '.join(STAGES)}")
        started = time.monotonic()
        work = []
        for corner, layer, training, held in plan:
            lines = training + ([] if stage in TRAINING_ONLY else held)
            if stage in ("draw", "extract"):
                function = draw_job if stage == "draw" else extract_job
                work += [jobs.Job(f"{stage} {corner} {line.open_name}", function, (corner, line, True)) for line in opens(lines)]
                work += [jobs.Job(f"{stage} {corner} {line.name}", function, (corner, line, False)) for line in lines]
            elif stage == "densify":
                work += [jobs.Job(f"densify {corner} {line.name}", densify_job, (corner, line)) for line in lines]
            elif stage == "measure":
                work += [jobs.Job(f"measure {corner} {line.name}", measure_job, (corner, line)) for line in lines]
            elif stage == "deembed":
                work += [jobs.Job(f"deembed {corner} {line.name}", deembed_job, (corner, line)) for line in lines]
            elif stage == "fit":
                work.append(jobs.Job(f"fit {corner} {layer}", fit_layer, (corner, layer, training)))
            elif stage == "scale":
                work.append(jobs.Job(f"scale {corner} {layer}", scale_layer, (corner, layer, training, install)))
        jobs.run(work, label=stage, count=count)
        times[stage] = time.monotonic() - started
        print(f"{stage}: {times[stage]:.1f} s", file=sys.stderr)
    record = runs.build_root() / "times.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    command = "ciwirefit " + " ".join(sys.argv[1:]) if sys.argv and sys.argv[0].endswith(("ciwirefit", "__main__.py")) \
        else f"pipeline.run({', '.join(stages)})"
    record.write_text(json.dumps({
        "command": command, "workers": count or jobs.workers(),
        "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "stages": times}, indent=1) + "\n")
    return times


def compare_installed(layers, corners, tolerance=1e-6):
    """The coefficients under models/ must equal the ones just built, to a relative tolerance."""
    failures = []
    for corner in corners:
        for layer in layers:
            built = runs.build_root() / "models" / f"{layer}_{corner}.json"
            committed = runs.coefficients_path(layer, corner)
            try:
                new, old = scale.read(built), scale.read(committed)
            except scale.ScaleError as error:
                failures.append(str(error))
                continue
            if set(new["forms"]) != set(old["forms"]) or new["pins"]["pinned"] != old["pins"]["pinned"]:
                failures.append(f"{layer} {corner}: pins or forms differ from {committed}")
                continue
            for element, form in new["forms"].items():
                for name, value in form["coefficients"].items():
                    other = old["forms"][element]["coefficients"][name]
                    if abs(value - other) > tolerance * max(abs(value), abs(other), 1e-300):
                        failures.append(f"{layer} {corner}: {element} coefficient {name} is {value:.9g} built "
                                        f"and {other:.9g} committed")
            print(f"compare: {layer} {corner}: {len(new['forms'])} forms checked", file=sys.stderr)
    for failure in failures:
        print(f"compare: {failure}", file=sys.stderr)
    if failures:
        print("compare: rebuild with 'ciwirefit run --install' and commit models/", file=sys.stderr)
    return 1 if failures else 0
