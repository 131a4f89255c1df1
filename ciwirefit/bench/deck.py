"""The timing bench's deck: one session's driver, wires and loads in their copies, stepped with alter."""

import re
import string
from dataclasses import dataclass
from pathlib import Path

from ..cells import gpiov2
from ..cells.netlists import read_ports
from ..kits import kit
from ..kits.kit import KIT
from ..kits.liberty import liberty_path
from ..kits.pins import DRIVERS, EDGES, LEVEL_NODES, LOADS, PAD, SUPPLIES, load_sense, output_edge, short_name
from ..line import geometry
from ..line.nets import lumped_capacitance, model_elements, net_shape, read_line_net

DECK = kit.ROOT / "decks" / "timing.sp"
COPIES = ("dense", "model", "lumped", "nowire")
GATED_COPIES = ("dense", "model")
# copies whose load output is measured too, for the whole-path arrival that OpenSTA is held to
OUTPUT_COPIES = GATED_COPIES
START_S = 100e-12
RAMP_S = 100e-12
WINDOW_S = 2e-9
MAX_STEP_S = 2e-12
DC_CURRENT_A = 1e-3
# A hang guard on each ngspice session, by the work it holds: a fixed part and a part for each
# line, load pin and copy. The slowest of these measured on the CI sample, the pad driver at ss,
# took about 2.5 s for each; the guard allows twenty times that.
SESSION_BASE_S = 600
SESSION_PER_RUN_S = 50


class TimingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Windows:
    """A driver's first window per corner on the held-out lines and on the long lines, and its longest step."""
    first: tuple
    long: tuple = ()
    max_step: float = None


# First windows per corner, 1.45 times the latest settling of a dense copy into any load pin on
# the CI sample with the extracted cells (the last slew threshold at the load pin, from the bench
# tables and session logs of a signoff run of the CI sample on the working tree before 335432c,
# whose bench held a driver's six sc_hd load pins in one session per layer and the pad's OUT in another), rounded up to 50 ps, so that every line
# of the sample settles within three quarters of its first window. A line that needs more grows.
# The long windows follow the same rule over the whole long set and every load pin (Flow, section Long
# lines), so every long line settles in its first window.
WINDOWS = {
    "buf_8": Windows((("tt", 0.75e-9), ("ss", 1.05e-9), ("ff", 0.65e-9)),
                     (("tt", 1.75e-9), ("ss", 2.7e-9), ("ff", 1.45e-9))),
    "clkbuf_4": Windows((("tt", 1.15e-9), ("ss", 1.75e-9), ("ff", 0.95e-9)),
                        (("tt", 3.2e-9), ("ss", 5.05e-9), ("ff", 2.6e-9))),
    # its slews at the load are 54 ps and up on the CI sample, so 5 ps steps sample them as 2 ps do buf_8's
    "dlygate4sd3_1": Windows((("tt", 4.05e-9), ("ss", 5.95e-9), ("ff", 3.15e-9)),
                             (("tt", 12.2e-9), ("ss", 19.0e-9), ("ff", 9.65e-9)), max_step=5e-12),
    # The pad runs at 5 ps steps to fit the CI time. On met5 150 x 15 um at ff (a 27 ps slew at the load)
    # they read the slew 0.9% and the delay 0.05% above 1 ps steps, and the model's error not at all.
    "gpiov2": Windows((("tt", 1.8e-9), ("ss", 2.5e-9), ("ff", 1.25e-9)),
                      (("tt", 2.4e-9), ("ss", 3.35e-9), ("ff", 1.65e-9)), max_step=5e-12),
}

# the long lines' CI sample times one pin of each sc_hd load cell
LONG_CI_PINS = ((KIT.cell("mux2_1"), "A0"), (KIT.cell("a21oi_2"), "A1"))

# A capacitance on the load's output, in the deck and in OpenSTA's SDC alike, by driver and load pin. The long
# bench behind dlygate4sd3_1 ends a21oi_2's output on one inside the last load interval of its delay tables
# (0.32 to 0.65 pF), so that OpenSTA looks its long paths up off the grid in both axes there. Its first windows
# already hold a21oi_2's output crossing into 0.45 pF (at most 9.5 ns at ss against 19 ns); behind buf_8 and
# clkbuf_4 that crossing came after the first window on every line and ran each session twice. Every other load
# output is open.
LONG_OUTPUT_LOADS = {(KIT.cell("dlygate4sd3_1"), (KIT.cell("a21oi_2"), "A1")): 0.45e-12}


# the pad's blocks take its supplies at the levels of the operating point table
PAD_SUPPLIES = {port: LEVEL_NODES[gpiov2.SUPPLIES[port]] for port in gpiov2.BLOCK_SUPPLIES}


def stand_in(cell, pins):
    """The subcircuit that stands for a cell in the deck, with its supply connections: the cell itself on the core
    supplies, or the pad's reduced block that holds the pins, on the pad's supplies."""
    if cell != PAD:
        return cell, SUPPLIES
    for block in gpiov2.BLOCKS.values():
        if set(pins) <= set(block.signals):
            return block.name, PAD_SUPPLIES
    raise TimingError(f"no block of {cell} holds {' and '.join(pins)}")


def instance(name, cell, ports, connections):
    missing = [port for port in ports if port not in connections]
    if missing:
        raise TimingError(f"{name}: no connection for {cell} pins {', '.join(missing)}")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


def rename_subckt(text, name):
    text = re.sub(r"(?im)^(\s*\.subckt\s+)(bare|line)\b", rf"\g<1>{name}", text)
    return re.sub(r"(?im)^(\s*\.ends\s+)(bare|line)\b", rf"\g<1>{name}", text)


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

    @property
    def windows(self):
        return WINDOWS.get(short_name(self.driver), Windows(()))

    def first_window(self, corner):
        windows = self.windows
        return dict(windows.long if self.kind == "long" else windows.first).get(corner.process, WINDOW_S)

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
    """The input ramp's height: the core supply, or VDDIO on the pad's PAD."""
    return setup.corner.vddio if driver == PAD else setup.vdd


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
    driver_cell, driver_supplies = stand_in(bench.driver, (driver.input, driver.output))
    ports = read_ports(setup.netlist)
    cells = [driver_cell] + [stand_in(load, (pin,))[0] for load, pin in bench.pins]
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
        load_cell, load_supplies = stand_in(load_name, (pin,))
        side = dict(load.side)
        instances.append(f"* load pin p{number}: {load_name} {pin}")
        for copy in bench.copies:
            label = f"p{number}_{copy}"
            out = f"out_{label}"
            node = pin_node(number, copy)
            connections = dict(driver_supplies)
            connections[driver.input] = "in"
            connections[driver.output] = out
            instances.append(instance(f"Xdrv_{label}", driver_cell, ports[driver_cell], connections))
            if copy == "dense":
                instances.append(f"Xwire_p{number}_dense {out} {node} 0 dense_net")
            elif copy == "model":
                instances.append(f"Xwire_p{number}_model {out} {node} 0 model_net")
            elif copy == "lumped":
                instances.append(f"Cwire_p{number}_lumped {out} 0 1e-15")
            connections = dict(load_supplies)
            connections[pin] = node
            for name, value in side.items():
                connections[name] = "vpwr" if value else "0"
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
            steps.append(f"alter @vin[pwl] = {ramp(edge, swing(setup, bench.driver), stop)}")
            steps.append(f"tran 1p {stop:.6g} 0 {bench.windows.max_step or MAX_STEP_S:.6g}")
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
            _, senses[number] = load_sense(key[0], key[1], dict(load.side), liberty_path(setup.corner))
    return senses


def has_output(pin):
    """Whether the path through a (load, pin) pair runs on to the load's output."""
    return pin is not None and LOADS[pin].liberty


def output_names(bench, setup, count):
    """The names of the load-output measurements of count lines."""
    return [tag(index, edge, number, copy, "out") for index in range(count) for edge in EDGES
            for number in output_senses(bench, setup) for copy in bench.copies if copy in OUTPUT_COPIES]
