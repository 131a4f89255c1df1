"""Reference lines and the geometry sets."""

import decimal
import math
from dataclasses import dataclass

from ..kits import kit

PAD_UM = 60.0
TRAINING_LENGTHS = (100.0, 200.0, 400.0, 800.0)
TRAINING_WIDTHS = (3.0, 5.0, 10.0, 20.0)
HELDOUT_LENGTHS = (150.0, 300.0, 600.0, 700.0)
HELDOUT_WIDTHS = (2.0, 4.0, 7.0, 15.0)
HELDOUT_EXTRA_WIDTHS = {"met3": (0.5,), "met4": (0.5,)}
CI_LENGTHS = (150.0, 700.0)
CI_WIDTHS = {"met4": (0.5, 15.0), "met5": (2.0, 15.0)}
# met3 times two of those four in CI, the narrow long line and the wide short one, to keep its share of CI small
CI_LINES = {"met3": ((700.0, 0.5), (150.0, 15.0))}
LONG_WIDTHS = {"met3": (0.5, 3.0), "met4": (0.5, 3.0), "met5": (3.0, 10.0)}
LONG_LENGTHS = (803.0, 1000.0, 1600.0, 2400.0, 3200.0, 4000.0)
# The narrow met4 lines are where the series resistance shows, so CI times four of their lengths. The met5
# line is the one on which a first probe found the largest chained-model error. met3 times only its narrow
# 2400 um line, beside met4's of the same size.
LONG_CI = {"met3": ((2400.0, 0.5),), "met4": ((1600.0, 0.5), (2400.0, 0.5), (3200.0, 0.5), (4000.0, 0.5)),
           "met5": ((2400.0, 10.0),)}
MAX_SECTION_UM = 800.0


# A chain of more pieces is refused. 41 pieces of 800 um make 32.8 mm, just inside the 33 mm long side of a
# 4x scanner's 26 x 33 mm exposure field, which bounds a die and every straight line on it.
MAX_PIECES = 41
# The long set times chains up to its longest line against each line's own dense net, so longer queries are
# flagged as past what has been proved.
LONGEST_TIMED_UM = max(LONG_LENGTHS)


class GridError(ValueError):
    pass


def on_grid(value, grid=None):
    """A length or width in um rounded to the kit's manufacturing grid, as an exact decimal."""
    grid = kit.manufacturing_grid_um() if grid is None else grid
    steps = (decimal.Decimal(repr(float(value))) / grid).to_integral_value(rounding=decimal.ROUND_HALF_EVEN)
    return steps * grid


def snap(value, grid=None):
    return float(on_grid(value, grid))


def exact(value):
    """The shortest decimal of a value on the grid, as 1234.565 or 0.3."""
    text = format(on_grid(value).normalize(), "f")
    return text.rstrip("0").rstrip(".") if "." in text else text


def number(value):
    """A grid value as it stands in names, with p for the point; a value off the grid has no name."""
    grid_value = on_grid(value)
    if abs(float(grid_value) - value) > 1e-9 * max(1.0, abs(value)):
        raise GridError(f"{value!r} um is not on the kit's {kit.manufacturing_grid_um()} um grid")
    return exact(value).replace(".", "p")


@dataclass(frozen=True, order=True)
class Line:
    layer: str
    length: float
    width: float

    @property
    def name(self):
        return f"{self.layer}_l{number(self.length)}_w{number(self.width)}"

    @property
    def open_name(self):
        return f"{self.layer}_l{number(self.length)}_open"


def training_widths(layer):
    return (kit.min_width_um(layer),) + TRAINING_WIDTHS


def training(layer):
    return [Line(layer, length, width) for length in TRAINING_LENGTHS for width in training_widths(layer)]


def heldout(layer):
    widths = HELDOUT_EXTRA_WIDTHS.get(layer, ()) + HELDOUT_WIDTHS
    return [Line(layer, length, width) for length in HELDOUT_LENGTHS for width in widths]


def ci_sample(layer):
    if layer in CI_LINES:
        return [Line(layer, length, width) for length, width in CI_LINES[layer]]
    return [Line(layer, length, width) for length in CI_LENGTHS for width in CI_WIDTHS[layer]]


def long_lines(layer):
    return [Line(layer, length, width) for length in LONG_LENGTHS for width in LONG_WIDTHS[layer]]


def check_disjoint(layer, lines=None):
    """No held-out line may share a length or width with the training grid."""
    for line in heldout(layer) if lines is None else lines:
        if grid_place(line.layer, line.length, line.width) != "off":
            raise ValueError(f"held-out line {line.name} lies on the training grid")
    return True


def piece_count(length):
    """The pieces of a chained model: a line past the longest training length is cut into equal ones."""
    return max(1, math.ceil(length / MAX_SECTION_UM - 1e-9))


# against the training grid

GRID_PLACES = {
    "training": "a training line",
    "length": "shares its length with the training grid",
    "width": "shares its width with the training grid",
    "off": "off the training grid in both axes",
}
PIECE_PLACES = {
    "training": "are training lines, so it tests the chaining and not the forms",
    "length": "share their length with the training grid",
    "width": "share their width with the training grid",
    "off": "lie off the training grid in both axes",
}


def grid_place(layer, length, width):
    """training, length, width or off: which axes of the layer's training grid a length and width lie on."""
    def among(value, grid):
        return any(abs(value - point) <= 1e-9 * point for point in grid)

    on_length, on_width = among(length, TRAINING_LENGTHS), among(width, training_widths(layer))
    return {(True, True): "training", (True, False): "length", (False, True): "width",
            (False, False): "off"}[(on_length, on_width)]


@dataclass(frozen=True)
class GridCheck:
    line: Line
    place: str
    pieces: int
    piece_length: float
    piece_place: str = None

    @property
    def fitted(self):
        """Whether a fit has seen this line, or each piece of its chain."""
        return (self.piece_place or self.place) == "training"

    def text(self):
        words = GRID_PLACES[self.place]
        if self.pieces > 1:
            words += (f", chained from {self.pieces} pieces of {self.piece_length:.6g} um, which "
                      f"{PIECE_PLACES[self.piece_place]}")
        elif self.place == "training":
            words += ", so a fit has seen it and it is not held out"
        return words


def grid_check(line):
    """A line against its layer's training grid and, for a chain, each of its pieces."""
    count = piece_count(line.length)
    piece = line.length / count
    return GridCheck(line, grid_place(line.layer, line.length, line.width), count, piece,
                     grid_place(line.layer, piece, line.width) if count > 1 else None)
