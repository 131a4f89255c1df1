"""Path-cell Liberty: the extracted sky130_fd_sc_hd path cells characterised in ngspice, one library per corner.

Each cell and corner is one ngspice session. Every table point takes two transients, one for each edge of the
related pin, which ramps straight from the DC state before it while the side inputs hold one allowed state and
one capacitor loads the output; pins, states, slews and loads are stepped with alter. A run whose output passes
its last threshold late in its window is run again with a longer one.
"""

import argparse
import csv
import itertools
import json
import re
import shutil
import string
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import jobs, kit, pending, runs, spice, timing
from .timing import SUPPLIES

DECK = kit.ROOT / "decks" / "pathcells.sp"
LIBRARY = "ciwirefit_pathcells"
EDGES = ("rise", "fall")
START_S = 50e-12
SETTLE_BASE_S = 0.5e-9
SETTLE_SHARE = 0.6
WINDOW_GROWTH = 4
WINDOW_TRIES = 3
STEPS_PER_WINDOW = 50
# the bench ramp (0 to 100% in 100 ps) in the library's slew terms, where pin capacitance is taken
CAPACITANCE_SLEW_S = 60e-12
# signoff's transient options, with a fixed abstol, so both sides resolve the edges alike
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12"
# signoff's start-up lines for sky130, so the kit's files are read the same way
INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
PG_PINS = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))
# A hang guard on each session, by its transients: a fixed part and 10 s each.
SESSION_BASE_S = 300
SESSION_PER_RUN_S = 10


class PathcellError(RuntimeError):
    pass


# cells

PS = 1e-12
FF = 1e-15


def picoseconds(*values):
    return tuple(value * PS for value in values)


def femtofarads(*values):
    return tuple(value * FF for value in values)


@dataclass(frozen=True)
class CellSpec:
    function: str
    output: str
    settle_ohms: float
    slews: tuple
    loads: tuple

    @property
    def inputs(self):
        return tuple(sorted(set(re.findall(r"[A-Za-z_]\w*", self.function))))


# The slews run from 10 ps, past the bench ramp (60 ps), to 3 ns, above every held-out line's slew at its load
# pin. The long lines give more (signoff/pending, SLEW_INDEX_ROW), which the covers step of tools/check counts on
# each sign-off run. The loads run from 1 fF, below the smallest input pin, to 650 fF, above met5 10 x 4000 um
# with its load. Points
# stand where the grid command found a midpoint that missed by more than GRID_SHARE of the bound (doc/pathcells.rst).
# settle_ohms sizes the first window: about twice the time to the last threshold per farad of load at ss.
CELLS = {
    "sky130_fd_sc_hd__buf_8": CellSpec(
        "A", "X", 5e3,
        picoseconds(10, 60, 120, 180, 250, 375, 500, 750, 1000, 1500, 2000, 2500, 2750, 3000),
        femtofarads(1, 10, 20, 30, 60, 110, 160, 320, 650)),
    "sky130_fd_sc_hd__clkbuf_4": CellSpec(
        "A", "X", 9e3,
        picoseconds(10, 60, 120, 250, 375, 750, 1500, 2500, 3000),
        femtofarads(1, 10, 30, 60, 120, 240, 650)),
    "sky130_fd_sc_hd__dlygate4sd3_1": CellSpec(
        "A", "X", 36e3,
        picoseconds(10, 60, 375, 750, 1500, 2500, 3000),
        femtofarads(1, 3, 7.5, 80, 650)),
    "sky130_fd_sc_hd__mux2_1": CellSpec(
        "(A0&!S) | (A1&S)", "X", 36e3,
        picoseconds(10, 60, 180, 375, 500, 750, 1250, 2000, 2500, 2750, 3000),
        femtofarads(1, 3, 5, 10, 20, 80, 160, 650)),
    "sky130_fd_sc_hd__a21oi_2": CellSpec(
        "!((A1&A2) | B1)", "Y", 36e3,
        picoseconds(10, 30, 60, 120, 180, 250, 375, 500, 750, 1000, 1250, 1500, 1750, 2000, 2250, 2500, 3000),
        femtofarads(1, 3, 5, 7.5, 10, 15, 20, 25, 30, 40, 60, 80, 120, 240, 320, 650)),
    # the inverter and two-input gate without which ABC cannot map a design on this library
    "sky130_fd_sc_hd__inv_1": CellSpec(
        "!A", "Y", 36e3,
        picoseconds(10, 30, 60, 120, 180, 250, 375, 500, 750, 1000, 1250, 1500, 1750, 2000, 2250, 2500, 2750, 3000),
        femtofarads(1, 2, 3, 4, 5, 7.5, 10, 12.5, 15, 20, 30, 40, 80, 160)),
    "sky130_fd_sc_hd__nand2_1": CellSpec(
        "!(A&B)", "Y", 36e3,
        picoseconds(10, 30, 60, 120, 180, 250, 375, 500, 750, 1000, 1250, 1500, 1750, 2000, 2250, 2500, 2750, 3000),
        femtofarads(1, 2, 3, 5, 7.5, 10, 15, 20, 40, 80, 160)),
}


def spec(cell):
    if cell not in CELLS:
        raise PathcellError(f"no path cell {cell!r}; known: {', '.join(CELLS)}")
    return CELLS[cell]


@dataclass(frozen=True)
class State:
    """One allowed state of a pin's side inputs, and the sense of the arc in it."""
    pin: str
    side: tuple
    sense: str

    @property
    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side)

    @property
    def name(self):
        return f"{self.pin}_{self.when.replace('&', '_').replace('!', 'n')}" if self.side else self.pin


def states(cell):
    """Every pin's allowed side states: the levels of the other inputs at which the pin moves the output."""
    cell_spec = spec(cell)
    found = []
    for pin in cell_spec.inputs:
        others = [name for name in cell_spec.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = kit.evaluate_function(cell_spec.function, dict(side, **{pin: 0}))
            high = kit.evaluate_function(cell_spec.function, dict(side, **{pin: 1}))
            if low != high:
                found.append(State(pin, tuple(side.items()), "positive_unate" if high else "negative_unate"))
    for pin in cell_spec.inputs:
        if not any(state.pin == pin for state in found):
            raise PathcellError(f"{cell}: pin {pin} never moves the output of {cell_spec.function}")
    return found


# lef

def lef_areas(path=None):
    """Area of every macro in um2, from SIZE in the kit's LEF."""
    path = Path(path) if path else kit.kit_file("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    if not path.is_file():
        raise PathcellError(f"LEF missing: {path}")
    areas = {}
    macro = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            try:
                areas[macro] = float(match.group(1)) * float(match.group(2))
            except (AttributeError, ValueError):
                raise PathcellError(f"{path}: cannot read the size of {macro}: {line.strip()}") from None
            macro = None
    return areas


# deck

def ramp(slew, thresholds, edge):
    """A straight 0 to 100% ramp that passes the slew thresholds in the given slew."""
    span = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100.0
    return slew * thresholds["slew_derate_from_library"] / span


def flip(edge):
    return EDGES[1 - EDGES.index(edge)]


@dataclass
class Run:
    """One transient: the related pin makes one edge from the DC state before it, into one load."""
    state: State
    slew: float
    load: float
    edge: str
    settle: float

    @property
    def output(self):
        return self.edge if self.state.sense == "positive_unate" else flip(self.edge)

    def times(self, thresholds):
        """The ramp's start and length, and the stop time."""
        length = ramp(self.slew, thresholds, self.edge)
        return START_S, length, START_S + length + self.settle

    def where(self, cell):
        side = f" with {self.state.when}" if self.state.side else ""
        return (f"{cell} {self.state.pin} {self.edge}{side}, output {self.output}, at slew {self.slew / PS:.4g} ps "
                f"and load {self.load / FF:.4g} fF")


def settle_guess(cell, slew, load, thresholds, edge):
    return SETTLE_BASE_S + 2 * ramp(slew, thresholds, edge) + spec(cell).settle_ohms * load


def pwl(points):
    return "[ " + " ".join(f"{at:.6g} {volts:g}" for at, volts in points) + " ]"


def tag(index, what):
    return f"r{index}_{what}"


def levels(thresholds, vdd, edge):
    return {what: thresholds[f"{key}_{edge}"] / 100.0 * vdd for what, key in
            (("mid", "output_threshold_pct"), ("lower", "slew_lower_threshold_pct"), ("upper", "slew_upper_threshold_pct"))}


def node(pin):
    return f"in_{pin.lower()}"


def read_ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise PathcellError(f"netlist of {cell} missing: {path} (signoff extract writes it)")
    try:
        ports = timing.read_ports(path)
    except timing.TimingError as error:
        raise PathcellError(str(error)) from None
    if cell not in ports:
        raise PathcellError(f"{path} has no subcircuit {cell}")
    return ports[cell]


def vectors(cell):
    return list(itertools.product((0, 1), repeat=len(spec(cell).inputs)))


RUN_FIGURES = ("mid", "lower", "upper", "begin", "end", "supply", "input")


def build_deck(cell, corner, header, netlist, transients, thresholds, vdd):
    """The deck text and the names of every figure it prints."""
    cell_spec = spec(cell)
    ports = read_ports(netlist, cell)
    expected = set(cell_spec.inputs) | {cell_spec.output} | set(SUPPLIES)
    if sorted(ports) != sorted(expected):
        raise PathcellError(f"{netlist}: {cell} has ports {' '.join(ports)}, expected {' '.join(sorted(expected))}")
    connections = dict(SUPPLIES, **{pin: node(pin) for pin in cell_spec.inputs}, **{cell_spec.output: "out"})
    sources = [f"V{node(pin)} {node(pin)} 0 PWL(0 0 1n 0)" for pin in cell_spec.inputs]

    # leakage: one operating point per input vector
    steps = ["save v(out) i(vsupply) " + " ".join(f"i(v{node(pin)})" for pin in cell_spec.inputs)]
    names = []
    for number, vector in enumerate(vectors(cell)):
        for pin, level in zip(cell_spec.inputs, vector):
            steps.append(f"alter @v{node(pin)}[pwl] = {pwl([(0, vdd * level), (1e-9, vdd * level)])}")
        steps += ["op", f"let leak{number} = -i(vsupply)", f"print leak{number}", "destroy all"]
        names.append(f"leak{number}")

    # timing: one transient per edge
    for index, run in enumerate(transients):
        start, length, stop = run.times(thresholds)
        before = 0.0 if run.edge == "rise" else vdd
        side = dict(run.state.side)
        for pin in cell_spec.inputs:
            if pin == run.state.pin:
                wave = pwl([(0, before), (start, before), (start + length, vdd - before), (stop, vdd - before)])
            else:
                wave = pwl([(0, vdd * side[pin]), (stop, vdd * side[pin])])
            steps.append(f"alter @v{node(pin)}[pwl] = {wave}")
        steps.append(f"alter @cload[capacitance] = {run.load:.6g}")
        steps.append(f"tran {stop / 1000:.6g} {stop:.6g} 0 {stop / STEPS_PER_WINDOW:.6g}")
        for what, volts in levels(thresholds, vdd, run.output).items():
            steps.append(f"meas tran {tag(index, what)} when v(out)={volts:.6g} {run.output}=1")
        # read the end a picosecond early, since ngspice may stop a hair short of the stop time
        steps.append(f"meas tran {tag(index, 'begin')} find v(out) at={start:.6g}")
        steps.append(f"meas tran {tag(index, 'end')} find v(out) at={stop - 1e-12:.6g}")
        steps.append(f"meas tran {tag(index, 'supply')} integ i(vsupply) from={start:.6g} to={stop - 1e-12:.6g}")
        steps.append(f"meas tran {tag(index, 'input')} integ i(v{node(run.state.pin)}) from={start:.6g} to={stop - 1e-12:.6g}")
        # each transient's vectors are dropped once measured, since ngspice keeps every plot in memory
        steps.append("destroy all")
        names += [tag(index, what) for what in RUN_FIGURES]

    ordered = [connections[port] for port in ports]
    text = string.Template(DECK.read_text()).substitute(
        cell=cell, corner=corner.name, header=Path(header).resolve(), netlist=Path(netlist).resolve(),
        options=OPTIONS, vdd=f"{vdd:g}", sources="\n".join(sources), instance=f"Xdut {' '.join(ordered)} {cell}",
        output="out", steps="\n".join(steps))
    return text, names


# run and parse

VALUE = re.compile(r"^\s*((?:r\d+_\w+)|(?:leak\d+))\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*meas\s+tran\s+(r\d+_\w+)\s.*failed", re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
CROSSINGS = ("mid", "lower", "upper")


def parse(output, expected):
    """Every expected figure by name; a crossing whose measure failed is None. Anything else missing or garbled
    is an error."""
    values, failed = {}, set()
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            name, text = match.group(1).lower(), match.group(2)
            if not NUMBER.fullmatch(text):
                raise PathcellError(f"ngspice printed {name} as {text!r}, not a number")
            if name in values:
                raise PathcellError(f"ngspice printed {name} twice")
            values[name] = float(text)
            continue
        match = FAILED.match(line)
        if match:
            failed.add(match.group(1).lower())
    found = {}
    for name in expected:
        if name in values and name in failed:
            raise PathcellError(f"measurement {name} both printed and failed")
        if name in values:
            found[name] = values[name]
        elif name in failed and name.rsplit("_", 1)[-1] in CROSSINGS:
            found[name] = None
        else:
            raise PathcellError(f"measurement {name} is missing from the ngspice output")
    return found


@dataclass
class Figures:
    """One edge's figures: delay and transition of the output, its internal energy and the input pin's charge."""
    output: str
    delay: float
    transition: float
    energy: float
    charge: float


def last_crossing(run, index, values):
    return values[tag(index, "upper" if run.output == "rise" else "lower")]


def settled(run, index, values, thresholds):
    """Whether the output passed its last threshold well inside the window."""
    start, _, stop = run.times(thresholds)
    last = last_crossing(run, index, values)
    return last is not None and last - start <= SETTLE_SHARE * (stop - start)


def after(cell, run):
    """The input vector once the edge is made, as an index into vectors()."""
    held = dict(run.state.side, **{run.state.pin: int(run.edge == "rise")})
    return vectors(cell).index(tuple(held[pin] for pin in spec(cell).inputs))


def figures(cell, run, index, values, thresholds, vdd, leakage):
    """One edge's figures; an output that never crosses a threshold is an error naming the run."""
    start, length, stop = run.times(thresholds)
    crossing = {what: values[tag(index, what)] for what in CROSSINGS}
    missing = [what for what, value in crossing.items() if value is None]
    if missing:
        raise PathcellError(f"{run.where(cell)}: the output never crosses its {' and '.join(missing)} threshold "
                            f"within {(stop - start) * 1e9:.4g} ns")
    share = thresholds[f"input_threshold_pct_{run.edge}"] / 100.0
    trigger = start + length * (share if run.edge == "rise" else 1.0 - share)
    first, last = (crossing["lower"], crossing["upper"]) if run.output == "rise" else (crossing["upper"], crossing["lower"])
    if not last > first:
        raise PathcellError(f"{run.where(cell)}: transition {(last - first) / PS:.4g} ps is not positive")

    # what the supply gave beyond the standing leakage of the new state and the charge that the load took
    energy = -vdd * values[tag(index, "supply")] - leakage[after(cell, run)] * (stop - 1e-12 - start)
    if run.output == "rise":
        energy -= run.load * vdd * (values[tag(index, "end")] - values[tag(index, "begin")])
    return Figures(run.output, crossing["mid"] - trigger, (last - first) / thresholds["slew_derate_from_library"],
                   energy, abs(values[tag(index, "input")]))


def header_file(corner, folder):
    path = Path(folder) / f"header_{corner.name}.spice"
    path.write_text("\n".join(kit.corner_includes(corner)) + "\n")
    return path


@dataclass
class Characterised:
    cell: str
    corner: str
    slews: tuple
    loads: tuple
    results: dict
    leakage: list
    seconds: list


def run_count(cell):
    """The transients of one cell at one corner: every side state, slew, load and edge."""
    cell_spec = spec(cell)
    return len(states(cell)) * len(cell_spec.slews) * len(cell_spec.loads) * len(EDGES)


def job_order(cells):
    """The cells with the most runs start first, so that no long job is left alone on a core at the end; cells
    with as many runs keep their order."""
    return sorted(cells, key=run_count, reverse=True)


def characterise(cell, corner, netlist, workdir, slews=None, loads=None, only=None, header=None):
    """Every run of one cell at one corner: results[state name][(slew, load)][input edge] is a Figures.
    corner is a name in the corner table or a kit.Corner, as one read from a kit Liberty's header. header
    replaces the corner's model includes, for another model set or for decks whose cells need no kit models."""
    corner = corner if isinstance(corner, kit.Corner) else kit.corner(corner)
    cell_spec = spec(cell)
    slews = tuple(slews or cell_spec.slews)
    loads = tuple(loads or cell_spec.loads)
    thresholds = kit.read_thresholds(kit.liberty_path(corner))
    vdd = corner.vdd
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(header) if header else header_file(corner, workdir)
    chosen = [state for state in states(cell) if only is None or state.name in only]
    transients = [Run(state, slew, load, edge, settle_guess(cell, slew, load, thresholds, edge))
                  for state in chosen for slew in slews for load in loads for edge in EDGES]

    results, leakage, seconds = {}, None, []
    remaining = list(range(len(transients)))
    for attempt in range(WINDOW_TRIES):
        group = [transients[index] for index in remaining]
        deck = workdir / f"{cell}_{corner.name}.{attempt}.sp"
        text, names = build_deck(cell, corner, header, netlist, group, thresholds, vdd)
        deck.write_text(text)
        try:
            output, wall = spice.run(deck, limit_s=SESSION_BASE_S + SESSION_PER_RUN_S * len(group), init=INIT)
        except spice.SpiceError as error:
            raise PathcellError(str(error)) from None
        seconds.append(wall)
        try:
            values = parse(output, names)
            if leakage is None:
                leakage = [vdd * values[f"leak{number}"] for number in range(len(vectors(cell)))]
            short = []
            for position, index in enumerate(remaining):
                run = transients[index]
                if attempt < WINDOW_TRIES - 1 and not settled(run, position, values, thresholds):
                    short.append(index)
                    continue
                found = figures(cell, run, position, values, thresholds, vdd, leakage)
                if not settled(run, position, values, thresholds):
                    raise PathcellError(f"{run.where(cell)}: the output has not settled within "
                                        f"{run.settle * 1e9:.4g} ns after {WINDOW_TRIES} windows")
                results.setdefault(run.state.name, {}).setdefault((run.slew, run.load), {})[run.edge] = found
        except PathcellError as error:
            raise PathcellError(f"{error}; log in {deck.with_suffix('.log')}") from None
        if not short:
            break
        for index in short:
            transients[index].settle *= WINDOW_GROWTH
        remaining = short
    return Characterised(cell, corner.name, slews, loads, results, leakage, seconds)


# tables

# signoff's arc bound (arc_error_pct and arc_error_ps)
BOUND_PCT = 5.0
BOUND_PS = 2.0
# Side states whose delays lie within this share of the bound of each other at every point share one group,
# which holds the slowest of them; the others get a group each, with its full when.
SAME_SHARE = 0.25


def bound(value):
    return timing.bound(value, BOUND_PCT, BOUND_PS)


@dataclass
class Group:
    """A timing group: its pin, sense, when (None for all allowed states) and the states its tables hold."""
    pin: str
    sense: str
    when: str
    states: tuple


def same_delays(tables):
    """Whether several states' delay tables agree within SAME_SHARE of the bound at every point and edge."""
    for point in tables[0]:
        for edge in EDGES:
            delays = [table[point][edge].delay for table in tables]
            if max(delays) - min(delays) > SAME_SHARE * bound(max(delays)):
                return False
    return True


def slowest(tables):
    """Per point and edge, the figures of the state with the longest delay; the first of equals wins."""
    return {point: {edge: timing.worst([table[point][edge] for table in tables], lambda entry: entry.delay)
                    for edge in EDGES} for point in tables[0]}


def timing_groups(cell, results):
    """The timing groups of a cell and the figures each holds, per point and input edge."""
    found = []
    every = states(cell)
    for pin in spec(cell).inputs:
        mine = [state for state in every if state.pin == pin]
        tables = [results[state.name] for state in mine]
        if len(mine) == 1:
            found.append((Group(pin, mine[0].sense, None, tuple(mine)), tables[0]))
        elif len({state.sense for state in mine}) == 1 and same_delays(tables):
            found.append((Group(pin, mine[0].sense, None, tuple(mine)), slowest(tables)))
        else:
            found += [(Group(pin, state.sense, state.when, (state,)), table) for state, table in zip(mine, tables)]
    return found


def pin_capacitance(cell, results, slews, loads):
    """Rise and fall capacitance of every input, charge over swing at the lightest load and the grid slew nearest
    the bench ramp, averaged over the pin's states."""
    slew = min(slews, key=lambda value: abs(value - CAPACITANCE_SLEW_S))
    found = {}
    for pin in spec(cell).inputs:
        mine = [state for state in states(cell) if state.pin == pin]
        found[pin] = {edge: sum(results[state.name][(slew, loads[0])][edge].charge for state in mine) / len(mine)
                      for edge in EDGES}
    return found


# Liberty

def when_text(vector, inputs):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(inputs, vector))


def number_text(value):
    return f"{value:.6g}"


def index_text(values, scale):
    return '"' + ", ".join(number_text(value / scale) for value in values) + '"'


def table_text(kind, template, rows, scale, indent):
    body = (",\n" + indent + "       ").join('"' + ", ".join(number_text(value / scale) for value in row) + '"'
                                           for row in rows)
    return [f"{indent}{kind} ({template}) {{", f"{indent}    values ({body});", f"{indent}}}"]


def grid(table, slews, loads, edge, what):
    """A table's values by output edge: rows over the slew index, columns over the load index."""
    rows = []
    for slew in slews:
        row = []
        for load in loads:
            found = [entry for entry in table[(slew, load)].values() if entry.output == edge]
            if len(found) != 1:
                raise PathcellError(f"point {slew / PS:.4g} ps, {load / FF:.4g} fF has {len(found)} {edge} outputs")
            row.append(getattr(found[0], what))
        rows.append(row)
    return rows


def cell_text(characterised, area, units, vdd):
    cell = characterised.cell
    cell_spec = spec(cell)
    slews, loads, results = characterised.slews, characterised.loads, characterised.results
    time_unit = units["time_unit"][1]
    cap_unit = units["capacitive_load_unit"][1]
    energy_unit = cap_unit * units["voltage_unit"][1] ** 2
    leak_unit = units["leakage_power_unit"][1]
    short = cell.removeprefix("sky130_fd_sc_hd__")
    delay_template, power_template = f"delay_{short}", f"energy_{short}"

    lines = [f"    cell ({cell}) {{", f"        area : {area:.6g};"]
    leakage = characterised.leakage
    lines.append(f"        cell_leakage_power : {number_text(sum(leakage) / len(leakage) / leak_unit)};")
    for vector, watts in zip(vectors(cell), leakage):
        lines += ["        leakage_power () {", f'            when : "{when_text(vector, cell_spec.inputs)}";',
                  f"            value : {number_text(watts / leak_unit)};", "        }"]
    for name, kind in PG_PINS:
        lines += [f"        pg_pin ({name}) {{", f"            pg_type : {kind};", f"            voltage_name : {name};"]
        if kind in ("nwell", "pwell"):
            lines.append("            physical_connection : device_layer;")
        lines.append("        }")
    for pin, charge in pin_capacitance(cell, results, slews, loads).items():
        rise, fall = (charge[edge] / vdd / cap_unit for edge in EDGES)
        lines += [f"        pin ({pin}) {{", "            direction : input;",
                  f"            capacitance : {number_text((rise + fall) / 2)};",
                  f"            rise_capacitance : {number_text(rise)};",
                  f"            fall_capacitance : {number_text(fall)};",
                  "            related_ground_pin : VGND;", "            related_power_pin : VPWR;", "        }"]

    lines += [f"        pin ({cell_spec.output}) {{", "            direction : output;",
              f'            function : "{cell_spec.function}";',
              f"            max_capacitance : {number_text(loads[-1] / cap_unit)};",
              "            related_ground_pin : VGND;", "            related_power_pin : VPWR;"]
    for group, table in timing_groups(cell, results):
        lines += ["            timing () {", f'                related_pin : "{group.pin}";',
                  f"                timing_sense : {group.sense};", "                timing_type : combinational;"]
        if group.when:
            lines += [f'                when : "{group.when}";', f'                sdf_cond : "{group.when}";']
        for edge in EDGES:
            lines += table_text(f"cell_{edge}", delay_template, grid(table, slews, loads, edge, "delay"), time_unit,
                                "                ")
            lines += table_text(f"{edge}_transition", delay_template, grid(table, slews, loads, edge, "transition"),
                                time_unit, "                ")
        lines.append("            }")
    for state in states(cell):
        lines += ["            internal_power () {", f'                related_pin : "{state.pin}";']
        if len([other for other in states(cell) if other.pin == state.pin]) > 1:
            lines.append(f'                when : "{state.when}";')
        for edge in EDGES:
            lines += table_text(f"{edge}_power", power_template,
                                grid(results[state.name], slews, loads, edge, "energy"), energy_unit,
                                "                ")
        lines.append("            }")
    lines += ["        }", "    }"]
    return lines


def templates(characterised, units):
    short = characterised.cell.removeprefix("sky130_fd_sc_hd__")
    slews = index_text(characterised.slews, units["time_unit"][1])
    loads = index_text(characterised.loads, units["capacitive_load_unit"][1])
    return [f"    lu_table_template (delay_{short}) {{", "        variable_1 : input_net_transition;",
            "        variable_2 : total_output_net_capacitance;", f"        index_1 ({slews});",
            f"        index_2 ({loads});", "    }",
            f"    power_lut_template (energy_{short}) {{", "        variable_1 : input_transition_time;",
            "        variable_2 : total_output_net_capacitance;", f"        index_1 ({slews});",
            f"        index_2 ({loads});", "    }"]


def operating_name(corner):
    return f"{corner.process}_{kit.temperature_label(corner)}_{corner.vdd:.2f}".replace(".", "v")


def library_text(corner, characterised, command, areas=None):
    """Liberty of every characterised cell at one corner, with the kit header's thresholds and units."""
    kit_liberty = kit.liberty_path(corner)
    thresholds = kit.read_thresholds(kit_liberty)
    units = kit.read_units(kit_liberty)
    areas = areas if areas is not None else lef_areas()
    scale, name = units["capacitive_load_unit"][0].split(",")
    conditions = operating_name(corner)
    lines = [f"/* Generated by {command} */", f"library ({LIBRARY}_{corner.name}) {{",
             "    delay_model : table_lookup;"]
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        lines.append(f'    {key} : "{units[key][0]}";')
    lines.append(f"    capacitive_load_unit ({scale}, {name});")
    for key, value in thresholds.items():
        lines.append(f"    {key} : {value:g};")
    lines += ["    nom_process : 1;", f"    nom_temperature : {corner.temp:g};", f"    nom_voltage : {corner.vdd:g};",
              f"    operating_conditions ({conditions}) {{", "        process : 1;",
              f"        temperature : {corner.temp:g};", f"        voltage : {corner.vdd:g};", "    }",
              f"    default_operating_conditions : {conditions};"]
    for pin, kind in PG_PINS:
        lines.append(f"    voltage_map ({pin}, {0 if 'ground' in kind or kind == 'pwell' else corner.vdd:g});")
    for entry in characterised:
        lines += templates(entry, units)
    for entry in characterised:
        if entry.cell not in areas:
            raise PathcellError(f"the LEF has no macro {entry.cell}")
        lines += cell_text(entry, areas[entry.cell], units, corner.vdd)
    lines.append("}")
    return "\n".join(lines) + "\n"


# grid

# A midpoint whose interpolation misses by more than this share of the bound asks for a grid point there.
GRID_SHARE = 0.75


def interpolate(xs, ys, values, x, y):
    """Bilinear in the table's own axes, as OpenSTA reads a table, and carried on past the ends."""
    def interval(axis, value):
        low = 0
        while low < len(axis) - 2 and value > axis[low + 1]:
            low += 1
        return low, (value - axis[low]) / (axis[low + 1] - axis[low])

    if len(xs) < 2 or len(ys) < 2:
        raise PathcellError("a table needs two points along each axis")
    row, across = interval(xs, x)
    column, down = interval(ys, y)
    corner = [[values[row + i][column + j] for j in (0, 1)] for i in (0, 1)]
    near = corner[0][0] + (corner[0][1] - corner[0][0]) * down
    far = corner[1][0] + (corner[1][1] - corner[1][0]) * down
    return near + (far - near) * across


def midpoints(axis):
    return [(low + high) / 2 for low, high in zip(axis, axis[1:])]


def grid_misses(characterised, slews, loads):
    """Every midpoint of the grid whose interpolated delay or transition misses its simulated value, as
    (share of the bound, state, input edge, figure, slew, load), largest first. characterised holds the grid
    and its midpoints."""
    found = []
    for state, table in characterised.results.items():
        for edge in EDGES:
            for what in ("delay", "transition"):
                values = [[getattr(table[(slew, load)][edge], what) for load in loads] for slew in slews]
                for slew in sorted(set(slews) | set(midpoints(slews))):
                    for load in sorted(set(loads) | set(midpoints(loads))):
                        if slew in slews and load in loads:
                            continue
                        simulated = getattr(table[(slew, load)][edge], what)
                        share = abs(interpolate(slews, loads, values, slew, load) - simulated) / bound(simulated)
                        found.append((share, state, edge, what, slew, load))
    return sorted(found, key=lambda entry: -entry[0])


def grid_check(cell, corner, netlist, workdir):
    """Characterise a cell on its grid and every midpoint, and return the midpoints that miss, worst first."""
    cell_spec = spec(cell)
    slews = sorted(set(cell_spec.slews) | set(midpoints(cell_spec.slews)))
    loads = sorted(set(cell_spec.loads) | set(midpoints(cell_spec.loads)))
    characterised = characterise(cell, corner, netlist, workdir, slews, loads)
    return grid_misses(characterised, cell_spec.slews, cell_spec.loads), characterised


# side states in OpenSTA

STA_LIMIT_S = 120
ARC_LINE = re.compile(r"^ARC (\d+) (rise|fall) (rise|fall) (\S+)$")


@dataclass
class SideGroup:
    """A timing group with a when, read back from a written Liberty, its tables in the library's time unit."""
    cell: str
    pin: str
    output: str
    sense: str
    when: str
    inputs: tuple
    tables: dict
    time_unit: float


def table_numbers(path, group, name):
    """The rows of a table attribute as lists of floats; a garbled or ragged one is an error."""
    try:
        rows = [[float(value) for value in row] for row in group.get_array(name)]
    except (ValueError, TypeError, KeyError):
        rows = []
    if not rows or not rows[0]:
        raise PathcellError(f"{path}: {name} of {group.group_name} ({', '.join(map(str, group.args))}) is not "
                            "a list of numbers")
    return rows


def read_side_groups(path):
    """Every timing group that has a when, with its cell_rise and cell_fall, and the delay index of its cell."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise PathcellError(f"Liberty missing: {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PathcellError(f"{path}: cannot parse ({error})") from None
    try:
        time_unit = kit.unit_size("time_unit", library.get("time_unit"))
    except kit.KitError as error:
        raise PathcellError(f"{path}: {error}") from None
    indexes = {group.args[0]: (table_numbers(path, group, "index_1")[0], table_numbers(path, group, "index_2")[0])
               for group in library.get_groups("lu_table_template")}
    found = []
    for cell in library.get_groups("cell"):
        pins = cell.get_groups("pin")
        inputs = tuple(pin.args[0] for pin in pins if str(pin["direction"]) == "input")
        for pin in pins:
            for timing in pin.get_groups("timing"):
                when = timing.get("when")
                if when is None:
                    continue
                when = str(when).strip('"')
                tables = {}
                for edge in EDGES:
                    found_tables = timing.get_groups(f"cell_{edge}")
                    if len(found_tables) != 1 or not found_tables[0].args or found_tables[0].args[0] not in indexes:
                        raise PathcellError(f"{path}: the timing group of {cell.args[0]} pin {pin.args[0]} with "
                                            f"when {when} has no cell_{edge} table on a known template")
                    table = found_tables[0]
                    slews, loads = indexes[table.args[0]]
                    tables[edge] = (slews, loads, table_numbers(path, table, "values"))
                found.append(SideGroup(cell.args[0], str(timing["related_pin"]).strip('"'), pin.args[0],
                                       str(timing["timing_sense"]), when, inputs, tables, time_unit))
    return found


def side_levels(group):
    """The side inputs' levels that the group's when names; every other input must be named exactly once."""
    levels = {}
    for term in group.when.split("&"):
        name = term.strip().lstrip("!")
        if name not in group.inputs or name == group.pin or name in levels:
            raise PathcellError(f"{group.cell}: when {group.when!r} of pin {group.pin} is not a full side state")
        levels[name] = 0 if term.strip().startswith("!") else 1
    if set(levels) != set(group.inputs) - {group.pin}:
        raise PathcellError(f"{group.cell}: when {group.when!r} of pin {group.pin} leaves out a side input")
    return levels


def side_design(side_groups):
    """One instance per group, its side inputs tied to the when's constants, its pin and output on ports."""
    ports, lines = [], []
    for number, group in enumerate(side_groups):
        ports += [f"p{number}", f"o{number}"]
        connections = [f".{name}(1'b{level})" for name, level in side_levels(group).items()]
        connections += [f".{group.pin}(p{number})", f".{group.output}(o{number})"]
        lines.append(f"  {group.cell} u{number} ({', '.join(connections)});")
    inputs = [port for port in ports if port.startswith("p")]
    outputs = [port for port in ports if port.startswith("o")]
    return "\n".join([f"module sides ({', '.join(ports)});", f"  input {', '.join(inputs)};",
                      f"  output {', '.join(outputs)};", *lines, "endmodule", ""])


def side_check(path, workdir, slew=CAPACITANCE_SLEW_S):
    """OpenSTA on a design whose side inputs are tied to constants must time each instance by its own group:
    the arcs of the group's sense alone, each with the group's table value. Returns the arrivals, or raises."""
    side_groups = read_side_groups(path)
    if not side_groups:
        raise PathcellError(f"{path}: no timing group has a when")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "sides.v").write_text(side_design(side_groups))
    expected, lines = {}, []
    for number, group in enumerate(side_groups):
        # a grid point, so OpenSTA reads the table's own entry
        slews, loads, _ = group.tables["rise"]
        row = min(range(len(slews)), key=lambda index: abs(slews[index] * group.time_unit - slew))
        lines += [f"set_input_transition {slews[row]:g} [get_ports p{number}]",
                  f"set_load {loads[1]:g} [get_ports o{number}]"]
        for edge in EDGES:
            out = edge if group.sense == "positive_unate" else flip(edge)
            for to in EDGES:
                if to == out:
                    table_slews, table_loads, values = group.tables[to]
                    expected[(number, edge, to)] = values[table_slews.index(slews[row])][table_loads.index(loads[1])]
                else:
                    expected[(number, edge, to)] = None
    script = [f"read_liberty {Path(path).resolve()}", "read_verilog sides.v", "link_design sides",
              "create_clock -name virtual -period 100", "set_input_delay 0 -clock virtual [all_inputs]",
              "set_output_delay 0 -clock virtual [all_outputs]", *lines]
    for number in range(len(side_groups)):
        for edge in EDGES:
            for to in EDGES:
                script += [f"set paths [find_timing_paths -{edge}_from [get_ports p{number}] -{to}_to "
                           f"[get_ports o{number}] -path_delay max]",
                           f'if {{[llength $paths] == 0}} {{ puts "ARC {number} {edge} {to} none" }} else {{ '
                           f'puts "ARC {number} {edge} {to} [get_property [lindex [get_property [lindex $paths 0] '
                           f'points] end] arrival]" }}']
    (workdir / "sides.tcl").write_text("\n".join(script + ["exit", ""]))
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", "sides.tcl"], cwd=workdir, capture_output=True,
                                text=True, timeout=STA_LIMIT_S)
    except FileNotFoundError:
        raise PathcellError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathcellError(f"OpenSTA did not finish within {STA_LIMIT_S} s") from None
    output = result.stdout + result.stderr
    (workdir / "sides.log").write_text(output)
    trouble = [line for line in output.splitlines() if re.match(r"\s*(Error|Warning)", line)]
    if result.returncode != 0 or trouble:
        raise PathcellError(f"OpenSTA failed on {path}: {'; '.join(trouble[:3]) or 'exit ' + str(result.returncode)}")
    found = {}
    for line in output.splitlines():
        match = ARC_LINE.match(line.strip())
        if match:
            key = (int(match.group(1)), match.group(2), match.group(3))
            found[key] = None if match.group(4) == "none" else float(match.group(4))
    report = []
    for key, value in expected.items():
        group = side_groups[key[0]]
        name = f"{group.cell} {group.pin} {key[1]} to {group.output} {key[2]} with {group.when}"
        if key not in found:
            raise PathcellError(f"OpenSTA printed nothing for {name}")
        if (value is None) != (found[key] is None):
            raise PathcellError(f"{name}: OpenSTA has {'no arc' if found[key] is None else 'an arc'}, the group "
                                f"{'has one' if value is not None else 'none'}")
        if value is not None and abs(found[key] - value) > 1e-6 + 1e-5 * abs(value):
            raise PathcellError(f"{name}: OpenSTA arrives at {found[key]:g}, the group's table gives {value:g}")
        if value is not None:
            report.append((group, key[1], key[2], found[key]))
    return report


# build

NETLISTS = Path("build") / "lib" / "extracted"
OUT = Path("build") / "lib"
SIGNED = Path("build") / "signoff" / "pathcells" / "netlists"
SAMPLE_CORNER = "tt"


def library_path(out, corner):
    return Path(out) / corner / f"pathcells_{corner}.lib"


def build(corners, netlists=None, out=None, count=None, cells=None, command="python3 -m ciwirefit.pathcells build"):
    """Characterise every cell at every corner, one job per cell and corner, and write one Liberty per corner."""
    netlists = Path(netlists) if netlists else kit.ROOT / NETLISTS
    out = Path(out) if out else kit.ROOT / OUT
    cells = list(cells or CELLS)
    for corner in corners:
        kit.corner(corner)
    for cell in cells:
        spec(cell)
    for corner in corners:
        runs.make_folder(out / corner)
    work = [jobs.Job(f"{cell} at {corner}", characterise,
                     (cell, corner, netlists / f"{cell}.spice", out / corner / cell))
            for cell in job_order(cells) for corner in corners]
    started = time.monotonic()
    done = jobs.run(work, "path-cell sessions", count, first=True)
    paths = []
    for corner in corners:
        found = [done[f"{cell} at {corner}"] for cell in cells]
        path = library_path(out, corner)
        runs.write_out(library_text(kit.corner(corner), found, command), path)
        summary = {"corner": corner, "core_s": sum(sum(entry.seconds) for entry in found),
                   "cells": {entry.cell: {"sessions_s": entry.seconds,
                                          "runs": len(entry.slews) * len(entry.loads) * len(EDGES)
                                          * len(entry.results)} for entry in found}}
        runs.write_out(json.dumps(summary, indent=1) + "\n", path.with_suffix(".json"))
        paths.append(path)
        print(f"{path}: {summary['core_s'] / 60:.2f} ngspice core-minutes", file=sys.stderr)
    if runs.run_log().is_file():
        runs.log_step("stage", "pathcells", time.monotonic() - started, " ".join(corners))
    return paths


def sample_path():
    return runs.models_dir() / f"pathcells_{SAMPLE_CORNER}.lib"


def same_netlists(characterised=None, signed=None, cells=None):
    """The netlists the libraries were characterised on must be byte for byte those that signoff simulated."""
    characterised = Path(characterised) if characterised else kit.ROOT / NETLISTS
    signed = Path(signed) if signed else kit.ROOT / SIGNED
    for cell in cells or CELLS:
        ours, theirs = characterised / f"{cell}.spice", signed / f"{cell}.spice"
        for path in (ours, theirs):
            if not path.is_file():
                raise PathcellError(f"netlist missing: {path}")
        if ours.read_bytes() != theirs.read_bytes():
            raise PathcellError(f"{ours} differs from {theirs}, which signoff simulated")
    return True


def sides_report(corners, out=None):
    out = Path(out) if out else kit.ROOT / OUT
    for corner in corners:
        found = side_check(library_path(out, corner), out / corner / "sides")
        for group, edge, to, value in found:
            print(f"{corner} {group.cell} {group.pin} {edge} to {group.output} {to} with {group.when}: "
                  f"{value * group.time_unit / PS:.2f} ps from its own group")
    return 0


# slews at the load pins

BENCHES = Path("build") / "signoff" / "ciwirefit" / "spec"
SLEW_INDEX_ROW = "plan:pathcells:slew_index"


def bench_slews(folder=None):
    """The dense copy's slew at every path-cell load pin, from the CSV of each held-out and long-line bench."""
    folder = Path(folder) if folder else kit.ROOT / BENCHES
    paths = sorted(folder.glob("*/*/*.csv"))
    if not paths:
        raise PathcellError(f"no bench results under {folder}; run signoff/ciwirefit.toml first")
    slews = []
    for path in paths:
        with open(path, newline="") as handle:
            for number, row in enumerate(csv.DictReader(handle), 2):
                if row.get("load") not in CELLS:
                    continue
                try:
                    slew = float(row["dense_slew_ps"]) * PS
                except (KeyError, TypeError, ValueError):
                    raise PathcellError(f"{path} line {number}: no dense slew in {row.get('dense_slew_ps')!r}")
                slews.append((slew, row["load"], row["pin"], row["line"], row["edge"], path.parent.name))
    if not slews:
        raise PathcellError(f"no bench under {folder} times a path-cell load pin")
    return slews


def covered(slews, listed=False):
    """Each load pin's slew must lie inside its cell's slew index, so OpenSTA never extrapolates there. While
    signoff/pending holds SLEW_INDEX_ROW, the slews outside are a listed miss, and the row must go once none is."""
    outside = [entry for entry in slews if not min(spec(entry[1]).slews) <= entry[0] <= max(spec(entry[1]).slews)]
    for cell in sorted({entry[1] for entry in slews}):
        top = max((entry for entry in slews if entry[1] == cell), key=lambda entry: entry[0])
        print(f"{cell}: {sum(entry[1] == cell for entry in slews)} slews, the largest {top[0] / PS:.1f} ps "
              f"({top[3]} {top[4]} into {top[2]} at {top[5]}), index {min(spec(cell).slews) / PS:g} to "
              f"{max(spec(cell).slews) / PS:g} ps")
    if not outside:
        if listed:
            raise PathcellError(f"every load-pin slew lies inside its cell's slew index, so {SLEW_INDEX_ROW} "
                                "must come off signoff/pending")
        return
    slew, cell, pin, line, edge, corner = max(outside, key=lambda entry: entry[0])
    text = (f"{len(outside)} load-pin slews lie outside their cell's slew index, the largest {slew / PS:.1f} ps "
            f"at {cell} {pin} ({line} {edge} at {corner}), index {min(spec(cell).slews) / PS:g} to "
            f"{max(spec(cell).slews) / PS:g} ps")
    if not listed:
        raise PathcellError(text)
    print(f"listed miss ({SLEW_INDEX_ROW} on signoff/pending): {text}")


def grid_report(cells, corners, netlists=None, out=None, count=None):
    netlists = Path(netlists) if netlists else kit.ROOT / NETLISTS
    out = Path(out)
    for cell in cells:
        spec(cell)
    for corner in corners:
        kit.corner(corner)
        runs.make_folder(out / corner)
    work = [jobs.Job(f"{cell} at {corner}", grid_check, (cell, corner, netlists / f"{cell}.spice", out / corner / cell))
            for corner in corners for cell in cells]
    done = jobs.run(work, "grid sessions", count, first=True)
    worst = 0.0
    for name, (misses, characterised) in done.items():
        over = [entry for entry in misses if entry[0] > GRID_SHARE]
        print(f"{name}: {len(misses)} midpoints, worst {misses[0][0]:.3f} of the bound, {len(over)} over "
              f"{GRID_SHARE}, {sum(characterised.seconds):.1f} s")
        for share, state, edge, what, slew, load in misses[:3] + over[3:]:
            print(f"  {share:.3f}  {state} {edge} {what} at {slew / PS:.4g} ps, {load / FF:.4g} fF")
        worst = max(worst, misses[0][0])
    return 0 if worst <= GRID_SHARE else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ciwirefit.pathcells", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="characterise the path cells and write one Liberty per corner")
    command.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    command.add_argument("--netlists", help=f"folder of the extracted cells (default {NETLISTS})")
    command.add_argument("--out", help=f"folder of the libraries (default {OUT})")
    command.add_argument("--cells", nargs="+", default=list(CELLS))
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--install", action="store_true",
                         help=f"also copy the {SAMPLE_CORNER} library to models/ as the committed sample")
    command = commands.add_parser("sides", help="OpenSTA on each side state's group with its side inputs tied")
    command.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    command.add_argument("--out", help=f"folder of the libraries (default {OUT})")
    command = commands.add_parser("netlists", help="the characterised netlists against those signoff simulated")
    command.add_argument("--netlists", help=f"folder of the extracted cells (default {NETLISTS})")
    command.add_argument("--signed", help=f"folder of signoff's netlists (default {SIGNED})")
    command = commands.add_parser("covers", help="every slew the benches give at a path-cell load pin lies inside "
                                                 "the cell's slew index")
    command.add_argument("--benches", help=f"folder of the benches' results (default {BENCHES})")
    command = commands.add_parser("grid", help="simulate every midpoint of the grids and print the worst "
                                               "interpolation misses")
    command.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    command.add_argument("--cells", nargs="+", default=list(CELLS))
    command.add_argument("--netlists", help=f"folder of the extracted cells (default {NETLISTS})")
    command.add_argument("--out", default=str(Path("build") / "lib" / "grid"))
    command.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    if arguments.command == "build" and arguments.install and sorted(arguments.cells) != sorted(CELLS):
        parser.error("--install takes the library of every path cell, so --cells must be left out")
    try:
        if arguments.command == "build":
            command = " ".join(["python3 -m ciwirefit.pathcells", *(sys.argv[1:] if argv is None else argv)])
            for path in build(arguments.corners, arguments.netlists, arguments.out, arguments.jobs, arguments.cells,
                              command):
                print(path)
                if arguments.install and path.name == sample_path().name:
                    shutil.copyfile(path, sample_path())
                    print(sample_path())
        elif arguments.command == "sides":
            return sides_report(arguments.corners, arguments.out)
        elif arguments.command == "netlists":
            same_netlists(arguments.netlists, arguments.signed)
            print("pathcells netlists: the characterised cells are the ones signoff simulated")
        elif arguments.command == "covers":
            covered(bench_slews(arguments.benches), any(row[0] == SLEW_INDEX_ROW for row in pending.read()))
        elif arguments.command == "grid":
            return grid_report(arguments.cells, arguments.corners, arguments.netlists, arguments.out, arguments.jobs)
        return 0
    except (PathcellError, kit.KitError, jobs.JobError, pending.PendingError, runs.OutputError) as error:
        print(f"pathcells {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    # Run the package's own copy of this module. The copy that runs as __main__ has error classes of its own,
    # which neither main nor the workers would take for the package's.
    from ciwirefit import pathcells
    sys.exit(pathcells.main())
