"""Dense RC netlists of the open, the test structure and the bare line."""

import json
import math
from pathlib import Path

from ..kits import kit
from .geometry import MAX_SECTION_UM

SECTIONS = 64
CAPS_FILE = "caps.json"


class DensifyError(ValueError):
    pass


def port_caps(extraction, what):
    """Capacitance to substrate on the nodes of p1 and p2, and their coupling if separate."""
    try:
        nodes = extraction["nodes"]
        ports = extraction["ports"]
        coupling = extraction.get("coupling", {})
    except (KeyError, TypeError):
        raise DensifyError(f"{what}: extraction has no nodes or ports") from None
    for port in ("p1", "p2"):
        if port not in ports or ports[port] not in nodes:
            raise DensifyError(f"{what}: no capacitance for {port}")
    return nodes, ports, coupling


def number(value):
    return f"{value:.12g}"


def pad_coupling(ports, coupling):
    return coupling.get(" ".join(sorted((ports["p1"], ports["p2"]))), 0.0)


def pad_elements(nodes, ports, coupling):
    lines = [f"Cpad1 p1 sub {number(nodes[ports['p1']])}",
             f"Cpad2 p2 sub {number(nodes[ports['p2']])}"]
    mutual = pad_coupling(ports, coupling)
    if mutual > 0:
        lines.append(f"Cpads p1 p2 {number(mutual)}")
    return lines


def sections(length):
    """SECTIONS for every 800 um of the line or part of it, so a long line is as finely cut as a training line."""
    return SECTIONS * max(1, math.ceil(length / MAX_SECTION_UM - 1e-9))


def section_elements(line, c_line, count=None):
    count = count or sections(line.length)
    resistor = kit.layer(line.layer).resistor
    names = ["p1"] + [f"n{k}" for k in range(1, count)] + ["p2"]
    piece = line.length / count
    lines = []
    for k in range(1, count + 1):
        lines.append(f"R{k} {names[k - 1]} {names[k]} {resistor} w={number(line.width)} l={number(piece)}")

    # half a share at each end, so the ladder is symmetric
    for k, name in enumerate(names):
        share = c_line / (2 * count) if k in (0, count) else c_line / count
        lines.append(f"C{k} {name} sub {number(share)}")
    return lines


def write_subckt(path, name, title, elements):
    # The kit sets .option scale=1.0u, so w and l are bare numbers in um.
    text = [f"* {title}", f".subckt {name} p1 p2 sub"] + elements + [f".ends {name}", ""]
    Path(path).write_text("\n".join(text))
    return path


def bare_capacitance(line, bare_extraction, style):
    """Capacitance to substrate of the line drawn alone, which must be one node joining p1 and p2."""
    nodes, ports, _ = port_caps(bare_extraction, f"{line.name} bare")
    if ports["p1"] != ports["p2"] or set(nodes) != {ports["p1"]}:
        raise DensifyError(f"{line.name}: the bare line is not one node joining p1 and p2 (nodes {sorted(nodes)})")
    if bare_extraction.get("style") != style:
        raise DensifyError(f"{line.name}: bare style {bare_extraction.get('style')} and test style {style} differ")
    return nodes[ports["p1"]]


def densify(line, open_extraction, test_extraction, bare_extraction, folder):
    """Write open.spice, test.spice, line.spice, bare.spice and caps.json for one line into folder.

    line.spice carries the test structure's capacitance less the open's, the Y-fit's input;
    bare.spice carries the capacitance of the line drawn alone, the timing and DC reference.
    """
    open_nodes, open_ports, open_coupling = port_caps(open_extraction, f"{line.open_name} open")
    if open_ports["p1"] == open_ports["p2"]:
        raise DensifyError(f"{line.open_name}: p1 and p2 of the open are one node")
    test_nodes, test_ports, _ = port_caps(test_extraction, f"{line.name} test")
    if test_ports["p1"] != test_ports["p2"]:
        raise DensifyError(f"{line.name}: the line does not join p1 and p2 in the test structure")
    if set(open_nodes) != {open_ports["p1"], open_ports["p2"]} or set(test_nodes) != {test_ports["p1"]}:
        raise DensifyError(f"{line.name}: extraction has nodes besides the pads and the line "
                           f"(open {sorted(open_nodes)}, test {sorted(test_nodes)})")
    if open_extraction.get("style") != test_extraction.get("style"):
        raise DensifyError(f"{line.name}: open style {open_extraction.get('style')} "
                           f"and test style {test_extraction.get('style')} differ")

    # Only capacitance to substrate is compared, because the pads' mutual
    # capacitance in the open has no counterpart once the line joins them.
    c_test = sum(test_nodes.values())
    c_open = sum(open_nodes.values())
    c_line = c_test - c_open
    if not c_line > 0:
        raise DensifyError(f"{line.name}: line capacitance {c_line:.6g} F is not positive "
                           f"(test {c_test:.6g} F, open {c_open:.6g} F)")

    c_bare = bare_capacitance(line, bare_extraction, test_extraction.get("style"))
    if not c_bare > c_line:
        raise DensifyError(f"{line.name}: the bare line's capacitance {c_bare:.6g} F is not above the "
                           f"de-embedded line's {c_line:.6g} F, so its two ends carry no fringe")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pads = pad_elements(open_nodes, open_ports, open_coupling)
    ladder = section_elements(line, c_line)
    style = test_extraction.get("style")
    write_subckt(folder / "open.spice", "open", f"open pads of {line.name}, style {style}", pads)
    write_subckt(folder / "test.spice", "test", f"test structure {line.name}, style {style}", pads + ladder)
    count = sections(line.length)
    write_subckt(folder / "line.spice", "line", f"line {line.name} in {count} sections, style {style}", ladder)
    write_subckt(folder / "bare.spice", "bare", f"bare line {line.name} in {count} sections, style {style}",
                 section_elements(line, c_bare))

    caps = {
        "layer": line.layer,
        "length": line.length,
        "width": line.width,
        "sections": count,
        "style": style,
        "C_test": c_test,
        "C_open": c_open,
        "C_pad1": open_nodes[open_ports["p1"]],
        "C_pad2": open_nodes[open_ports["p2"]],
        "C_pads": pad_coupling(open_ports, open_coupling),
        "C_line": c_line,
        "C_bare": c_bare,
    }
    (folder / CAPS_FILE).write_text(json.dumps(caps, indent=2) + "\n")
    return caps


def densify_bare(line, bare_extraction, style, folder, count=None):
    """bare.spice and caps.json of a line that is timed only, from its bare extraction alone."""
    c_bare = bare_capacitance(line, bare_extraction, style)
    if not c_bare > 0:
        raise DensifyError(f"{line.name}: the bare line's capacitance {c_bare:.6g} F is not positive")
    count = count or sections(line.length)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_subckt(folder / "bare.spice", "bare", f"bare line {line.name} in {count} sections, style {style}",
                 section_elements(line, c_bare, count))
    caps = {"layer": line.layer, "length": line.length, "width": line.width, "sections": count, "style": style,
            "C_bare": c_bare}
    (folder / CAPS_FILE).write_text(json.dumps(caps, indent=2) + "\n")
    return caps


def read_caps(folder):
    path = Path(folder) / CAPS_FILE
    if not path.is_file():
        raise DensifyError(f"capacitance file missing: {path}")
    try:
        caps = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DensifyError(f"{path}: not JSON ({error})") from None
    keys = ("layer", "length", "width", "sections", "C_test", "C_open", "C_pad1", "C_pad2", "C_line", "C_bare")
    missing = [key for key in keys if key not in caps]
    if missing:
        raise DensifyError(f"{path}: no {', '.join(missing)}")
    for key in ("C_line", "C_bare"):
        if not isinstance(caps[key], (int, float)) or not caps[key] > 0:
            raise DensifyError(f"{path}: {key} {caps[key]!r} is not positive")
    return caps
