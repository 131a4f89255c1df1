"""Held-out and long-line timing benches: driver, wire and load at transistor level, in up to four copies.

One bench per driver and corner times every load pin (on the long lines' CI sample, two). A
session (one ngspice run) can hold the paths to several load pins, each in up to four copies
(dense net of the bare line, two-Pi model, lumped capacitance, no wire), behind one input ramp,
and steps through the lines with alter. The bench gives each load pin and layer a session of
its own, because one session holding every load pin ran longer than the sessions apart
(doc/flow.rst, Sessions). The layers need a session each anyway: their dense nets use
different kit resistor models, which alter cannot change, and so do long lines of different
piece counts, whose nets differ in size.
The reference is bare.spice, the line drawn alone with both its ends, as a designer's wire
between two cells is extracted. The CI sample runs the dense and model copies only. Delay
runs from the driver input to the load pin, slew is taken at the load pin, both with the
thresholds of the corner's kit Liberty header. Every figure is printed per load pin.
A long line's model is a chain of two-Pi pieces, whose elements alter reaches through the
piece instances.
"""

import os
from pathlib import Path

from ..kits import kit, liberty
from ..kits.pins import DRIVERS, LOADS, PAD
from ..line import emit, geometry, linesets, model
from ..line.nets import model_elements, net_shape, read_line_net
from ..run import folders
from .deck import COPIES, GATED_COPIES, KINDS, LONG_CI_PINS, PARTS, Bench, Setup, TimingError, part_of
from .figures import dc_figures, pin_figures, printout, write_csv
from .paths import sta_figures
from .session import run


def setup_from_environment(corner_name=None, header=None, netlist=None, workdir=None):
    def need(value, variable):
        value = value or os.environ.get(variable)
        if not value:
            raise TimingError(f"{variable} is not set and no value was given")
        return value

    corner = kit.corner(need(corner_name, "SIGNOFF_CORNER"))
    header = Path(need(header, "SIGNOFF_HEADER"))
    netlist = Path(need(netlist, "SIGNOFF_NETLIST"))
    workdir = Path(need(workdir, "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise TimingError(f"missing: {path}")
    vdd = float(os.environ.get("SIGNOFF_VDD", corner.vdd))
    if abs(vdd - corner.vdd) > 1e-9:
        raise TimingError(f"SIGNOFF_VDD {vdd} differs from the corner table's {corner.vdd}")
    thresholds = liberty.read_thresholds(liberty.liberty_path(corner))
    return Setup(corner, header, netlist, workdir, thresholds, vdd)


def line_inputs(setup, layers, which, kind="heldout"):
    lines = []
    withdrawn = model.withdrawn()
    for layer in layers:
        if which == "minimum":
            chosen = [line for line in geometry.training(layer) if line.width == kit.min_width_um(layer)]
        elif kind == "long":
            chosen = linesets.long_set(layer, which)
        else:
            chosen = linesets.heldout_set(layer, which)
        for line in chosen:
            folder = folders.line_dir(setup.corner.name, line)
            model_text = emit.model_text(line.layer, line.length, line.width, setup.corner.name, name="model_net",
                                         allow_withdrawn=True)
            lines.append({"line": line, "dense": folder / "bare.spice", "model_text": model_text,
                          "withdrawn": (line.layer, setup.corner.name) in withdrawn})
    return lines


def topology(line):
    """Lines that can share one session: the same two-Pi elements and the same dense net."""
    _, body = read_line_net(line["dense"])
    return (tuple((kind, name) for kind, name, _, _ in model_elements(line["model_text"])), tuple(net_shape(body)))


def is_sample(which):
    """Whether a set is the CI sample, which runs fewer copies and, on the long lines, fewer pins and drivers."""
    return not isinstance(which, linesets.LineSet) and which == "ci"


def copies_for(which, kind="heldout"):
    """The copies a bench runs: all four for a whole or listed set and for the long lines' CI sample, where the
    report sets the lumped capacitance and the wire share beside the gate, and the two gated ones otherwise."""
    return COPIES if not is_sample(which) or kind == "long" else GATED_COPIES


def pins_for(kind, which, part=None):
    """The load pins a bench times: the long lines' CI sample times two, every other set all of them, and of
    those only the part's when a part is named."""
    if part is not None and part not in PARTS:
        raise TimingError(f"no part {part!r} of a driver's paths; the parts are {', '.join(PARTS)}")
    pins = LONG_CI_PINS if kind == "long" and is_sample(which) else tuple(LOADS)
    return pins if part is None else tuple(key for key in pins if part_of(key) == part)


def parts_for(kind, which):
    """The parts that get a bench of their own in a set: those with a load pin in it."""
    return tuple(part for part in PARTS if pins_for(kind, which, part))


def drivers_for(kind, which):
    """The drivers that get a bench: the long lines' CI sample leaves out the pad."""
    return tuple(driver for driver in DRIVERS if not (kind == "long" and is_sample(which) and driver == PAD))


def bench(driver, layers, which, setup, dc=False, kind="heldout", part=None):
    """Time the load pins of one driver at one corner, or of one part of them; figures are printed per pin,
    prefixed by pin_name.

    The held-out DC rows also cover the minimum-width training lines; the long ones cover their own set.
    """
    if kind not in KINDS:
        raise TimingError(f"no line set {kind!r}; the sets are {', '.join(KINDS)}")
    if driver not in DRIVERS:
        raise TimingError(f"the bench has no driver {driver!r}; known: {', '.join(DRIVERS)}")
    unknown = [layer for layer in layers if layer not in kit.LAYERS]
    if unknown:
        raise TimingError(f"unknown layer {', '.join(unknown)}; known: {', '.join(sorted(kit.LAYERS))}")
    timed = Bench(driver, pins_for(kind, which, part), copies_for(which, kind), kind, part)
    name = linesets.line_set(which).name
    if not timed.pins:
        raise TimingError(f"the {name} set of {KINDS[kind]} benches times no load pin of part {part}")
    percent = float(kit.limits_var("heldout_bound_pct"))
    picoseconds = float(kit.limits_var("heldout_bound_ps"))
    lines = line_inputs(setup, layers, which, kind)
    if not lines:
        raise TimingError(f"the {name} set has no line for the {KINDS[kind]} benches on {', '.join(layers)}")
    dc_lines = []
    if dc:
        dc_lines = lines + (line_inputs(setup, layers, "minimum") if kind == "heldout" else [])

    # one session per two-Pi topology and dense net shape (so one per layer, and per piece count of the
    # long lines) and per load pin
    results, dc_rows = [], []
    groups = {}
    for line in lines:
        groups.setdefault(topology(line), []).append(line)
    for number, group in enumerate(groups.values()):
        shape = topology(group[0])
        group_dc = [line for line in dc_lines if topology(line) == shape]
        for key in timed.pins:
            part = Bench(driver, (key,), timed.copies, kind)
            session = Setup(setup.corner, setup.header, setup.netlist, setup.workdir / f"group{number}",
                            setup.thresholds, setup.vdd)
            found, found_dc = run(part, session, group, group_dc)
            group_dc = []
            results += found
            dc_rows += found_dc

    withdrawn = {line["line"].name for line in lines if line["withdrawn"]}
    rows, summary = pin_figures(results, timed.pins, withdrawn, percent, picoseconds)
    if dc:
        summary.update(dc_figures([row for row in dc_rows if row["line"] not in withdrawn]))
        write_csv([dict(row, corner=setup.corner.name) for row in dc_rows], setup.workdir / f"{timed.name}.dc.txt")
    write_csv([dict(row, corner=setup.corner.name, driver=driver) for row in rows],
              setup.workdir / f"{timed.name}.csv")
    sta_rows, sta_summary, sta_notes = sta_figures(timed, setup, lines, results, withdrawn)
    summary.update(sta_summary)
    if sta_rows:
        write_csv([dict(row, corner=setup.corner.name, driver=driver) for row in sta_rows],
                  setup.workdir / f"{timed.name}.sta.txt")
    return rows, summary, printout(rows, dc_rows, summary, timed.copies, sta_rows, sta_notes)
