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

import csv
import os
import re
import string
from dataclasses import dataclass, field
from pathlib import Path

from . import emit, geometry, gpiov2, kit, runs, spice, twopi

DECK = kit.ROOT / "decks" / "timing.sp"
COPIES = ("dense", "model", "lumped", "nowire")
GATED_COPIES = ("dense", "model")
# copies whose load output is measured too, for the whole-path arrival that OpenSTA is held to
OUTPUT_COPIES = GATED_COPIES
EDGES = ("rise", "fall")
OTHER_EDGE = {"rise": "fall", "fall": "rise"}
START_S = 100e-12
RAMP_S = 100e-12
WINDOW_S = 2e-9
WINDOW_GROWTH = 4
WINDOW_TRIES = 3
SETTLE_SHARE = 0.75
MAX_STEP_S = 2e-12
DC_CURRENT_A = 1e-3
# A hang guard on each ngspice session, by the work it holds: a fixed part and a part for each
# line, load pin and copy. The slowest of these measured on the CI sample, the pad driver at ss,
# took about 2.5 s for each; the guard allows twenty times that.
SESSION_BASE_S = 600
SESSION_PER_RUN_S = 50

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
# deck nodes of the supply levels
LEVEL_NODES = {"vdd": "vpwr", "vddio": "vio", "0": "0"}


@dataclass(frozen=True)
class DriverCell:
    input: str
    output: str
    subckt: str = None
    swing: str = "vdd"
    supplies: tuple = tuple(SUPPLIES.items())
    open: tuple = ()
    window: tuple = ()
    long_window: tuple = ()
    max_step: float = None


@dataclass(frozen=True)
class LoadPin:
    side: tuple
    subckt: str = None
    supplies: tuple = tuple(SUPPLIES.items())
    open: tuple = ()
    liberty: bool = True


# the pad's blocks take its supplies at the levels of the operating point table
PAD_SUPPLIES = tuple((port, LEVEL_NODES[gpiov2.SUPPLIES[port]])
                     for port in gpiov2.BLOCK_SUPPLIES)
PAD = "sky130_fd_io__top_gpiov2"

# First windows per corner, 1.45 times the latest settling of a dense copy into any load pin on
# the CI sample with the extracted cells (the last slew threshold at the load pin, from the bench
# tables and session logs of a signoff run of the CI sample on the working tree before 335432c,
# whose bench held a driver's six sc_hd load pins in one session per layer and the pad's OUT in another), rounded up to 50 ps, so that every line
# of the sample settles within three quarters of its first window. A line that needs more grows.
# The long windows follow the same rule over the whole long set and every load pin (Flow, section Long
# lines), so every long line settles in its first window.
DRIVERS = {
    "sky130_fd_sc_hd__buf_8": DriverCell("A", "X", window=(("tt", 0.75e-9), ("ss", 1.05e-9), ("ff", 0.65e-9)),
                                         long_window=(("tt", 1.75e-9), ("ss", 2.7e-9), ("ff", 1.45e-9))),
    "sky130_fd_sc_hd__clkbuf_4": DriverCell("A", "X", window=(("tt", 1.15e-9), ("ss", 1.75e-9), ("ff", 0.95e-9)),
                                            long_window=(("tt", 3.2e-9), ("ss", 5.05e-9), ("ff", 2.6e-9))),
    # its slews at the load are 54 ps and up on the CI sample, so 5 ps steps sample them as 2 ps do buf_8's
    "sky130_fd_sc_hd__dlygate4sd3_1": DriverCell("A", "X", window=(("tt", 4.05e-9), ("ss", 5.95e-9), ("ff", 3.15e-9)),
                                                 long_window=(("tt", 12.2e-9), ("ss", 19.0e-9), ("ff", 9.65e-9)),
                                                 max_step=5e-12),
    # The pad runs at 5 ps steps to fit the CI time. On met5 150 x 15 um at ff (a 27 ps slew at the load)
    # they read the slew 0.9% and the delay 0.05% above 1 ps steps, and the model's error not at all.
    PAD: DriverCell("PAD", "IN", subckt="gpiov2_in_block", swing="vddio", supplies=PAD_SUPPLIES,
                    window=(("tt", 1.8e-9), ("ss", 2.5e-9), ("ff", 1.25e-9)),
                    long_window=(("tt", 2.4e-9), ("ss", 3.35e-9), ("ff", 1.65e-9)), max_step=5e-12),
}

# side inputs that sensitise each load pin (the pin under test passes to the output)
LOADS = {
    ("sky130_fd_sc_hd__mux2_1", "A0"): LoadPin((("A1", 0), ("S", 0))),
    ("sky130_fd_sc_hd__mux2_1", "A1"): LoadPin((("A0", 0), ("S", 1))),
    ("sky130_fd_sc_hd__mux2_1", "S"): LoadPin((("A0", 0), ("A1", 1))),
    ("sky130_fd_sc_hd__a21oi_2", "A1"): LoadPin((("A2", 1), ("B1", 0))),
    ("sky130_fd_sc_hd__a21oi_2", "A2"): LoadPin((("A1", 1), ("B1", 0))),
    ("sky130_fd_sc_hd__a21oi_2", "B1"): LoadPin((("A1", 0), ("A2", 0))),
    # the pad's mode is proved on the whole pad by gpiov2.check_mode, not by a Liberty function
    (PAD, "OUT"): LoadPin((), subckt="gpiov2_out_block", supplies=PAD_SUPPLIES, liberty=False),
}

# the long lines' CI sample times one pin of each sc_hd load cell
LONG_CI_PINS = (("sky130_fd_sc_hd__mux2_1", "A0"), ("sky130_fd_sc_hd__a21oi_2", "A1"))

# A capacitance on the load's output, in the deck and in OpenSTA's SDC alike, by driver and load pin. The long
# bench behind dlygate4sd3_1 ends a21oi_2's output on one inside the last load interval of its delay tables
# (0.32 to 0.65 pF), so that its long paths whose slew at the pin lies in the last slew interval (2.5 to 3 ns)
# are looked up in the table's last cell, off the grid in both axes. Only that driver's slow edges reach the
# last slew interval, and its first windows already hold a21oi_2's output crossing into 0.45 pF (at most
# 9.5 ns at ss against 19 ns); behind buf_8 and clkbuf_4 that crossing came after the first window on every
# line and ran each session twice. Every other load output is open.
LONG_OUTPUT_LOADS = {("sky130_fd_sc_hd__dlygate4sd3_1", ("sky130_fd_sc_hd__a21oi_2", "A1")): 0.45e-12}


class TimingError(RuntimeError):
    pass


# netlists

def read_ports(netlist):
    try:
        text = kit.netlist_text(netlist)
    except kit.KitError as error:
        raise TimingError(f"cell netlist: {error}") from None
    ports = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt"):
            words = line.split()
            current = words[1]
            ports[current] = [word for word in words[2:] if "=" not in word]
        elif line.startswith("+") and current and not ports[current][-1:] == ["..."]:
            ports[current] += [word for word in line[1:].split() if "=" not in word]
        else:
            current = None
    return ports


def instance(name, cell, ports, connections):
    missing = [port for port in ports if port not in connections]
    if missing:
        raise TimingError(f"{name}: no connection for {cell} pins {', '.join(missing)}")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


@dataclass
class Section:
    kind: str
    name: str
    values: dict
    model: str = ""


DENSE_NAMES = ("bare", "line")


def read_line_net(path):
    """The dense net of a bare.spice or line.spice file, as (kind, name, values) in file order."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"dense net missing: {path} (run 'ciwirefit run' first)")
    lines = path.read_text().splitlines()
    body = []
    inside = False
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = lower.split()
            if len(words) != 5 or words[1] not in DENSE_NAMES or words[2:5] != ["p1", "p2", "sub"]:
                raise TimingError(f"{path}: expected '.subckt bare p1 p2 sub' or '.subckt line p1 p2 sub', "
                                  f"found: {line}")
            inside = True
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            raise TimingError(f"{path}: line outside the subcircuit: {line}")
        words = line.split()
        if lower.startswith("r") and len(words) == 6:
            params = dict(word.split("=", 1) for word in words[4:])
            try:
                body.append(Section("r", words[0].lower(), {"w": float(params["w"]), "l": float(params["l"])},
                                    words[3].lower()))
            except (KeyError, ValueError):
                raise TimingError(f"{path}: cannot read resistor: {line}") from None
        elif lower.startswith("c") and len(words) == 4:
            try:
                body.append(Section("c", words[0].lower(), {"capacitance": float(words[3])}))
            except ValueError:
                raise TimingError(f"{path}: cannot read capacitor: {line}") from None
        else:
            raise TimingError(f"{path}: unexpected element: {line}")
    if not body or inside:
        raise TimingError(f"{path}: no complete line subcircuit")
    return path.read_text(), body


def net_shape(body):
    """What alter cannot change: element kinds, names and resistor models."""
    return [(section.kind, section.name, section.model) for section in body]


def rename_subckt(text, name):
    text = re.sub(r"(?im)^(\s*\.subckt\s+)(bare|line)\b", rf"\g<1>{name}", text)
    return re.sub(r"(?im)^(\s*\.ends\s+)(bare|line)\b", rf"\g<1>{name}", text)


def model_elements(text):
    """Element names and values of a two-Pi subcircuit, for alter.

    The first subcircuit is the model. In a chain it holds one instance per piece, and each piece's
    elements are named through their instance (x2.rs1), as alter reaches them.
    """
    bodies, order, current = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2 and current is None:
            current = words[1].lower()
            bodies[current] = []
            order.append(current)
        elif head == ".ends" and current is not None:
            current = None
        elif current is None or head.startswith("."):
            raise TimingError(f"two-Pi model: unexpected line: {line}")
        else:
            bodies[current].append(line)
    if not order or current is not None:
        raise TimingError("two-Pi model: no complete subcircuit")

    def flatten(name, prefix):
        found = []
        for line in bodies[name]:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x" and not prefix and len(words) == 5 and words[4].lower() in order[1:]:
                found += flatten(words[4].lower(), f"{words[0].lower()}.")
                continue
            if kind not in "rcl" or len(words) != 4:
                raise TimingError(f"two-Pi model: unexpected line: {line}")
            try:
                value = float(words[3])
            except ValueError:
                raise TimingError(f"two-Pi model: cannot read the value: {line}") from None
            quantity = {"r": "resistance", "c": "capacitance", "l": "inductance"}[kind]
            found.append((kind, prefix + words[0].lower(), quantity, value))
        return found

    return flatten(order[0], "")


def model_capacitance(model_text):
    """The model's total capacitance at DC: every Cox (Csub is in series behind it), the end correction and,
    in a chain, the capacitor at each joint."""
    return sum(value for kind, name, _, value in model_elements(model_text)
               if kind == "c" and name.rpartition(".")[2].startswith(("cox", "cend", "cjoint")))


def lumped_capacitance(body):
    return sum(section.values["capacitance"] for section in body if section.kind == "c")


def check_sensitised(cell, pin, side, liberty):
    """The pin under test must move the cell's output with the side inputs held as given."""
    return load_sense(cell, pin, side, liberty)[0]


def load_sense(cell, pin, side, liberty):
    """The output that the pin moves with the side inputs held as given, and whether it follows the pin (True)
    or inverts it (False)."""
    try:
        functions = kit.cell_functions(liberty, cell)
        for output, function in functions.items():
            low = kit.evaluate_function(function, dict(side, **{pin: 0}))
            high = kit.evaluate_function(function, dict(side, **{pin: 1}))
            if low != high:
                return output, bool(high)
    except kit.KitError as error:
        raise TimingError(str(error)) from None
    raise TimingError(f"{cell} pin {pin} is dead with side inputs {side}: no output follows it")


def output_edge(edge, positive):
    """The load output's edge for an edge at its input pin."""
    return edge if positive else OTHER_EDGE[edge]


# deck

def short_name(cell):
    return cell.removeprefix("sky130_fd_sc_hd__").removeprefix("sky130_fd_io__top_")


KINDS = {"heldout": "held-out", "long": "long-line"}


# A driver's paths are timed in one bench of signoff per load cell: into mux2_1's pins, into a21oi_2's, and
# into the pad's OUT, whose two block copies made its sessions take half or more of a held-out sc_hd driver's
# bench in the CI run of c6469cc. A row runs only the bench of its own load cell, as the planted faults on the
# buf_8 benches' mux2_1 A0 and DC rows do. With no part named, a bench times every pin of its set.
def part_of(key):
    """The part of a driver's paths that a (load, pin) belongs to: its load cell's short name, or pad."""
    return "pad" if key[0] == PAD else short_name(key[0])


PARTS = tuple(dict.fromkeys(part_of(key) for key in LOADS))
PART_SUFFIX = {"pad": "_out"}


def bench_name(driver, kind="heldout", part=None):
    suffix = "" if part is None else PART_SUFFIX.get(part, f"_{part}")
    return f"{kind}_{short_name(driver)}{suffix}"


def pin_name(load, pin):
    """The prefix of a load pin's figures in its driver's bench, as in mux2_1_A0_delay_rise_of_bound."""
    return f"{short_name(load)}_{pin}"


@dataclass
class Bench:
    """One driver with every load pin it times, the copies each path is built in, and its line set."""
    driver: str
    pins: tuple = tuple(LOADS)
    copies: tuple = COPIES
    kind: str = "heldout"
    part: str = None

    @property
    def name(self):
        return bench_name(self.driver, self.kind, self.part)

    def first_window(self, corner):
        driver = DRIVERS[self.driver]
        return dict(driver.long_window if self.kind == "long" else driver.window).get(corner.process, WINDOW_S)

    def output_load(self, key):
        """The capacitance on the output of the load at this (load, pin), in F."""
        return LONG_OUTPUT_LOADS.get((self.driver, key), 0.0) if self.kind == "long" else 0.0

    @property
    def deck_name(self):
        return "_".join([self.name] + [pin_name(load, pin) for load, pin in self.pins])


def session_limit(lines, pins, copies, weight=1.0):
    return SESSION_BASE_S + SESSION_PER_RUN_S * lines * pins * copies * weight


def run_weight(line):
    """How many runs of the long set's longest lines one run of this line counts for: 1 up to their piece count,
    and more pieces in proportion, because the dense net grows with the line."""
    return max(1.0, geometry.piece_count(line.length) / geometry.piece_count(geometry.LONGEST_TIMED_UM))


@dataclass
class Setup:
    corner: kit.Corner
    header: Path
    netlist: Path
    workdir: Path
    thresholds: dict
    vdd: float


def levels(setup, edge):
    vdd = setup.vdd
    thresholds = setup.thresholds
    return {
        "input": thresholds[f"input_threshold_pct_{edge}"] / 100.0 * vdd,
        "lower": thresholds[f"slew_lower_threshold_pct_{edge}"] / 100.0 * vdd,
        "upper": thresholds[f"slew_upper_threshold_pct_{edge}"] / 100.0 * vdd,
    }


def output_level(setup, edge):
    """The load output's threshold for its edge, from the same Liberty header."""
    return setup.thresholds[f"output_threshold_pct_{edge}"] / 100.0 * setup.vdd


def swing(setup, driver):
    return setup.vdd if driver.swing == "vdd" else setup.corner.vddio


def ramp(edge, vdd, stop):
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return f"[ 0 {low:g} {START_S:.6g} {low:g} {START_S + RAMP_S:.6g} {high:g} {stop:.6g} {high:g} ]"


def tag(index, edge, pin, copy, what):
    """A measurement's name: line index, edge, load pin index, copy and what it reads."""
    return f"m{index}{edge[0]}_p{pin}_{copy}_{what}"


def alter_lines(instance_name, body, model_text):
    steps = []
    if body is not None:
        for section in body:
            for key, value in section.values.items():
                steps.append(f"alter @{section.kind}.{instance_name}_dense.{section.name}[{key}] = {value:.9g}")
    if model_text is not None:
        for kind, name, quantity, value in model_elements(model_text):
            steps.append(f"alter @{kind}.{instance_name}_model.{name}[{quantity}] = {value:.9e}")
    return steps


def pin_node(pin, copy):
    """The load pin's node; the lumped and no-wire copies drive it straight from the driver."""
    return f"ld_p{pin}_{copy}" if copy in ("dense", "model") else f"out_p{pin}_{copy}"


def build_deck(bench, setup, lines, windows, dc_lines=()):
    if bench.driver not in DRIVERS:
        raise TimingError(f"no driver entry for {bench.driver}")
    if not bench.pins:
        raise TimingError(f"{bench.name}: no load pin to time")
    for load, pin in bench.pins:
        if (load, pin) not in LOADS:
            raise TimingError(f"no side-input entry for {load} pin {pin}")
    driver = DRIVERS[bench.driver]
    driver_cell = driver.subckt or bench.driver
    ports = read_ports(setup.netlist)
    cells = [driver_cell] + [LOADS[key].subckt or key[0] for key in bench.pins]
    for cell in cells:
        if cell not in ports:
            raise TimingError(f"{setup.netlist} has no subcircuit {cell}")

    dense_text, dense_body = read_line_net(lines[0]["dense"])
    model_text = lines[0]["model_text"]
    model_layout = [(kind, name) for kind, name, _, _ in model_elements(model_text)]
    subcircuits = [rename_subckt(dense_text, "dense_net"), model_text]

    instances = []
    senses = output_senses(bench, setup)
    for number, (load_name, pin) in enumerate(bench.pins):
        load = LOADS[(load_name, pin)]
        load_cell = load.subckt or load_name
        side = dict(load.side)
        instances.append(f"* load pin p{number}: {load_name} {pin}")
        for copy in bench.copies:
            label = f"p{number}_{copy}"
            out = f"out_{label}"
            node = pin_node(number, copy)
            connections = dict(driver.supplies)
            connections[driver.input] = "in"
            connections[driver.output] = out
            connections.update({port: f"nc_{label}_{port.lower()}" for port in driver.open})
            instances.append(instance(f"Xdrv_{label}", driver_cell, ports[driver_cell], connections))
            if copy == "dense":
                instances.append(f"Xwire_p{number}_dense {out} {node} 0 dense_net")
            elif copy == "model":
                instances.append(f"Xwire_p{number}_model {out} {node} 0 model_net")
            elif copy == "lumped":
                instances.append(f"Cwire_p{number}_lumped {out} 0 1e-15")
            connections = dict(load.supplies)
            connections[pin] = node
            for name, value in side.items():
                connections[name] = "vpwr" if value else "0"
            connections.update({port: f"nc_{label}_{port.lower()}" for port in load.open})
            if load.liberty:
                outputs = [port for port in ports[load_cell] if port not in connections]
                if len(outputs) != 1:
                    raise TimingError(f"{load_name}: no connection for {', '.join(outputs)} "
                                      "(one output and side values expected)")
                connections[outputs[0]] = f"nc_{label}"
                if bench.output_load((load_name, pin)):
                    instances.append(f"Cout_{label} nc_{label} 0 {bench.output_load((load_name, pin)):.6g}")
            instances.append(instance(f"Xload_{label}", load_cell, ports[load_cell], connections))

    # DC copies: 1 mA into p1 with p2 grounded, so v() reads the resistance in kilohm
    instances.append("Xdc_dense dcd 0 0 dense_net")
    instances.append(f"Idc_dense 0 dcd dc {DC_CURRENT_A:g}")
    instances.append("Xdc_model dcm 0 0 model_net")
    instances.append(f"Idc_model 0 dcm dc {DC_CURRENT_A:g}")

    steps = []
    for index, line in enumerate(dc_lines):
        _, body = read_line_net(line["dense"])
        if net_shape(body) != net_shape(dense_body):
            raise TimingError(f"{line['line'].name}: dense net differs in topology or resistor model from the first line")
        steps += alter_lines("xdc", body, line["model_text"])
        steps.append("op")
        steps.append(f"let dc{index}_dense = v(dcd)/{DC_CURRENT_A:g}")
        steps.append(f"let dc{index}_model = v(dcm)/{DC_CURRENT_A:g}")
        steps.append(f"print dc{index}_dense dc{index}_model")
    for index, line in enumerate(lines):
        _, body = read_line_net(line["dense"])
        if net_shape(body) != net_shape(dense_body):
            raise TimingError(f"{line['line'].name}: dense net differs in topology or resistor model from the first line")
        layout = [(kind, name) for kind, name, _, _ in model_elements(line["model_text"])]
        if layout != model_layout:
            raise TimingError(f"{line['line'].name}: two-Pi differs in topology from the first line")
        steps.append(f"echo @@line {index} {line['line'].name}")
        for number in range(len(bench.pins)):
            steps += alter_lines(f"xwire_p{number}", body, line["model_text"])
            if "lumped" in bench.copies:
                steps.append(f"alter @cwire_p{number}_lumped[capacitance] = {lumped_capacitance(body):.9e}")
        for edge in EDGES:
            stop = windows[index]
            level = levels(setup, edge)
            steps.append(f"alter @vin[pwl] = {ramp(edge, swing(setup, driver), stop)}")
            steps.append(f"tran 1p {stop:.6g} 0 {driver.max_step or MAX_STEP_S:.6g}")
            for number in range(len(bench.pins)):
                for copy in bench.copies:
                    node = f"v({pin_node(number, copy)})"
                    for what in ("input", "lower", "upper"):
                        name = tag(index, edge, number, copy, "arrive" if what == "input" else what)
                        steps.append(f"meas tran {name} when {node}={level[what]:.6g} {edge}=1")
                    if number in senses and copy in OUTPUT_COPIES:
                        # the whole path ends where the load's output crosses its output threshold
                        out = output_edge(edge, senses[number])
                        steps.append(f"meas tran {tag(index, edge, number, copy, 'out')} when v(nc_p{number}_{copy})="
                                     f"{output_level(setup, out):.6g} {out}=1")
    # ngspice keeps only the nodes that the steps read, so a session's transients do not store every node of
    # the pad's blocks and the dense nets at every time point; the time points, and so every measure, are the
    # same with or without it
    steps.insert(0, "save " + " ".join(sorted(set(re.findall(r"\bv\((\w+)\)", "\n".join(steps))))))
    text = string.Template(DECK.read_text()).substitute(
        kind=KINDS[bench.kind], driver=bench.driver, pins=", ".join(f"{load} {pin}" for load, pin in bench.pins),
        corner=setup.corner.name,
        header=Path(setup.header).resolve(), cells=Path(setup.netlist).resolve(), subcircuits="\n".join(subcircuits),
        vdd=f"{setup.vdd:g}", vddio=f"{setup.corner.vddio:g}", instances="\n".join(instances),
        steps="\n".join(steps))
    return text


def output_senses(bench, setup):
    """Per load pin number of the bench, whether the load's output follows the pin (True) or inverts it (False);
    a load without Liberty (the pad's OUT) has no output in the path, which ends at its pin."""
    senses = {}
    for number, key in enumerate(bench.pins):
        load = LOADS[key]
        if load.liberty:
            _, senses[number] = load_sense(key[0], key[1], dict(load.side), kit.liberty_path(setup.corner))
    return senses


def has_output(pin):
    """Whether the path through a (load, pin) pair runs on to the load's output."""
    return pin is not None and LOADS[pin].liberty


def output_names(bench, setup, count):
    """The names of the load-output measurements of count lines."""
    return [tag(index, edge, number, copy, "out") for index in range(count) for edge in EDGES
            for number in output_senses(bench, setup) for copy in bench.copies if copy in OUTPUT_COPIES]


# run and parse

def run_ngspice(deck_path, log_path, limit_s):
    try:
        output, _ = spice.run(deck_path, log_path, limit_s=limit_s)
    except spice.SpiceError as error:
        raise TimingError(str(error)) from None
    return output


VALUE = re.compile(r"^\s*(m\d+[rf]_p\d+_\w+|dc\d+_\w+)\s*=\s*([-+0-9.eE]+)")
FAILED = re.compile(r"meas\s+tran\s+(m\d+[rf]_p\d+_\w+)\s.*failed", re.I)


def parse(output, expected):
    values = {}
    failed = set()
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
            continue
        match = FAILED.search(line)
        if match:
            failed.add(match.group(1).lower())
    found = {}
    for name in expected:
        if name in values and name in failed:
            raise TimingError(f"measurement {name} both printed and failed")
        if name in values:
            found[name] = values[name]
        elif name in failed:
            found[name] = None
        else:
            raise TimingError(f"measurement {name} is missing from the ngspice output")
    return found


@dataclass
class Copy:
    delay: float = None
    slew: float = None
    first: float = None
    last: float = None
    arrive: float = None
    out: float = None
    path: float = None


@dataclass
class Result:
    line: geometry.Line
    edge: str
    stop: float
    trigger: float
    copies: dict = field(default_factory=dict)
    pin: tuple = None


def collect(lines, setup, windows, measured, copies=COPIES, pins=(None,)):
    """Results per line, load pin and edge; pins are the bench's (load, pin) pairs in deck order."""
    results = []
    for index, line in enumerate(lines):
        for number, pin in enumerate(pins):
            results += collect_pin(index, line, number, pin, setup, windows[index], measured, copies)
    return results


def collect_pin(index, line, number, pin, setup, window, measured, copies):
    results = []
    into = f" into {pin[0]} {pin[1]}" if pin else ""
    for edge in EDGES:
        level = levels(setup, edge)
        trigger = START_S + RAMP_S * (level["input"] / setup.vdd if edge == "rise" else 1.0 - level["input"] / setup.vdd)
        result = Result(line["line"], edge, window, trigger, pin=pin)
        for copy in copies:
            arrive = measured[tag(index, edge, number, copy, "arrive")]
            lower = measured[tag(index, edge, number, copy, "lower")]
            upper = measured[tag(index, edge, number, copy, "upper")]
            first, last = (lower, upper) if edge == "rise" else (upper, lower)
            entry = Copy(arrive=arrive, first=first, last=last)
            if arrive is not None:
                entry.delay = arrive - trigger
            if first is not None and last is not None:
                # A load pin that passes its slew thresholds out of order points at swapped levels, not a fast edge.
                if not last > first:
                    raise TimingError(f"{line['line'].name} {edge}{into}, {copy} copy: slew "
                                      f"{(last - first) * 1e12:.4g} ps is not positive (lower threshold crossed at "
                                      f"{lower * 1e12:.4g} ps, upper at {upper * 1e12:.4g} ps)")
                entry.slew = (last - first) / setup.thresholds["slew_derate_from_library"]
            if has_output(pin) and copy in OUTPUT_COPIES:
                entry.out = measured.get(tag(index, edge, number, copy, "out"))
                if entry.out is not None:
                    entry.path = entry.out - trigger
            result.copies[copy] = entry
        dense = result.copies["dense"]
        if dense.delay is None or dense.slew is None:
            raise TimingError(f"{line['line'].name} {edge}{into}: the dense copy never crosses within {window * 1e9:g} ns")
        if has_output(pin) and dense.path is None:
            raise TimingError(f"{line['line'].name} {edge}{into}: the dense copy's load output never crosses within "
                              f"{window * 1e9:g} ns")
        results.append(result)
    return results


def run(bench, setup, lines, dc_lines=()):
    """Simulate every line, growing a line's window until the dense copies of every load pin settle well inside it."""
    windows = [bench.first_window(setup.corner)] * len(lines)
    setup.workdir.mkdir(parents=True, exist_ok=True)
    remaining = list(range(len(lines)))
    done = {}
    dc_rows = None
    pins = range(len(bench.pins))
    for attempt in range(WINDOW_TRIES):
        group = [lines[index] for index in remaining]
        group_windows = [windows[index] for index in remaining]
        group_dc = dc_lines if attempt == 0 else ()
        deck = setup.workdir / f"{bench.deck_name}.{attempt}.sp"
        deck.write_text(build_deck(bench, setup, group, group_windows, group_dc))
        output = run_ngspice(deck, deck.with_suffix(".log"),
                             session_limit(len(group), len(bench.pins), len(bench.copies),
                                           max(run_weight(line["line"]) for line in group)))
        expected = [tag(index, edge, number, copy, what) for index in range(len(group)) for edge in EDGES
                    for number in pins for copy in bench.copies for what in ("arrive", "lower", "upper")]
        expected += output_names(bench, setup, len(group))
        expected += [f"dc{index}_{copy}" for index in range(len(group_dc)) for copy in ("dense", "model")]
        measured = parse(output, expected)
        if attempt == 0:
            dc_rows = collect_dc(dc_lines, measured)
        short = []
        outputs = output_senses(bench, setup)
        for position, index in enumerate(remaining):
            settles = [measured[tag(position, edge, number, "dense", "upper" if edge == "rise" else "lower")]
                       for edge in EDGES for number in pins]
            # the load output must cross inside the window too, or the whole path has no ngspice arrival
            crossed = all(measured[tag(position, edge, number, "dense", "out")] is not None
                          for edge in EDGES for number in outputs)
            last_try = attempt == WINDOW_TRIES - 1
            if not last_try and (not crossed or any(value is None or value > windows[index] * SETTLE_SHARE
                                                    for value in settles)):
                short.append(index)
                continue
            done[index] = collect([lines[index]], setup, [windows[index]], rename(measured, position, 0),
                                  bench.copies, bench.pins)
        if not short:
            break
        for index in short:
            windows[index] *= WINDOW_GROWTH
        remaining = short
    return [result for index in range(len(lines)) for result in done[index]], dc_rows


def rename(measured, position, index):
    prefix, target = f"m{position}", f"m{index}"
    return {target + name[len(prefix):]: value for name, value in measured.items()
            if name.startswith(prefix) and name[len(prefix)] in "rf"}


def collect_dc(dc_lines, measured):
    rows = []
    for index, line in enumerate(dc_lines):
        dense = measured[f"dc{index}_dense"]
        model = measured[f"dc{index}_model"]
        if dense is None or model is None or not dense > 0.0:
            raise TimingError(f"{line['line'].name}: no DC resistance from ngspice")
        _, body = read_line_net(line["dense"])
        dense_c = lumped_capacitance(body)
        model_c = model_capacitance(line["model_text"])
        rows.append({"layer": line["line"].layer, "line": line["line"].name,
                     "dense_ohm": dense, "model_ohm": model,
                     "resistance_err_pct": 100.0 * (model - dense) / dense,
                     "dense_ff": dense_c * 1e15, "model_ff": model_c * 1e15,
                     "capacitance_err_pct": 100.0 * (model_c - dense_c) / dense_c})
    return rows


# figures

def bound(dense, percent, picoseconds):
    return max(abs(dense) * percent / 100.0, picoseconds * 1e-12)


def error_of(copy, dense, stop, what):
    """Model error against dense in seconds, and whether it is only a lower bound (no crossing)."""
    value = getattr(copy, what)
    if value is not None:
        return value - getattr(dense, what), False
    if what == "delay":
        # no crossing by the stop time, so the copy arrives at least that late
        return stop - dense.arrive, True
    # a slew whose first threshold was crossed lasts at least until the stop time
    if copy.first is not None:
        return max(stop - copy.first - dense.slew, 0.0), True
    return 0.0, True


def worst(rows, key):
    """The row with the largest key; the first of equals wins, so the order of rows never hides a miss."""
    best = None
    for row in rows:
        if best is None or key(row) > key(best):
            best = row
    return best


def dc_figures(rows):
    summary = {}
    for layer in sorted({row["layer"] for row in rows}):
        group = [row for row in rows if row["layer"] == layer]
        for what in ("resistance", "capacitance"):
            top = worst(group, lambda row: abs(row[f"{what}_err_pct"]))
            summary[f"{layer}_dc_{what}_err_abs_pct"] = abs(top[f"{what}_err_pct"])
    return summary


def figures(results, percent, picoseconds):
    rows = []
    for result in results:
        dense = result.copies["dense"]
        row = {"layer": result.line.layer, "line": result.line.name, "edge": result.edge,
               "stop_ps": result.stop * 1e12, "dense_settle_ps": dense.last * 1e12}
        for copy in COPIES:
            entry = result.copies.get(copy, Copy())
            row[f"{copy}_delay_ps"] = None if entry.delay is None else entry.delay * 1e12
            row[f"{copy}_slew_ps"] = None if entry.slew is None else entry.slew * 1e12
        for copy in OUTPUT_COPIES:
            entry = result.copies.get(copy, Copy())
            row[f"{copy}_path_ps"] = None if entry.path is None else entry.path * 1e12
        for what in ("delay", "slew"):
            error, lower_bound = error_of(result.copies["model"], dense, result.stop, what)
            reference = getattr(dense, what)
            row[f"model_{what}_err_ps"] = error * 1e12
            row[f"model_{what}_err_pct"] = 100.0 * error / reference
            row[f"model_{what}_of_bound"] = abs(error) / bound(reference, percent, picoseconds)
            row[f"model_{what}_miss"] = lower_bound
            row[f"lumped_{what}_err_pct"] = row[f"lumped_{what}_of_bound"] = None
            if "lumped" in result.copies:
                lumped, _ = error_of(result.copies["lumped"], dense, result.stop, what)
                row[f"lumped_{what}_err_pct"] = 100.0 * lumped / reference
                row[f"lumped_{what}_of_bound"] = abs(lumped) / bound(reference, percent, picoseconds)
        row["wire_delay_ps"] = row["wire_share_pct"] = None
        if "nowire" in result.copies:
            nowire = result.copies["nowire"].delay
            row["wire_delay_ps"] = (dense.delay - nowire) * 1e12
            row["wire_share_pct"] = 100.0 * (dense.delay - nowire) / dense.delay
        rows.append(row)

    summary = {}
    for layer in sorted({row["layer"] for row in rows}):
        for edge in EDGES:
            group = [row for row in rows if row["layer"] == layer and row["edge"] == edge]
            if not group:
                raise TimingError(f"no {edge} results for {layer}")
            for what in ("delay", "slew"):
                top = worst(group, lambda row: row[f"model_{what}_of_bound"])
                summary[f"{layer}_{what}_{edge}_of_bound"] = top[f"model_{what}_of_bound"]
                summary[f"{layer}_{what}_{edge}_err_pct"] = top[f"model_{what}_err_pct"]
                summary[f"{layer}_{what}_{edge}_err_ps"] = top[f"model_{what}_err_ps"]
                if group[0][f"lumped_{what}_of_bound"] is not None:
                    lumped = worst(group, lambda row: row[f"lumped_{what}_of_bound"])
                    summary[f"{layer}_lumped_{what}_{edge}_err_pct"] = lumped[f"lumped_{what}_err_pct"]
                    summary[f"{layer}_lumped_{what}_{edge}_of_bound"] = lumped[f"lumped_{what}_of_bound"]
            if group[0]["wire_share_pct"] is not None:
                share = worst(group, lambda row: row["wire_share_pct"])
                summary[f"{layer}_wire_share_{edge}_max_pct"] = share["wire_share_pct"]
                least = worst(group, lambda row: -row["wire_share_pct"])
                summary[f"{layer}_wire_share_{edge}_min_pct"] = least["wire_share_pct"]
    return rows, summary


def write_csv(rows, path):
    if not rows:
        raise TimingError("no timing rows to write")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# bench entry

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
    thresholds = kit.read_thresholds(kit.liberty_path(corner))
    return Setup(corner, header, netlist, workdir, thresholds, vdd)


def line_inputs(setup, layers, which, kind="heldout"):
    lines = []
    withdrawn = emit.withdrawn()
    for layer in layers:
        if which == "minimum":
            chosen = [line for line in geometry.training(layer) if line.width == kit.min_width_um(layer)]
        elif kind == "long":
            chosen = geometry.long_set(layer, which)
        else:
            chosen = geometry.heldout_set(layer, which)
        for line in chosen:
            folder = runs.line_dir(setup.corner.name, line)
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
    return not isinstance(which, geometry.LineSet) and which == "ci"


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
    name = geometry.line_set(which).name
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


# whole paths in OpenSTA

STA_FOLDER = "sta"


def sta_library(corner):
    """The Liberty files of the corner that OpenSTA reads, as the build writes them: the path cells' and the
    pad's."""
    from . import padlib, pathcells

    return [pathcells.library_path(kit.ROOT / pathcells.OUT, corner.name),
            padlib.library_path(kit.ROOT / padlib.OUT, corner.name)]


def sta_figures(timed, setup, lines, results, withdrawn):
    """OpenSTA times every path of the bench on the model's SPEF, and each path's arrival at the load output is
    set against the dense copy's in ngspice. A path into the pad's OUT ends at that pin, in OpenSTA and in
    ngspice alike, because the pad's Liberty has no arc from OUT."""
    from . import spef, sta

    notes = []
    pins = list(timed.pins)
    by_path = {(result.line.name, result.pin, result.edge): result for result in results}
    paths, ngspice = [], {}
    for line in lines:
        if line["line"].name in withdrawn:
            continue
        try:
            model = spef.from_model_text(line["model_text"])
        except spef.SpefError as error:
            raise TimingError(f"{line['line'].name}: {error}") from None
        for load, pin in pins:
            key = sta.path_key(len(paths))
            paths.append(sta.TimedPath(key, timed.driver, load, pin, line["line"].name, model,
                                       output_load=timed.output_load((load, pin))))
            for edge in EDGES:
                result = by_path.get((line["line"].name, (load, pin), edge))
                if result is None:
                    raise TimingError(f"no ngspice result for {line['line'].name} {edge} into {load} {pin}")
                ngspice[(key, edge)] = result
    if not paths:
        notes.append(f"OpenSTA {NOT_RUN}: every line of the bench is withdrawn")
        return [], {}, notes
    liberty = sta_library(setup.corner)
    try:
        found = sta.time_paths(paths, setup.workdir / STA_FOLDER, liberty)
        indexes = sta.table_indexes(liberty)
    except (sta.StaError, spef.SpefError) as error:
        raise TimingError(str(error)) from None

    rows = []
    for path in paths:
        for edge in EDGES:
            result = ngspice[(path.key, edge)]
            timed_path = found[("model", sta.GATED_CALCULATOR, path.key, edge)]
            dense, model = result.copies["dense"], result.copies["model"]
            pin_point = timed_path.point(f"l{path.key}/{path.pin}")
            # ngspice's arrival at the path's end: the load output, or the load pin where the path ends there
            reference = dense.delay if path.ends_at_pin else dense.path
            modelled = model.delay if path.ends_at_pin else model.path
            row = {"layer": result.line.layer, "line": path.line, "length_um": result.line.length,
                   "width_um": result.line.width, "load": path.load, "pin": path.pin, "edge": edge,
                   "key": path.key, "ends_at_pin": path.ends_at_pin, "output_load_ff": path.output_load * 1e15,
                   "ngspice_dense_ps": reference * 1e12,
                   "ngspice_model_ps": None if modelled is None else modelled * 1e12,
                   "sta_ps": timed_path.arrival * 1e12,
                   "sta_err_pct": 100.0 * (timed_path.arrival - reference) / reference,
                   "ngspice_pin_ps": dense.delay * 1e12, "sta_pin_ps": pin_point.arrival * 1e12,
                   "ngspice_pin_slew_ps": dense.slew * 1e12, "sta_pin_slew_ps": pin_point.slew * 1e12,
                   "last_cell": False}
            for arc, cell, pin in (("d", path.driver, DRIVERS[path.driver].input), ("l", path.load, path.pin)):
                if arc not in timed_path.arcs:
                    row[f"{arc}_slew_interval"] = row[f"{arc}_load_interval"] = "no arc"
                    continue
                lookup = timed_path.arcs[arc]
                slews, loads = indexes.get((cell, pin), (None, None))
                if slews is None:
                    raise TimingError(f"{liberty}: no delay table of {cell} from {pin}")
                row[f"{arc}_slew_interval"] = sta.place_text(sta.axis_place(lookup.slew, slews), slews)
                row[f"{arc}_load_interval"] = sta.place_text(sta.axis_place(lookup.load, loads), loads)
                row["last_cell"] = row["last_cell"] or sta.last_cell(lookup, slews, loads)
            rows.append(row)

    summary = {}
    for load, pin in pins:
        for edge in EDGES:
            group = [row for row in rows if (row["load"], row["pin"], row["edge"]) == (load, pin, edge)]
            top = worst(group, lambda row: abs(row["sta_err_pct"]))
            summary[f"{pin_name(load, pin)}_sta_{edge}_err_abs_pct"] = abs(top["sta_err_pct"])
    summary["sta_last_cell_paths"] = sum(1 for row in rows if row["last_cell"])
    return rows, summary, notes


def pin_figures(results, pins, withdrawn, percent, picoseconds):
    """Rows and figures of every load pin apart: a pin's worst is taken over its own paths only."""
    rows, summary = [], {}
    for load, pin in pins:
        prefix = pin_name(load, pin) + "_"
        mine = [result for result in results if result.pin == (load, pin)]
        if not mine:
            raise TimingError(f"no results for load {load} pin {pin}")
        kept, found = figures([result for result in mine if result.line.name not in withdrawn], percent, picoseconds)
        if withdrawn & {result.line.name for result in mine}:
            # measured and listed, but the class is not written, so no gate holds it
            extra, extra_summary = figures([result for result in mine if result.line.name in withdrawn],
                                           percent, picoseconds)
            kept += [dict(row, withdrawn=True) for row in extra]
            found.update({f"withdrawn_{name}": value for name, value in extra_summary.items()})
        found.update(edge_figures(kept))
        rows += [dict(row, load=load, pin=pin, withdrawn=row.get("withdrawn", False)) for row in kept]
        summary.update({prefix + name: value for name, value in found.items()})
    return rows, summary


NOT_RUN = "not run"


def printout(rows, dc_rows, summary, copies, sta_rows=(), sta_notes=()):
    """The bench's text: a comment line per path and edge, then every figure as name = value.

    A copy that the bench left out is written as not run, never as a number.
    """
    report = [f"# {note}" for note in sta_notes]
    if "lumped" not in copies or "nowire" not in copies:
        left = [copy for copy in ("lumped", "nowire") if copy not in copies]
        report.append(f"# copies {NOT_RUN}: {', '.join(left)} (this set runs {', '.join(copies)} only)")
    for row in rows:
        miss = " (no crossing: at least)" if row["model_delay_miss"] else ""
        mark = " [withdrawn class]" if row.get("withdrawn") else ""
        text = f"# {pin_name(row['load'], row['pin'])} {row['line']} {row['edge']}{mark}: dense " \
               f"{row['dense_delay_ps']:.2f} ps, model error {row['model_delay_err_pct']:+.2f}%{miss}"
        if row["lumped_delay_err_pct"] is not None:
            text += f", lumped C {row['lumped_delay_err_pct']:+.2f}%"
        else:
            text += f", lumped C {NOT_RUN}"
        if row["wire_delay_ps"] is not None:
            text += f", wire {row['wire_delay_ps']:.2f} ps ({row['wire_share_pct']:.1f}% of the path)"
        else:
            text += f", wire share {NOT_RUN}"
        report.append(text)
    for row in dc_rows:
        report.append(f"# {row['line']} DC: dense {row['dense_ohm']:.4g} ohm, model {row['resistance_err_pct']:+.2f}%; "
                      f"dense {row['dense_ff']:.4g} fF, model {row['capacitance_err_pct']:+.2f}%")
    for row in sta_rows:
        end = (f"the path ends at {row['pin']}" if row["ends_at_pin"] else
               f"load arc at slew {row['l_slew_interval']}, load {row['l_load_interval']}")
        report.append(f"# OpenSTA {pin_name(row['load'], row['pin'])} {row['line']} {row['edge']}: ngspice "
                      f"{row['ngspice_dense_ps']:.2f} ps, OpenSTA on the model's SPEF {row['sta_ps']:.2f} ps "
                      f"({row['sta_err_pct']:+.2f}%); driver arc at slew {row['d_slew_interval']}, load "
                      f"{row['d_load_interval']}; {end}")
    for name, value in summary.items():
        if value is None:
            raise TimingError(f"figure {name} has no value")
        report.append(f"{name} = {value:.6g}")
    return "\n".join(report)


def edge_figures(rows):
    """The gated figures: worst delay and slew share of the bound per edge, over the written layers."""
    summary = {}
    for edge in EDGES:
        group = [row for row in rows if row["edge"] == edge and not row.get("withdrawn")]
        if not group:
            raise TimingError(f"no {edge} results from any written model")
        for what in ("delay", "slew"):
            top = worst(group, lambda row: row[f"model_{what}_of_bound"])
            summary[f"{what}_{edge}_of_bound"] = top[f"model_{what}_of_bound"]
    return summary
