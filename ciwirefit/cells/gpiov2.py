"""The pad: its build netlist, operating point and reduced blocks."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kits import kit, liberty
from ..run import folders

PAD = kit.KIT["pad"]
TOP = PAD["cell"]
PAD_FILE = f"{TOP}.spice"
BENCH_FILE = "gpiov2_bench.spice"
PRIMITIVE_PREFIX = PAD["devices"]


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
        return kit.described_file(kit.KIT.library("io")["spice"])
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


# The one change is the ESD device of the input path, whose model ngspice cannot bin at its width.
CHANGES = tuple(Change(entry["instance"], entry["subcircuit"], entry["kit"], entry["build"], entry["reason"])
                for entry in PAD["changes"])
ESD_LINE = CHANGES[0].kit
ESD_CELL = CHANGES[0].subcircuit

# the alternative we measured against, with the device left out (gate grounded, off in operation)
REMOVED = (
    Change(CHANGES[0].instance, ESD_CELL, ESD_LINE, "", "The device's gate is grounded, so it is off in normal operation."),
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
    return folders.build_root() / "gpiov2"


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


def liberty_supplies(corner, path=None):
    """The voltage_map of the kit's gpiov2 Liberty for a corner."""
    if path is None:
        try:
            path = liberty.liberty_path(corner, "io")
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
        (Part(("Xipath_q0",), PAD["input_path"], {
            "PAD": "PAD", "OUT": "IN", "VCCHIB": "VCCHIB", "VDDIO_Q": "VDDIO_Q", "VSSD": "VSSD",
            "DM_H_N[2]": "VDDIO_Q", "DM_H_N[1]": "VDDIO_Q", "DM_H_N[0]": "VSSD",
            "ENABLE_VDDIO_LV": "VCCHIB", "IB_MODE_SEL_H": "VSSD", "IB_MODE_SEL_H_N": "VDDIO_Q",
            "INP_DIS_H_N": "VDDIO_Q", "VTRIP_SEL_H_N": "VDDIO_Q"}),)),
    "gpiov2_out_block": Block(
        "gpiov2_out_block", "load", ("OUT",), "OUT",
        (Part(("Xopath_q0", "Xopath_q0", "Xdatoe_q0", "Xdat_ls_q0"), PAD["output_latch"], {
            "IN": "OUT", "VCC_IO": "VDDIO", "VGND": "VSSD", "VPWR_KA": "VCCHIB", "RST_H": "VSSD",
            "HLD_H_N": "VDDIO_Q", "SET_H": "VSSD"}),
         Part(("Xamux_q0", "XBBM_logic", "Xamux_lv_decoder_q0"), PAD["analog_decoder"], {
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


PAD_INSTANCE = "xpad"


def node(pin):
    return re.sub(r"\W", "", pin).lower()
