"""The kit's Liberty files: names, headers, corners, units and cell functions."""

import re
from pathlib import Path

from .kit import KIT, Corner, KitError, described_file

THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


def temperature_label(corner):
    """The temperature as the kit writes it in Liberty names (025C, 100C, n40C)."""
    return (f"n{abs(corner.temp):02.0f}" if corner.temp < 0 else f"{corner.temp:03.0f}") + "C"


def supply_label(volts):
    """A supply as the kit writes it in Liberty names (1v80)."""
    return f"{volts:.2f}".replace(".", "v")


def liberty_fields(corner):
    return {"process": corner.process, "temperature": temperature_label(corner), "vdd": supply_label(corner.vdd),
            "vddio": "" if corner.vddio is None else supply_label(corner.vddio)}


def liberty_name(corner, library="sc_hd"):
    """The name of a library's Liberty file at a corner, as the kit description gives it."""
    return KIT.library(library)["liberty"].format(**liberty_fields(corner)).rsplit("/", 1)[-1]


def liberty_path(corner, library="sc_hd"):
    return described_file(KIT.library(library)["liberty"], **liberty_fields(corner))


def read_library(path, error=KitError):
    """A whole Liberty file, parsed; a missing or unreadable file is one error of the caller's class."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise error(f"Liberty missing: {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as failure:
        raise error(f"{path}: cannot parse ({failure})") from None


def read_header(path):
    """The library group of a Liberty file's header (the text before its first cell), parsed."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file missing: {path}")
    header = []
    with open(path, errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            header.append(line)
    text = re.sub(r"/\*.*?\*/", "", "".join(header), flags=re.S).strip()
    if not text.startswith("library"):
        raise KitError(f"{path}: no library group at the top")
    try:
        return parse_liberty(text + "\n}\n")
    except Exception as error:
        raise KitError(f"{path}: cannot parse the Liberty header ({error})") from None


# The cells' decks hold no metal resistors or kit capacitors, so the wire corner of a Liberty corner does not
# matter to them. We pair each process with the wires that the corner table pairs it with.
PROCESS_WIRES = {"tt": "typ", "ss": "high", "ff": "low", "sf": "typ", "fs": "typ"}
CONDITION = re.compile(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)")


def header_number(library, key, path, where="header"):
    value = library.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{path}: {where} gives {key} as {value!r}, not a number")
    return float(value)


def liberty_corner(path, library="sc_hd"):
    """The corner of a kit Liberty file, from its header's nominal and operating conditions.

    The process letters come from the name of the default operating conditions, since nom_process is 1 in
    every file of the kit. The name, the nominal figures, the operating conditions and the file's own name
    must all agree.
    """
    path = Path(path)
    header = read_header(path)
    vdd = header_number(header, "nom_voltage", path)
    temp = header_number(header, "nom_temperature", path)
    process = header_number(header, "nom_process", path)
    name = str(header.get("default_operating_conditions") or "").strip('"')
    match = CONDITION.fullmatch(name)
    if not match:
        raise KitError(f"{path}: default_operating_conditions {name!r} does not name a process, temperature "
                       "and supply")
    groups = [group for group in header.get_groups("operating_conditions") if str(group.args[0]).strip('"') == name]
    if len(groups) != 1:
        raise KitError(f"{path}: {len(groups)} operating_conditions groups named {name}")
    for key, nominal in (("voltage", vdd), ("temperature", temp), ("process", process)):
        value = header_number(groups[0], key, path, f"operating_conditions {name}")
        if abs(value - nominal) > 1e-6 * max(1.0, abs(nominal)):
            raise KitError(f"{path}: operating_conditions {name} gives {key} {value:g}, the header "
                           f"nom_{key} {nominal:g}")
    letters, minus, degrees, volts, hundredths = match.groups()
    labelled = (-1 if minus else 1) * int(degrees), int(volts) + int(hundredths) / 10 ** len(hundredths)
    if abs(labelled[0] - temp) > 1e-6 or abs(labelled[1] - vdd) > 1e-6:
        raise KitError(f"{path}: operating conditions {name} disagree with nom_temperature {temp:g} and "
                       f"nom_voltage {vdd:g}")
    found = Corner(name, letters, vdd, temp, PROCESS_WIRES[letters], PROCESS_WIRES[letters])
    stated = str(header.args[0]).strip('"') if header.args else ""
    prefix = KIT.library(library)["prefix"]
    if stated != f"{prefix}{name}":
        raise KitError(f"{path}: the library is named {stated!r}, not {prefix}{name}")
    if path.name not in (liberty_name(found, library), liberty_name(found, library).replace(".lib", "_ccsnoise.lib")):
        raise KitError(f"{path}: the header gives corner {name}, which the kit names {liberty_name(found, library)}")
    return found


def read_thresholds(path):
    """Thresholds and slew derate from a Liberty library header."""
    library = read_header(path)
    values = {}
    for key in THRESHOLD_KEYS:
        value = library.get(key)
        if value is None:
            raise KitError(f"{path}: header has no {key}")
        if not isinstance(value, (int, float)):
            raise KitError(f"{path}: {key} is {value!r}, not a number")
        values[key] = float(value)
    for key, value in values.items():
        if key != "slew_derate_from_library" and not 0.0 < value < 100.0:
            raise KitError(f"{path}: {key} = {value} is not a percentage")
    if not values["slew_lower_threshold_pct_rise"] < values["slew_upper_threshold_pct_rise"]:
        raise KitError(f"{path}: slew thresholds out of order")
    if not values["slew_lower_threshold_pct_fall"] < values["slew_upper_threshold_pct_fall"]:
        raise KitError(f"{path}: slew thresholds out of order")
    return values


UNIT_KEYS = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A", "leakage_power_unit": "W",
             "pulling_resistance_unit": "ohm"}
UNIT_PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def unit_size(key, text):
    """The size in SI units of a Liberty unit attribute's text, as 1ns for time_unit."""
    match = re.fullmatch(rf"(1|10|100)([kmunpf]?){UNIT_KEYS[key]}", str(text or "").strip('"'))
    if not match:
        raise KitError(f"cannot read {key} {text!r}")
    return float(match.group(1)) * UNIT_PREFIXES[match.group(2)]


def read_units(path):
    """The header's units, each as (its text in the header, its size in SI units)."""
    library = read_header(path)
    units = {}
    for key in UNIT_KEYS:
        text = str(library.get(key) or "").strip('"')
        try:
            units[key] = (text, unit_size(key, text))
        except KitError as error:
            raise KitError(f"{path}: {error}") from None
    value = library.get("capacitive_load_unit")
    try:
        scale, name = float(value[0]), str(value[1]).strip('"').lower()
        if name not in ("ff", "pf") or scale <= 0:
            raise ValueError
    except (TypeError, ValueError, IndexError):
        raise KitError(f"{path}: cannot read capacitive_load_unit {value!r}") from None
    units["capacitive_load_unit"] = (f"{scale:g},{name}", scale * UNIT_PREFIXES[name[0]])
    return units


def cell_group_text(path, cell):
    """The text of one cell's group in a Liberty file, found without parsing the whole library."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file missing: {path}")
    text = path.read_text(errors="replace")
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        start = text.find(f"cell ({cell})")
    if start < 0:
        raise KitError(f"{path}: no cell {cell}")
    opening = text.find("{", start)
    depth = 0
    for index in range(opening, len(text)) if opening >= 0 else ():
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index + 1]
    raise KitError(f"{path}: the group of cell {cell} is not closed")


def cell_functions(path, cell):
    """Output pin functions of one cell, read from a Liberty file without parsing the whole library."""
    body = cell_group_text(path, cell)
    functions = {}
    for match in re.finditer(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
        pin_body = body[match.end():match.end() + 4000]
        direction = re.search(r"direction\s*:\s*\"?(\w+)", pin_body)
        function = re.search(r'function\s*:\s*"([^"]+)"', pin_body)
        if direction and direction.group(1) == "output":
            if not function:
                raise KitError(f"{path}: output {match.group(1)} of {cell} has no function")
            functions[match.group(1)] = function.group(1)
    if not functions:
        raise KitError(f"{path}: cell {cell} has no output with a function")
    return functions


def evaluate_function(function, values):
    """A Liberty boolean function (& | ! ^ and parentheses) at the given pin values."""
    tokens = re.findall(r"\w+|[&|!^()']|\S", function)
    python = []
    for token in tokens:
        if token in values:
            python.append(str(bool(values[token])))
        elif token in ("0", "1"):
            python.append(str(token == "1"))
        elif token in {"&": "and", "|": "or", "!": "not", "^": "!=", "(": "(", ")": ")"}:
            python.append({"&": "and", "|": "or", "!": "not", "^": "!="}.get(token, token))
        else:
            raise KitError(f"cannot evaluate {function!r}: unknown token {token!r}")
    try:
        return bool(eval(" ".join(python), {"__builtins__": {}}, {}))
    except SyntaxError:
        raise KitError(f"cannot evaluate {function!r}") from None
