"""The drivers and loads of the benches with their pins, and the sense of a load pin in a Liberty."""

from dataclasses import dataclass

from . import liberty
from .kit import KIT, KitError

EDGES = ("rise", "fall")
OTHER_EDGE = {"rise": "fall", "fall": "rise"}
# deck nodes of the supply levels
LEVEL_NODES = {"vdd": "vpwr", "vddio": "vio", "0": "0"}
SUPPLIES = {pin: LEVEL_NODES[level] for pin, level in KIT.library("sc_hd")["supplies"].items()}


class PinError(RuntimeError):
    pass


@dataclass(frozen=True)
class DriverCell:
    input: str
    output: str


@dataclass(frozen=True)
class LoadPin:
    side: tuple
    liberty: bool = True


PAD = KIT["pad"]["cell"]
DRIVERS = {entry["cell"]: DriverCell(entry["input"], entry["output"]) for entry in KIT["drivers"]}
# The side inputs hold each load pin sensitised. The pad's mode is proved on the whole pad by the gpiov2 check
# command, not by a Liberty function.
LOADS = {(entry["cell"], entry["pin"]): LoadPin(tuple(entry["side"].items()), entry["cell"] != PAD)
         for entry in KIT["loads"]}


def short_name(cell):
    return KIT.short_name(cell)


def check_sensitised(cell, pin, side, path):
    """The pin under test must move the cell's output with the side inputs held as given."""
    return load_sense(cell, pin, side, path)[0]


def load_sense(cell, pin, side, path):
    """The output that the pin moves with the side inputs held as given, and whether it follows the pin (True)
    or inverts it (False)."""
    try:
        functions = liberty.cell_functions(path, cell)
        for output, function in functions.items():
            low = liberty.evaluate_function(function, dict(side, **{pin: 0}))
            high = liberty.evaluate_function(function, dict(side, **{pin: 1}))
            if low != high:
                return output, bool(high)
    except KitError as error:
        raise PinError(str(error)) from None
    raise PinError(f"{cell} pin {pin} is dead with side inputs {side}: no output follows it")


def output_edge(edge, positive):
    """The load output's edge for an edge at its input pin."""
    return edge if positive else OTHER_EDGE[edge]
