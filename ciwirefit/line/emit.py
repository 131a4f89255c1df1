"""Model emission: the two-Pi subcircuit of a line from its layer and corner's model."""

import sys
from pathlib import Path

from ..run import folders
from . import geometry, twopi
from .coefficients import ScaleError
from .model import EmitError, Model, snap_query


def source_text(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(folders.ROOT))
    except ValueError:
        return str(path)


def model_text(layer, length, width, corner, name=None, warn=None, allow_withdrawn=False):
    length, width, notes = snap_query(layer, length, width)
    line = geometry.Line(layer, length, width)
    name = name or f"{line.name}_{corner}"
    model = Model.read(layer, corner, allow_withdrawn)
    count, piece, values, end, flags = model.elements(length, width)
    if warn:
        for message in notes + flags:
            warn(f"ciwirefit model: {name}: {message}")
    header = [f"* two-Pi model of {layer} {geometry.exact(length)} x {geometry.exact(width)} um at {corner}, "
              "written by ciwirefit model",
              f"* coefficients {source_text(model.path)}, {model.digest}"]
    header += [f"* grid: {note}" for note in notes]
    header += [f"* range: {flag}" for flag in flags]
    try:
        # The end correction stands at the line's two outer ends only. Each piece is fitted to a de-embedded
        # line, which lacks the fringe W f of the pad edge at each of its ends; at a joint the line runs on,
        # so the joint gets back those two pad-edge fringes, 2 W f, which is one end correction's value.
        if count == 1:
            return "\n".join(header) + "\n" + twopi.subckt(name, values, end=end)
        header.append(f"* chained from {count} pieces of {piece:g} um, end correction at p1 and p2, "
                      f"the pad-edge fringe of two piece ends at each joint")
        body = [f".subckt {name} p1 p2 sub"]
        for index in range(count):
            start = "p1" if index == 0 else f"c{index}"
            stop = "p2" if index == count - 1 else f"c{index + 1}"
            body.append(f"X{index + 1} {start} {stop} sub {name}_piece")
        body += twopi.end_lines(end)
        body += [f"Cjoint{index} c{index} sub {end:.9e}" for index in range(1, count)]
        body.append(f".ends {name}")
        return "\n".join(header + body) + "\n" + twopi.subckt(f"{name}_piece", values)
    except twopi.ModelError as error:
        raise EmitError(f"{name}: {error}") from None


def main_model(arguments):
    try:
        text = model_text(arguments.layer, arguments.length, arguments.width, arguments.corner,
                          warn=lambda message: print(message, file=sys.stderr))
        folders.write_out(text)
    except (EmitError, ScaleError, folders.OutputError) as error:
        print(f"ciwirefit model: {error}", file=sys.stderr)
        return 1
    return 0
