"""A SPEF read back in OpenSTA on a path of driver, net and load, and what OpenSTA made of the net."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..cells import pathcell_library
from ..kits import kit
from ..kits.pins import DRIVERS, EDGES, LOADS, PinError, check_sensitised
from ..run.tools import ToolError, run_tool
from .spef import SLEW_PS, SpefError, check_names

SCRIPT = kit.ROOT / "scripts" / "read_spef.tcl"
STA_LIMIT_S = 120


@dataclass
class ReadBack:
    """What OpenSTA made of the net: wire capacitance (least and greatest, F), and per edge the Elmore delay
    from its reduction and the wire delay from its arrivals (s)."""
    wire_capacitance: tuple
    elmore: dict
    wire_delay: dict
    log: Path


def path_verilog(driver, load, net, design, liberty):
    """A design of the driver, the net and the load, with the load's side inputs at the bench's levels."""
    if driver.port and load.port:
        raise SpefError("a net between two ports has no cell for OpenSTA to time")
    check_names(driver, load, net, design)
    taken = {net} | {pin.instance for pin in (driver, load) if not pin.port}
    inputs = [net if driver.port else unused("in", taken)]
    outputs = [net if load.port else unused("out", taken)]
    body = []
    if not driver.port:
        cell = DRIVERS[driver.cell]
        body.append(f"  {driver.cell} {driver.instance} (.{cell.input}({inputs[0]}), .{cell.output}({net}));")
    if not load.port:
        side = dict(LOADS[(load.cell, load.name)].side)
        try:
            output = check_sensitised(load.cell, load.name, side, liberty)
        except PinError as error:
            raise SpefError(f"{liberty}: {error}") from None
        connections = [f".{load.name}({net})"] + [f".{name}(1'b{value})" for name, value in side.items()]
        body.append(f"  {load.cell} {load.instance} ({', '.join(connections + [f'.{output}({outputs[0]})'])});")
    wires = [] if driver.port or load.port else [f"  wire {net};"]
    return "\n".join([f"module {design} ({', '.join(inputs + outputs)});",
                      *[f"  input {name};" for name in inputs], *[f"  output {name};" for name in outputs],
                      *wires, *body, "endmodule", ""])


def unused(name, taken):
    """name, or name followed by the least count that makes it free."""
    found, count = name, 0
    while found in taken:
        count += 1
        found = f"{name}{count}"
    return found


def read_back(spef, driver, load, net, folder, liberty=None, design="path", slew_ps=SLEW_PS):
    """Read a SPEF into OpenSTA on a path of driver, net and load, and give what it made of the net.

    Any Error or Warning line fails, and so does a driver pin whose net OpenSTA lists as unannotated or
    partly annotated.
    """
    spef = Path(spef)
    if not spef.is_file():
        raise SpefError(f"SPEF missing: {spef}")
    liberty = Path(liberty) if liberty else pathcell_library.sample_path()
    if not liberty.is_file():
        raise SpefError(f"Liberty missing: {liberty}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{design}.v"
    netlist.write_text(path_verilog(driver, load, net, design, liberty))
    env = dict(os.environ, SPEF_LIBERTY=str(liberty.resolve()), SPEF_NETLIST=str(netlist.resolve()),
               SPEF_TOP=design, SPEF_FILE=str(spef.resolve()), SPEF_NET=net, SPEF_DRIVER=driver.path,
               SPEF_LOAD=load.path, SPEF_LOAD_PORT="1" if load.port else "0", SPEF_SLEW_PS=f"{slew_ps:g}")
    try:
        code, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], folder, STA_LIMIT_S,
                                "OpenSTA read-back", env, log=folder / "opensta.log")
    except ToolError as error:
        raise SpefError(str(error)) from None
    trouble = [line.strip() for line in output.splitlines() if re.match(r"\s*(Error|Warning)", line)]
    if code != 0 or trouble:
        raise SpefError(f"OpenSTA on {spef}: {'; '.join(trouble[:3]) or 'exit ' + str(code)}")
    return parse_read_back(output, driver, load, net, folder / "opensta.log")


def unannotated(output):
    """Driver pins that report_parasitic_annotation lists as unannotated or partly annotated."""
    counts = re.findall(r"^Found \d+ (unannotated|partially unannotated) drivers\.$", output, re.M)
    if counts != ["unannotated", "partially unannotated"]:
        raise SpefError("OpenSTA printed no parasitic annotation report")
    listed, inside = [], False
    for line in output.splitlines():
        if re.match(r"^Found \d+ (unannotated|partially unannotated) drivers\.$", line):
            inside = True
        elif inside and line.startswith("  "):
            # a load pin under a partly annotated driver
            continue
        elif inside and line.startswith(" "):
            listed.append(line.strip())
        else:
            inside = False
    return listed


def capacitance_range(text):
    """A capacitance as report_net prints it, one value or least-greatest, in fF."""
    match = re.fullmatch(r"([0-9.eE+]+)(?:-([0-9.eE+]+))?", text.strip())
    if not match:
        raise SpefError(f"cannot read the capacitance {text.strip()!r}")
    values = [float(value) for value in match.groups() if value is not None]
    return min(values), max(values)


def parse_read_back(output, driver, load, net, log):
    if "READ_SPEF DONE" not in output.splitlines():
        raise SpefError(f"OpenSTA stopped before the end of its read-back ({log})")
    listed = unannotated(output)
    if driver.path in listed:
        raise SpefError(f"OpenSTA left the net of driver {driver.path} unannotated or partly annotated")
    match = re.search(rf"^Net {re.escape(net)}$.*?^ Wire capacitance: (\S+)$", output, re.M | re.S)
    if not match:
        raise SpefError(f"OpenSTA printed no wire capacitance for net {net}")
    low, high = capacitance_range(match.group(1))
    if not low > 0.0:
        raise SpefError(f"OpenSTA gives net {net} no wire capacitance")

    elmore, arrivals = {}, {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in ("ELMORE", "ARRIVAL"):
            continue
        try:
            if words[0] == "ELMORE" and len(words) == 3:
                elmore[words[1]] = float(words[2])
            elif words[0] == "ARRIVAL" and len(words) == 4:
                arrivals.setdefault(words[1], {})[words[2]] = float(words[3]) * 1e-12
            else:
                raise ValueError
        except ValueError:
            raise SpefError(f"cannot read OpenSTA's line: {line.strip()}") from None
    delays = {}
    for edge in EDGES:
        if not elmore.get(edge, 0.0) > 0.0:
            raise SpefError(f"OpenSTA found no Elmore delay from {driver.path} to {load.path} ({edge})")
        points = arrivals.get(edge, {})
        if driver.path not in points or load.path not in points:
            raise SpefError(f"OpenSTA timed no {edge} path from {driver.path} to {load.path}")
        delays[edge] = points[load.path] - points[driver.path]
        if not delays[edge] > 0.0:
            raise SpefError(f"OpenSTA gives the {edge} wire delay from {driver.path} to {load.path} as "
                            f"{delays[edge] * 1e12:.6g} ps")
    return ReadBack((low * 1e-15, high * 1e-15), elmore, delays, log)
