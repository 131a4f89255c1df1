"""SPEF of one line's RC network between a driver pin and a load pin.

The line's p1 is written as the driver pin, p2 as the load pin and every other node as NET:k,
because OpenSTA drops the wire on a node named otherwise.
"""

import math
import re
from dataclasses import dataclass, field

from ..kits import kit
from ..kits.cards import resistor_card
from ..kits.pins import DRIVERS, LOADS
from ..line import emit, nets

ENDS = ("p1", "p2")
GROUND = "sub"
DIRECTIONS = {"driver": "I", "load": "O"}
# the bench's 100 ps ramp from 0 to 100%, between the path-cell library's 20 and 80% slew thresholds
SLEW_PS = 60.0
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
# IEEE 1364-2005 reserved words: a netlist can carry these only as escaped names, and OpenSTA stops on the
# unescaped ones it parses (wire, input, module)
KEYWORDS = frozenset("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign default
    defparam design disable edge else end endcase endconfig endfunction endgenerate endmodule endprimitive
    endspecify endtable endtask event for force forever fork function generate genvar highz0 highz1 if ifnone
    incdir include initial inout input instance integer join large liblist library localparam macromodule medium
    module nand negedge nmos nor noshowcancelled not notif0 notif1 or output parameter pmos posedge primitive
    pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real realtime reg release repeat
    rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled signed small specify specparam strong0 strong1
    supply0 supply1 table task time tran tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use uwire
    vectored wait wand weak0 weak1 while wire wor xnor xor
    """.split())
KINDS = {"r": "resistor", "c": "capacitor", "l": "inductor"}
UNITS = {"r": "ohm", "c": "F", "l": "H"}


class SpefError(RuntimeError):
    pass


# pins

@dataclass(frozen=True)
class Pin:
    """One end of the net: an instance's pin (node d:X) or a port of the design (node in)."""
    role: str
    name: str
    cell: str = None
    instance: str = None

    @property
    def port(self):
        return self.cell is None

    @property
    def node(self):
        return self.name if self.port else f"{self.instance}:{self.name}"

    @property
    def path(self):
        """The pin as OpenSTA names it (d/X), or the port."""
        return self.name if self.port else f"{self.instance}/{self.name}"

    @property
    def conn(self):
        # a port's direction is the design's, so the input port that drives the net is I
        if self.port:
            return f"*P {self.name} {DIRECTIONS[self.role]}"
        return f"*I {self.node} {'O' if self.role == 'driver' else 'I'} *D {self.cell}"


def identifier(text, what):
    if not isinstance(text, str) or not NAME.match(text):
        raise SpefError(f"{what} {text!r} is not a plain name (letters, digits and _)")
    if text in KEYWORDS:
        raise SpefError(f"{what} {text!r} is a Verilog keyword, which the design's netlist could carry only escaped")
    return text


def check_names(driver, load, net, design=None):
    """Refuse names that OpenSTA or the design's Verilog would take for one another.

    OpenSTA 3.1.0 is case-sensitive here, and it keeps the design's name apart from its instances and nets, so
    neither of those is refused.
    """
    instances = [pin for pin in (driver, load) if not pin.port]
    if len(instances) == 2 and driver.instance == load.instance:
        raise SpefError(f"driver and load instances are both named {driver.instance}, so the SPEF would declare "
                        f"{driver.instance} as both {driver.cell} and {load.cell}")
    for pin in instances:
        if pin.instance == net:
            named = "net and port" if driver.port or load.port else "net"
            raise SpefError(f"{pin.role} instance {net} has the name of the {named}, so OpenSTA would read the "
                            f"net's inner nodes {net}:k as pins of instance {net}")
    for pin in instances:
        if design == pin.cell:
            raise SpefError(f"design {design} has the name of the {pin.role} cell, so its Verilog module would "
                            f"hold an instance of itself")


def driver_pin(cell, pin, instance="d"):
    """A bench driver's output pin; the cells and pins are those of DRIVERS."""
    if cell not in DRIVERS:
        raise SpefError(f"no driver cell {cell!r}; known: {', '.join(DRIVERS)}")
    output = DRIVERS[cell].output
    if pin != output:
        raise SpefError(f"{cell} has no driver pin {pin!r}; its output is {output}")
    return Pin("driver", pin, cell, identifier(instance, "instance"))


def load_pin(cell, pin, instance="l"):
    """A bench load pin; the cells and pins are those of LOADS."""
    known = [name for load, name in LOADS if load == cell]
    if not known:
        cells = sorted({load for load, _ in LOADS})
        raise SpefError(f"no load cell {cell!r}; known: {', '.join(cells)}")
    if pin not in known:
        raise SpefError(f"{cell} has no load pin {pin!r}; its load pins are {', '.join(known)}")
    return Pin("load", pin, cell, identifier(instance, "instance"))


def port(role, name):
    if role not in DIRECTIONS:
        raise SpefError(f"a port drives or loads the net, not {role!r}")
    return Pin(role, identifier(name, "port"))


def parse_pin(text, role, instance):
    """CELL:PIN from the command line, as a driver or load pin."""
    cell, colon, pin = str(text).rpartition(":")
    if not colon or not cell or not pin:
        raise SpefError(f"{role} {text!r} is not CELL:PIN")
    return driver_pin(cell, pin, instance) if role == "driver" else load_pin(cell, pin, instance)


# networks

@dataclass
class Network:
    """Resistors (name, node, node, ohm) and grounded capacitors (name, node, F); the ends are p1 and p2."""
    resistors: list
    capacitors: list
    notes: list = field(default_factory=list)

    @property
    def capacitance(self):
        return sum(value for _, _, value in self.capacitors)

    def nodes(self):
        """Every node once, in the order the elements name it."""
        found = []
        for _, first, second, _ in self.resistors:
            found += [node for node in (first, second) if node not in found]
        found += [node for _, node, _ in self.capacitors if node not in found]
        return found


class Nodes:
    """Nodes joined by shorts; an end or the ground stands for the group it is in."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if weight(second) > weight(first):
            first, second = second, first
        self.parent[second] = first


def weight(node):
    return (node == GROUND, node in ENDS)


def network(elements, where, notes=()):
    """An RC network from (kind, name, node, node, value) in SI units.

    SPEF has resistors and capacitors only. An inductor or resistor of exactly zero is a short, so
    its nodes are joined; an element that a short bridges is dropped. This is how pinned Ls and
    Lsk (zero) and the Rsk beside a zero Lsk come out, and a zero Rsub joins the node behind Cox to
    sub, so Cox is grounded and Csub is dropped. A nonzero inductor, a resistor to sub and a
    capacitor between two nodes of the line are refused, because the network SPEF would carry
    without them is not the model.
    """
    joined = Nodes()
    for kind, name, first, second, value in elements:
        if kind not in KINDS:
            raise SpefError(f"{where}: {name}: element kind {kind!r} is not R, C or L")
        if not math.isfinite(value) or value < 0.0:
            raise SpefError(f"{where}: {KINDS[kind]} {name} = {value:g} {UNITS[kind]} is negative or not finite")
        if kind in "rl" and value == 0.0:
            joined.join(first, second)
    for end in ENDS:
        if joined.find(end) == joined.find(GROUND):
            raise SpefError(f"{where}: {end} is shorted to {GROUND}")
    # A net whose ends are joined by shorts has no resistance: its capacitors all hang on one node, and a
    # resistor of 0 ohm joins the load pin to it, so the SPEF still carries what the model holds (a model
    # that lost its series resistance is then timed as the lumped capacitance it is, and the timing rows
    # judge it).
    ends_joined = joined.find(ENDS[0]) == joined.find(ENDS[1])
    notes = list(notes)
    if ends_joined:
        notes.append("p1 and p2 are joined by shorts, so the net has no resistance and a 0 ohm resistor joins "
                     "the load pin to it")

    resistors, capacitors = [], []
    for kind, name, first, second, value in elements:
        first, second = joined.find(first), joined.find(second)
        if first == second or (kind in "rl" and value == 0.0):
            continue
        if kind == "l":
            raise SpefError(f"{where}: inductor {name} = {value:g} H; SPEF carries resistance and capacitance only")
        if kind == "r":
            if GROUND in (first, second):
                raise SpefError(f"{where}: resistor {name} = {value:g} ohm runs to {GROUND}, which SPEF cannot carry")
            resistors.append((name, first, second, value))
        else:
            if GROUND not in (first, second):
                raise SpefError(f"{where}: capacitor {name} joins {first} and {second}, two nodes of the line; "
                                f"SPEF grounds a net's capacitors")
            capacitors.append((name, first if second == GROUND else second, value))

    if ends_joined:
        resistors.append(("ends", joined.find(ENDS[0]), ENDS[1] if joined.find(ENDS[0]) == ENDS[0] else ENDS[0],
                          0.0))
    # every node must hang on p1 through resistors, or OpenSTA would see a floating piece of the net
    reached, frontier = {ENDS[0]}, [ENDS[0]]
    while frontier:
        node = frontier.pop()
        for _, first, second, _ in resistors:
            for near, far in ((first, second), (second, first)):
                if near == node and far not in reached:
                    reached.add(far)
                    frontier.append(far)
    built = Network(resistors, capacitors, list(notes))
    stray = [node for node in built.nodes() if node not in reached]
    if ENDS[1] not in reached:
        stray.insert(0, ENDS[1])
    if stray:
        stray = list(dict.fromkeys(stray))
        more = f" and {len(stray) - 4} more" if len(stray) > 4 else ""
        raise SpefError(f"{where}: {', '.join(stray[:4])}{more} not joined to p1 through resistors")
    return built


def model_nodes(text):
    """The two nodes of every model element, named as nets.model_elements names the element (x2.rs1)."""
    bodies, ports, order, current = {}, {}, [], None
    for line in text.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and current is None:
            current = words[1]
            ports[current], bodies[current] = words[2:], []
            order.append(current)
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
    if not order or ports[order[0]] != ["p1", "p2", GROUND]:
        raise SpefError("two-Pi model: the first subcircuit must have the ports p1 p2 sub")

    nodes = {}
    for words in bodies[order[0]]:
        if words[0].startswith("x"):
            piece = words[-1]
            outer = words[1:-1]
            if len(outer) != len(ports.get(piece, ())):
                raise SpefError(f"two-Pi model: {words[0]} connects {len(outer)} nodes to {piece}")
            connected = dict(zip(ports[piece], outer))
            for inner in bodies[piece]:
                nodes[f"{words[0]}.{inner[0]}"] = tuple(connected.get(node, f"{words[0]}.{node}")
                                                        for node in inner[1:3])
        else:
            nodes[words[0]] = (words[1], words[2])
    return nodes


def comment_notes(text):
    """The comment lines ahead of the model's first subcircuit (source, digest, grid and range notes)."""
    notes = []
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            break
        if line.startswith("*"):
            notes.append(line.lstrip("* ").rstrip())
    return notes


def from_model_text(text):
    """The RC network of a two-Pi subcircuit as emit.model_text writes it, chains flattened."""
    try:
        elements = nets.model_elements(text)
    except nets.NetError as error:
        raise SpefError(str(error)) from None
    nodes = model_nodes(text)
    joined = []
    for kind, name, _, value in elements:
        if name not in nodes:
            raise SpefError(f"two-Pi model: no nodes for {name}")
        joined.append((kind, name, *nodes[name], value))
    return network(joined, "two-Pi model", comment_notes(text))


def from_model(layer, length, width, corner, warn=None):
    return from_model_text(emit.model_text(layer, length, width, corner, warn=warn))


def dense_style(text, path):
    match = re.match(r"\*.*, style (\S+)\s*$", text.splitlines()[0] if text else "")
    if not match:
        raise SpefError(f"{path}: the title line names no extraction style")
    return match.group(1)


def layer_of(model, path):
    for layer in kit.LAYERS.values():
        if layer.resistor == model:
            return layer.name
    raise SpefError(f"{path}: resistor model {model} is not a metal of {', '.join(sorted(kit.LAYERS))}")


def from_dense(path, corner):
    """The dense net of bare.spice or line.spice, with each kit resistor in ohms at the corner.

    The bench lets ngspice evaluate the kit resistor, and kits.cards.ResistorCard gives the same value by the
    card's own formula. The corner must be the one the net was extracted at, which the title's style names.
    """
    try:
        text, body = nets.read_line_net(path)
        corner = kit.corner(corner) if isinstance(corner, str) else corner
        style = kit.magic_style(corner)
    except (nets.NetError, kit.KitError) as error:
        raise SpefError(str(error)) from None
    found = dense_style(text, path)
    if found != style:
        raise SpefError(f"{path}: extracted in style {found}, not the {style} of corner {corner.name}")

    nodes = {}
    for line in text.splitlines():
        words = line.lower().split()
        if words and words[0][0] in "rc" and len(words) >= 4:
            if words[0] in nodes:
                raise SpefError(f"{path}: element {words[0]} is named twice")
            nodes[words[0]] = (words[1], words[2])
    cards = {}
    elements = []
    for section in body:
        if section.kind == "c":
            elements.append(("c", section.name, *nodes[section.name], section.values["capacitance"]))
            continue
        width, length = section.values["w"], section.values["l"]
        if not (width > 0.0 and length > 0.0):
            raise SpefError(f"{path}: resistor {section.name} has w = {width:g}, l = {length:g}, not both positive")
        layer = layer_of(section.model, path)
        if layer not in cards:
            try:
                cards[layer] = resistor_card(layer, corner)
            except kit.KitError as error:
                raise SpefError(str(error)) from None
        if not width - 2 * cards[layer].dw > 0.0:
            raise SpefError(f"{path}: resistor {section.name} ({width:g} x {length:g} um) is no wider than the "
                            f"card's width offset of {cards[layer].dw:g} um per edge")
        ohms = cards[layer].resistance(width, length, corner.temp)
        elements.append(("r", section.name, *nodes[section.name], ohms))
    notes = [f"dense net {path}", f"kit resistors at corner {corner.name}, {corner.temp:g} C"]
    return network(elements, str(path), notes)


# writing

def number(value):
    return f"{value:.10g}"


def header_lines(design):
    """The SPEF header, with its units stated (OpenSTA reads no net of a file without them)."""
    identifier(design, "design")
    return ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE ""', '*VENDOR "ciwirefit"',
            '*PROGRAM "ciwirefit spef"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"',
            "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
            "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]


def net_lines(built, driver, load, net):
    """One *D_NET from driver to load, in ohm and fF, its inner nodes named NET:k."""
    identifier(net, "net")
    if driver.role != "driver" or load.role != "load":
        raise SpefError("the first pin must be the driver and the second the load")
    for pin in (driver, load):
        if pin.port and pin.name != net:
            raise SpefError(f"port {pin.name} must carry the net's own name, {net}")
    if driver.node == load.node:
        raise SpefError(f"driver and load are the same node {driver.node}")
    check_names(driver, load, net)

    names = {ENDS[0]: driver.node, ENDS[1]: load.node}
    for node in built.nodes():
        if node not in names:
            names[node] = f"{net}:{len(names) - 1}"
    total = built.capacitance * 1e15
    lines = [f"*D_NET {net} {number(total)}", "*CONN", driver.conn, load.conn, "*CAP"]
    lines += [f"{index} {names[node]} {number(value * 1e15)}"
              for index, (_, node, value) in enumerate(built.capacitors, 1)]
    lines.append("*RES")
    lines += [f"{index} {names[first]} {names[second]} {number(value)}"
              for index, (_, first, second, value) in enumerate(built.resistors, 1)]
    lines += ["*END", ""]
    return lines


def net_text(built, driver, load, net="line", design="path"):
    """The SPEF of the network as one *D_NET from driver to load, in ohm and fF."""
    identifier(net, "net")
    identifier(design, "design")
    body = net_lines(built, driver, load, net)
    check_names(driver, load, net, design)
    return "\n".join([f"// {note}" for note in built.notes] + header_lines(design) + body)



# command

def main_spef(arguments, warn):
    """The spef command's text, from the model or from a dense net."""
    if arguments.driver_port:
        driver = port("driver", arguments.driver_port)
    else:
        driver = parse_pin(arguments.driver, "driver", arguments.driver_instance)
    if arguments.load_port:
        load = port("load", arguments.load_port)
    else:
        load = parse_pin(arguments.load, "load", arguments.load_instance)
    given = [name for name in ("layer", "length", "width") if getattr(arguments, name) is not None]
    if arguments.dense and given:
        raise SpefError(f"--dense takes the line from the dense net, so --{', --'.join(given)} must not be given")
    if arguments.dense:
        built = from_dense(arguments.dense, arguments.corner)
    else:
        missing = [name for name in ("layer", "length", "width") if getattr(arguments, name) is None]
        if missing:
            raise SpefError(f"the model needs --{', --'.join(missing)} (or give --dense)")
        built = from_model(arguments.layer, arguments.length, arguments.width, arguments.corner, warn=warn)
    return net_text(built, driver, load, arguments.net, arguments.design)
