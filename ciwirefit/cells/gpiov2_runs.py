"""The pad's decks and runs: the whole pad and its blocks behind a stimulus, compared with each other."""

import os
import re
import sys
from pathlib import Path

from ..kits import kit
from ..run import spice
from .gpiov2 import (BLOCK_SUPPLIES, BLOCKS, CHANGES, PAD_INSTANCE, READ, REMOVED, STIMULUS, SUPPLIES, TOP,
                     Gpiov2Error, build, check_supplies, check_ties, default_folder, level, lookup, node, pin_plan,
                     read_netlist)

SESSION_LIMIT_S = 1800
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
