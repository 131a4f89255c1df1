"""The kit's metal resistor cards and the SPICE values they are written in."""

import ast
import re
from dataclasses import dataclass

from .kit import (INCLUDE_DEPTH, KIT, RESCAP_FILES, KitError, corner_includes, described_file, kit_path, layer,
                  model_folder, netlist_text, scale_options, wire_fields)

MODEL_SETS = tuple(KIT["models"])
OLDER = KIT["models"]["ngspice"]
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
    model_folder("ngspice")
    rescap = kit_path(OLDER["wires"], **wire_fields(corner))
    if not rescap.is_file():
        raise KitError(f"kit model file missing: {rescap}")
    return [f"* corner {corner.name}, older ngspice set", *scale_options(kit_path(OLDER["scale"])),
            f".include {rescap}", f".temp {corner.temp:g}"]


def model_includes(corner, model_set="combined"):
    """Deck lines that load one model set's devices at a corner. The older ngspice set is for comparison only,
    and its sections pair every process with typical resistors and capacitors."""
    if model_set == "combined":
        return corner_includes(corner)
    if model_set != "ngspice":
        raise KitError(f"unknown model set {model_set!r}; known: {', '.join(MODEL_SETS)}")
    path = described_file(OLDER["library"])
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
