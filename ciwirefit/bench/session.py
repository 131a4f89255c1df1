"""The timing bench's sessions: ngspice on a deck, its measures read, and a short window run again longer."""

import re
from dataclasses import dataclass, field

from ..line import geometry
from ..line.nets import lumped_capacitance, model_capacitance, read_line_net
from ..run import spice
from .deck import (COPIES, EDGES, OUTPUT_COPIES, RAMP_S, START_S, TimingError, build_deck, has_output, levels,
                   output_names, output_senses, run_weight, session_limit, tag)

WINDOW_GROWTH = 4
WINDOW_TRIES = 3
SETTLE_SHARE = 0.75


def run_ngspice(deck_path, log_path, limit_s):
    try:
        output, _ = spice.run(deck_path, log_path, limit_s=limit_s)
    except spice.SpiceError as error:
        raise TimingError(str(error)) from None
    return output


VALUE = re.compile(r"^\s*(m\d+[rf]_p\d+_\w+|dc\d+_\w+)\s*=\s*([-+0-9.eE]+)")
FAILED = re.compile(r"meas\s+tran\s+(m\d+[rf]_p\d+_\w+)\s.*failed", re.I)


def parse(output, expected):
    values = {}
    failed = set()
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
            continue
        match = FAILED.search(line)
        if match:
            failed.add(match.group(1).lower())
    found = {}
    for name in expected:
        if name in values and name in failed:
            raise TimingError(f"measurement {name} both printed and failed")
        if name in values:
            found[name] = values[name]
        elif name in failed:
            found[name] = None
        else:
            raise TimingError(f"measurement {name} is missing from the ngspice output")
    return found


@dataclass
class Copy:
    delay: float = None
    slew: float = None
    first: float = None
    last: float = None
    arrive: float = None
    out: float = None
    path: float = None


@dataclass
class Result:
    line: geometry.Line
    edge: str
    stop: float
    trigger: float
    copies: dict = field(default_factory=dict)
    pin: tuple = None


def collect(lines, setup, windows, measured, copies=COPIES, pins=(None,)):
    """Results per line, load pin and edge; pins are the bench's (load, pin) pairs in deck order."""
    results = []
    for index, line in enumerate(lines):
        for number, pin in enumerate(pins):
            results += collect_pin(index, line, number, pin, setup, windows[index], measured, copies)
    return results


def collect_pin(index, line, number, pin, setup, window, measured, copies):
    results = []
    into = f" into {pin[0]} {pin[1]}" if pin else ""
    for edge in EDGES:
        level = levels(setup, edge)
        trigger = START_S + RAMP_S * (level["input"] / setup.vdd if edge == "rise" else 1.0 - level["input"] / setup.vdd)
        result = Result(line["line"], edge, window, trigger, pin=pin)
        for copy in copies:
            arrive = measured[tag(index, edge, number, copy, "arrive")]
            lower = measured[tag(index, edge, number, copy, "lower")]
            upper = measured[tag(index, edge, number, copy, "upper")]
            first, last = (lower, upper) if edge == "rise" else (upper, lower)
            entry = Copy(arrive=arrive, first=first, last=last)
            if arrive is not None:
                entry.delay = arrive - trigger
            if first is not None and last is not None:
                # A load pin that passes its slew thresholds out of order points at swapped levels, not a fast edge.
                if not last > first:
                    raise TimingError(f"{line['line'].name} {edge}{into}, {copy} copy: slew "
                                      f"{(last - first) * 1e12:.4g} ps is not positive (lower threshold crossed at "
                                      f"{lower * 1e12:.4g} ps, upper at {upper * 1e12:.4g} ps)")
                entry.slew = (last - first) / setup.thresholds["slew_derate_from_library"]
            if has_output(pin) and copy in OUTPUT_COPIES:
                entry.out = measured.get(tag(index, edge, number, copy, "out"))
                if entry.out is not None:
                    entry.path = entry.out - trigger
            result.copies[copy] = entry
        dense = result.copies["dense"]
        if dense.delay is None or dense.slew is None:
            raise TimingError(f"{line['line'].name} {edge}{into}: the dense copy never crosses within {window * 1e9:g} ns")
        if has_output(pin) and dense.path is None:
            raise TimingError(f"{line['line'].name} {edge}{into}: the dense copy's load output never crosses within "
                              f"{window * 1e9:g} ns")
        results.append(result)
    return results


def run(bench, setup, lines, dc_lines=()):
    """Simulate every line, growing a line's window until the dense copies of every load pin settle well inside it."""
    windows = [bench.first_window(setup.corner)] * len(lines)
    setup.workdir.mkdir(parents=True, exist_ok=True)
    remaining = list(range(len(lines)))
    done = {}
    dc_rows = None
    pins = range(len(bench.pins))
    for attempt in range(WINDOW_TRIES):
        group = [lines[index] for index in remaining]
        group_windows = [windows[index] for index in remaining]
        group_dc = dc_lines if attempt == 0 else ()
        deck = setup.workdir / f"{bench.deck_name}.{attempt}.sp"
        deck.write_text(build_deck(bench, setup, group, group_windows, group_dc))
        output = run_ngspice(deck, deck.with_suffix(".log"),
                             session_limit(len(group), len(bench.pins), len(bench.copies),
                                           max(run_weight(line["line"]) for line in group)))
        expected = [tag(index, edge, number, copy, what) for index in range(len(group)) for edge in EDGES
                    for number in pins for copy in bench.copies for what in ("arrive", "lower", "upper")]
        expected += output_names(bench, setup, len(group))
        expected += [f"dc{index}_{copy}" for index in range(len(group_dc)) for copy in ("dense", "model")]
        measured = parse(output, expected)
        if attempt == 0:
            dc_rows = collect_dc(dc_lines, measured)
        short = []
        outputs = output_senses(bench, setup)
        for position, index in enumerate(remaining):
            settles = [measured[tag(position, edge, number, "dense", "upper" if edge == "rise" else "lower")]
                       for edge in EDGES for number in pins]
            # the load output must cross inside the window too, or the whole path has no ngspice arrival
            crossed = all(measured[tag(position, edge, number, "dense", "out")] is not None
                          for edge in EDGES for number in outputs)
            last_try = attempt == WINDOW_TRIES - 1
            if not last_try and (not crossed or any(value is None or value > windows[index] * SETTLE_SHARE
                                                    for value in settles)):
                short.append(index)
                continue
            done[index] = collect([lines[index]], setup, [windows[index]], rename(measured, position, 0),
                                  bench.copies, bench.pins)
        if not short:
            break
        for index in short:
            windows[index] *= WINDOW_GROWTH
        remaining = short
    return [result for index in range(len(lines)) for result in done[index]], dc_rows


def rename(measured, position, index):
    prefix, target = f"m{position}", f"m{index}"
    return {target + name[len(prefix):]: value for name, value in measured.items()
            if name.startswith(prefix) and name[len(prefix)] in "rf"}


def collect_dc(dc_lines, measured):
    rows = []
    for index, line in enumerate(dc_lines):
        dense = measured[f"dc{index}_dense"]
        model = measured[f"dc{index}_model"]
        if dense is None or model is None or not dense > 0.0:
            raise TimingError(f"{line['line'].name}: no DC resistance from ngspice")
        _, body = read_line_net(line["dense"])
        dense_c = lumped_capacitance(body)
        model_c = model_capacitance(line["model_text"])
        rows.append({"layer": line["line"].layer, "line": line["line"].name,
                     "dense_ohm": dense, "model_ohm": model,
                     "resistance_err_pct": 100.0 * (model - dense) / dense,
                     "dense_ff": dense_c * 1e15, "model_ff": model_c * 1e15,
                     "capacitance_err_pct": 100.0 * (model_c - dense_c) / dense_c})
    return rows
