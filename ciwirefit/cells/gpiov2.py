"""The sky130_fd_io__top_gpiov2 pad: build netlist, operating point and reduced blocks."""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, runs, spice

TOP = "sky130_fd_io__top_gpiov2"
KIT_NETLIST = ("libs.ref", "sky130_fd_io", "spice", "sky130_fd_io.spice")
PAD_FILE = f"{TOP}.spice"
BENCH_FILE = "gpiov2_bench.spice"
PRIMITIVE_PREFIX = "sky130_fd_pr__"
SESSION_LIMIT_S = 1800


class Gpiov2Error(RuntimeError):
    pass


# kit netlist

@dataclass
class Statement:
    text: str
    first: int
    count: int

    @property
    def words(self):
        return self.text.split()

    @property
    def name(self):
        return self.words[0]

    @property
    def cell(self):
        """Subcircuit or model: the last word that is not a parameter."""
        names = [word for word in self.words[1:] if "=" not in word]
        return names[-1] if names else ""

    @property
    def nodes(self):
        names = [word for word in self.words[1:] if "=" not in word]
        return names[:-1]


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list
    statements: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)

    def instance(self, name):
        for statement in self.statements:
            if statement.name.lower() == name.lower():
                return statement
        raise Gpiov2Error(f"{self.name} has no instance {name}")


def kit_netlist():
    try:
        return kit.kit_file(*KIT_NETLIST)
    except kit.KitError as error:
        raise Gpiov2Error(f"gpiov2 netlist: {error}") from None


def read_netlist(path=None):
    """Subcircuits of a SPICE file by lower-case name, each with its lines exactly as written."""
    path = Path(path) if path else kit_netlist()
    if not path.is_file():
        raise Gpiov2Error(f"gpiov2 netlist missing: {path}")
    cells = {}
    current = None
    header = False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".subckt"):
            if current:
                raise Gpiov2Error(f"{path}:{number}: .subckt inside {current.name}")
            words = line.split()
            if len(words) < 2:
                raise Gpiov2Error(f"{path}:{number}: .subckt without a name")
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word], [raw])
            header = True
            continue
        if current is None:
            continue
        current.lines.append(raw)
        if line.startswith("+"):
            if header:
                current.ports += [word for word in line[1:].split() if "=" not in word]
            elif current.statements:
                current.statements[-1].text += " " + line[1:].strip()
                current.statements[-1].count += 1
            else:
                raise Gpiov2Error(f"{path}:{number}: continuation with nothing to continue in {current.name}")
            continue
        header = False
        if lower.startswith(".ends"):
            if current.name.lower() in cells:
                raise Gpiov2Error(f"{path}: subcircuit {current.name} is defined twice")
            cells[current.name.lower()] = current
            current = None
        elif lower.startswith("*.pininfo"):
            for word in line.split()[1:]:
                pin, _, direction = word.rpartition(":")
                current.directions[pin.lower()] = direction
        elif line and not line.startswith("*"):
            current.statements.append(Statement(line, len(current.lines) - 1, 1))
    if current is not None:
        raise Gpiov2Error(f"{path}: subcircuit {current.name} has no .ends")
    return cells


def lookup(cells, name):
    try:
        return cells[name.lower()]
    except KeyError:
        raise Gpiov2Error(f"subcircuit {name} is not in the gpiov2 netlist") from None


def closure(cells, top=TOP):
    """The subcircuits top needs, each after the ones it instantiates."""
    order = []
    seen = set()

    def visit(name, trail):
        key = name.lower()
        if key in seen:
            return
        if key not in cells:
            if name.lower().startswith(PRIMITIVE_PREFIX):
                return
            raise Gpiov2Error(f"subcircuit {name} (used in {' / '.join(trail)}) is not in the gpiov2 netlist")
        seen.add(key)
        for statement in cells[key].statements:
            if statement.name[0] in "xX":
                visit(statement.cell, trail + [cells[key].name])
        order.append(cells[key])

    visit(top, [])
    return order


def primitives(cells, top=TOP):
    """Kit devices the hierarchy uses, from the model files."""
    found = set()
    for cell in closure(cells, top):
        for statement in cell.statements:
            if statement.cell.lower() not in cells:
                found.add(statement.cell)
    return found


def device_count(cells, name):
    cell = lookup(cells, name)
    total = 0
    for statement in cell.statements:
        if statement.name[0] in "xX" and statement.cell.lower() in cells:
            total += device_count(cells, statement.cell)
        else:
            total += 1
    return total


# build copy

@dataclass(frozen=True)
class Change:
    instance: str
    subcircuit: str
    kit: str
    build: str
    reason: str


ESD_LINE = "XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1"
ESD_CELL = "sky130_fd_io__signal_5_sym_hv_local_5term"

CHANGES = (
    Change("XI1", ESD_CELL, ESD_LINE,
           "XI1 IN GATE VGND NBODY sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1",
           "The ESD model's only bin starts at w = 17.495 um, so ngspice finds no model for w = 5.4 um. "
           "The regular 5 V nfet of the same w and l keeps the device's load on the input node."),
)

# the alternative we measured against, with the device left out (gate grounded, off in operation)
REMOVED = (
    Change("XI1", ESD_CELL, ESD_LINE, "", "The device's gate is grounded, so it is off in normal operation."),
)


def apply_changes(cell, changes):
    """A subcircuit's lines with the changes for it applied; each kit line must appear exactly once."""
    lines = list(cell.lines)
    for change in changes:
        if change.subcircuit.lower() != cell.name.lower():
            continue
        hits = [index for index, line in enumerate(lines) if line.strip() == change.kit]
        if len(hits) != 1:
            raise Gpiov2Error(f"{cell.name}: expected the kit line once, found it {len(hits)} times: {change.kit}")
        statement = cell.instance(change.instance)
        if statement.first != hits[0]:
            raise Gpiov2Error(f"{cell.name}: the kit line is not instance {change.instance}: {change.kit}")
        if change.build:
            lines[hits[0]] = change.build
        else:
            # a removed device takes its continuation lines with it
            for index in range(statement.first, statement.first + statement.count):
                lines[index] = "* removed: " + lines[index].strip()
    return lines


def notice(source):
    """The licence comment at the top of the kit file, carried into every copy."""
    lines = []
    for raw in Path(source).read_text(errors="replace").splitlines():
        if not raw.startswith("*"):
            break
        lines.append(raw)
    if not any("SPDX-License-Identifier" in line for line in lines):
        raise Gpiov2Error(f"{source}: no licence comment at the top")
    return lines


def pad_text(cells, changes, source):
    order = closure(cells)
    names = {cell.name.lower() for cell in order}
    for change in changes:
        if change.subcircuit.lower() not in names:
            raise Gpiov2Error(f"change for {change.subcircuit}, which {TOP} does not use")
    parts = [f"* {TOP} and the {len(order) - 1} subcircuits below it, copied from {source}",
             "* by ciwirefit.gpiov2.build; lines changed from the kit are listed in ciwirefit.gpiov2.CHANGES"]
    parts += notice(source) + [""]
    for cell in order:
        parts += apply_changes(cell, changes) + [""]
    return "\n".join(parts)


def build(folder=None, changes=CHANGES, source=None):
    """Write the build copy of the pad hierarchy and the two blocks into folder; return their paths."""
    folder = Path(folder) if folder else default_folder()
    source = Path(source) if source else kit_netlist()
    cells = read_netlist(source)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {"pad": folder / PAD_FILE}
    paths["pad"].write_text(pad_text(cells, changes, source))
    for block in BLOCKS.values():
        paths[block.name] = folder / f"{block.name}.spice"
        paths[block.name].write_text(block_text(cells, block))
    # one file with the pad and its blocks, for the sign-off netlist key
    paths["bench"] = folder / BENCH_FILE
    paths["bench"].write_text("".join(paths[name].read_text() for name in ["pad"] + list(BLOCKS)))
    paths["cell"] = folder / CELL_FILE
    paths["cell"].write_text(cell_text(cells, changes, source))
    return paths


CELL_FILE = "gpiov2_cell.spice"


def cell_text(cells, changes, source):
    """The pad as its two reduced blocks, for signoff's judgement of the pad's Liberty: a subcircuit with the pad's
    name and every port of the pad, which holds the input block on PAD and IN and the OUT block on OUT, and no
    other device. Only the subcircuits that the blocks use are copied."""
    top = lookup(cells, TOP)
    order, seen = [], set()
    for block in BLOCKS.values():
        for part in block.parts:
            for cell in closure(cells, part_cell(cells, part).name):
                if cell.name.lower() not in seen:
                    seen.add(cell.name.lower())
                    order.append(cell)
    parts = [f"* {TOP} as its two reduced blocks, written by ciwirefit.gpiov2.build from {source}",
             "* for signoff's judgement of the pad's own Liberty; lines changed from the kit are listed in "
             "ciwirefit.gpiov2.CHANGES"]
    parts += notice(source) + [""]
    for cell in order:
        parts += apply_changes(cell, changes) + [""]
    for block in BLOCKS.values():
        parts.append(block_text(cells, block))
    parts.append(f".subckt {TOP} {' '.join(top.ports)}")
    for block in BLOCKS.values():
        parts.append(f"X{block.name} {' '.join(block.ports)} {block.name}")
    parts += [f".ends {TOP}", ""]
    return "\n".join(parts)


def default_folder():
    return runs.build_root() / "gpiov2"


# hierarchy

def net_of(cells, path, port, top=TOP):
    """Where a port of the instance at path goes: a pad pin, or an inner net as 'xa.xb.net' (lower case)."""
    chain = [lookup(cells, top)]
    statements = []
    for name in path:
        statement = chain[-1].instance(name)
        child = lookup(cells, statement.cell)
        if len(statement.nodes) != len(child.ports):
            raise Gpiov2Error(f"{name} connects {len(statement.nodes)} nodes to {child.name}, "
                              f"which has {len(child.ports)} ports")
        statements.append(statement)
        chain.append(child)
    net = port
    for depth in range(len(path), 0, -1):
        ports = [entry.lower() for entry in chain[depth].ports]
        if net.lower() not in ports:
            return ".".join([entry.lower() for entry in path[:depth]] + [net.lower()])
        net = statements[depth - 1].nodes[ports.index(net.lower())]
    pins = {entry.lower(): entry for entry in chain[0].ports}
    if net.lower() in pins:
        return pins[net.lower()]
    return net.lower()


def leaves(cells, top=TOP):
    """Every device of the flattened hierarchy as (path, nets), nets named as net_of names them."""
    found = []

    def walk(cell, path, netmap):
        for statement in cell.statements:
            nets = []
            for name in statement.nodes:
                key = name.lower()
                nets.append(netmap.get(key, ".".join([entry.lower() for entry in path] + [key])))
            if statement.cell.lower() in cells:
                child = cells[statement.cell.lower()]
                walk(child, path + (statement.name,), dict(zip([entry.lower() for entry in child.ports], nets)))
            else:
                found.append((path + (statement.name,), nets))

    root = lookup(cells, top)
    walk(root, (), {entry.lower(): entry for entry in root.ports})
    return found


# operating point

# VDDA and VSWITCH sit at VDDIO, as in the voltage maps of the kit's gpiov2 Liberty
SUPPLIES = {
    "VCCD": "vdd", "VCCHIB": "vdd",
    "VDDIO": "vddio", "VDDIO_Q": "vddio", "VDDA": "vddio", "VSWITCH": "vddio",
    "VSSD": "0", "VSSIO": "0", "VSSIO_Q": "0", "VSSA": "0",
}

# pins ending in _H swing to VDDIO (VDDA and VSWITCH sit there too), the others to the core supply
COMMON = {
    "ENABLE_H": "vddio", "HLD_H_N": "vddio", "ENABLE_INP_H": "0",
    "ENABLE_VDDA_H": "vddio", "ENABLE_VSWITCH_H": "vddio", "ENABLE_VDDIO": "vdd",
    "HLD_OVR": "0", "SLOW": "0", "IB_MODE_SEL": "0", "VTRIP_SEL": "0",
    "ANALOG_EN": "0", "ANALOG_SEL": "0", "ANALOG_POL": "0",
    "AMUXBUS_A": "0", "AMUXBUS_B": "0",
    "IN_H": "open", "TIE_HI_ESD": "open", "TIE_LO_ESD": "open",
    "PAD_A_NOESD_H": "open", "PAD_A_ESD_0_H": "open", "PAD_A_ESD_1_H": "open",
}

MODES = {
    # input only (DM 001), CMOS input buffer, PAD driven from outside
    "driver": dict(COMMON, **{"DM[2]": "0", "DM[1]": "0", "DM[0]": "vdd", "OE_N": "vdd", "INP_DIS": "0",
                              "OUT": "0"}),
    # strong push-pull output (DM 110), input buffer off
    "load": dict(COMMON, **{"DM[2]": "vdd", "DM[1]": "vdd", "DM[0]": "0", "OE_N": "0", "INP_DIS": "vdd",
                            "IN": "open"}),
}

# (stimulus pin, its level) and (pin read, its level)
STIMULUS = {"driver": ("PAD", "vddio"), "load": ("OUT", "vdd")}
READ = {"driver": ("IN", "vdd"), "load": ("PAD", "vddio")}


def level(expression, corner):
    values = {"0": 0.0, "vdd": corner.vdd, "vddio": corner.vddio}
    if expression not in values:
        raise Gpiov2Error(f"level {expression!r} is not one of {', '.join(values)}")
    return values[expression]


def pin_plan(mode, corner, ports, modes=None):
    """Every pad pin in a mode: its DC level, or its role as stimulus, read pin or open pin."""
    modes = MODES if modes is None else modes
    if mode not in modes or mode not in STIMULUS:
        raise Gpiov2Error(f"unknown gpiov2 mode {mode!r}; known: {', '.join(sorted(STIMULUS))}")
    table = dict(SUPPLIES, **modes[mode])
    stimulus, read = STIMULUS[mode][0], READ[mode][0]
    plan = {}
    for pin in ports:
        roles = [role for role, present in (("table", pin in table), ("stimulus", pin == stimulus),
                                            ("read", pin == read)) if present]
        if len(roles) != 1:
            what = "no entry" if not roles else f"entries {', '.join(roles)}"
            raise Gpiov2Error(f"{mode} mode: pad pin {pin} has {what} in the operating point")
        if roles[0] != "table":
            plan[pin] = roles[0]
        elif table[pin] == "open":
            plan[pin] = "open"
        else:
            plan[pin] = level(table[pin], corner)
    extra = sorted(set(table) - set(ports))
    if extra:
        raise Gpiov2Error(f"{mode} mode: the operating point names {', '.join(extra)}, which the pad does not have")
    return plan


def liberty_name(corner):
    return (f"{TOP}_{corner.process}_{corner.process}_{kit.temperature_label(corner)}_"
            f"{corner.vdd:.2f}_{corner.vddio:.2f}".replace(".", "v") + ".lib")


def liberty_supplies(corner, path=None):
    """The voltage_map of the kit's gpiov2 Liberty for a corner."""
    if path is None:
        try:
            path = kit.kit_file("libs.ref", "sky130_fd_io", "lib", liberty_name(corner))
        except kit.KitError as error:
            raise Gpiov2Error(f"gpiov2 Liberty for corner {corner.name}: {error}") from None
    path = Path(path)
    if not path.is_file():
        raise Gpiov2Error(f"gpiov2 Liberty missing: {path}")
    header = path.read_text(errors="replace").split("cell (", 1)[0]
    found = {}
    for match in re.finditer(r'voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([-+0-9.eE]+)\s*\)', header):
        found[match.group(1)] = float(match.group(2))
    if not found:
        raise Gpiov2Error(f"{path}: no voltage_map in the library header")
    return found


def check_supplies(corner, path=None):
    """The supply table at a corner must give the voltages of the kit's gpiov2 Liberty."""
    mapped = liberty_supplies(corner, path)
    wrong = []
    for pin, expression in SUPPLIES.items():
        if pin not in mapped:
            raise Gpiov2Error(f"gpiov2 Liberty for {corner.name} has no voltage_map for {pin}")
        value = level(expression, corner)
        if abs(value - mapped[pin]) > 1e-6:
            wrong.append(f"{pin} {value:g} V against {mapped[pin]:g} V")
    if wrong:
        raise Gpiov2Error(f"corner {corner.name}: supplies differ from the gpiov2 Liberty: {'; '.join(wrong)}")
    return mapped


# reduced blocks

@dataclass(frozen=True)
class Part:
    path: tuple
    cell: str
    ties: dict


@dataclass(frozen=True)
class Block:
    name: str
    mode: str
    signals: tuple
    covers: str
    parts: tuple

    @property
    def ports(self):
        return self.signals + BLOCK_SUPPLIES


BLOCK_SUPPLIES = ("VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSSA", "VSSD", "VSSIO", "VSSIO_Q", "VSWITCH")
TIE_TOLERANCE_V = 0.01

# Each tie names the block port a kit port goes to. A control net of the pad goes to the supply
# it sits at in the block's mode; the comparison run reads it from the whole pad to confirm.
BLOCKS = {
    "gpiov2_in_block": Block(
        "gpiov2_in_block", "driver", ("PAD", "IN"), "IN",
        (Part(("Xipath_q0",), "sky130_fd_io__gpiov2_ipath", {
            "PAD": "PAD", "OUT": "IN", "VCCHIB": "VCCHIB", "VDDIO_Q": "VDDIO_Q", "VSSD": "VSSD",
            "DM_H_N[2]": "VDDIO_Q", "DM_H_N[1]": "VDDIO_Q", "DM_H_N[0]": "VSSD",
            "ENABLE_VDDIO_LV": "VCCHIB", "IB_MODE_SEL_H": "VSSD", "IB_MODE_SEL_H_N": "VDDIO_Q",
            "INP_DIS_H_N": "VDDIO_Q", "VTRIP_SEL_H_N": "VDDIO_Q"}),)),
    "gpiov2_out_block": Block(
        "gpiov2_out_block", "load", ("OUT",), "OUT",
        (Part(("Xopath_q0", "Xopath_q0", "Xdatoe_q0", "Xdat_ls_q0"), "sky130_fd_io__gpio_dat_ls", {
            "IN": "OUT", "VCC_IO": "VDDIO", "VGND": "VSSD", "VPWR_KA": "VCCHIB", "RST_H": "VSSD",
            "HLD_H_N": "VDDIO_Q", "SET_H": "VSSD"}),
         Part(("Xamux_q0", "XBBM_logic", "Xamux_lv_decoder_q0"), "sky130_fd_io__gpiov2_amux_decoder", {
             "OUT": "OUT", "VCCD": "VCCD", "VSSD": "VSSD",
             "ANALOG_EN": "VSSD", "ANALOG_POL": "VSSD", "ANALOG_SEL": "VSSD",
             "NGA_PAD_VSWITCH_H": "VSSD", "NGA_PAD_VSWITCH_H_N": "VSWITCH",
             "NGB_PAD_VSWITCH_H": "VSSD", "NGB_PAD_VSWITCH_H_N": "VSWITCH",
             "NMIDA_VCCD_N": "VSSD", "NMIDB_VCCD_N": "VSSD", "PD_VSWITCH_H_N": "VSWITCH",
             "PGA_AMX_VDDA_H_N": "VDDA", "PGB_AMX_VDDA_H_N": "VDDA",
             "PGA_PAD_VDDIOQ_H_N": "VDDIO_Q", "PGB_PAD_VDDIOQ_H_N": "VDDIO_Q", "PU_VDDIOQ_H_N": "VDDIO_Q"}))),
}


def part_cell(cells, part):
    cell = lookup(cells, TOP)
    for name in part.path:
        cell = lookup(cells, cell.instance(name).cell)
    if cell.name.lower() != part.cell.lower():
        raise Gpiov2Error(f"{'/'.join(part.path)} is {cell.name}, not {part.cell}")
    return cell


def control_ties(cells, block):
    """Ties that stand for a control net of the pad, as (part, kit port, pad net, supply)."""
    pad_pins = set(lookup(cells, TOP).ports)
    found = []
    for part in block.parts:
        cell = part_cell(cells, part)
        ports = {port.lower(): port for port in cell.ports}
        for port, target in part.ties.items():
            if port.lower() not in ports:
                raise Gpiov2Error(f"{block.name}: {cell.name} has no port {port}")
            if target not in block.ports:
                raise Gpiov2Error(f"{block.name}: {port} is tied to {target}, which is not a block port")
            net = net_of(cells, part.path, ports[port.lower()])
            if net in block.ports:
                if net != target:
                    raise Gpiov2Error(f"{block.name}: {port} of {cell.name} is on {net} in the pad, "
                                      f"but the block ties it to {target}")
                continue
            if target not in BLOCK_SUPPLIES:
                raise Gpiov2Error(f"{block.name}: control {port} of {cell.name} must go to a supply, not {target}")
            found.append((part, ports[port.lower()], net if net in pad_pins else f"{PAD_INSTANCE}.{net}", target))
        for port in cell.ports:
            if port not in part.ties and cell.directions.get(port.lower()) != "O":
                raise Gpiov2Error(f"{block.name}: input {port} of {cell.name} is neither tied nor an output")
    return found


def check_coverage(cells, block):
    """Every device on the pin the block stands in for must be inside the block."""
    inside = [tuple(name.lower() for name in part.path) for part in block.parts]
    outside = []
    for path, nets in leaves(cells):
        if block.covers in nets:
            lowered = tuple(name.lower() for name in path)
            if not any(lowered[:len(prefix)] == prefix for prefix in inside):
                outside.append("/".join(path))
    if outside:
        raise Gpiov2Error(f"{block.name}: {block.covers} also reaches {', '.join(outside)}")


def block_text(cells, block):
    check_coverage(cells, block)
    control_ties(cells, block)
    lines = [f"* {block.name}: the part of {TOP} that {block.covers} reaches, in {block.mode} mode,",
             "* Control nets are tied to the supplies they sit at. Include the pad hierarchy before this file.",
             f".subckt {block.name} {' '.join(block.ports)}"]
    for part in block.parts:
        cell = part_cell(cells, part)
        instance = part.path[-1]
        nodes = [part.ties.get(port, f"{instance.lower()}_{node(port)}") for port in cell.ports]
        lines.append(f"{instance} {' '.join(nodes)} {cell.name}")
    lines.append(f".ends {block.name}")
    return "\n".join(lines) + "\n"


def block_devices(cells, block):
    return sum(device_count(cells, part.cell) for part in block.parts)


def check_ties(cells, block, values, corner):
    """Control nets of the whole pad against the supplies the block ties them to."""
    rows = []
    wrong = []
    for part, port, net, supply in control_ties(cells, block):
        key = node(net) if "." not in net else net.lower()
        if key not in values:
            raise Gpiov2Error(f"{block.name}: the pad run printed no voltage for {net}")
        expected = level(SUPPLIES[supply], corner)
        rows.append({"port": port, "net": net, "volts": values[key], "supply": supply, "supply_volts": expected})
        if abs(values[key] - expected) > TIE_TOLERANCE_V:
            wrong.append(f"{port} ({net}) at {values[key]:.4g} V, tied to {supply} at {expected:g} V")
    if wrong:
        raise Gpiov2Error(f"{block.name} at {corner.name}: ties differ from the pad: {'; '.join(wrong)}")
    return rows


# decks and runs

START_S = 0.2e-9
RAMP_S = 100e-12
HALF_S = 3e-9
MAX_STEP_S = 2e-12
# The comparison of blocks and whole pad reads both at 5 ps steps, to fit CI: at ss in driver mode 5 ps moved the
# pad's IN delay 0.05 ps from 2 ps, with the block within 0.001 ps of the pad at either step (doc/gpiov2.rst).
COMPARE_STEP_S = 5e-12
CHECK_HALF_S = 10e-9
CHECK_STEP_S = 50e-12
LOAD_F = 20e-15
SETTLE_SHARE = 0.02
EDGES = ("rise", "fall")
PAD_INSTANCE = "xpad"


def node(pin):
    return re.sub(r"\W", "", pin).lower()


def schedule(edges=EDGES, half=HALF_S):
    """Start of each ramp and the stop time. The stimulus starts low, so a fall needs the rise before it."""
    edges = tuple(edges)
    if edges not in (("rise",), EDGES):
        raise Gpiov2Error(f"edges must be ('rise',) or ('rise', 'fall'), not {edges}")
    starts = {"rise": START_S}
    if "fall" in edges:
        starts["fall"] = START_S + RAMP_S + half
    return starts, max(starts.values()) + RAMP_S + half


def stimulus(high, edges=EDGES, half=HALF_S):
    starts, stop = schedule(edges, half)
    points = [(0.0, 0.0), (starts["rise"], 0.0), (starts["rise"] + RAMP_S, high)]
    if "fall" in starts:
        points += [(starts["fall"], high), (starts["fall"] + RAMP_S, 0.0)]
    points.append((stop, points[-1][1]))
    return "pwl(" + " ".join(f"{when:.6g} {value:.6g}" for when, value in points) + ")"


def sources(plan, corner, mode, edges=EDGES, half=HALF_S):
    lines = []
    for pin, value in plan.items():
        if isinstance(value, float):
            lines.append(f"V{node(pin)} {node(pin)} 0 {value:g}")
        elif value == "stimulus":
            lines.append(f"V{node(pin)} {node(pin)} 0 {stimulus(level(STIMULUS[mode][1], corner), edges, half)}")
        elif value == "read" and mode == "driver":
            lines.append(f"Cload {node(pin)} 0 {LOAD_F:g}")
    return lines


def measures(mode, corner, read=True, edges=EDGES, half=HALF_S):
    """Measure lines and names: stimulus charge and 50% crossings per edge, read-pin crossings and plateaus."""
    stimulus_pin, stimulus_level = STIMULUS[mode]
    read_pin, read_level = READ[mode]
    starts, stop = schedule(edges, half)
    ends = {"rise": starts.get("fall", stop), "fall": stop}
    current = f"i(v{node(stimulus_pin)})"
    lines = [f"meas tran charge_rise integ {current} from={starts['rise'] * 0.5:.6g} to={ends['rise']:.6g}"]
    if "fall" in starts:
        lines.append(f"meas tran charge_fall integ {current} from={starts['fall']:.6g} to={stop:.6g}")
    for edge in starts:
        lines.append(f"meas tran stimulus_{edge} when v({node(stimulus_pin)})="
                     f"{level(stimulus_level, corner) / 2:.6g} {edge}=1")
    if read:
        for edge in starts:
            lines.append(f"meas tran read_{edge} when v({node(read_pin)})={level(read_level, corner) / 2:.6g} {edge}=1")
        # read a picosecond early, since ngspice may stop a hair short of the stop time
        readings = {"before": starts["rise"] * 0.9, "high": ends["rise"] - 1e-12}
        if "fall" in starts:
            readings["after"] = stop - 1e-12
        for name, when in readings.items():
            lines.append(f"meas tran read_{name} find v({node(read_pin)}) at={when:.6g}")
    return lines, [line.split()[2] for line in lines]


def deck(title, corner, includes, instance, plan, mode, max_step, read=True, print_op=False, edges=EDGES,
         half=HALF_S, header=None):
    _, stop = schedule(edges, half)
    lines = [f"* {title}"]
    lines += [f".include {Path(header).resolve()}"] if header else kit.corner_includes(corner)
    included = []
    for path in includes:
        if Path(path).resolve() not in included:
            included.append(Path(path).resolve())
    lines += [f".include {path}" for path in included]
    lines += sources(plan, corner, mode, edges, half)
    lines.append(instance)
    lines += [".control", "set noaskquit", "set num_threads=1"]
    if print_op:
        lines += ["op", "print all"]
    lines.append(f"tran 1p {stop:.6g} 0 {max_step:.6g}")
    meas, names = measures(mode, corner, read, edges, half)
    lines += meas + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run_ngspice(path):
    """One batch ngspice session on one thread; its output and wall time."""
    try:
        return spice.run(path, limit_s=SESSION_LIMIT_S)
    except spice.SpiceError as error:
        raise Gpiov2Error(str(error)) from None


VALUE = re.compile(r"^\s*([\w.<>\[\]#]+)\s*=\s*([-+0-9.eE]+)(\s|$)")


def parse(output, expected, source="ngspice"):
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expected if name.lower() not in values]
    if missing:
        raise Gpiov2Error(f"{source}: no value for {', '.join(missing)}")
    return values


def run_pad(mode, corner, folder, paths, modes=None, max_step=MAX_STEP_S, print_op=False, tag="", edges=EDGES,
            required=None, half=HALF_S):
    """The whole pad in a mode behind the stimulus: measured values and the session's wall time."""
    check_supplies(corner)
    cells = read_netlist(paths["pad"])
    ports = lookup(cells, TOP).ports
    plan = pin_plan(mode, corner, ports, modes)
    nodes = [f"open_{node(pin)}" if plan[pin] == "open" else node(pin) for pin in ports]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"pad_{mode}{tag}_{corner.name}.sp"
    text, names = deck(f"{TOP} as {mode} at {corner.name}", corner, [paths["pad"]],
                       f"{PAD_INSTANCE} {' '.join(nodes)} {TOP}", plan, mode, max_step, True, print_op, edges, half,
                       paths.get("header"))
    path.write_text(text)
    output, seconds = run_ngspice(path)
    return parse(output, names if required is None else required, str(path)), seconds


def run_block(block, corner, folder, paths, max_step=MAX_STEP_S, edges=EDGES):
    check_supplies(corner)
    plan = {pin: level(SUPPLIES[pin], corner) for pin in BLOCK_SUPPLIES}
    plan[STIMULUS[block.mode][0]] = "stimulus"
    read = READ[block.mode][0] in block.signals
    if read:
        plan[READ[block.mode][0]] = "read"
    missing = [pin for pin in block.ports if pin not in plan]
    if missing:
        raise Gpiov2Error(f"{block.name}: nothing drives or reads {', '.join(missing)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{block.name}_{corner.name}.sp"
    instance = f"Xblock {' '.join(node(pin) for pin in block.ports)} {block.name}"
    text, names = deck(f"{block.name} at {corner.name}", corner, [paths["pad"], paths[block.name]], instance,
                       plan, block.mode, max_step, read, edges=edges, header=paths.get("header"))
    path.write_text(text)
    output, seconds = run_ngspice(path)
    return parse(output, names, str(path)), seconds


# checks and comparisons

LIMIT_SHARE = 0.1


def plateaus(mode, corner, values):
    """Read-pin voltage before the rise, at the end of the high plateau and at the end (if there is a fall)."""
    return {"before": values["read_before"], "high": values["read_high"], "after": values.get("read_after"),
            "rail": level(READ[mode][1], corner)}


def check_mode(mode, corner, folder=None, modes=None, paths=None):
    """Run the whole pad in a mode and confirm the read pin follows the stimulus low, high and low."""
    folder = Path(folder) if folder else default_folder() / "check"
    paths = paths or build(folder)
    # PAD follows OUT only after about 2.5 ns at ss, so the check holds each level for 10 ns. A pad
    # out of its mode may never cross 50%, so only the plateaus are required.
    values, seconds = run_pad(mode, corner, folder, paths, modes, CHECK_STEP_S, tag="_check",
                              required=("read_before", "read_high", "read_after"), half=CHECK_HALF_S)
    reading = plateaus(mode, corner, values)
    stimulus_pin, read_pin = STIMULUS[mode][0], READ[mode][0]
    low, high = 0.1 * reading["rail"], 0.9 * reading["rail"]
    faults = []
    for name, value in (("low", reading["before"]), ("low again", reading["after"])):
        if not value <= low:
            faults.append(f"{read_pin} at {value:.3g} V with {stimulus_pin} {name}, at most {low:.3g} V expected")
    if not reading["high"] >= high:
        faults.append(f"{read_pin} at {reading['high']:.3g} V with {stimulus_pin} high, "
                      f"at least {high:.3g} V expected")
    if faults:
        raise Gpiov2Error(f"gpiov2 is not in {mode} mode at {corner.name}: {'; '.join(faults)}")
    return dict(reading, seconds=seconds)


def limits():
    """A tenth of the bench's accuracy bound (heldout_bound_pct, heldout_bound_ps), as (percent, picoseconds)."""
    return (LIMIT_SHARE * float(kit.limits_var("heldout_bound_pct")),
            LIMIT_SHARE * float(kit.limits_var("heldout_bound_ps")))


def delay_limit(pad, percent, picoseconds):
    return max(percent / 100 * abs(pad), picoseconds * 1e-12)


def charge_limit(pad, percent):
    return percent / 100 * abs(pad)


def delays(mode, corner, values, where, half=HALF_S):
    """Stimulus 50% to read-pin 50% per edge, once the read pin has settled on every plateau."""
    reading = plateaus(mode, corner, values)
    rail = reading["rail"]
    settled = reading["before"] <= SETTLE_SHARE * rail and reading["high"] >= (1 - SETTLE_SHARE) * rail
    if reading["after"] is not None:
        settled = settled and reading["after"] <= SETTLE_SHARE * rail
    if not settled:
        after = "" if reading["after"] is None else f", after {reading['after']:.3g} V"
        raise Gpiov2Error(f"{where}: {READ[mode][0]} did not settle within {half * 1e9:g} ns "
                          f"(before {reading['before']:.3g} V, high {reading['high']:.3g} V{after}, rail {rail:g} V)")
    return {edge: values[f"read_{edge}"] - values[f"stimulus_{edge}"] for edge in EDGES if f"read_{edge}" in values}


def charges(values, where):
    """Charge the stimulus puts into its pin on the rise, and takes back on the fall."""
    found = {"rise": -values["charge_rise"]}
    if "charge_fall" in values:
        found["fall"] = values["charge_fall"]
    for edge, charge in found.items():
        if not charge > 0:
            raise Gpiov2Error(f"{where}: no {edge} charge into the stimulus pin ({charge:.3g} C)")
    return found


def row(corner, block, figure, edge, pad, reduced, limit):
    difference = reduced - pad
    return {"corner": corner.name, "block": block, "figure": figure, "edge": edge, "pad": pad, "block_value": reduced,
            "difference": difference, "limit": limit, "within": abs(difference) <= limit}


def compare(corner, folder=None, paths=None, blocks=None, edges=EDGES):
    """Each block against the whole pad at one corner: IN delay (s) or OUT charge (C) per edge, and run times."""
    folder = Path(folder) if folder else default_folder() / "compare"
    paths = paths or build(folder)
    cells = read_netlist(paths["pad"])
    percent, picoseconds = limits()
    rows, seconds, ties = [], {}, {}
    for block in (blocks or BLOCKS.values()):
        pad_values, seconds[f"pad_{block.mode}"] = run_pad(block.mode, corner, folder, paths, print_op=True,
                                                           edges=edges, max_step=COMPARE_STEP_S)
        ties[block.name] = check_ties(cells, block, pad_values, corner)
        block_values, seconds[block.name] = run_block(block, corner, folder, paths, edges=edges,
                                                      max_step=COMPARE_STEP_S)
        where = f"{corner.name}, {block.mode}"
        if READ[block.mode][0] in block.signals:
            pad = delays(block.mode, corner, pad_values, f"whole pad ({where})")
            reduced = delays(block.mode, corner, block_values, f"{block.name} ({where})")
            for edge in pad:
                limit = delay_limit(pad[edge], percent, picoseconds)
                rows.append(row(corner, block.name, "delay", edge, pad[edge], reduced[edge], limit))
        else:
            pad = charges(pad_values, f"whole pad ({where})")
            reduced = charges(block_values, f"{block.name} ({where})")
            for edge in pad:
                limit = charge_limit(pad[edge], percent)
                rows.append(row(corner, block.name, "charge", edge, pad[edge], reduced[edge], limit))
    return {"corner": corner.name, "rows": rows, "seconds": seconds, "ties": ties}


def esd_effect(corner, folder=None):
    """IN delay of the whole pad with the ESD device drawn as a regular nfet and with it removed."""
    folder = Path(folder) if folder else default_folder() / "esd"
    results = {}
    for name, changes in (("nfet", CHANGES), ("removed", REMOVED)):
        paths = build(folder / name, changes)
        values, seconds = run_pad("driver", corner, folder / name, paths)
        results[name] = dict(delays("driver", corner, values, f"whole pad, ESD device {name}"), seconds=seconds)
    results["difference"] = {edge: results["removed"][edge] - results["nfet"][edge] for edge in EDGES}
    return results


# sign-off bench

def sign_off_bench():
    """The block-against-pad comparison inside signoff, on its header and netlist, printing shares of the limit."""
    try:
        names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise Gpiov2Error(f"{', '.join(missing)} not set; this runs inside signoff")
        corner = kit.corner(os.environ["SIGNOFF_CORNER"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        # the sign-off netlist includes the pad's file, and the reader needs the subcircuits themselves
        netlist = folder / "netlist.spice"
        netlist.write_text(kit.netlist_text(os.environ["SIGNOFF_NETLIST"]))
        paths = {"pad": netlist, "header": Path(os.environ["SIGNOFF_HEADER"])}
        paths.update({name: netlist for name in BLOCKS})
        result = compare(corner, folder, paths)
    except (Gpiov2Error, kit.KitError) as error:
        print(f"gpiov2 bench: {error}", file=sys.stderr)
        return 1
    for entry in result["rows"]:
        scale, unit = (1e12, "ps") if entry["figure"] == "delay" else (1e15, "fC")
        print(f"# {entry['block']} {entry['figure']} {entry['edge']}: pad {entry['pad'] * scale:.4f} {unit}, "
              f"block {entry['block_value'] * scale:.4f} {unit}")
        print(f"{entry['block']}_{entry['figure']}_{entry['edge']}_of_limit = {abs(entry['difference']) / entry['limit']:.6g}")
    print("# seconds: " + ", ".join(f"{key} {value:.1f}" for key, value in result["seconds"].items()))
    return 0


# command line

def main(argv=None):
    try:
        return run_action(argv)
    except OSError as error:
        print(f"python3 -m ciwirefit.gpiov2: {error.filename or 'output'}: {runs.cause(error)}", file=sys.stderr)
        return 1
    except Exception as error:
        if type(error).__module__.startswith("ciwirefit."):
            print(f"python3 -m ciwirefit.gpiov2: {error}", file=sys.stderr)
            return 1
        raise


def run_action(argv=None):
    import argparse
    import json

    parser = argparse.ArgumentParser(prog="python3 -m ciwirefit.gpiov2", description=__doc__)
    parser.add_argument("action", choices=("build", "check", "compare", "esd", "bench"))
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--folder", type=Path, default=None)
    options = parser.parse_args(argv)
    folder = options.folder or default_folder()
    status = 0

    if options.action == "build":
        for name, path in build(folder).items():
            print(f"{name}: {path}")
        return 0

    if options.action == "bench":
        return sign_off_bench()

    for name in options.corners:
        corner = kit.corner(name)
        if options.action == "check":
            for mode in MODES:
                reading = check_mode(mode, corner, folder / "check" / name)
                print(f"{name} {mode}: {READ[mode][0]} {reading['before']:.3g} / {reading['high']:.3g} / "
                      f"{reading['after']:.3g} V ({reading['seconds']:.0f} s)")
        elif options.action == "compare":
            result = compare(corner, folder / "compare" / name)
            (folder / "compare" / name / "compare.json").write_text(json.dumps(result, indent=1, default=str))
            for entry in result["rows"]:
                scale, unit = (1e12, "ps") if entry["figure"] == "delay" else (1e15, "fC")
                print(f"{name} {entry['block']} {entry['figure']} {entry['edge']}: pad {entry['pad'] * scale:.4f} {unit}, "
                      f"block {entry['block_value'] * scale:.4f} {unit}, difference {entry['difference'] * scale:+.4f} "
                      f"(limit {entry['limit'] * scale:.4f}) {'within' if entry['within'] else 'OUTSIDE'}")
                if not entry["within"]:
                    status = 1
            print(f"{name} seconds: " + ", ".join(f"{key} {value:.1f}" for key, value in result["seconds"].items()))
        else:
            result = esd_effect(corner, folder / "esd" / name)
            (folder / "esd" / name / "esd.json").write_text(json.dumps(result, indent=1))
            for edge in EDGES:
                print(f"{name} {edge}: nfet {result['nfet'][edge] * 1e12:.3f} ps, removed "
                      f"{result['removed'][edge] * 1e12:.3f} ps, difference {result['difference'][edge] * 1e12:+.3f} ps")
    return status


if __name__ == "__main__":
    # the package's own copy of this module, whose error classes main knows
    from ciwirefit import gpiov2
    raise SystemExit(gpiov2.main())
