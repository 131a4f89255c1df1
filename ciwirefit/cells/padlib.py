"""The pad's own Liberty: the pad cell with the three pins that the paths use, per corner.

PAD to IN is characterised on the input block (doc/gpiov2.rst), which the gpiov2_blocks rows hold to the
whole pad, in one ngspice session per corner that steps PAD's slew and IN's load with alter. OUT's
capacitance is the charge into the OUT block over a swing, and PAD's is the charge into the whole pad over
a swing in driver mode, with the output driver off (OE_N high), as a bidirectional pin's capacitance is given;
the whole pad's leakage comes from the same build. The mode pins stay at the operating point's levels and are
no pins of this library: signoff holds them as bias.

    python3 -m ciwirefit.padlib build --corners tt ss ff
    python3 -m ciwirefit.padlib grid --corners tt ss ff
"""

import json
import string
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..kits import kit, liberty
from ..run import folders, jobs, spice
from . import gpiov2, gpiov2_runs, pathcell_library, pathcells

CELL = gpiov2.TOP
LIBRARY = "ciwirefit_gpiov2"
DECK = kit.ROOT / "decks" / "padlib.sp"
EDGES = ("rise", "fall")
PS, FF = pathcells.PS, pathcells.FF
# PAD's slews (20 to 80% of VDDIO) bracket the bench's PAD ramp, 100 ps from 0 to VDDIO, which is 60 ps in
# these terms; IN's loads run from below an sc_hd input pin to 750 fF, above the 672 fF that OpenSTA hands IN on
# met5 10 x 4000 um with its load at ss. The delay and transition of IN run nearly straight in both, so few
# points keep the midpoints inside the grid share of the bound that the path cells keep (the grid command). A
# PAD slew of 10 ps stopped ngspice at ss and ff (timestep too small on VDDIO_Q at the ramp's start), so the
# index starts at 30 ps. The same stops PAD's rise into the 700 fF midpoint at 30 and 45 ps at ff, so the grid
# command fails there.
SLEWS = pathcells.picoseconds(30, 60, 250, 1000)
LOADS = pathcells.femtofarads(1, 10, 40, 160, 650, 750)
START_S = 0.2e-9
# the first window after the ramp: the slowest PAD to IN delay seen (1.27 ns at ss into 20 fF) and a part for
# each farad on IN; a run that has not settled within SETTLE_SHARE of its window runs again four times longer
SETTLE_BASE_S = 2.5e-9
SETTLE_OHMS = 20e3
SETTLE_SHARE = 0.6
WINDOW_GROWTH = 4
WINDOW_TRIES = 3
STEPS_PER_WINDOW = 400
SESSION_BASE_S = 600
SESSION_PER_RUN_S = 20
# the pins of the library and their supplies; every other pad pin is held by the operating point
PINS = {"PAD": ("inout", "VDDIO", "VSSIO"), "IN": ("output", "VCCHIB", "VSSD"), "OUT": ("input", "VCCD", "VSSD")}
PG_TYPES = {"VCCD": "primary_power", "VCCHIB": "primary_power", "VDDIO": "primary_power",
            "VDDIO_Q": "primary_power", "VDDA": "primary_power", "VSWITCH": "primary_power",
            "VSSD": "primary_ground", "VSSIO": "primary_ground", "VSSIO_Q": "primary_ground",
            "VSSA": "primary_ground"}


class PadlibError(RuntimeError):
    pass


def corner_levels(corner):
    return {pin: gpiov2.level(expression, corner) for pin, expression in gpiov2.SUPPLIES.items()}


# PAD to IN on the input block

@dataclass
class Run:
    slew: float
    load: float
    edge: str
    settle: float

    def ramp(self, thresholds):
        return pathcells.ramp(self.slew, thresholds, self.edge)

    def stop(self, thresholds):
        return START_S + self.ramp(thresholds) + self.settle

    def where(self):
        return f"PAD {self.edge} at slew {self.slew / PS:.4g} ps into {self.load / FF:.4g} fF on IN"


def first_settle(slew, load):
    return SETTLE_BASE_S + 2 * slew + SETTLE_OHMS * load


def tag(index, what):
    return f"r{index}_{what}"


def build_deck(corner, paths, transients, thresholds):
    """One session of the input block: each transient moves PAD once from the DC state before it."""
    vddio, vdd = corner.vddio, corner.vdd
    block = gpiov2.BLOCKS["gpiov2_in_block"]
    levels = corner_levels(corner)
    supplies = [f"V{gpiov2.node(pin)} {gpiov2.node(pin)} 0 {levels[pin]:g}" for pin in gpiov2.BLOCK_SUPPLIES]
    instance = f"Xblock {' '.join(gpiov2.node(pin) for pin in block.ports)} {block.name}"
    steps, names = [], []
    for index, run in enumerate(transients):
        length, stop = run.ramp(thresholds), run.stop(thresholds)
        low, high = (0.0, vddio) if run.edge == "rise" else (vddio, 0.0)
        steps.append(f"alter @vpad[pwl] = [ 0 {low:g} {START_S:.6g} {low:g} {START_S + length:.6g} {high:g} "
                     f"{stop:.6g} {high:g} ]")
        steps.append(f"alter @cload[capacitance] = {run.load:.6g}")
        steps.append(f"tran {stop / 10000:.6g} {stop:.6g} 0 {stop / STEPS_PER_WINDOW:.6g}")
        for what, key in (("mid", "output_threshold_pct"), ("lower", "slew_lower_threshold_pct"),
                          ("upper", "slew_upper_threshold_pct")):
            steps.append(f"meas tran {tag(index, what)} when v(in)={thresholds[f'{key}_{run.edge}'] / 100 * vdd:.6g} "
                         f"{run.edge}=1")
        steps.append("destroy all")
        names += [tag(index, what) for what in ("mid", "lower", "upper")]
    text = string.Template(DECK.read_text()).substitute(
        corner=corner.name, includes="\n".join(f".include {Path(path).resolve()}" for path in
                                               (paths["header"], paths["pad"], paths["gpiov2_in_block"])),
        options=pathcells.OPTIONS, supplies="\n".join(supplies), instance=instance, steps="\n".join(steps))
    return text, names


@dataclass
class Arc:
    delay: float
    transition: float


def arc_of(run, index, values, thresholds):
    crossing = {what: values[tag(index, what)] for what in ("mid", "lower", "upper")}
    missing = [what for what, value in crossing.items() if value is None]
    if missing:
        raise PadlibError(f"{run.where()}: IN never crosses its {' and '.join(missing)} threshold within "
                          f"{run.stop(thresholds) * 1e9:.4g} ns")
    share = thresholds[f"input_threshold_pct_{run.edge}"] / 100.0
    length = run.ramp(thresholds)
    trigger = START_S + length * (share if run.edge == "rise" else 1.0 - share)
    first, last = (crossing["lower"], crossing["upper"]) if run.edge == "rise" else (crossing["upper"], crossing["lower"])
    if not last > first:
        raise PadlibError(f"{run.where()}: transition {(last - first) / PS:.4g} ps is not positive")
    return Arc(crossing["mid"] - trigger, (last - first) / thresholds["slew_derate_from_library"])


def settled(run, index, values, thresholds):
    last = values[tag(index, "upper" if run.edge == "rise" else "lower")]
    return last is not None and last - START_S <= SETTLE_SHARE * (run.stop(thresholds) - START_S)


def characterise_arc(corner, paths, workdir, slews=SLEWS, loads=LOADS):
    """PAD to IN at every slew, load and edge: arcs[(slew, load)][edge]."""
    thresholds = liberty.read_thresholds(liberty.liberty_path(corner))
    transients = [Run(slew, load, edge, first_settle(slew, load)) for slew in slews for load in loads for edge in EDGES]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    arcs, seconds, remaining = {}, [], list(range(len(transients)))
    for attempt in range(WINDOW_TRIES):
        group = [transients[index] for index in remaining]
        text, names = build_deck(corner, paths, group, thresholds)
        deck = workdir / f"pad_in_{corner.name}.{attempt}.sp"
        deck.write_text(text)
        try:
            output, wall = spice.run(deck, limit_s=SESSION_BASE_S + SESSION_PER_RUN_S * len(group),
                                     init=pathcells.INIT)
        except spice.SpiceError as error:
            raise PadlibError(str(error)) from None
        seconds.append(wall)
        try:
            values = pathcells.parse(output, names)
        except pathcells.PathcellError as error:
            raise PadlibError(f"{deck}: {error}") from None
        short = []
        for position, index in enumerate(remaining):
            run = transients[index]
            if not settled(run, position, values, thresholds) and attempt < WINDOW_TRIES - 1:
                short.append(index)
                continue
            # on the last window an IN that never crossed is named first, then one that crossed late
            found = arc_of(run, position, values, thresholds)
            if not settled(run, position, values, thresholds):
                raise PadlibError(f"{run.where()}: IN has not settled within {run.settle * 1e9:.4g} ns after "
                                  f"{WINDOW_TRIES} windows")
            arcs.setdefault((run.slew, run.load), {})[run.edge] = found
        if not short:
            break
        for index in short:
            transients[index].settle *= WINDOW_GROWTH
        remaining = short
    return arcs, seconds


# capacitances, on the OUT block and the whole pad

# The whole pad's run for PAD's charge: each edge settles within 1.5 ns of its 100 ps ramp (IN crosses within
# 1.3 ns at ss), read at 5 ps steps; the charge is an integral of the PAD source's current, which these steps
# resolve (tests/test_padlib.py holds it to a hand integral of the same run).
PAD_HALF_S = 1.5e-9
PAD_STEP_S = 5e-12

def capacitances(corner, paths, workdir):
    """OUT's capacitance on the OUT block and PAD's on the whole pad in driver mode, per edge, in F: the charge
    that the 100 ps stimulus puts into the pin over its swing, divided by the swing."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # the start-up lines of the arc's session and of signoff's runs, which ngspice reads from the run's folder
    (workdir / ".spiceinit").write_text("\n".join(pathcells.INIT) + "\n")
    block = gpiov2.BLOCKS["gpiov2_out_block"]
    try:
        out_values, out_seconds = gpiov2_runs.run_block(block, corner, workdir, paths)
        out = gpiov2_runs.charges(out_values, f"{block.name} at {corner.name}")
        pad_values, pad_seconds = gpiov2_runs.run_pad("driver", corner, workdir, paths, half=PAD_HALF_S,
                                                 max_step=PAD_STEP_S)
        pad = gpiov2_runs.charges(pad_values, f"whole pad at {corner.name}, driver mode")
        # the pad must be in the mode its Liberty describes: IN follows PAD low, high and low again
        gpiov2_runs.delays("driver", corner, pad_values, f"whole pad at {corner.name}, driver mode", PAD_HALF_S)
    except gpiov2.Gpiov2Error as error:
        raise PadlibError(str(error)) from None
    return ({"OUT": {edge: charge / corner.vdd for edge, charge in out.items()},
             "PAD": {edge: charge / corner.vddio for edge, charge in pad.items()}},
            [out_seconds, pad_seconds])


# Liberty

def lef_area(path=None):
    path = Path(path) if path else kit.described_file(kit.KIT.library("io")["lef"])
    try:
        return pathcells.lef_areas(path)[CELL]
    except KeyError:
        raise PadlibError(f"{path} has no macro {CELL}") from None
    except pathcells.PathcellError as error:
        raise PadlibError(str(error)) from None


def grid(arcs, slews, loads, edge, what):
    rows = []
    for slew in slews:
        row = []
        for load in loads:
            if edge not in arcs.get((slew, load), {}):
                raise PadlibError(f"no PAD to IN run at {slew / PS:.4g} ps and {load / FF:.4g} fF ({edge})")
            row.append(getattr(arcs[(slew, load)][edge], what))
        rows.append(row)
    return rows


def check_index(what, values, unit):
    """Liberty reads an index as rising from point to point, and IN's max_capacitance is the last load, so the
    written values must increase."""
    written = [pathcell_library.number_text(value / unit) for value in values]
    if not written:
        raise PadlibError(f"the {what} index is empty")
    numbers = [float(value) for value in written]
    if not all(later > earlier for earlier, later in zip(numbers, numbers[1:])):
        raise PadlibError(f"the {what} index ({', '.join(written)}) is not increasing")


def library_text(corner, arcs, caps, command, slews=SLEWS, loads=LOADS, area=None):
    """The pad's Liberty at one corner, with the path cells' header (the kit's sc_hd thresholds and units)."""
    kit_liberty = liberty.liberty_path(corner)
    thresholds = liberty.read_thresholds(kit_liberty)
    units = liberty.read_units(kit_liberty)
    time_unit, cap_unit = units["time_unit"][1], units["capacitive_load_unit"][1]
    check_index("PAD slew", slews, time_unit)
    check_index("IN load", loads, cap_unit)
    scale, name = units["capacitive_load_unit"][0].split(",")
    area = lef_area() if area is None else area
    levels = corner_levels(corner)
    conditions = pathcell_library.operating_name(corner)
    text = pathcell_library.number_text
    lines = [f"/* Generated by {command} */", f"library ({LIBRARY}_{corner.name}) {{", "    delay_model : table_lookup;"]
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        lines.append(f'    {key} : "{units[key][0]}";')
    lines.append(f"    capacitive_load_unit ({scale}, {name});")
    lines += [f"    {key} : {value:g};" for key, value in thresholds.items()]
    lines += ["    nom_process : 1;", f"    nom_temperature : {corner.temp:g};", f"    nom_voltage : {corner.vdd:g};",
              f"    operating_conditions ({conditions}) {{", "        process : 1;",
              f"        temperature : {corner.temp:g};", f"        voltage : {corner.vdd:g};", "    }",
              f"    default_operating_conditions : {conditions};"]
    lines += [f"    voltage_map ({pin}, {levels[pin]:g});" for pin in PG_TYPES]
    lines += ["    lu_table_template (delay_gpiov2) {", "        variable_1 : input_net_transition;",
              "        variable_2 : total_output_net_capacitance;",
              f"        index_1 ({pathcell_library.index_text(slews, time_unit)});",
              f"        index_2 ({pathcell_library.index_text(loads, cap_unit)});", "    }"]
    lines += [f"    cell ({CELL}) {{", f"        area : {area:.6g};", "        is_macro_cell : true;"]
    for pin, kind in PG_TYPES.items():
        lines += [f"        pg_pin ({pin}) {{", f"            pg_type : {kind};", f"            voltage_name : {pin};",
                  "        }"]
    for pin in ("PAD", "OUT"):
        direction, power, ground = PINS[pin]
        rise, fall = (caps[pin][edge] / cap_unit for edge in EDGES)
        lines += [f"        pin ({pin}) {{", f"            direction : {direction};",
                  f"            capacitance : {text((rise + fall) / 2)};",
                  f"            rise_capacitance : {text(rise)};", f"            fall_capacitance : {text(fall)};",
                  f"            related_power_pin : {power};", f"            related_ground_pin : {ground};", "        }"]
    direction, power, ground = PINS["IN"]
    lines += ["        pin (IN) {", f"            direction : {direction};", '            function : "PAD";',
              f"            max_capacitance : {text(loads[-1] / cap_unit)};",
              f"            related_power_pin : {power};", f"            related_ground_pin : {ground};",
              "            timing () {", '                related_pin : "PAD";',
              "                timing_sense : positive_unate;", "                timing_type : combinational;"]
    for edge in EDGES:
        lines += pathcell_library.table_text(f"cell_{edge}", "delay_gpiov2", grid(arcs, slews, loads, edge, "delay"),
                                      time_unit, "                ")
        lines += pathcell_library.table_text(f"{edge}_transition", "delay_gpiov2",
                                      grid(arcs, slews, loads, edge, "transition"), time_unit, "                ")
    lines += ["            }", "        }", "    }", "}"]
    return "\n".join(lines) + "\n"


# build

OUT = Path("build") / "lib"


def library_path(out, corner):
    return Path(out) / corner / f"gpiov2_{corner}.lib"


def built_paths(folder=None):
    """The pad's build copy and its blocks, as python3 -m ciwirefit.gpiov2 build writes them."""
    folder = Path(folder) if folder else gpiov2.default_folder()
    paths = {"pad": folder / gpiov2.PAD_FILE, **{name: folder / f"{name}.spice" for name in gpiov2.BLOCKS}}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise PadlibError(f"missing: {', '.join(missing)} (run python3 -m ciwirefit.gpiov2 build first)")
    return paths


PARTS = ("arc", "capacitances")


def characterise(corner_name, out, paths, part):
    """One part of a corner's library: the PAD to IN arc, or the capacitances; each with its sessions' seconds."""
    corner = kit.corner(corner_name)
    gpiov2.check_supplies(corner)
    # a folder of its own per part, since each session writes its start-up lines (.spiceinit) into its folder
    workdir = Path(out) / corner_name / "gpiov2" / part
    if part == "arc":
        return characterise_arc(corner, paths, workdir)
    if part == "capacitances":
        return capacitances(corner, paths, workdir)
    raise PadlibError(f"no part {part!r} of the pad's library; the parts are {', '.join(PARTS)}")


def build(corners, out=None, count=None, command="python3 -m ciwirefit.padlib build"):
    """Two jobs per corner, the arc on the input block and the capacitances, which take about as long as each
    other; one Liberty per corner."""
    out = Path(out) if out else kit.ROOT / OUT
    for corner in corners:
        kit.corner(corner)
    header_folder = folders.make_folder(out / "gpiov2_headers")
    built = built_paths()
    work = []
    for corner in corners:
        paths = dict(built, header=pathcells.header_file(kit.corner(corner), header_folder))
        work += [jobs.Job(f"gpiov2 {part} at {corner}", characterise, (corner, out, paths, part)) for part in PARTS]
    started = time.monotonic()
    done = jobs.run(work, "pad sessions", count, first=True)
    written = []
    for corner in corners:
        arcs, arc_seconds = done[f"gpiov2 arc at {corner}"]
        caps, cap_seconds = done[f"gpiov2 capacitances at {corner}"]
        seconds = list(arc_seconds) + list(cap_seconds)
        path = library_path(out, corner)
        folders.make_folder(path.parent)
        folders.write_out(library_text(kit.corner(corner), arcs, caps, command), path)
        folders.write_out(json.dumps({"corner": corner, "core_s": sum(seconds), "sessions_s": seconds}, indent=1) + "\n",
                       path.with_suffix(".json"))
        print(f"{path}: {sum(seconds) / 60:.2f} ngspice core-minutes", file=sys.stderr)
        written.append(path)
    if folders.run_log().is_file():
        folders.log_step("stage", "padlib", time.monotonic() - started, " ".join(corners))
    return written


def sample_path():
    return folders.models_dir() / f"gpiov2_{pathcell_library.SAMPLE_CORNER}.lib"


# grid

@dataclass
class Grid:
    """The PAD to IN runs on the grid and its midpoints, as pathcell_library.grid_misses reads a cell's."""
    results: dict


def grid_check(corner_name, out, paths, slews=SLEWS, loads=LOADS):
    """PAD to IN on every point and midpoint of the grid: the midpoints that miss, worst first, and the
    sessions' seconds."""
    corner = kit.corner(corner_name)
    gpiov2.check_supplies(corner)
    fine_slews = sorted(set(slews) | set(pathcell_library.midpoints(slews)))
    fine_loads = sorted(set(loads) | set(pathcell_library.midpoints(loads)))
    # One session per slew. In one session of the whole fine grid at ff, ngspice stopped on a timestep too
    # small at the start of its last ramp (1000 ps into 750 fF), which passes in a session of its own slew.
    arcs, seconds = {}, []
    for number, slew in enumerate(fine_slews):
        found, spent = characterise_arc(corner, paths, Path(out) / corner_name / "gpiov2" / "grid" / f"slew{number}",
                                        [slew], fine_loads)
        arcs.update(found)
        seconds += spent
    return pathcell_library.grid_misses(Grid({"PAD": arcs}), list(slews), list(loads)), seconds


def grid_report(corners, out=None, count=None):
    """One job per corner; fails when a midpoint misses by more than the path cells' GRID_SHARE."""
    out = Path(out) if out else kit.ROOT / OUT
    for corner in corners:
        kit.corner(corner)
    header_folder = folders.make_folder(out / "gpiov2_headers")
    built = built_paths()
    work = [jobs.Job(f"gpiov2 at {corner}", grid_check,
                     (corner, out, dict(built, header=pathcells.header_file(kit.corner(corner), header_folder))))
            for corner in corners]
    done = jobs.run(work, "pad grid sessions", count, first=True)
    worst = 0.0
    for name, (misses, seconds) in done.items():
        over = [entry for entry in misses if entry[0] > pathcell_library.GRID_SHARE]
        print(f"{name}: {len(misses)} midpoints, worst {misses[0][0]:.3f} of the bound, {len(over)} over "
              f"{pathcell_library.GRID_SHARE}, {sum(seconds):.1f} s")
        for share, _, edge, what, slew, load in misses[:3] + over[3:]:
            print(f"  {share:.3f}  PAD {edge} {what} at {slew / PS:.4g} ps, {load / FF:.4g} fF")
        worst = max(worst, misses[0][0])
    return 0 if worst <= pathcell_library.GRID_SHARE else 1


def sta_library(corner):
    """The Liberty files of the corner that OpenSTA reads, as the build writes them: the path cells' and the
    pad's."""
    return [pathcell_library.library_path(kit.ROOT / pathcell_library.OUT, corner.name),
            library_path(kit.ROOT / OUT, corner.name)]
