"""Test, open and bare structures as GDS: a straight line between two landing pads, the pads
alone, and the line alone with its two ends free."""

from pathlib import Path

import klayout.db as db

from ..kits import kit
from . import geometry
from .geometry import PAD_UM

DBU_UM = 0.001


class DrawError(ValueError):
    pass


def to_dbu(value_um, what, line):
    steps = value_um / DBU_UM
    rounded = round(steps)
    if abs(steps - rounded) > 1e-6:
        raise DrawError(f"{line.name}: {what} {value_um} um is off the {DBU_UM * 1000:g} nm grid")
    return int(rounded)


def check(line):
    # the name needs grid values, so the query is spelled out until the grid is checked
    query = f"{line.layer} {line.length!r} x {line.width!r} um"
    if not line.length > 0 or not line.width > 0:
        raise DrawError(f"{query}: length and width must be positive")
    grid = kit.manufacturing_grid_um()
    for what, value in (("length", line.length), ("width", line.width)):
        if geometry.snap(value, grid) != value:
            raise DrawError(f"{query}: {what} {value!r} um is off the kit's {grid} um manufacturing grid")
    if line.width > PAD_UM:
        raise DrawError(f"{line.name}: width {line.width} um is wider than the {PAD_UM:g} um pads")
    return to_dbu(line.length, "length", line), to_dbu(line.width, "width", line)


def pads(cell, layout, line, length):
    layer = kit.layer(line.layer)
    metal = layout.layer(*layer.gds)
    label = layout.layer(*layer.label)
    pad = to_dbu(PAD_UM, "pad", line)
    for name, left in (("p1", 0), ("p2", pad + length)):
        cell.shapes(metal).insert(db.Box(left, 0, left + pad, pad))
        cell.shapes(label).insert(db.Text(name, db.Trans(left + pad // 2, pad // 2)))
    return metal


def new_layout(name):
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout, layout.create_cell(name)


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def draw_test(line, path):
    length, width = check(line)
    layout, cell = new_layout("test")
    metal = pads(cell, layout, line, length)

    # An odd number of nanometres puts the spare one above the pad centre line.
    pad = to_dbu(PAD_UM, "pad", line)
    bottom = pad // 2 - width // 2
    cell.shapes(metal).insert(db.Box(pad, bottom, pad + length, bottom + width))
    return write(layout, path)


def draw_open(line, path):
    length, _ = check(line)
    layout, cell = new_layout("open")
    pads(cell, layout, line, length)
    return write(layout, path)


def draw_bare(line, path):
    """The line as a designer draws it between two cells: no pads, both ends open, a port label
    1 um inside each end (or at the quarter points of a line shorter than 4 um)."""
    length, width = check(line)
    layout, cell = new_layout("bare")
    layer = kit.layer(line.layer)
    metal = layout.layer(*layer.gds)
    label = layout.layer(*layer.label)
    bottom = -(width // 2)
    cell.shapes(metal).insert(db.Box(0, bottom, length, bottom + width))
    inset = min(to_dbu(1.0, "label inset", line), length // 4)
    for name, x in (("p1", inset), ("p2", length - inset)):
        cell.shapes(label).insert(db.Text(name, db.Trans(x, 0)))
    return write(layout, path)
