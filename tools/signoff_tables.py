#!/usr/bin/env python3
"""Writes the benches and rows of each line set of the wire-model sign-off from the bench's driver and load tables.

Every set has one file, signoff/heldout.NAME.toml, which signoff/ciwirefit.toml includes by its heldout variable:
the held-out and long-line benches, with time limits that follow the set's size, and every row whose figure
those benches print. Every driver has one bench per load cell and kind (ciwirefit.bench.deck.PARTS: mux2_1's pins, a21oi_2's
and the pad's OUT), and every driver and load pin has its rows, read from the bench that times that pin. The
built-in sets ci and all are committed, and --check compares them. With --lines, the file of a designer's line
list is written beside them, for the drivers and corners asked for.
"""

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ciwirefit.bench import deck, timing  # noqa: E402
from ciwirefit.kits import kit, pins  # noqa: E402
from ciwirefit.line import linesets  # noqa: E402

LAYERS = ("met3", "met4", "met5")
SETS = linesets.BUILT_IN_SETS
FAULTS = "signoff/ciwirefit.faults.toml"
DC_DRIVER = "sky130_fd_sc_hd__buf_8"
DC_PIN = ("sky130_fd_sc_hd__mux2_1", "A0")
# the whole-path bound of the specification, OpenSTA against ngspice
STA_BOUND_PCT = 10
# the driver whose long paths end a21oi_2 A1's output on a load inside the last interval of its load index
LAST_CELL_DRIVER = "sky130_fd_sc_hd__dlygate4sd3_1"
LAST_CELL_PIN = ("sky130_fd_sc_hd__a21oi_2", "A1")

# Minutes of one run (one line, one load pin, one copy) at the slowest corner, ss, from the session
# logs of a signoff run of the CI sample on the extracted cells (the working tree before 335432c, whose
# bench held a driver's six sc_hd load pins in one session per layer and the pad's OUT in another) with five benches running at once:
# 200 s for 48 runs behind the pad, 35.5 s for 48 behind buf_8, rounded up. The limit allows
# LIMIT_FACTOR times the estimate of a set, and never less than LEAST_MINUTES.
RUN_MINUTES = {pins.PAD: 0.07}
RUN_MINUTES_CELL = 0.015
LIMIT_FACTOR = 4
LEAST_MINUTES = 5

# The same for a long-line run, from the ngspice sessions of the whole long set at ss (560 runs a bench,
# four benches at once on four cores, Flow, section Long lines): 5719.7 s behind the pad and 3893.4 s
# behind clkbuf_4, and 4052.9 s behind dlygate4sd3_1 run alone with today's first windows, rounded up.
LONG_RUN_MINUTES = {pins.PAD: 0.2}
LONG_RUN_MINUTES_CELL = 0.125


class TableError(ValueError):
    pass


def pairs(drivers=tuple(pins.DRIVERS)):
    for driver in drivers:
        for load, pin in pins.LOADS:
            yield driver, load, pin


def cells_of(driver, pins=tuple(pins.LOADS)):
    cells = [driver]
    for load, _ in pins:
        if load not in cells:
            cells.append(load)
    return cells


def kind_lines(which, kind):
    chosen = linesets.line_set(which)
    layers = LAYERS if not chosen.listed else chosen.layers(kind)
    if kind == "long":
        return [line for layer in layers for line in linesets.long_set(layer, which)]
    return [line for layer in layers for line in linesets.heldout_set(layer, which)]


def set_size(which):
    return len(kind_lines(which, "heldout"))


def long_size(which):
    return len(kind_lines(which, "long"))


def kind_layers(which, kind):
    chosen = linesets.line_set(which)
    return LAYERS if not chosen.listed else tuple(chosen.layers(kind))


def minutes(driver, which, kind="heldout"):
    """The time limit of a driver's bench: the estimate for its set's lines, load pins and copies, times
    LIMIT_FACTOR. Each part of the driver's paths has a bench of its own with this limit, since each part
    does less than the whole."""
    lines = sum(deck.run_weight(line) for line in kind_lines(which, kind))
    runs = lines * len(timing.pins_for(kind, which)) * len(timing.copies_for(which, kind))
    if kind == "long":
        estimate = runs * LONG_RUN_MINUTES.get(driver, LONG_RUN_MINUTES_CELL)
    else:
        estimate = runs * RUN_MINUTES.get(driver, RUN_MINUTES_CELL)
    return max(LEAST_MINUTES, math.ceil(LIMIT_FACTOR * estimate))


def named(layers):
    """Layers as a row's words name them: met4 and met5, or met3, met4 and met5."""
    layers = list(layers)
    return layers[0] if len(layers) == 1 else f"{', '.join(layers[:-1])} and {layers[-1]}"


def dc_driver(drivers):
    """The driver whose mux2_1 benches also print the DC rows: buf_8 where it is timed, else the first."""
    return DC_DRIVER if DC_DRIVER in drivers else drivers[0]


def shown_path(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path.resolve())


def set_option(which):
    chosen = linesets.line_set(which)
    return f"--lines {shown_path(chosen.path)}" if chosen.listed else f"--heldout {which}"


def kind_benches(which, kind, drivers):
    out = []
    flag = " --long" if kind == "long" else ""
    layers = "" if linesets.line_set(which).listed else f" --layers {' '.join(LAYERS)}"
    chosen = [driver for driver in (timing.drivers_for(kind, which)) if driver in drivers]
    for part in timing.parts_for(kind, which):
        for driver in chosen:
            dc = " --dc" if driver == dc_driver(chosen) and part == deck.part_of(DC_PIN) else ""
            command = (f"python3 -m ciwirefit time --driver {driver}{layers} {set_option(which)}{flag} "
                       f"--part {part}{dc}")
            out += ["[[bench]]",
                    f'name = "{deck.bench_name(driver, kind, part)}"',
                    f"command = {json.dumps(command)}",
                    "cell = [" + ", ".join(f'"{cell}"' for cell in cells_of(driver, timing.pins_for(kind, which, part)))
                    + "]",
                    f"minutes = {minutes(driver, which, kind)}",
                    ""]
    return out


def header(which, drivers, corners):
    chosen = linesets.line_set(which)
    sizes = f"{set_size(which)} held-out and {long_size(which)} long lines"
    if not chosen.listed:
        return [f"# Benches and rows of the {which} set ({sizes} over {named(LAYERS)}), written by "
                "tools/signoff_tables.py;",
                f'# signoff/ciwirefit.toml includes this file when heldout is "{which}".',
                f"include = [{json.dumps(FAULTS)}]", ""]
    return [f"# Benches and rows of the line set {chosen.name} ({sizes}) listed in {shown_path(chosen.path)}, written "
            "by tools/signoff_tables.py",
            f"# for {', '.join(pins.short_name(driver) for driver in drivers)} at {', '.join(corners)}; "
            f"signoff/ciwirefit.toml includes it with -D heldout={chosen.name}. It is not committed.", ""]


def set_file(which, drivers=tuple(pins.DRIVERS), corners=None):
    """The lines of a set's file: its benches of each kind it has lines for, then their rows."""
    corners = list(corners or kit.load_corners())
    drivers = tuple(driver for driver in pins.DRIVERS if driver in drivers)
    if not drivers:
        raise TableError("no driver is chosen")
    out = header(which, drivers, corners)
    kinds = [kind for kind in ("heldout", "long") if kind_lines(which, kind)]
    for kind in kinds:
        out += kind_benches(which, kind, drivers)
    rows = []
    if "heldout" in kinds:
        rows += heldout_rows(which, drivers)
    if "long" in kinds:
        rows += long_rows(which, drivers)
    if not rows:
        raise TableError(f"the {linesets.line_set(which).name} set gives no bench for "
                         f"{', '.join(pins.short_name(driver) for driver in drivers)}")
    return out + limited(rows, which, corners)


def limited(rows, which, corners):
    """Each row limited to the corners asked for, where those are fewer than the corner table's."""
    every = list(kit.load_corners())
    if corners == every:
        return rows
    unknown = [corner for corner in corners if corner not in every]
    if unknown:
        raise TableError(f"no corner {', '.join(unknown)} in the corner table; known: {', '.join(every)}")
    reason = json.dumps(f"the line set {linesets.line_set(which).name} was built and is timed at "
                        f"{', '.join(corners)} only")
    out = []
    for line in rows:
        out.append(line)
        if line.startswith("name = "):
            out += ["corners = [" + ", ".join(json.dumps(corner) for corner in corners) + "]", f"reason = {reason}"]
    return out


def row_name(driver, load, pin, kind="heldout"):
    return f"{deck.bench_name(driver, kind)}_{deck.pin_name(load, pin)}"


def figure_bench(driver, load, pin, kind="heldout"):
    """The bench that prints a driver and load pin's figures: the one of that pin's part."""
    return deck.bench_name(driver, kind, deck.part_of((load, pin)))


def timing_rows(driver, load, pin, kind, model, layers=LAYERS):
    out = []
    for what in ("delay", "slew"):
        for edge in pins.EDGES:
            out += ["[[spec]]",
                    f'name = "{row_name(driver, load, pin, kind)}_{what}_{edge}"',
                    f'figure = "{figure_bench(driver, load, pin, kind)}.{deck.pin_name(load, pin)}_{what}_{edge}_of_bound"',
                    "max = 1.0",
                    f'about = "worst {edge} {what} error of the {model} against the bare line\'s dense net, '
                    f'{named(layers)}, as a share of 5% or 2 ps"',
                    ""]
    return out


def sta_rows(driver, load, pin, kind):
    """The whole-path rows: OpenSTA on the model's SPEF against ngspice on the dense net, per input edge. A path
    into the pad's OUT ends at that pin, because the pad's Liberty has no arc from OUT."""
    out = []
    end = "the OUT pin" if not pins.LOADS[(load, pin)].liberty else "the load output"
    for edge in pins.EDGES:
        out += ["[[spec]]",
                f'name = "{row_name(driver, load, pin, kind)}_sta_{edge}"',
                f'figure = "{figure_bench(driver, load, pin, kind)}.{deck.pin_name(load, pin)}_sta_{edge}_err_abs_pct"',
                f"max = {STA_BOUND_PCT}",
                'unit = "%"',
                f'about = "worst whole-path arrival error, driver input {edge} to {end}, of OpenSTA '
                f'(dmp_ceff_elmore, our Liberty) on the model\'s SPEF against ngspice on the bare line\'s dense net"',
                ""]
    return out


def dc_rows(kind, prefix, model, lines, driver=DC_DRIVER, layers=LAYERS):
    out = []
    for layer in layers:
        for what, elements in (("resistance", model[0]), ("capacitance", model[1])):
            out += ["[[spec]]",
                    f'name = "{prefix}dc_{layer}_{what}"',
                    f'figure = "{figure_bench(driver, *DC_PIN, kind)}.{layer}_dc_{what}_err_abs_pct"',
                    "max = 5",
                    'unit = "%"',
                    f'about = "worst {what} error of the {elements} against the bare line\'s dense net, '
                    f'{lines.format(layer=layer)}"',
                    ""]
    return out


def heldout_rows(which="ci", drivers=tuple(pins.DRIVERS)):
    chosen = linesets.line_set(which)
    layers = kind_layers(which, "heldout")
    out = []
    for driver, load, pin in pairs(drivers):
        out += timing_rows(driver, load, pin, "heldout", "two-Pi", layers)
    for driver, load, pin in pairs(drivers):
        out += sta_rows(driver, load, pin, "heldout")
    lines = ("CI-sample and minimum-width {layer} lines" if not chosen.listed else
             f"held-out {{layer}} lines of the {chosen.name} set and the minimum-width {{layer}} training lines")
    return out + dc_rows("heldout", "", ("two-Pi (2 Rs)", "two-Pi (4 Cox and two Cend)"), lines, dc_driver(drivers),
                         layers)


def long_rows(which, drivers=tuple(pins.DRIVERS)):
    chosen = linesets.line_set(which)
    layers = kind_layers(which, "long")
    timed = [driver for driver in timing.drivers_for("long", which) if driver in drivers]
    out = []
    for driver in timed:
        for load, pin in timing.pins_for("long", which):
            out += timing_rows(driver, load, pin, "long", "chained two-Pi", layers)
    for driver in timed:
        for load, pin in timing.pins_for("long", which):
            out += sta_rows(driver, load, pin, "long")
    # A built-in set is made to reach a table's last cell; a listed one need not, so it carries no such row.
    if not chosen.listed:
        out += ["[[spec]]",
                'name = "long_sta_last_cell"',
                f'figure = "{figure_bench(LAST_CELL_DRIVER, *LAST_CELL_PIN, "long")}.sta_last_cell_paths"',
                "min = 1",
                'about = "gated paths that OpenSTA looks up in a delay table\'s last cell, off the grid in both axes, '
                'inside the last interval of the load index, on a cell whose four corners differ"',
                ""]
    return out + dc_rows("long", "long_", ("chain (2 Rs a piece)", "chain (4 Cox a piece, Cend and Cjoint)"),
                         f"long {{layer}} lines of the {chosen.name} set", dc_driver(timed), layers)


def set_path(name):
    return ROOT / "signoff" / f"heldout.{name}.toml"


def whole(lines):
    return "\n".join(lines).rstrip("\n") + "\n"


def main(check=False):
    stale = []
    for which in SETS:
        path = set_path(which)
        text = whole(set_file(which))
        if check:
            if not path.is_file() or text != path.read_text():
                stale.append(str(path.relative_to(ROOT)))
        else:
            path.write_text(text)
    if stale:
        print(f"not as tools/signoff_tables.py writes them: {', '.join(stale)}", file=sys.stderr)
        return 1
    return 0


def write_listed(lines, drivers=None, corners=None):
    """The file of a listed set, written beside the built-in ones; its path."""
    chosen = linesets.read_lines(lines)
    path = set_path(chosen.name)
    path.write_text(whole(set_file(chosen, tuple(drivers or pins.DRIVERS), corners)))
    return path


def arguments(argv):
    parser = argparse.ArgumentParser(prog="tools/signoff_tables.py", description=__doc__.split("\n")[0])
    parser.add_argument("--check", action="store_true", help="compare the committed ci and all files")
    parser.add_argument("--lines", help="a line list, written as signoff/heldout.NAME.toml for its file's name")
    parser.add_argument("--drivers", nargs="+", choices=list(pins.DRIVERS), help="with --lines: only these drivers")
    parser.add_argument("--corners", nargs="+", help="with --lines: only these corners of the corner table")
    chosen = parser.parse_args(argv)
    if (chosen.drivers or chosen.corners) and not chosen.lines:
        parser.error("--drivers and --corners go with --lines only")
    if chosen.check and chosen.lines:
        parser.error("--check compares the committed sets and takes no --lines")
    return chosen


def run(argv):
    chosen = arguments(argv)
    if not chosen.lines:
        return main(chosen.check)
    try:
        path = write_listed(chosen.lines, chosen.drivers, chosen.corners)
    except (linesets.LineListError, TableError) as error:
        print(f"tools/signoff_tables.py: {error}", file=sys.stderr)
        return 1
    print(path.relative_to(ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
