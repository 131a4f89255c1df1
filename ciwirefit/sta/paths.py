"""Whole paths timed by OpenSTA on the SPEF of each line's model or dense net, against ngspice's arrivals.

A path runs from a driver cell's input port through the driver, the line and the load cell to the load's
output port, with the load's side inputs tied to the bench's constants; a path into the pad's OUT ends at that
pin, because the pad's Liberty has no arc from OUT. One design holds many paths, each
with its own ports (i<key>, o<key>), instances (d<key>, l<key>) and net (w<key>), so one OpenSTA session
times them all (scripts/time_paths.tcl). The SDC gives every input the bench ramp in the library's slew
terms. The gated figure is the arrival at the load output from dmp_ceff_elmore on the model's SPEF against
ngspice on the dense net, as a share of the dense arrival.
"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kits import kit
from ..kits.liberty import read_units
from ..kits.pins import DRIVERS, EDGES, LOADS, PinError, load_sense, output_edge
from ..run.tools import ToolError, run_tool
from . import readback, spef

SCRIPT = kit.ROOT / "scripts" / "time_paths.tcl"
GATED_CALCULATOR = "dmp_ceff_elmore"
# arnoldi is reported beside the gated one; dmp_ceff_two_pole gives these nets no wire delay in OpenSTA 3.1.0
CALCULATORS = ("dmp_ceff_elmore", "arnoldi")
SPEFS = ("model", "dense")
# a hang guard on one OpenSTA session: a fixed part and a part for each path it times
STA_BASE_S = 120
STA_PER_PATH_S = 2
MARKS = {"^": "rise", "v": "fall"}
# two points of an index closer than this share of the larger are one point
SAME_POINT = 1e-6


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class TimedPath:
    """One path of a design: its key names its ports, instances and net."""
    key: str
    driver: str
    load: str
    pin: str
    line: str
    model: spef.Network
    dense: spef.Network = None
    output_load: float = 0.0

    @property
    def side(self):
        return dict(LOADS[(self.load, self.pin)].side)

    @property
    def ends_at_pin(self):
        """A path into the pad's OUT ends at that pin: the pad's Liberty has no arc from OUT."""
        return not LOADS[(self.load, self.pin)].liberty

    @property
    def end(self):
        """The path's last point: the load's output port, or the load pin itself."""
        return f"l{self.key}/{self.pin}" if self.ends_at_pin else f"o{self.key}"


def path_key(number):
    return f"p{number}"


def pins_of(path):
    """The driver and load pins of a path as the SPEF writer takes them."""
    driver = spef.driver_pin(path.driver, DRIVERS[path.driver].output, f"d{path.key}")
    load = spef.load_pin(path.load, path.pin, f"l{path.key}")
    return driver, load


def check_paths(paths):
    if not paths:
        raise StaError("no path to time")
    keys = [path.key for path in paths]
    if len(set(keys)) != len(keys):
        raise StaError(f"two paths share a key: {', '.join(sorted({key for key in keys if keys.count(key) > 1}))}")
    for path in paths:
        spef.identifier(path.key, "path key")
        if path.driver not in DRIVERS:
            raise StaError(f"{path.key}: {path.driver} is no bench driver")
        if (path.load, path.pin) not in LOADS:
            raise StaError(f"{path.key}: {path.load} {path.pin} is no bench load pin")


def libraries_of(liberty):
    """One Liberty file or several, as a list of paths that must exist."""
    found = [Path(item) for item in ([liberty] if isinstance(liberty, (str, Path)) else list(liberty))]
    if not found:
        raise StaError("no Liberty given")
    for path in found:
        if not path.is_file():
            raise StaError(f"Liberty missing: {path}")
    return found


def holds_cell(liberty, cell):
    key = (str(liberty), cell)
    if key not in CELLS_HELD:
        CELLS_HELD[key] = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", Path(liberty).read_text()) is not None
    return CELLS_HELD[key]


def library_of(libraries, cell):
    for liberty in libraries_of(libraries):
        if holds_cell(liberty, cell):
            return liberty
    raise StaError(f"no Liberty of {', '.join(str(path) for path in libraries_of(libraries))} holds {cell}")


def output_of(path, libraries):
    """The load's output pin and whether it follows the load pin (None and True for a path that ends at the
    pin); each library and pin is read once."""
    if path.ends_at_pin:
        return None, True
    liberty = library_of(libraries, path.load)
    key = (str(liberty), path.load, path.pin)
    if key not in SENSES:
        try:
            SENSES[key] = load_sense(path.load, path.pin, path.side, liberty)
        except PinError as error:
            raise StaError(f"{liberty}: {error}") from None
    return SENSES[key]


SENSES = {}
CELLS_HELD = {}


def verilog_text(paths, liberty, design="paths"):
    """Every path as driver, net and load, the side inputs tied to the bench's levels."""
    check_paths(paths)
    spef.identifier(design, "design")
    ports, body = [], []
    for path in paths:
        driver = DRIVERS[path.driver]
        output, _ = output_of(path, liberty)
        ports += [f"i{path.key}"] + ([] if path.ends_at_pin else [f"o{path.key}"])
        body.append(f"  wire w{path.key};")
        body.append(f"  {path.driver} d{path.key} (.{driver.input}(i{path.key}), .{driver.output}(w{path.key}));")
        connections = [f".{path.pin}(w{path.key})"] + [f".{name}(1'b{value})" for name, value in path.side.items()]
        if not path.ends_at_pin:
            connections.append(f".{output}(o{path.key})")
        body.append(f"  {path.load} l{path.key} ({', '.join(connections)});")
    return "\n".join([f"module {design} ({', '.join(ports)});",
                      *[f"  input i{path.key};" for path in paths],
                      *[f"  output o{path.key};" for path in paths if not path.ends_at_pin],
                      *body, "endmodule", ""])


def spef_text(paths, which, design="paths"):
    """One SPEF of every path's net, from the model (which = model) or the dense net (dense)."""
    check_paths(paths)
    if which not in SPEFS:
        raise StaError(f"no SPEF {which!r}; the SPEF files are {', '.join(SPEFS)}")
    lines = spef.header_lines(design)
    for path in paths:
        built = getattr(path, which)
        if built is None:
            raise StaError(f"{path.key}: no {which} net")
        driver, load = pins_of(path)
        lines += spef.net_lines(built, driver, load, f"w{path.key}")
    return "\n".join(lines)


def sdc_text(paths, slew_ps=spef.SLEW_PS, time_unit=1e-9, capacitance_unit=1e-12):
    """The bench ramp as every input's transition, and each output's load as the deck has it, in the library's
    units."""
    if not slew_ps > 0.0:
        raise StaError(f"input transition {slew_ps:g} ps is not positive")
    lines = ["# the bench's 0 to 100% ramp of 100 ps is 60 ps between the library's 20 and 80% thresholds",
             f"set_input_transition {slew_ps * 1e-12 / time_unit:.6g} [all_inputs]",
             "# the load's output is open in the bench unless it ends on a capacitance there"]
    for path in paths:
        if path.output_load < 0.0:
            raise StaError(f"{path.key}: output load {path.output_load:g} F is negative")
        if path.ends_at_pin:
            if path.output_load:
                raise StaError(f"{path.key}: a path that ends at {path.pin} has no output to load")
            continue
        lines.append(f"set_load {path.output_load / capacitance_unit:.6g} [get_ports o{path.key}]")
    return "\n".join(lines + [""])


def paths_text(paths, liberty):
    rows = []
    for path in paths:
        driver = DRIVERS[path.driver]
        output, positive = output_of(path, liberty)
        for edge in EDGES:
            rows.append(f"{path.key} {edge} {output_edge(edge, positive)} {driver.input} {driver.output} "
                        f"{path.pin} {output or '-'} {path.end}")
    return "\n".join(rows) + "\n"


# results

@dataclass
class Point:
    pin: str
    arrival: float
    slew: float


@dataclass
class Arc:
    """One report_dcalc table lookup: the slew and load it was read at (library units), and for every timing
    group of the arc (one per side state) the bracketing axis values and the four delay values around it."""
    slew: float
    load: float
    slews: tuple
    loads: tuple
    corners: list = field(default_factory=list)


@dataclass
class Timed:
    """A path timed at one input edge: the arrival at the output port (s) and its points."""
    arrival: float
    points: list
    arcs: dict = field(default_factory=dict)

    def point(self, pin):
        for point in self.points:
            if point.pin == pin:
                return point
        raise StaError(f"OpenSTA's path has no point at {pin}")


def read_points(lines, count, path, edge, out_edge, where):
    """The path's points from the POINT lines, in s; each pin's slew is that of its own edge (the load's output
    and the output port move on out_edge, the rest on the input edge)."""
    if count != "1":
        raise StaError(f"{where}: OpenSTA found {count} paths, not one")
    points = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        try:
            if words[0] != "POINT" or len(words) != 5:
                raise ValueError
            pin, arrival, rise, fall = words[1], float(words[2]), float(words[3]), float(words[4])
        except ValueError:
            raise StaError(f"{where}: cannot read OpenSTA's line: {line.strip()}") from None
        at_output = pin == f"o{path.key}" or pin.startswith(f"l{path.key}/") and pin != f"l{path.key}/{path.pin}"
        slew = {"rise": rise, "fall": fall}[out_edge if at_output else edge]
        points.append(Point(pin, arrival * 1e-12, slew * 1e-12))
    if not points:
        raise StaError(f"{where}: OpenSTA's path has no points")
    return points


ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
AXIS = re.compile(r"^\|\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$")
ROW = re.compile(r"^([-+0-9.eE]+)\s*\|\s*([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$")


def read_dcalc(lines, pin, edge, where, slew=None):
    """The delay table lookups of report_dcalc for one input pin and edge: one Arc with a group's four values each.

    With slew (library units), only the lookups at that input slew count: report_dcalc prints the pad's PAD, a
    bidirectional pin, once more as a driver with no input slew, which the path never reads."""
    found, arc, current, block = None, None, False, []
    for line in lines + ["<end>"]:
        text = line.strip()
        header = ARC.match(text)
        if header or text == "<end>":
            current = bool(header) and header.group(1) == pin and MARKS[header.group(2)] == edge
            continue
        if not current:
            continue
        block.append(text)
        if text.startswith("Delay ="):
            found = read_lookup(block, where, found, slew)
            block = []
        elif text.startswith("Slew ="):
            block = []
    if found is None:
        raise StaError(f"{where}: report_dcalc printed no {edge} delay lookup from {pin}")
    return found


def read_lookup(block, where, found, slew=None):
    values = {}
    rows = []
    axis = None
    for text in block:
        for name in ("input_net_transition", "total_output_net_capacitance"):
            match = re.search(rf"{name} = ([-+0-9.eE]+)", text)
            if match:
                values[name] = float(match.group(1))
        match = AXIS.match(text)
        if match:
            axis = (float(match.group(1)), float(match.group(2)))
        match = ROW.match(text)
        if match:
            rows.append((float(match.group(1)), float(match.group(2)), float(match.group(3))))
    if len(values) != 2 or axis is None or len(rows) != 2:
        raise StaError(f"{where}: cannot read a report_dcalc lookup: {' / '.join(block)[:160]}")
    if slew is not None and abs(values["input_net_transition"] - slew) > 1e-6 + 1e-5 * abs(slew):
        return found
    slews = (rows[0][0], rows[1][0])
    if found is None:
        found = Arc(values["input_net_transition"], values["total_output_net_capacitance"], slews, axis)
    elif (found.slews, found.loads) != (slews, axis):
        raise StaError(f"{where}: the timing groups of one arc bracket the lookup differently")
    found.corners.append((rows[0][1], rows[0][2], rows[1][1], rows[1][2]))
    return found


def parse(output, paths, spefs, calculators, dcalc, where, out_edges, time_unit=1e-9, tolerated=()):
    """Every path's Timed per (spef, calculator, key, input edge); any Error or Warning fails, but a warning that
    matches one of tolerated in full. out_edges gives per path key and input edge the load output's edge."""
    trouble = [line.strip() for line in output.splitlines() if re.match(r"\s*(Error|Warning)", line)
               and not any(re.fullmatch(pattern, line.strip()) for pattern in tolerated)]
    if trouble:
        raise StaError(f"{where}: {'; '.join(trouble[:3])}")
    lines = output.splitlines()
    if "TIME_PATHS DONE" not in lines:
        raise StaError(f"{where}: OpenSTA stopped before the end of its paths")
    sections, counts, marker = {}, {}, None
    for line in lines:
        words = line.split()
        if words and words[0] in ("PATH", "DCALC", "ANNOTATION"):
            marker = tuple(words[:5]) if words[0] == "PATH" else tuple(words)
            if marker in sections:
                raise StaError(f"{where}: {line.strip()} is printed twice")
            sections[marker] = []
            if words[0] == "PATH":
                counts[marker] = words[5] if len(words) == 6 else "no"
        elif line == "TIME_PATHS DONE":
            marker = None
        elif marker is not None:
            sections[marker].append(line)
    found = {}
    for name in spefs:
        annotation = sections.get(("ANNOTATION", name))
        if annotation is None:
            raise StaError(f"{where}: no annotation report for the {name} SPEF")
        try:
            listed = readback.unannotated("\n".join(annotation))
        except spef.SpefError as error:
            raise StaError(f"{where}: {error}") from None
        for path in paths:
            pin = f"d{path.key}/{DRIVERS[path.driver].output}"
            if pin in listed:
                raise StaError(f"{where}: the {name} SPEF leaves driver pin {pin} unannotated")
        for calculator in calculators:
            for path in paths:
                for edge in EDGES:
                    label = f"{name} {calculator} {path.key} {edge}"
                    marker = ("PATH", name, calculator, path.key, edge)
                    if marker not in sections:
                        raise StaError(f"{where}: no report for {label}")
                    points = read_points(sections[marker], counts[marker], path, edge, out_edges[path.key][edge],
                                         f"{where}, {label}")
                    timed = Timed(points[-1].arrival, points)
                    if points[-1].pin != path.end:
                        raise StaError(f"{where}, {label}: the path ends at {points[-1].pin}, not {path.end}")
                    if dcalc:
                        arcs = [("d", DRIVERS[path.driver].input)]
                        if not path.ends_at_pin:
                            arcs.append(("l", path.pin))
                        for arc, pin in arcs:
                            block = sections.get(("DCALC", name, calculator, path.key, edge, arc))
                            if block is None:
                                raise StaError(f"{where}: no report_dcalc for {label} arc {arc}")
                            slew = timed.point(f"{arc}{path.key}/{pin}").slew / time_unit
                            timed.arcs[arc] = read_dcalc(block, pin, edge, f"{where}, {label}", slew)
                    found[(name, calculator, path.key, edge)] = timed
    return found


def time_paths(paths, folder, liberty, spefs=("model",), calculators=(GATED_CALCULATOR,), dcalc=True,
               design="paths", slew_ps=spef.SLEW_PS, tolerated=()):
    """Write the design, SDC, SPEF files and paths list into folder and time every path in one OpenSTA session."""
    liberty = libraries_of(liberty)
    for calculator in calculators:
        if calculator not in CALCULATORS:
            raise StaError(f"no delay calculator {calculator!r} here; known: {', '.join(CALCULATORS)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        units = read_units(liberty[0])
    except kit.KitError as error:
        raise StaError(str(error)) from None
    files = {"STA_NETLIST": folder / f"{design}.v", "STA_SDC": folder / f"{design}.sdc",
             "STA_PATHS": folder / f"{design}.paths"}
    files["STA_NETLIST"].write_text(verilog_text(paths, liberty, design))
    files["STA_SDC"].write_text(sdc_text(paths, slew_ps, time_unit=units["time_unit"][1],
                                         capacitance_unit=units["capacitive_load_unit"][1]))
    files["STA_PATHS"].write_text(paths_text(paths, liberty))
    spef_files = []
    for name in spefs:
        target = folder / f"{design}.{name}.spef"
        target.write_text(spef_text(paths, name, design))
        spef_files += [name, str(target.resolve())]
    env = dict(os.environ, STA_LIBERTY=" ".join(str(path.resolve()) for path in liberty), STA_TOP=design, STA_SPEFS=" ".join(spef_files),
               STA_CALCULATORS=" ".join(calculators), STA_DCALC="1" if dcalc else "0",
               **{name: str(path.resolve()) for name, path in files.items()})
    limit = STA_BASE_S + STA_PER_PATH_S * len(paths) * len(spefs) * len(calculators)
    try:
        code, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], folder, limit, "OpenSTA", env,
                                log=folder / "opensta.log")
    except ToolError as error:
        raise StaError(str(error)) from None
    if code != 0:
        raise StaError(f"OpenSTA on {folder / design}.v exited {code}")
    out_edges = {}
    for path in paths:
        _, positive = output_of(path, liberty)
        out_edges[path.key] = {edge: output_edge(edge, positive) for edge in EDGES}
    return parse(output, paths, spefs, calculators, dcalc, f"OpenSTA in {folder}", out_edges, units["time_unit"][1],
                 tolerated)


# intervals

def axis_place(value, index):
    """Where a lookup value lies on an index: ('at', i) on point i, ('in', i) between points i and i + 1,
    ('below', 0) or ('above', last)."""
    index = list(index)
    if len(index) < 2 or any(not later > earlier for earlier, later in zip(index, index[1:])):
        raise StaError(f"index {index} is not two or more rising points")
    for number, point in enumerate(index):
        if abs(value - point) <= SAME_POINT * max(abs(point), abs(value)):
            return "at", number
    if value < index[0]:
        return "below", 0
    if value > index[-1]:
        return "above", len(index) - 1
    for number in range(len(index) - 1):
        if index[number] < value < index[number + 1]:
            return "in", number
    raise StaError(f"cannot place {value} on {index}")


def place_text(place, index):
    kind, number = place
    if kind == "at":
        return f"on {index[number]:g}"
    if kind == "in":
        last = " (last)" if number == len(index) - 2 else ""
        return f"{index[number]:g}-{index[number + 1]:g}{last}"
    return f"{kind} {index[number]:g}"


def last_cell(arc, slews, loads):
    """Whether a lookup lies off the grid in both axes, inside the last interval of the load index, on a table
    cell whose four corners differ in every timing group of the arc. The slew may lie in any interval, because
    the slew index of the cells that a line loads runs past every slew of the long set."""
    slew_place, load_place = axis_place(arc.slew, slews), axis_place(arc.load, loads)
    inside = slew_place[0] == "in" and load_place == ("in", len(loads) - 2)
    differ = bool(arc.corners) and all(len(set(corners)) == 4 for corners in arc.corners)
    return inside and differ


def table_indexes(libraries):
    """Per (cell, input pin), the slew and load index of its delay tables in library units, from libraries of
    ours (the kit's libraries are read by OpenSTA only)."""
    found = {}
    for liberty in libraries_of(libraries):
        found.update(library_indexes(liberty))
    return found


def library_indexes(liberty):
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(liberty.read_text())
        templates = {group.args[0]: (list(group.get_array("index_1")[0]), list(group.get_array("index_2")[0]))
                     for group in library.get_groups("lu_table_template")}
        found = {}
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for group in pin.get_groups("timing"):
                    related = str(group["related_pin"]).strip('"')
                    for edge in EDGES:
                        table = group.get_group(f"cell_{edge}")
                        slews, loads = templates[table.args[0]]
                        if table.get("index_1") is not None:
                            slews = list(table.get_array("index_1")[0])
                        if table.get("index_2") is not None:
                            loads = list(table.get_array("index_2")[0])
                        key = (cell.args[0], related)
                        if found.setdefault(key, (slews, loads)) != (slews, loads):
                            raise StaError(f"{liberty}: {key[0]} {related} has delay tables on different indexes")
    except StaError:
        raise
    except Exception as error:
        raise StaError(f"{liberty}: cannot read the delay indexes ({error})") from None
    return found
