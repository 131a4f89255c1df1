"""The path cells characterised in ngspice: one session per cell and corner.

Each cell and corner is one ngspice session. Every table point takes two transients, one for each edge of the
related pin, which ramps straight from the DC state before it while the side inputs hold one allowed state and
one capacitor loads the output; pins, states, slews and loads are stepped with alter. A run whose output passes
its last threshold late in its window is run again with a longer one.
"""

import itertools
import re
import string
from dataclasses import dataclass
from pathlib import Path

from ..kits import kit, liberty
from ..kits.kit import KIT
from ..kits.pins import SUPPLIES
from ..run import spice
from . import netlists

DECK = kit.ROOT / "decks" / "pathcells.sp"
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
# a top within this share of an index point stands on it
SAME_SLEW = 1e-9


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
    tops: dict = None

    @property
    def inputs(self):
        return tuple(sorted(set(re.findall(r"[A-Za-z_]\w*", self.function))))

    def slews_at(self, corner):
        """The slew index of one corner's library: the whole index, or with tops, the index up to its first point
        at or past the corner's top."""
        if self.tops is None:
            return self.slews
        if corner not in self.tops:
            raise PathcellError(f"no slew top at corner {corner!r}; the tops are at {', '.join(self.tops)}")
        top = self.tops[corner]
        for number, slew in enumerate(self.slews):
            if slew >= top * (1 - SAME_SLEW):
                return self.slews[:number + 1]
        raise PathcellError(f"the slew index ends at {self.slews[-1] / PS:g} ps, below the {top / PS:g} ps top "
                            f"at {corner}")


# The slowest edge that the long lines give a mux2_1 or a21oi_2 pin comes behind dlygate4sd3_1 through met5
# 10 x 4000 um into a21oi_2 A2: 6.00, 9.78 and 4.78 ns at tt, ss and ff in ngspice, and 5.98, 9.78 and 4.78 ns
# in OpenSTA. Each corner's top lies 7% past it.
LINE_LOAD_TOPS = {"tt": 6.42e-9, "ss": 10.47e-9, "ff": 5.12e-9}

# The slews run from 10 ps, past the bench ramp (60 ps), to 3 ns, above every held-out line's slew at its load pin.
# mux2_1 and a21oi_2, the cells that a line drives, go on to 10.5 ns for the long lines, and each corner's library
# stops at the first point at or past LINE_LOAD_TOPS. Their loads start at 0 fF, because the benches leave their
# outputs open, and the others' at 1 fF, below the smallest input pin. The drivers' loads run to 750 fF, above the
# 675 fF that met5 10 x 4000 um with its load gives them at ss, and the others' to 650 fF or less. Points stand
# where the grid command found a midpoint that missed by more than GRID_SHARE of the bound (doc/pathcells.rst).
# settle_ohms sizes the first window: about twice the time to the last threshold per farad of load at ss.
CELLS = {
    KIT.cell("buf_8"): CellSpec(
        "A", "X", 5e3,
        picoseconds(10, 60, 120, 180, 250, 375, 500, 750, 1000, 1500, 2000, 2500, 2750, 3000),
        femtofarads(1, 10, 20, 30, 60, 110, 160, 320, 650, 750)),
    KIT.cell("clkbuf_4"): CellSpec(
        "A", "X", 9e3,
        picoseconds(10, 60, 120, 250, 375, 750, 1500, 2500, 3000),
        femtofarads(1, 10, 30, 60, 120, 240, 650, 750)),
    KIT.cell("dlygate4sd3_1"): CellSpec(
        "A", "X", 36e3,
        picoseconds(10, 60, 375, 750, 1500, 2500, 3000),
        femtofarads(1, 3, 7.5, 80, 650, 750)),
    KIT.cell("mux2_1"): CellSpec(
        "(A0&!S) | (A1&S)", "X", 36e3,
        picoseconds(10, 60, 180, 375, 500, 750, 1000, 1250, 2000, 2500, 2750, 3000, 3500, 4000, 4500, 5000, 6000,
                    7000, 8000, 9000, 10000, 10500),
        femtofarads(0, 0.5, 1, 2, 3, 4, 5, 7.5, 10, 12.5, 15, 20, 25, 30, 45, 60, 160, 650), LINE_LOAD_TOPS),
    KIT.cell("a21oi_2"): CellSpec(
        "!((A1&A2) | B1)", "Y", 36e3,
        picoseconds(10, 30, 60, 90, 120, 180, 250, 375, 500, 750, 1000, 1250, 1500, 1750, 2000, 2250, 2500, 3000, 3500,
                    4000, 4500, 5000, 6000, 7000, 8000, 9000, 10000, 10500),
        femtofarads(0, 0.5, 1, 1.5, 2, 3, 4, 5, 6.25, 7.5, 10, 12.5, 15, 17.5, 20, 22.5, 25, 27.5, 30, 35, 40, 45, 50,
                    55, 60, 70, 80, 90, 100, 110, 120, 150, 180, 240, 320, 650), LINE_LOAD_TOPS),
    # the inverter and two-input gate without which ABC cannot map a design on this library
    KIT.cell("inv_1"): CellSpec(
        "!A", "Y", 36e3,
        picoseconds(10, 30, 60, 120, 180, 250, 375, 500, 750, 1000, 1250, 1500, 1750, 2000, 2250, 2500, 2750, 3000),
        femtofarads(1, 2, 3, 4, 5, 7.5, 10, 12.5, 15, 20, 30, 40, 80, 160)),
    KIT.cell("nand2_1"): CellSpec(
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
            low = liberty.evaluate_function(cell_spec.function, dict(side, **{pin: 0}))
            high = liberty.evaluate_function(cell_spec.function, dict(side, **{pin: 1}))
            if low != high:
                found.append(State(pin, tuple(side.items()), "positive_unate" if high else "negative_unate"))
    for pin in cell_spec.inputs:
        if not any(state.pin == pin for state in found):
            raise PathcellError(f"{cell}: pin {pin} never moves the output of {cell_spec.function}")
    return found


# lef

def lef_areas(path=None):
    """Area of every macro in um2, from SIZE in the kit's LEF."""
    path = Path(path) if path else kit.described_file(KIT.library("sc_hd")["lef"])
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
        ports = netlists.read_ports(path)
    except netlists.NetlistError as error:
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


def run_count(cell, corner):
    """The transients of one cell at one corner: every side state, slew, load and edge."""
    cell_spec = spec(cell)
    return len(states(cell)) * len(cell_spec.slews_at(corner)) * len(cell_spec.loads) * len(EDGES)


def job_order(cells, corners):
    """Every cell and corner, those with the most runs first, so that no long job is left alone on a core at the
    end; jobs with as many runs keep the order of cells, then corners."""
    jobs = [(cell, corner) for cell in cells for corner in corners]
    return sorted(jobs, key=lambda job: run_count(*job), reverse=True)


def characterise(cell, corner, netlist, workdir, slews=None, loads=None, only=None, header=None):
    """Every run of one cell at one corner: results[state name][(slew, load)][input edge] is a Figures.
    corner is a name in the corner table or a kit.Corner, as one read from a kit Liberty's header. header
    replaces the corner's model includes, for another model set or for decks whose cells need no kit models."""
    corner = corner if isinstance(corner, kit.Corner) else kit.corner(corner)
    cell_spec = spec(cell)
    slews = tuple(slews or cell_spec.slews_at(corner.name))
    loads = tuple(loads or cell_spec.loads)
    thresholds = liberty.read_thresholds(liberty.liberty_path(corner))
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
