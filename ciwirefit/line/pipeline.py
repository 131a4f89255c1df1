"""The build stages from Draw to Scale, each a flat list of jobs over run folders."""

import os
import shutil
import sys
import time

import numpy as np

from ..kits import kit
from ..run import folders, jobs
from . import coefficients, deembed, densify, draw, extract, fit, geometry, linesets, measure, scale

STAGES = ("draw", "extract", "densify", "measure", "deembed", "fit", "scale")
TRAINING_ONLY = ("measure", "deembed", "fit", "scale")
Y_NAME = fit.Y_NAME.removesuffix(".npz")


class PipelineError(RuntimeError):
    pass


# selection

def selection(layers, corners, heldout="ci"):
    """Per corner and layer: the training lines, the held-out lines and the long lines of the chosen set, a
    built-in one by name or a listed one."""
    chosen = None if heldout == "none" else linesets.line_set(heldout)
    plan = []
    for corner in corners:
        kit.corner(corner)
        for layer in layers:
            training = geometry.training(layer)
            held = chosen.heldout(layer) if chosen else []
            long = chosen.long(layer) if chosen else []
            if chosen and not chosen.listed:
                geometry.check_disjoint(layer, held)
            # a listed line on the grid is built once, as a training line, and timed from there
            held = [line for line in held if line not in training]
            plan.append((corner, layer, training, held, long))
    return plan


def set_label(heldout):
    return heldout if isinstance(heldout, str) else f"{heldout.name} ({heldout.path})"


def opens(lines):
    seen = {}
    for line in lines:
        seen.setdefault(line.open_name, line)
    return list(seen.values())


# per-structure jobs

STRUCTURES = ("test", "bare")
DRAW = {"open": draw.draw_open, "test": draw.draw_test, "bare": draw.draw_bare}


def structure_dir(corner, line, structure):
    return folders.open_dir(corner, line) if structure == "open" else folders.line_dir(corner, line)


def draw_job(corner, line, structure):
    return DRAW[structure](line, structure_dir(corner, line, structure) / f"{structure}.gds")


def extract_job(corner, line, structure):
    folder = structure_dir(corner, line, structure)
    extract.extract(folder / f"{structure}.gds", structure, kit.corner(corner), folder / "extract")


def densify_long_job(corner, line):
    folder = folders.line_dir(corner, line)
    bare_extraction = extract.read_extraction(folder / "extract" / "bare.json")
    return densify.densify_bare(line, bare_extraction, kit.magic_style(kit.corner(corner)), folder)


def densify_job(corner, line):
    open_extraction = extract.read_extraction(folders.open_dir(corner, line) / "extract" / "open.json")
    folder = folders.line_dir(corner, line)
    test_extraction = extract.read_extraction(folder / "extract" / "test.json")
    bare_extraction = extract.read_extraction(folder / "extract" / "bare.json")
    return densify.densify(line, open_extraction, test_extraction, bare_extraction, folder)


def measure_job(corner, line):
    folder = folders.line_dir(corner, line)
    corner_entry = kit.corner(corner)
    seconds = {}
    for structure in ("open", "test"):
        result = measure.measure(folder / f"{structure}.spice", structure, corner_entry, folder / "ac", structure)
        seconds[structure] = result.seconds
    return seconds


def deembed_job(corner, line):
    folder = folders.line_dir(corner, line)
    return deembed.deembed_files(folder / "ac" / "test.npz", folder / "ac" / "open.npz", folder, name=Y_NAME)


# layer jobs

def fit_layer(corner, layer, lines):
    results, decision = fit.fit_lines(lines, corner)
    return decision


def scale_layer(corner, layer, lines, install):
    command = f"ciwirefit scale --layers {layer} --corners {corner}"
    built = folders.build_root() / "models" / f"{layer}_{corner}.json"
    scale.scale_lines(lines, corner, command, built)
    if install:
        target = folders.coefficients_path(layer, corner)
        shutil.copyfile(built, target)
    return str(built)


# stage inputs

def stage_inputs(stage, corner, layer, training, held, long=()):
    """The files that a stage reads, which the stage before it writes; the long lines have a bare line only."""
    lines = training + ([] if stage in TRAINING_ONLY else held)
    if stage == "draw":
        return []
    if stage == "extract":
        return ([structure_dir(corner, line, "open") / "open.gds" for line in opens(lines)]
                + [structure_dir(corner, line, structure) / f"{structure}.gds"
                   for line in lines for structure in STRUCTURES]
                + [folders.line_dir(corner, line) / "bare.gds" for line in long])
    if stage == "densify":
        return ([folders.open_dir(corner, line) / "extract" / "open.json" for line in opens(lines)]
                + [folders.line_dir(corner, line) / "extract" / f"{structure}.json"
                   for line in lines for structure in STRUCTURES]
                + [folders.line_dir(corner, line) / "extract" / "bare.json" for line in long])
    if stage == "measure":
        return [folders.line_dir(corner, line) / f"{structure}.spice" for line in lines for structure in ("open", "test")]
    if stage == "deembed":
        return [folders.line_dir(corner, line) / "ac" / f"{structure}.npz" for line in lines
                for structure in ("test", "open")]
    if stage == "fit":
        return [folders.line_dir(corner, line) / fit.Y_NAME for line in lines]
    if stage == "scale":
        return ([fit.result_path(corner, line) for line in lines]
                + [folders.line_dir(corner, line) / densify.CAPS_FILE for line in lines])
    raise PipelineError(f"unknown stage {stage!r}; stages are {', '.join(STAGES)}")


def check_inputs(stage, plan):
    """A run that starts at a later stage needs the files of the stages before it."""
    needed = [path for corner, layer, training, held, long in plan
              for path in stage_inputs(stage, corner, layer, training, held, long)]
    missing = [path for path in needed if not path.is_file()]
    if missing:
        before = STAGES[STAGES.index(stage) - 1]
        raise PipelineError(f"{stage}: {len(missing)} of {len(needed)} inputs are missing under {folders.build_root()}, "
                            f"the first {missing[0]}; run the stages up to {before} first "
                            f"(ciwirefit run --from draw)")


# driver

def run(stages, layers, corners, heldout="ci", install=False, count=None, command=None):
    plan = selection(layers, corners, heldout)
    if count is None:
        count = jobs.workers()
    # tools/main and tools/check keep one log for their whole run, and a stage run by hand starts its own
    if "CIWIREFIT_RUN" not in os.environ:
        folders.begin_run(command or f"pipeline.run({', '.join(stages)})", jobs.usable_cores())
    selected = (f"{count} workers, layers {' '.join(layers)}, corners {' '.join(corners)}, "
                f"held-out {set_label(heldout)}")
    if stages:
        check_inputs(stages[0], plan)
    times = {}
    for stage in stages:
        if stage not in STAGES:
            raise PipelineError(f"unknown stage {stage!r}; stages are {', '.join(STAGES)}")
        started = time.monotonic()
        work = []
        for corner, layer, training, held, long in plan:
            lines = training + ([] if stage in TRAINING_ONLY else held)
            # the long lines are timed only, so they need the bare line alone
            if stage in ("draw", "extract"):
                function = draw_job if stage == "draw" else extract_job
                work += [jobs.Job(f"{stage} {corner} {line.open_name}", function, (corner, line, "open"))
                         for line in opens(lines)]
                work += [jobs.Job(f"{stage} {corner} {line.name} {structure}", function, (corner, line, structure))
                         for line in lines for structure in STRUCTURES]
                work += [jobs.Job(f"{stage} {corner} {line.name} bare", function, (corner, line, "bare"))
                         for line in long]
            elif stage == "densify":
                work += [jobs.Job(f"densify {corner} {line.name}", densify_job, (corner, line)) for line in lines]
                work += [jobs.Job(f"densify {corner} {line.name}", densify_long_job, (corner, line)) for line in long]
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
        folders.log_step("stage", stage, times[stage], selected)
        print(f"{stage}: {times[stage]:.1f} s", file=sys.stderr)
    return times


def compare_installed(layers, corners, tolerance=1e-6):
    """The models under models/ must give the element values of the ones just built, to a relative tolerance.

    Element values are compared on the dense grid of the training box, not the coefficients, because the
    resistance form has nearly flat directions (the width offset h against the l/W**2 and l/W**3 terms).
    The committed met4 tt model and a clean-clone build of ee2010b have h of 6.0e-5 and 7.7e-5 um
    and element values within 1e-10 of each other.
    """
    failures = []
    for corner in corners:
        for layer in layers:
            built = folders.build_root() / "models" / f"{layer}_{corner}.json"
            committed = folders.coefficients_path(layer, corner)
            try:
                new, old = coefficients.read(built), coefficients.read(committed)
            except coefficients.ScaleError as error:
                failures.append(str(error))
                continue
            if set(new["forms"]) != set(old["forms"]) or new["pins"]["pinned"] != old["pins"]["pinned"]:
                failures.append(f"{layer} {corner}: pins or forms differ from {committed}")
                continue
            if new["training_box"] != old["training_box"]:
                failures.append(f"{layer} {corner}: training box {new['training_box']} built and "
                                f"{old['training_box']} committed")
                continue
            length, width = scale.dense_grid(new["training_box"], geometry.training(layer))
            values = {element: [coefficients.form_value(element, table["forms"][element]["coefficients"], length, width)
                                for table in (new, old)] for element in new["forms"]}
            values["end correction"] = [coefficients.end_value(table["end_correction"]["coefficients"], width)
                                        for table in (new, old)]
            for element, (built_value, committed_value) in values.items():
                difference = np.abs(built_value / committed_value - 1.0)
                worst = int(np.argmax(np.where(np.isfinite(difference), difference, np.inf)))
                if not difference.flat[worst] <= tolerance:
                    failures.append(f"{layer} {corner}: {element} is {built_value.flat[worst]:.9g} built and "
                                    f"{committed_value.flat[worst]:.9g} committed at l = {length.flat[worst]:g} um, "
                                    f"W = {width.flat[worst]:g} um")
            print(f"compare: {layer} {corner}: {len(new['forms'])} forms and the end correction checked on "
                  f"{length.size} points", file=sys.stderr)
    for failure in failures:
        print(f"compare: {failure}", file=sys.stderr)
    if failures:
        print("compare: rebuild with 'ciwirefit run --install' and commit models/", file=sys.stderr)
    return 1 if failures else 0
