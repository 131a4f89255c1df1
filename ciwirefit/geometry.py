"""Reference lines and the geometry sets."""

import decimal
from dataclasses import dataclass

from . import kit

PAD_UM = 60.0
TRAINING_LENGTHS = (100.0, 200.0, 400.0, 800.0)
TRAINING_WIDTHS = (3.0, 5.0, 10.0, 20.0)
HELDOUT_LENGTHS = (150.0, 300.0, 600.0, 700.0)
HELDOUT_WIDTHS = (2.0, 4.0, 7.0, 15.0)
HELDOUT_EXTRA_WIDTHS = {"met4": (0.5,)}
CI_LENGTHS = (150.0, 700.0)
CI_WIDTHS = {"met4": (0.5, 15.0), "met5": (2.0, 15.0)}
LONG_WIDTHS = {"met4": (0.5, 3.0), "met5": (3.0, 10.0)}
LONG_LENGTHS = (803.0, 1000.0, 1600.0, 2400.0, 3200.0, 4000.0)
# The narrow met4 lines are where the series resistance shows, so CI times four of their lengths. The met5
# line is the one on which a first probe found the largest chained-model error. The 3200 um line gives
# a21oi_2 A1 a slew inside the last interval of its slew index at tt behind dlygate4sd3_1, as met4 0.5 x 4000 um
# and met5 10 x 2400 um do at ff and met5 10 x 2400 um at ss, so that OpenSTA reads a table's last cell at
# every corner (ciwirefit.timing, LONG_OUTPUT_LOADS).
LONG_CI = {"met4": ((1600.0, 0.5), (2400.0, 0.5), (3200.0, 0.5), (4000.0, 0.5)), "met5": ((2400.0, 10.0),)}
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
    return [Line(layer, length, width) for length in CI_LENGTHS for width in CI_WIDTHS[layer]]


def long_lines(layer):
    return [Line(layer, length, width) for length in LONG_LENGTHS for width in LONG_WIDTHS[layer]]


def long_set(layer, which):
    if which == "ci":
        return [Line(layer, length, width) for length, width in LONG_CI[layer]]
    if which == "all":
        return long_lines(layer)
    raise ValueError(f"long set must be 'ci' or 'all', not {which!r}")


def heldout_set(layer, which):
    if which == "ci":
        return ci_sample(layer)
    if which == "all":
        return heldout(layer)
    raise ValueError(f"held-out set must be 'ci' or 'all', not {which!r}")


def check_disjoint(layer):
    """No held-out line may share a length or width with the training grid."""
    train = training(layer)
    lengths = {line.length for line in train}
    widths = {line.width for line in train}
    for line in heldout(layer):
        if line.length in lengths or line.width in widths:
            raise ValueError(f"held-out line {line.name} lies on the training grid")
    return True
