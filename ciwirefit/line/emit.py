"""Model emission: the two-Pi subcircuit of a line from the scaled forms."""

import sys
from pathlib import Path

from . import geometry, kit, runs, scale, twopi


class EmitError(RuntimeError):
    pass


# past this the exact decimal of a double runs to hundreds of digits, few of which mean anything
READABLE_UM = 1e12


def readable(value):
    """A length or count for messages: its exact decimal, or six digits and an exponent when huge (1e+308)."""
    if abs(value) < READABLE_UM:
        return geometry.exact(value)
    return f"{value:.6g}"


def pieces(length):
    """A line past the longest training length is split into equal pieces inside the range."""
    if not scale.is_number(length) or length <= 0:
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
        if not scale.is_number(value) or value <= 0:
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


def check_query(layer, length, width):
    """Refuse what no one can draw: a length or width that is not a positive number, or a width below the rule."""
    snap_query(layer, length, width)


def withdrawn(pending=None):
    """Layer and corner classes withdrawn for a held-out miss, with the measured error, from signoff/pending."""
    path = Path(pending) if pending else kit.ROOT / "signoff" / "pending"
    found = {}
    if not path.is_file():
        raise EmitError(f"pending list missing: {path}")
    corners = kit.load_corners()
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if not words or not words[0].startswith("plan:withdrawn:"):
            continue
        layer, _, corner = words[0].removeprefix("plan:withdrawn:").partition("_")
        if layer not in kit.LAYERS or corner not in corners or len(words) < 2 or not words[1].strip():
            raise EmitError(f"{path}: cannot read the withdrawn row: {line}")
        found[(layer, corner)] = words[1].strip()
    return found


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
        return runs.build_root() / "models" / f"{layer}_{corner}.json"
    return runs.coefficients_path(layer, corner)


def coefficients(layer, corner, allow_withdrawn=False):
    path = coefficient_path(layer, corner, allow_withdrawn)
    if not path.is_file():
        raise EmitError(f"no model for {layer} at {corner}: {path} is missing")
    return check_class(scale.read(path), layer, corner, path)


def check_class(table, layer, corner, source="the coefficient table"):
    if (table["layer"], table["corner"]) != (layer, corner):
        raise EmitError(f"{source} holds the {table['layer']} model at {table['corner']}, not {layer} at {corner}")
    return table


def range_flags(table, length, width, whole=None):
    box = table["training_box"]
    flags = []
    for what, value in (("length", length), ("width", width)):
        low, high = box[f"{what}_um"]
        if not low <= value <= high:
            flags.append(f"{what} {value:g} um is outside the training range {low:g} to {high:g} um")
    if whole is not None and whole > geometry.LONGEST_TIMED_UM:
        flags.append(f"length {geometry.exact(whole)} um is past the longest line timed against its own dense net "
                     f"({geometry.LONGEST_TIMED_UM:g} um)")
    return flags


def box_text(table):
    box = table["training_box"]
    return (f"the forms were fitted over lengths of {box['length_um'][0]:g} to {box['length_um'][1]:g} um and "
            f"widths of {box['width_um'][0]:g} to {box['width_um'][1]:g} um")


def elements(layer, length, width, corner, table=None, allow_withdrawn=False):
    length, width, _ = snap_query(layer, length, width)
    if table is None:
        table = coefficients(layer, corner, allow_withdrawn)
    check_class(table, layer, corner)
    count = pieces(length)
    piece = length / count
    query = f"{layer} {readable(length)} x {readable(width)} um at {corner}"
    try:
        values = scale.evaluate(table, piece, width)
        end = scale.end_capacitance(table, width)
    except scale.ScaleError as error:
        raise EmitError(f"{query}: {error}; {box_text(table)}") from None
    for name, value in values.items():
        if value is not None and not value > 0.0:
            raise EmitError(f"{query}: {name} = {value:g} is not positive; {box_text(table)}")
    return count, piece, values, end, range_flags(table, piece, width, length)


def total_capacitance(layer, length, width, corner, table=None):
    """The emitted model's capacitance at DC (F): four Cox per piece (Csub and Rsub stand behind Cox), the end
    correction at both ends and the same value at each joint of a chain."""
    count, _, values, end, _ = elements(layer, length, width, corner, table=table)
    return count * 4.0 * values["Cox"] + (count + 1) * end


def source_text(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(kit.ROOT))
    except ValueError:
        return str(path)


def model_text(layer, length, width, corner, name=None, warn=None, allow_withdrawn=False):
    length, width, notes = snap_query(layer, length, width)
    line = geometry.Line(layer, length, width)
    name = name or f"{line.name}_{corner}"
    path = coefficient_path(layer, corner, allow_withdrawn)
    table = coefficients(layer, corner, allow_withdrawn)
    count, piece, values, end, flags = elements(layer, length, width, corner, table=table)
    if warn:
        for message in notes + flags:
            warn(f"ciwirefit model: {name}: {message}")
    header = [f"* two-Pi model of {layer} {geometry.exact(length)} x {geometry.exact(width)} um at {corner}, "
              "written by ciwirefit model",
              f"* coefficients {source_text(path)}, {table[scale.DIGEST]}"]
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
        runs.write_out(text)
    except (EmitError, scale.ScaleError, runs.OutputError) as error:
        print(f"ciwirefit model: {error}", file=sys.stderr)
        return 1
    return 0
