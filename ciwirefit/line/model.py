"""A line model of one layer and corner: its coefficient file read once, its forms evaluated at any query."""

import math
from pathlib import Path

import numpy as np

from ..kits import kit
from ..run import folders
from . import coefficients, geometry, twopi
from .coefficients import DIGEST, ScaleError, end_value, form_value, is_number


class EmitError(RuntimeError):
    pass


# queries

# past this the exact decimal of a double runs to hundreds of digits, few of which mean anything
READABLE_UM = 1e12


def readable(value):
    """A length or count for messages: its exact decimal, or six digits and an exponent when huge (1e+308)."""
    if abs(value) < READABLE_UM:
        return geometry.exact(value)
    return f"{value:.6g}"


def pieces(length):
    """A line past the longest training length is split into equal pieces inside the range."""
    if not is_number(length) or length <= 0:
        raise EmitError(f"length {length!r} um is not a positive finite number")
    count = geometry.piece_count(length)
    if count > geometry.MAX_PIECES:
        longest = geometry.MAX_PIECES * geometry.MAX_SECTION_UM
        raise EmitError(f"length {readable(length)} um needs {readable(count)} pieces of "
                        f"{geometry.MAX_SECTION_UM:g} um, more than the {geometry.MAX_PIECES} ({longest:g} um) "
                        "that a die can hold")
    return count


def shown(given, snapped):
    """A query value as given, with its grid value where snapping moved it."""
    if given == snapped:
        return f"{geometry.exact(snapped)} um"
    return f"{given!r} um ({geometry.exact(snapped)} um on the kit's {kit.manufacturing_grid_um()} um grid)"


def snap_query(layer, length, width):
    """Length and width on the kit's manufacturing grid, checked as drawn; the notes say what snapping moved."""
    for what, value in (("length", length), ("width", width)):
        if not is_number(value) or value <= 0:
            raise EmitError(f"{what} {value!r} um is not a positive finite number")
    try:
        grid = kit.manufacturing_grid_um()
        minimum = kit.min_width_um(layer)
    except kit.KitError as error:
        raise EmitError(str(error)) from None
    snapped = {}
    notes = []
    for what, value in (("length", length), ("width", width)):
        snapped[what] = geometry.snap(value, grid)
        if not snapped[what] > 0.0:
            raise EmitError(f"{what} {value!r} um is 0 on the kit's {grid} um grid, so no line can be drawn")
        if snapped[what] != value:
            notes.append(f"{what} {value!r} um snapped to {geometry.exact(snapped[what])} um on the kit's {grid} um grid")
    if snapped["width"] < minimum:
        raise EmitError(f"width {shown(width, snapped['width'])} is below the {layer} minimum of {minimum:g} um "
                        f"(rule {kit.layer(layer).rule} in {kit.magic_tech().name})")
    pieces(snapped["length"])
    return snapped["length"], snapped["width"], notes


# which file

WITHDRAWN = {}


def withdrawn(pending=None):
    """Layer and corner classes withdrawn for a held-out miss, with the measured error, from signoff/pending."""
    path = Path(pending) if pending else folders.ROOT / "signoff" / "pending"
    if not path.is_file():
        raise EmitError(f"pending list missing: {path}")
    text = path.read_text()
    corners = kit.load_corners()
    key = (str(path), text, tuple(corners))
    if key not in WITHDRAWN:
        found = {}
        for line in text.splitlines():
            words = line.split(None, 1)
            if not words or not words[0].startswith("plan:withdrawn:"):
                continue
            layer, _, corner = words[0].removeprefix("plan:withdrawn:").partition("_")
            if layer not in kit.LAYERS or corner not in corners or len(words) < 2 or not words[1].strip():
                raise EmitError(f"{path}: cannot read the withdrawn row: {line}")
            found[(layer, corner)] = words[1].strip()
        WITHDRAWN[key] = found
    return dict(WITHDRAWN[key])


def coefficient_path(layer, corner, allow_withdrawn=False):
    try:
        kit.corner(corner)
    except kit.KitError as error:
        raise EmitError(str(error)) from None
    classes = withdrawn()
    if (layer, corner) in classes:
        if not allow_withdrawn:
            raise EmitError(f"{layer} at {corner} is withdrawn ({classes[(layer, corner)]})")
        # the bench keeps measuring a withdrawn class from the build's own coefficients
        return folders.build_root() / "models" / f"{layer}_{corner}.json"
    return folders.coefficients_path(layer, corner)


def check_class(table, layer, corner, source="the coefficient table"):
    if (table["layer"], table["corner"]) != (layer, corner):
        raise EmitError(f"{source} holds the {table['layer']} model at {table['corner']}, not {layer} at {corner}")
    return table


# the model

# Each coefficient file's text is read at every query, which costs microseconds, and the table is parsed and its
# digest checked once per text, so an edit between two queries is always seen.
MODELS = {}


class Model:
    """The forms and end correction of one coefficient table, evaluated at any length and width (um)."""

    def __init__(self, table, path=None):
        self.table = table
        self.path = path
        self.layer = table.get("layer")
        self.corner = table.get("corner")

    @classmethod
    def read(cls, layer, corner, allow_withdrawn=False):
        """The model that a query of layer and corner is answered from."""
        path = coefficient_path(layer, corner, allow_withdrawn)
        if not path.is_file():
            raise EmitError(f"no model for {layer} at {corner}: {path} is missing")
        model = cls.from_file(path)
        check_class(model.table, layer, corner, path)
        return model

    @classmethod
    def from_file(cls, path):
        path = Path(path)
        text = coefficients.read_text(path)
        key = (str(path), text)
        if key not in MODELS:
            MODELS[key] = cls(coefficients.parse(text, path), path)
        return MODELS[key]

    @property
    def digest(self):
        return self.table[DIGEST]

    def evaluate(self, length, width):
        """Element values of the free elements at one length and width (um)."""
        query = f"l = {length!r} um, W = {width!r} um ({self.layer} {self.corner})"
        for value in (length, width):
            if not is_number(value) or value <= 0.0:
                raise ScaleError(f"length and width must be positive numbers, not {query}")
        values = {}
        for element, form in self.table["forms"].items():
            # an overflow far outside the box is refused below as a value that is not finite
            with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
                value = float(form_value(element, form["coefficients"], length, width))
            if not math.isfinite(value) or value <= 0.0:
                raise ScaleError(f"{element} = {value:.4g} {twopi.UNITS[element]} is not positive at {query}")
            values[element] = value
        return values

    def end_capacitance(self, width):
        """The end correction at one width (F), the shunt capacitance at each outer end of the line."""
        query = f"W = {width!r} um ({self.layer} {self.corner})"
        if not is_number(width) or width <= 0.0:
            raise ScaleError(f"width must be a positive number, not {query}")
        value = float(end_value(self.table["end_correction"]["coefficients"], width))
        if not math.isfinite(value) or value <= 0.0:
            raise ScaleError(f"end correction = {value:.4g} F is not positive at {query}")
        return value

    def range_flags(self, length, width, whole=None):
        box = self.table["training_box"]
        flags = []
        for what, value in (("length", length), ("width", width)):
            low, high = box[f"{what}_um"]
            if not low <= value <= high:
                flags.append(f"{what} {value:g} um is outside the training range {low:g} to {high:g} um")
        if whole is not None and whole > geometry.LONGEST_TIMED_UM:
            flags.append(f"length {geometry.exact(whole)} um is past the longest line timed against its own dense "
                         f"net ({geometry.LONGEST_TIMED_UM:g} um)")
        return flags

    def box_text(self):
        box = self.table["training_box"]
        return (f"the forms were fitted over lengths of {box['length_um'][0]:g} to {box['length_um'][1]:g} um and "
                f"widths of {box['width_um'][0]:g} to {box['width_um'][1]:g} um")

    def elements(self, length, width):
        """A query's piece count and piece length, the element values of a piece, the end correction and the range
        flags."""
        length, width, _ = snap_query(self.layer, length, width)
        count = pieces(length)
        piece = length / count
        query = f"{self.layer} {readable(length)} x {readable(width)} um at {self.corner}"
        try:
            values = self.evaluate(piece, width)
            end = self.end_capacitance(width)
        except ScaleError as error:
            raise EmitError(f"{query}: {error}; {self.box_text()}") from None
        for name, value in values.items():
            if value is not None and not value > 0.0:
                raise EmitError(f"{query}: {name} = {value:g} is not positive; {self.box_text()}")
        return count, piece, values, end, self.range_flags(piece, width, length)

    def total_capacitance(self, length, width):
        """The emitted model's capacitance at DC (F): four Cox per piece (Csub and Rsub stand behind Cox), the end
        correction at both ends and the same value at each joint of a chain."""
        count, _, values, end, _ = self.elements(length, width)
        return count * 4.0 * values["Cox"] + (count + 1) * end
