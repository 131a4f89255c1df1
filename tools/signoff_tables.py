#!/usr/bin/env python3
"""Writes the held-out and long-line benches and rows of the wire-model sign-off from the tables in ciwirefit/timing.py.

The held-out rows go into signoff/ciwirefit.limits.toml between its BEGIN and END marker lines. The
benches go into one file per set, signoff/heldout.ci.toml and signoff/heldout.all.toml, which
signoff/ciwirefit.toml includes by its heldout variable, so each set's benches carry time limits
that follow its size. Every driver has one held-out bench per load cell (timing.PARTS: mux2_1's pins, a21oi_2's and the pad's OUT), and
every driver and load pin has its four rows, whose figure is read from the bench that times that pin. The long-line benches and rows stand in the set's own file,
because the CI sample of the long lines times fewer drivers and load pins than the whole set.
Run with --check to compare.
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ciwirefit import geometry, timing  # noqa: E402

LAYERS = ("met4", "met5")
SETS = ("ci", "all")
DC_DRIVER = "sky130_fd_sc_hd__buf_8"
DC_PIN = ("sky130_fd_sc_hd__mux2_1", "A0")
# the whole-path bound of the specification, OpenSTA against ngspice
STA_BOUND_PCT = 10
# the driver whose long paths give a21oi_2 A1 slews in the last interval of its slew index at every corner
LAST_CELL_DRIVER = "sky130_fd_sc_hd__dlygate4sd3_1"
LAST_CELL_PIN = ("sky130_fd_sc_hd__a21oi_2", "A1")
BEGIN = "# BEGIN held-out {what}, written by tools/signoff_tables.py from the tables in ciwirefit/timing.py"
END = "# END held-out {what}"

# Minutes of one run (one line, one load pin, one copy) at the slowest corner, ss, from the session
# logs of a signoff run of the CI sample on the extracted cells (the working tree before 335432c, whose
# bench held a driver's six sc_hd load pins in one session per layer and the pad's OUT in another) with five benches running at once:
# 200 s for 48 runs behind the pad, 35.5 s for 48 behind buf_8, rounded up. The limit allows
# LIMIT_FACTOR times the estimate of a set, and never less than LEAST_MINUTES.
RUN_MINUTES = {timing.PAD: 0.07}
RUN_MINUTES_CELL = 0.015
LIMIT_FACTOR = 4
LEAST_MINUTES = 5

# The same for a long-line run, from the ngspice sessions of the whole long set at ss (560 runs a bench,
# four benches at once on four cores, Flow, section Long lines): 5719.7 s behind the pad and 3893.4 s
# behind clkbuf_4, and 4052.9 s behind dlygate4sd3_1 run alone with today's first windows, rounded up.
LONG_RUN_MINUTES = {timing.PAD: 0.2}
LONG_RUN_MINUTES_CELL = 0.125


def pairs():
    for driver in timing.DRIVERS:
        for load, pin in timing.LOADS:
            yield driver, load, pin


def cells_of(driver, pins=tuple(timing.LOADS)):
    cells = [driver]
    for load, _ in pins:
        if load not in cells:
            cells.append(load)
    return cells


def set_size(which):
    return sum(len(geometry.heldout_set(layer, which)) for layer in LAYERS)


def long_size(which):
    return sum(len(geometry.long_set(layer, which)) for layer in LAYERS)


def minutes(driver, which, kind="heldout"):
    """The time limit of a driver's bench: the estimate for its set's lines, load pins and copies, times
    LIMIT_FACTOR. Each part of the driver's paths has a bench of its own with this limit, since each part
    does less than the whole."""
    if kind == "long":
        runs = long_size(which) * len(timing.pins_for(kind, which)) * len(timing.copies_for(which, kind))
        estimate = runs * LONG_RUN_MINUTES.get(driver, LONG_RUN_MINUTES_CELL)
    else:
        runs = set_size(which) * len(timing.LOADS) * len(timing.copies_for(which))
        estimate = runs * RUN_MINUTES.get(driver, RUN_MINUTES_CELL)
    return max(LEAST_MINUTES, math.ceil(LIMIT_FACTOR * estimate))


def benches(which):
    out = [f"# Held-out benches of the {which} set ({set_size(which)} lines over {' and '.join(LAYERS)}) and "
           f"long-line benches and rows ({long_size(which)} lines), written by tools/signoff_tables.py;",
           "# signoff/ciwirefit.toml includes this file when heldout is " + f'"{which}".', ""]
    for kind, drivers, flag in (("heldout", timing.DRIVERS, ""), ("long", timing.drivers_for("long", which), " --long")):
        for part in timing.parts_for(kind, which):
            for driver in drivers:
                dc = " --dc" if driver == DC_DRIVER and part == timing.part_of(DC_PIN) else ""
                out += ["[[bench]]",
                        f'name = "{timing.bench_name(driver, kind, part)}"',
                        f'command = "python3 -m ciwirefit time --driver {driver} '
                        f'--layers {" ".join(LAYERS)} --heldout {which}{flag} --part {part}{dc}"',
                        "cell = [" + ", ".join(f'"{cell}"' for cell in cells_of(driver, timing.pins_for(kind, which, part)))
                        + "]",
                        f"minutes = {minutes(driver, which, kind)}",
                        ""]
    return out + long_rows(which)


def row_name(driver, load, pin, kind="heldout"):
    return f"{timing.bench_name(driver, kind)}_{timing.pin_name(load, pin)}"


def figure_bench(driver, load, pin, kind="heldout"):
    """The bench that prints a driver and load pin's figures: the one of that pin's part."""
    return timing.bench_name(driver, kind, timing.part_of((load, pin)))


def timing_rows(driver, load, pin, kind, model):
    out = []
    for what in ("delay", "slew"):
        for edge in timing.EDGES:
            out += ["[[spec]]",
                    f'name = "{row_name(driver, load, pin, kind)}_{what}_{edge}"',
                    f'figure = "{figure_bench(driver, load, pin, kind)}.{timing.pin_name(load, pin)}_{what}_{edge}_of_bound"',
                    "max = 1.0",
                    f'about = "worst {edge} {what} error of the {model} against the bare line\'s dense net, met4 and met5, '
                    f'as a share of 5% or 2 ps"',
                    ""]
    return out


def sta_rows(driver, load, pin, kind):
    """The whole-path rows: OpenSTA on the model's SPEF against ngspice on the dense net, per input edge. A path
    into the pad's OUT ends at that pin, because the pad's Liberty has no arc from OUT."""
    out = []
    end = "the OUT pin" if not timing.LOADS[(load, pin)].liberty else "the load output"
    for edge in timing.EDGES:
        out += ["[[spec]]",
                f'name = "{row_name(driver, load, pin, kind)}_sta_{edge}"',
                f'figure = "{figure_bench(driver, load, pin, kind)}.{timing.pin_name(load, pin)}_sta_{edge}_err_abs_pct"',
                f"max = {STA_BOUND_PCT}",
                'unit = "%"',
                f'about = "worst whole-path arrival error, driver input {edge} to {end}, of OpenSTA '
                f'(dmp_ceff_elmore, our Liberty) on the model\'s SPEF against ngspice on the bare line\'s dense net"',
                ""]
    return out


def dc_rows(kind, prefix, model, lines):
    out = []
    for layer in LAYERS:
        for what, elements in (("resistance", model[0]), ("capacitance", model[1])):
            out += ["[[spec]]",
                    f'name = "{prefix}dc_{layer}_{what}"',
                    f'figure = "{figure_bench(DC_DRIVER, *DC_PIN, kind)}.{layer}_dc_{what}_err_abs_pct"',
                    "max = 5",
                    'unit = "%"',
                    f'about = "worst {what} error of the {elements} against the bare line\'s dense net, '
                    f'{lines.format(layer=layer)}"',
                    ""]
    return out


def rows():
    out = []
    for driver, load, pin in pairs():
        out += timing_rows(driver, load, pin, "heldout", "two-Pi")
    for driver, load, pin in pairs():
        out += sta_rows(driver, load, pin, "heldout")
    return out + dc_rows("heldout", "", ("two-Pi (2 Rs)", "two-Pi (4 Cox and two Cend)"),
                         "CI-sample and minimum-width {layer} lines")


def long_rows(which):
    out = []
    for driver in timing.drivers_for("long", which):
        for load, pin in timing.pins_for("long", which):
            out += timing_rows(driver, load, pin, "long", "chained two-Pi")
    for driver in timing.drivers_for("long", which):
        for load, pin in timing.pins_for("long", which):
            out += sta_rows(driver, load, pin, "long")
    out += ["[[spec]]",
            'name = "long_sta_last_cell"',
            f'figure = "{figure_bench(LAST_CELL_DRIVER, *LAST_CELL_PIN, "long")}.sta_last_cell_paths"',
            "min = 1",
            'about = "gated paths that OpenSTA looks up in a delay table\'s last cell, off the grid in both axes, '
            'inside the last interval of each, on a cell whose four corners differ"',
            ""]
    return out + dc_rows("long", "long_", ("chain (2 Rs a piece)", "chain (4 Cox a piece, Cend and Cjoint)"),
                         f"long {{layer}} lines of the {which} set")


def splice(path, what, lines):
    text = path.read_text().splitlines()
    begin, end = BEGIN.format(what=what), END.format(what=what)
    if begin not in text or end not in text:
        raise SystemExit(f"{path}: marker lines for {what} are missing")
    start, stop = text.index(begin), text.index(end)
    return "\n".join(text[:start + 1] + lines + text[stop:]) + "\n"


def whole(path, lines):
    return "\n".join(lines).rstrip("\n") + "\n"


def main(check=False):
    targets = {ROOT / "signoff" / "ciwirefit.limits.toml": splice(ROOT / "signoff" / "ciwirefit.limits.toml", "rows", rows())}
    for which in SETS:
        path = ROOT / "signoff" / f"heldout.{which}.toml"
        targets[path] = whole(path, benches(which))
    stale = []
    for path, text in targets.items():
        if check:
            if not path.is_file() or text != path.read_text():
                stale.append(str(path.relative_to(ROOT)))
        else:
            path.write_text(text)
    if stale:
        print(f"not as tools/signoff_tables.py writes them: {', '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main("--check" in sys.argv[1:]))
