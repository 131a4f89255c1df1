"""Reference lines and the geometry sets."""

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
LONG_LENGTHS = (803.0, 1000.0, 1600.0, 2400.0, 4000.0)
# The narrow met4 lines are where the series resistance shows, so CI times three of their lengths. The met5
# line is the one on which a first probe found the largest chained-model error.
LONG_CI = {"met4": ((1600.0, 0.5), (2400.0, 0.5), (4000.0, 0.5)), "met5": ((2400.0, 10.0),)}
MAX_SECTION_UM = 800.0


def number(value):
    return f"{value:g}".replace(".", "p")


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
