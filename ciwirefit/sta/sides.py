"""OpenSTA on each side state's timing group of a path-cell Liberty, with its side inputs tied to constants."""

import re
from dataclasses import dataclass
from pathlib import Path

from ..cells.pathcell_library import OUT, library_path
from ..cells.pathcells import CAPACITANCE_SLEW_S, EDGES, PS, PathcellError, flip
from ..kits import kit, liberty
from ..run.tools import ToolError, run_tool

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
    library = liberty.read_library(path, PathcellError)
    try:
        time_unit = liberty.unit_size("time_unit", library.get("time_unit"))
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
        code, output = run_tool(["sta", "-no_init", "-exit", "sides.tcl"], workdir, STA_LIMIT_S, "OpenSTA",
                                log=workdir / "sides.log", missing="sta (OpenSTA) is not on PATH")
    except ToolError as error:
        raise PathcellError(str(error)) from None
    trouble = [line for line in output.splitlines() if re.match(r"\s*(Error|Warning)", line)]
    if code != 0 or trouble:
        raise PathcellError(f"OpenSTA failed on {path}: {'; '.join(trouble[:3]) or 'exit ' + str(code)}")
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


def sides_report(corners, out=None):
    out = Path(out) if out else kit.ROOT / OUT
    for corner in corners:
        found = side_check(library_path(out, corner), out / corner / "sides")
        for group, edge, to, value in found:
            print(f"{corner} {group.cell} {group.pin} {edge} to {group.output} {to} with {group.when}: "
                  f"{value * group.time_unit / PS:.2f} ps from its own group")
    return 0
