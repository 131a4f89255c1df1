"""Kit facts: corners, model includes, layer rules and Liberty thresholds."""

import ast
import decimal
import functools
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ciwirefit.limits.toml"
CORNERS = ROOT / "signoff" / "corners.toml"


class KitError(RuntimeError):
    pass


def pdk_path():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = os.environ.get("PDK", "sky130A")
    path = root / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} not found under {root}")
    return path


def kit_file(*parts):
    path = pdk_path().joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


# layers

@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple
    label: tuple
    rule: str
    resistor: str
    magic_types: str


LAYERS = {
    "met4": Layer("met4", (71, 20), (71, 5), "met4.1", "sky130_fd_pr__res_generic_m4", "allm4"),
    "met5": Layer("met5", (72, 20), (72, 5), "met5.1", "sky130_fd_pr__res_generic_m5", "allm5"),
}


def layer(name):
    if name not in LAYERS:
        raise KitError(f"unknown layer {name!r}; known: {', '.join(sorted(LAYERS))}")
    return LAYERS[name]


def magic_tech():
    return kit_file("libs.tech", "magic", "sky130A.tech")


def min_width_um(name, tech=None):
    """Minimum width of a layer in um, from its width rule in the Magic technology file (nm there)."""
    rule = layer(name).rule
    path = Path(tech) if tech else magic_tech()
    if not path.is_file():
        raise KitError(f"technology file missing: {path}")
    pattern = re.compile(r"^\s*width\s+\S+\s+(\S+)\s+\".*\(" + re.escape(rule) + r"\)\"")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if f"({rule})" not in line or not line.strip().startswith("width"):
            continue
        match = pattern.match(line)
        if not match or not match.group(1).isdigit():
            raise KitError(f"{path}: cannot read rule {rule} from: {line.strip()}")
        found.append(int(match.group(1)))
    if not found:
        raise KitError(f"{path}: no width rule {rule}")
    if len(set(found)) != 1:
        raise KitError(f"{path}: rule {rule} has several widths {sorted(set(found))}")
    return found[0] / 1000.0


def tech_lef():
    return kit_file("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")


def manufacturing_grid_um(path=None):
    """The kit's manufacturing grid in um, from MANUFACTURINGGRID in the technology LEF, as an exact decimal."""
    path = Path(path) if path else tech_lef()
    if not path.is_file():
        raise KitError(f"technology LEF missing: {path}")
    return read_grid(path.resolve(), path.stat().st_mtime_ns)


@functools.lru_cache(maxsize=8)
def read_grid(path, stamp):
    found = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.replace(";", " ; ").split()
        if not words or words[0].upper() != "MANUFACTURINGGRID":
            continue
        try:
            if len(words) != 3 or words[2] != ";":
                raise decimal.InvalidOperation
            grid = decimal.Decimal(words[1])
        except decimal.InvalidOperation:
            raise KitError(f"{path}: cannot read MANUFACTURINGGRID from: {line.strip()}") from None
        if not grid.is_finite() or grid <= 0:
            raise KitError(f"{path}: MANUFACTURINGGRID {words[1]} is not a positive length")
        found.add(grid)
    if not found:
        raise KitError(f"{path}: no MANUFACTURINGGRID")
    if len(found) != 1:
        raise KitError(f"{path}: several MANUFACTURINGGRID values {sorted(found)}")
    return found.pop()


STYLE = re.compile(r"^\s*style\s+([A-Za-z0-9_]+)(?:\s+variants\s+(\S+))?\s*$")
VARIANTS = re.compile(r"^\s*variants\s+(\S+)\s*$")


def fringe_af_per_um(name, style, tech=None):
    """Magic's fringe (perimeter) capacitance to substrate of a layer in aF/um under one extraction style,
    from the defaultperimeter line of the style's variant in the technology file."""
    types = layer(name).magic_types
    base, _, variant = style.partition("(")
    variant = f"({variant}"
    if not base or not variant.endswith(")"):
        raise KitError(f"cannot read the extraction style {style!r} (expected a name and a variant, as ngspice())")
    path = Path(tech) if tech else magic_tech()
    if not path.is_file():
        raise KitError(f"technology file missing: {path}")
    inside = False
    current = "*"
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        match = STYLE.match(line)
        if words[0] == "style":
            inside = bool(match) and match.group(1) == base and variant in (match.group(2) or "()").split(",")
            current = "*"
            continue
        if not inside:
            continue
        if words[0] == "end" and not line.startswith((" ", "\t")):
            inside = False
            continue
        match = VARIANTS.match(line)
        if match:
            current = match.group(1)
            continue
        if words[0] == "defaultperimeter" and len(words) >= 2 and words[1] == types:
            if current != "*" and variant not in current.split(","):
                continue
            try:
                if len(words) != 4:
                    raise ValueError
                found.append(float(words[3]))
            except ValueError:
                raise KitError(f"{path}:{number}: cannot read defaultperimeter: {line.strip()}") from None
    if not found:
        raise KitError(f"{path}: no defaultperimeter for {types} in extraction style {style}")
    if len(set(found)) != 1:
        raise KitError(f"{path}: {types} has several defaultperimeter values {sorted(set(found))} in style {style}")
    return found[0]


# netlists

INCLUDE_DEPTH = 8


def netlist_text(path, depth=0):
    """A SPICE netlist with its .include lines replaced by the files they name."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"netlist missing: {path}")
    if depth > INCLUDE_DEPTH:
        raise KitError(f"{path}: includes nest deeper than {INCLUDE_DEPTH}")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        words = raw.split(None, 1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise KitError(f"{path}: .include without a file")
            target = Path(words[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            lines.append(netlist_text(target, depth + 1))
        else:
            lines.append(raw)
    return "\n".join(lines) + "\n"


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    vddio: float = None


def load_corners(path=None):
    path = Path(path) if path else CORNERS
    if not path.is_file():
        raise KitError(f"corner table missing: {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry["res"], entry["cap"], float(entry["params"]["vddio"]))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: corner entry {entry.get('name', '?')} lacks {error}") from None
        corners[corner.name] = corner
    if not corners:
        raise KitError(f"{path}: no [[corner]] entries")
    return corners


def corner(name, path=None):
    corners = load_corners(path)
    if name not in corners:
        raise KitError(f"corner {name!r} is not in the corner table ({', '.join(corners)})")
    return corners[name]


def limits_var(name, path=None):
    path = Path(path) if path else LIMITS
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        return data["vars"][name]
    except KeyError:
        raise KitError(f"{path}: [vars] has no {name}") from None


MAGIC_STYLES = {("typ", "typ"): "ngspice()", ("high", "high"): "ngspice(hrhc)", ("low", "low"): "ngspice(lrlc)"}
RES_FILES = {"typ": "nom", "high": "high", "low": "low"}
RESCAP_FILES = {"typ": "typical", "high": "high", "low": "low"}


def magic_style(corner):
    try:
        return MAGIC_STYLES[(corner.res, corner.cap)]
    except KeyError:
        raise KitError(f"corner {corner.name}: no Magic style for res {corner.res}, cap {corner.cap}") from None


def corner_includes(corner, wires_only=False):
    """Model include lines for a corner, built as the sign-off header is.

    With wires_only the deck gets only the resistor parameters and models, which load in a
    fraction of the time of the FET models and give the same metal resistors.
    """
    if corner.res not in RES_FILES or corner.cap not in RES_FILES:
        raise KitError(f"corner {corner.name}: res and cap must be one of {', '.join(RES_FILES)}")
    base = kit_file("libs.tech", "combined")
    continuous = base / "continuous"
    lines = [
        f"* corner {corner.name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    res = RES_FILES[corner.res]
    cap = RES_FILES[corner.cap]
    if wires_only:
        # models_global.spice needs the FET parameters, so we take only its scale options
        lines.append(f".include {continuous / f'parameters_res_{res}.spice'}")
        lines += scale_options(continuous / "models_global.spice")
        files = [continuous / "models_resistors.spice"]
    else:
        files = [continuous / f"parameters_fet_{corner.process}.spice",
                 continuous / f"parameters_res_{res}.spice",
                 continuous / f"parameters_cap_{cap}.spice"]
        files += [continuous / f"models_{part}.spice"
                  for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        rescap = f"res_{RESCAP_FILES[corner.res]}__cap_{RESCAP_FILES[corner.cap]}"
        files += [base / "corners" / f"{corner.process}.spice",
                  base / "corners" / corner.process / "specialized_cells.spice",
                  base / "rescap" / f"{rescap}.spice",
                  base / "rescap" / f"{rescap}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise KitError(f"kit model file missing: {path}")
        lines.append(f".include {path}")
    lines.append(f".temp {corner.temp:g}")
    return lines


def scale_options(path):
    if not path.is_file():
        raise KitError(f"kit model file missing: {path}")
    found = [line.strip() for line in path.read_text().splitlines()
             if re.match(r"\s*\.options?\s+(parser\s+)?scale\s*=", line, re.I)]
    if not found:
        raise KitError(f"{path}: no .option scale line")
    return found


# Liberty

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


def liberty_name(corner, library="sky130_fd_sc_hd"):
    return f"{library}__{corner.process}_{temperature_label(corner)}_{corner.vdd:.2f}".replace(".", "v") + ".lib"


def liberty_path(corner, library="sky130_fd_sc_hd"):
    return kit_file("libs.ref", library, "lib", liberty_name(corner, library))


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


def liberty_corner(path, library="sky130_fd_sc_hd"):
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
    if stated != f"{library}__{name}":
        raise KitError(f"{path}: the library is named {stated!r}, not {library}__{name}")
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


# metal resistor cards

MODEL_SETS = ("combined", "ngspice")
CARD_KEYS = {"rsh": "rsh", "dw": "dw", "tc1": "tc1", "tc1r": "tc1", "tc2": "tc2", "tc2r": "tc2",
             "tnom": "tnom", "tref": "tref"}
SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                  "p": 1e-12, "f": 1e-15}
# ngspice's own default, used when a card has no tnom
NGSPICE_TNOM = 27.0


@dataclass(frozen=True)
class ResistorCard:
    rsh: float
    dw: float
    tc1: float
    tc2: float
    tnom: float

    def resistance(self, width, length, temp):
        """DC resistance in ohm of a w x l um resistor at temp C, as ngspice works it out."""
        delta = temp - self.tnom
        return self.rsh * length / (width - 2 * self.dw) * (1 + self.tc1 * delta + self.tc2 * delta ** 2)


def resistor_includes(corner, model_set="combined"):
    """Deck lines that load one model set's metal resistors at a corner.

    The flow always uses the combined set. The older ngspice set is here only to compare with it.
    """
    if model_set == "combined":
        return corner_includes(corner, wires_only=True)
    if model_set != "ngspice":
        raise KitError(f"unknown model set {model_set!r}; known: {', '.join(MODEL_SETS)}")
    if corner.res not in RESCAP_FILES or corner.cap not in RESCAP_FILES:
        raise KitError(f"corner {corner.name}: res and cap must be one of {', '.join(RESCAP_FILES)}")
    base = kit_file("libs.tech", "ngspice")
    rescap = base / "r+c" / f"res_{RESCAP_FILES[corner.res]}__cap_{RESCAP_FILES[corner.cap]}.spice"
    if not rescap.is_file():
        raise KitError(f"kit model file missing: {rescap}")
    return [f"* corner {corner.name}, older ngspice set", *scale_options(base / "all.spice"),
            f".include {rescap}", f".temp {corner.temp:g}"]


def model_includes(corner, model_set="combined"):
    """Deck lines that load one model set's devices at a corner. The older ngspice set is for comparison only,
    and its sections pair every process with typical resistors and capacitors."""
    if model_set == "combined":
        return corner_includes(corner)
    if model_set != "ngspice":
        raise KitError(f"unknown model set {model_set!r}; known: {', '.join(MODEL_SETS)}")
    path = kit_file("libs.tech", "ngspice", "sky130.lib.spice")
    sections = re.findall(r"^\.lib\s+(\w+)\s*$", path.read_text(errors="replace"), re.M)
    if corner.process not in sections:
        raise KitError(f"{path} has no section {corner.process} for corner {corner.name}")
    return [f"* corner {corner.name}, older ngspice set", f".lib {path} {corner.process}", f".temp {corner.temp:g}"]


def resistor_card(layer_name, corner, model_set="combined"):
    """rsh (ohm/sq), dw (um per edge), tc1, tc2 and tnom of a layer's metal resistor, from the kit files."""
    model = layer(layer_name).resistor
    lines = resistor_includes(corner, model_set)
    texts = [line for line in lines if line.lower().startswith(".param")]
    for line in lines:
        if line.lower().startswith(".include"):
            texts.append(netlist_text(line.split(None, 1)[1]))
    statements = spice_statements("\n".join(texts))

    params = {}
    for statement in statements:
        if statement.lower().startswith(".param"):
            for name, value in spice_assignments(statement[len(".param"):]):
                params.setdefault(name.lower(), set()).add(value)
    cards = [statement for statement in statements
             if re.match(rf"\.model\s+{re.escape(model)}\s+r\b", statement, re.I)]
    if len(cards) != 1:
        raise KitError(f"{model_set} set, corner {corner.name}: {len(cards)} model cards for {model}")

    values = {}
    body = re.match(r"\.model\s+\S+\s+r\b(.*)", cards[0], re.I | re.S).group(1)
    for key, text in spice_assignments(body):
        if key.lower() not in CARD_KEYS:
            raise KitError(f"{model}: card parameter {key} is outside the hand formula")
        values[CARD_KEYS[key.lower()]] = spice_value(text, params, f"{model} {key}")
    missing = {"rsh", "dw", "tc1", "tc2"} - set(values)
    if missing:
        raise KitError(f"{model}: card has no {', '.join(sorted(missing))}")
    if values["rsh"] <= 0:
        raise KitError(f"{model}: rsh {values['rsh']} is not positive")

    # ngspice 45 drops a model tref with a warning, so such a card runs at the default tnom
    return ResistorCard(values["rsh"], values["dw"] * 1e6, values["tc1"], values["tc2"],
                        values.get("tnom", NGSPICE_TNOM))


def spice_statements(text):
    """SPICE lines with continuations joined and comment lines dropped."""
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    return statements


def spice_assignments(text):
    """name = value pairs of a .param or .model line, values as written."""
    text = re.split(r"\s;|\$ ", text)[0]
    names = list(re.finditer(r"(?:^|(?<=\s))([A-Za-z_]\w*)\s*=", text))
    pairs = []
    for index, match in enumerate(names):
        end = names[index + 1].start() if index + 1 < len(names) else len(text)
        pairs.append((match.group(1), text[match.end():end].strip()))
    return pairs


def spice_value(text, params, where, depth=0):
    """A number or parameter expression from a kit file, in SI units."""
    if depth > INCLUDE_DEPTH:
        raise KitError(f"{where}: parameters nest deeper than {INCLUDE_DEPTH}")
    text = text.strip()

    # Monte Carlo terms drop out only while the deck holds MC_PR_SWITCH at 0
    monte_carlo = re.search(r"\+\s*process_mc_factor\s*\*\s*mc_pr_switch\s*\*.*$", text, re.I)
    if monte_carlo:
        if spice_value("mc_pr_switch", params, where, depth + 1) != 0:
            raise KitError(f"{where}: Monte Carlo term with MC_PR_SWITCH on")
        text = text[:monte_carlo.start()].strip()

    text = text.removeprefix("{").removesuffix("}").strip().strip("'\"")
    python = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?(?![\w.])",
                    lambda match: repr(float(match.group(1) + (match.group(2) or ""))
                                       * SPICE_SUFFIXES.get((match.group(3) or "").lower(), 1.0)),
                    text, flags=re.I)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise KitError(f"{where}: cannot read {text!r}") from None
    return evaluate_expression(tree.body, params, where, depth)


ARITHMETIC = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
              ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


def evaluate_expression(node, params, where, depth):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = evaluate_expression(node.operand, params, where, depth)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in ARITHMETIC:
        return ARITHMETIC[type(node.op)](evaluate_expression(node.left, params, where, depth),
                                         evaluate_expression(node.right, params, where, depth))
    if isinstance(node, ast.Name):
        name = node.id.lower()
        if name not in params:
            raise KitError(f"{where}: parameter {node.id} is not set in the kit files")
        if len(params[name]) != 1:
            raise KitError(f"{where}: parameter {node.id} is set to several values {sorted(params[name])}")
        return spice_value(next(iter(params[name])), params, where, depth + 1)
    raise KitError(f"{where}: cannot read {ast.unparse(node)!r}")
