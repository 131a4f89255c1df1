"""The path-cell Liberty: timing groups, the library text of a corner, its grid and its build."""

import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..kits import kit, liberty
from ..kits.kit import KIT
from ..run import figures, folders, jobs
from .pathcells import (CAPACITANCE_SLEW_S, CELLS, EDGES, FF, PG_PINS, PS, PathcellError, characterise, job_order,
                        lef_areas, spec, states, vectors)

LIBRARY = "ciwirefit_pathcells"

# signoff's arc bound (arc_error_pct and arc_error_ps)
BOUND_PCT = 5.0
BOUND_PS = 2.0
# Side states whose delays lie within this share of the bound of each other at every point share one group,
# which holds the slowest of them; the others get a group each, with its full when.
SAME_SHARE = 0.25


def bound(value):
    return figures.bound(value, BOUND_PCT, BOUND_PS)


@dataclass
class Group:
    """A timing group: its pin, sense, when (None for all allowed states) and the states its tables hold."""
    pin: str
    sense: str
    when: str
    states: tuple


def same_delays(tables):
    """Whether several states' delay tables agree within SAME_SHARE of the bound at every point and edge."""
    for point in tables[0]:
        for edge in EDGES:
            delays = [table[point][edge].delay for table in tables]
            if max(delays) - min(delays) > SAME_SHARE * bound(max(delays)):
                return False
    return True


def slowest(tables):
    """Per point and edge, the figures of the state with the longest delay; the first of equals wins."""
    return {point: {edge: figures.worst([table[point][edge] for table in tables], lambda entry: entry.delay)
                    for edge in EDGES} for point in tables[0]}


def timing_groups(cell, results):
    """The timing groups of a cell and the figures each holds, per point and input edge."""
    found = []
    every = states(cell)
    for pin in spec(cell).inputs:
        mine = [state for state in every if state.pin == pin]
        tables = [results[state.name] for state in mine]
        if len(mine) == 1:
            found.append((Group(pin, mine[0].sense, None, tuple(mine)), tables[0]))
        elif len({state.sense for state in mine}) == 1 and same_delays(tables):
            found.append((Group(pin, mine[0].sense, None, tuple(mine)), slowest(tables)))
        else:
            found += [(Group(pin, state.sense, state.when, (state,)), table) for state, table in zip(mine, tables)]
    return found


def pin_capacitance(cell, results, slews, loads):
    """Rise and fall capacitance of every input, charge over swing at the lightest load and the grid slew nearest
    the bench ramp, averaged over the pin's states."""
    slew = min(slews, key=lambda value: abs(value - CAPACITANCE_SLEW_S))
    found = {}
    for pin in spec(cell).inputs:
        mine = [state for state in states(cell) if state.pin == pin]
        found[pin] = {edge: sum(results[state.name][(slew, loads[0])][edge].charge for state in mine) / len(mine)
                      for edge in EDGES}
    return found


# Liberty

def when_text(vector, inputs):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(inputs, vector))


def number_text(value):
    return f"{value:.6g}"


def index_text(values, scale):
    return '"' + ", ".join(number_text(value / scale) for value in values) + '"'


def table_text(kind, template, rows, scale, indent):
    body = (",\n" + indent + "       ").join('"' + ", ".join(number_text(value / scale) for value in row) + '"'
                                           for row in rows)
    return [f"{indent}{kind} ({template}) {{", f"{indent}    values ({body});", f"{indent}}}"]


def grid(table, slews, loads, edge, what):
    """A table's values by output edge: rows over the slew index, columns over the load index."""
    rows = []
    for slew in slews:
        row = []
        for load in loads:
            found = [entry for entry in table[(slew, load)].values() if entry.output == edge]
            if len(found) != 1:
                raise PathcellError(f"point {slew / PS:.4g} ps, {load / FF:.4g} fF has {len(found)} {edge} outputs")
            row.append(getattr(found[0], what))
        rows.append(row)
    return rows


def cell_text(characterised, area, units, vdd):
    cell = characterised.cell
    cell_spec = spec(cell)
    slews, loads, results = characterised.slews, characterised.loads, characterised.results
    time_unit = units["time_unit"][1]
    cap_unit = units["capacitive_load_unit"][1]
    energy_unit = cap_unit * units["voltage_unit"][1] ** 2
    leak_unit = units["leakage_power_unit"][1]
    short = KIT.short_name(cell)
    delay_template, power_template = f"delay_{short}", f"energy_{short}"

    lines = [f"    cell ({cell}) {{", f"        area : {area:.6g};"]
    leakage = characterised.leakage
    lines.append(f"        cell_leakage_power : {number_text(sum(leakage) / len(leakage) / leak_unit)};")
    for vector, watts in zip(vectors(cell), leakage):
        lines += ["        leakage_power () {", f'            when : "{when_text(vector, cell_spec.inputs)}";',
                  f"            value : {number_text(watts / leak_unit)};", "        }"]
    for name, kind in PG_PINS:
        lines += [f"        pg_pin ({name}) {{", f"            pg_type : {kind};", f"            voltage_name : {name};"]
        if kind in ("nwell", "pwell"):
            lines.append("            physical_connection : device_layer;")
        lines.append("        }")
    for pin, charge in pin_capacitance(cell, results, slews, loads).items():
        rise, fall = (charge[edge] / vdd / cap_unit for edge in EDGES)
        lines += [f"        pin ({pin}) {{", "            direction : input;",
                  f"            capacitance : {number_text((rise + fall) / 2)};",
                  f"            rise_capacitance : {number_text(rise)};",
                  f"            fall_capacitance : {number_text(fall)};",
                  "            related_ground_pin : VGND;", "            related_power_pin : VPWR;", "        }"]

    lines += [f"        pin ({cell_spec.output}) {{", "            direction : output;",
              f'            function : "{cell_spec.function}";',
              f"            max_capacitance : {number_text(loads[-1] / cap_unit)};",
              "            related_ground_pin : VGND;", "            related_power_pin : VPWR;"]
    for group, table in timing_groups(cell, results):
        lines += ["            timing () {", f'                related_pin : "{group.pin}";',
                  f"                timing_sense : {group.sense};", "                timing_type : combinational;"]
        if group.when:
            lines += [f'                when : "{group.when}";', f'                sdf_cond : "{group.when}";']
        for edge in EDGES:
            lines += table_text(f"cell_{edge}", delay_template, grid(table, slews, loads, edge, "delay"), time_unit,
                                "                ")
            lines += table_text(f"{edge}_transition", delay_template, grid(table, slews, loads, edge, "transition"),
                                time_unit, "                ")
        lines.append("            }")
    for state in states(cell):
        lines += ["            internal_power () {", f'                related_pin : "{state.pin}";']
        if len([other for other in states(cell) if other.pin == state.pin]) > 1:
            lines.append(f'                when : "{state.when}";')
        for edge in EDGES:
            lines += table_text(f"{edge}_power", power_template,
                                grid(results[state.name], slews, loads, edge, "energy"), energy_unit,
                                "                ")
        lines.append("            }")
    lines += ["        }", "    }"]
    return lines


def templates(characterised, units):
    short = KIT.short_name(characterised.cell)
    slews = index_text(characterised.slews, units["time_unit"][1])
    loads = index_text(characterised.loads, units["capacitive_load_unit"][1])
    return [f"    lu_table_template (delay_{short}) {{", "        variable_1 : input_net_transition;",
            "        variable_2 : total_output_net_capacitance;", f"        index_1 ({slews});",
            f"        index_2 ({loads});", "    }",
            f"    power_lut_template (energy_{short}) {{", "        variable_1 : input_transition_time;",
            "        variable_2 : total_output_net_capacitance;", f"        index_1 ({slews});",
            f"        index_2 ({loads});", "    }"]


def operating_name(corner):
    return f"{corner.process}_{liberty.temperature_label(corner)}_{corner.vdd:.2f}".replace(".", "v")


def library_text(corner, characterised, command, areas=None):
    """Liberty of every characterised cell at one corner, with the kit header's thresholds and units."""
    kit_liberty = liberty.liberty_path(corner)
    thresholds = liberty.read_thresholds(kit_liberty)
    units = liberty.read_units(kit_liberty)
    areas = areas if areas is not None else lef_areas()
    scale, name = units["capacitive_load_unit"][0].split(",")
    conditions = operating_name(corner)
    lines = [f"/* Generated by {command} */", f"library ({LIBRARY}_{corner.name}) {{",
             "    delay_model : table_lookup;"]
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        lines.append(f'    {key} : "{units[key][0]}";')
    lines.append(f"    capacitive_load_unit ({scale}, {name});")
    for key, value in thresholds.items():
        lines.append(f"    {key} : {value:g};")
    lines += ["    nom_process : 1;", f"    nom_temperature : {corner.temp:g};", f"    nom_voltage : {corner.vdd:g};",
              f"    operating_conditions ({conditions}) {{", "        process : 1;",
              f"        temperature : {corner.temp:g};", f"        voltage : {corner.vdd:g};", "    }",
              f"    default_operating_conditions : {conditions};"]
    for pin, kind in PG_PINS:
        lines.append(f"    voltage_map ({pin}, {0 if 'ground' in kind or kind == 'pwell' else corner.vdd:g});")
    for entry in characterised:
        lines += templates(entry, units)
    for entry in characterised:
        if entry.cell not in areas:
            raise PathcellError(f"the LEF has no macro {entry.cell}")
        lines += cell_text(entry, areas[entry.cell], units, corner.vdd)
    lines.append("}")
    return "\n".join(lines) + "\n"


# grid

# A midpoint whose interpolation misses by more than this share of the bound asks for a grid point there.
GRID_SHARE = 0.75


def interpolate(xs, ys, values, x, y):
    """Bilinear in the table's own axes, as OpenSTA reads a table, and carried on past the ends."""
    def interval(axis, value):
        low = 0
        while low < len(axis) - 2 and value > axis[low + 1]:
            low += 1
        return low, (value - axis[low]) / (axis[low + 1] - axis[low])

    if len(xs) < 2 or len(ys) < 2:
        raise PathcellError("a table needs two points along each axis")
    row, across = interval(xs, x)
    column, down = interval(ys, y)
    corner = [[values[row + i][column + j] for j in (0, 1)] for i in (0, 1)]
    near = corner[0][0] + (corner[0][1] - corner[0][0]) * down
    far = corner[1][0] + (corner[1][1] - corner[1][0]) * down
    return near + (far - near) * across


def midpoints(axis):
    return [(low + high) / 2 for low, high in zip(axis, axis[1:])]


def grid_misses(characterised, slews, loads):
    """Every midpoint of the grid whose interpolated delay or transition misses its simulated value, as
    (share of the bound, state, input edge, figure, slew, load), largest first. characterised holds the grid
    and its midpoints."""
    found = []
    for state, table in characterised.results.items():
        for edge in EDGES:
            for what in ("delay", "transition"):
                values = [[getattr(table[(slew, load)][edge], what) for load in loads] for slew in slews]
                for slew in sorted(set(slews) | set(midpoints(slews))):
                    for load in sorted(set(loads) | set(midpoints(loads))):
                        if slew in slews and load in loads:
                            continue
                        simulated = getattr(table[(slew, load)][edge], what)
                        share = abs(interpolate(slews, loads, values, slew, load) - simulated) / bound(simulated)
                        found.append((share, state, edge, what, slew, load))
    return sorted(found, key=lambda entry: -entry[0])


def grid_check(cell, corner, netlist, workdir):
    """Characterise a cell on its grid and every midpoint, and return the midpoints that miss, worst first."""
    cell_spec = spec(cell)
    index = cell_spec.slews_at(corner)
    slews = sorted(set(index) | set(midpoints(index)))
    loads = sorted(set(cell_spec.loads) | set(midpoints(cell_spec.loads)))
    characterised = characterise(cell, corner, netlist, workdir, slews, loads)
    return grid_misses(characterised, index, cell_spec.loads), characterised


# build

NETLISTS = Path("build") / "lib" / "extracted"
OUT = Path("build") / "lib"
SIGNED = Path("build") / "signoff" / "pathcells" / "netlists"
SAMPLE_CORNER = "tt"


def library_path(out, corner):
    return Path(out) / corner / f"pathcells_{corner}.lib"


def build(corners, netlists=None, out=None, count=None, cells=None, command="python3 -m ciwirefit.pathcells build"):
    """Characterise every cell at every corner, one job per cell and corner, and write one Liberty per corner."""
    netlists = Path(netlists) if netlists else kit.ROOT / NETLISTS
    out = Path(out) if out else kit.ROOT / OUT
    cells = list(cells or CELLS)
    for corner in corners:
        kit.corner(corner)
    for cell in cells:
        spec(cell)
    for corner in corners:
        folders.make_folder(out / corner)
    work = [jobs.Job(f"{cell} at {corner}", characterise,
                     (cell, corner, netlists / f"{cell}.spice", out / corner / cell))
            for cell, corner in job_order(cells, corners)]
    started = time.monotonic()
    done = jobs.run(work, "path-cell sessions", count, first=True)
    paths = []
    for corner in corners:
        found = [done[f"{cell} at {corner}"] for cell in cells]
        path = library_path(out, corner)
        folders.write_out(library_text(kit.corner(corner), found, command), path)
        summary = {"corner": corner, "core_s": sum(sum(entry.seconds) for entry in found),
                   "cells": {entry.cell: {"sessions_s": entry.seconds,
                                          "runs": len(entry.slews) * len(entry.loads) * len(EDGES)
                                          * len(entry.results)} for entry in found}}
        folders.write_out(json.dumps(summary, indent=1) + "\n", path.with_suffix(".json"))
        paths.append(path)
        print(f"{path}: {summary['core_s'] / 60:.2f} ngspice core-minutes", file=sys.stderr)
    if folders.run_log().is_file():
        folders.log_step("stage", "pathcells", time.monotonic() - started, " ".join(corners))
    return paths


def sample_path():
    return folders.models_dir() / f"pathcells_{SAMPLE_CORNER}.lib"


def same_netlists(characterised=None, signed=None, cells=None):
    """The netlists the libraries were characterised on must be byte for byte those that signoff simulated."""
    characterised = Path(characterised) if characterised else kit.ROOT / NETLISTS
    signed = Path(signed) if signed else kit.ROOT / SIGNED
    for cell in cells or CELLS:
        ours, theirs = characterised / f"{cell}.spice", signed / f"{cell}.spice"
        for path in (ours, theirs):
            if not path.is_file():
                raise PathcellError(f"netlist missing: {path}")
        if ours.read_bytes() != theirs.read_bytes():
            raise PathcellError(f"{ours} differs from {theirs}, which signoff simulated")
    return True


def grid_report(cells, corners, netlists=None, out=None, count=None):
    netlists = Path(netlists) if netlists else kit.ROOT / NETLISTS
    out = Path(out)
    for corner in corners:
        kit.corner(corner)
    for cell in cells:
        for corner in corners:
            spec(cell).slews_at(corner)
    for corner in corners:
        folders.make_folder(out / corner)
    work = [jobs.Job(f"{cell} at {corner}", grid_check, (cell, corner, netlists / f"{cell}.spice", out / corner / cell))
            for corner in corners for cell in cells]
    done = jobs.run(work, "grid sessions", count, first=True)
    worst = 0.0
    for name, (misses, characterised) in done.items():
        over = [entry for entry in misses if entry[0] > GRID_SHARE]
        print(f"{name}: {len(misses)} midpoints, worst {misses[0][0]:.3f} of the bound, {len(over)} over "
              f"{GRID_SHARE}, {sum(characterised.seconds):.1f} s")
        for share, state, edge, what, slew, load in misses[:3] + over[3:]:
            print(f"  {share:.3f}  {state} {edge} {what} at {slew / PS:.4g} ps, {load / FF:.4g} fF")
        worst = max(worst, misses[0][0])
    return 0 if worst <= GRID_SHARE else 1
