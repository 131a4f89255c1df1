"""The dense net of a line and its two-Pi model read back as elements, for alter and for SPEF."""

from dataclasses import dataclass
from pathlib import Path


class NetError(RuntimeError):
    pass


@dataclass
class Section:
    kind: str
    name: str
    values: dict
    model: str = ""


DENSE_NAMES = ("bare", "line")


def read_line_net(path):
    """The dense net of a bare.spice or line.spice file, as (kind, name, values) in file order."""
    path = Path(path)
    if not path.is_file():
        raise NetError(f"dense net missing: {path} (run 'ciwirefit run' first)")
    lines = path.read_text().splitlines()
    body = []
    inside = False
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = lower.split()
            if len(words) != 5 or words[1] not in DENSE_NAMES or words[2:5] != ["p1", "p2", "sub"]:
                raise NetError(f"{path}: expected '.subckt bare p1 p2 sub' or '.subckt line p1 p2 sub', "
                                  f"found: {line}")
            inside = True
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            raise NetError(f"{path}: line outside the subcircuit: {line}")
        words = line.split()
        if lower.startswith("r") and len(words) == 6:
            params = dict(word.split("=", 1) for word in words[4:])
            try:
                body.append(Section("r", words[0].lower(), {"w": float(params["w"]), "l": float(params["l"])},
                                    words[3].lower()))
            except (KeyError, ValueError):
                raise NetError(f"{path}: cannot read resistor: {line}") from None
        elif lower.startswith("c") and len(words) == 4:
            try:
                body.append(Section("c", words[0].lower(), {"capacitance": float(words[3])}))
            except ValueError:
                raise NetError(f"{path}: cannot read capacitor: {line}") from None
        else:
            raise NetError(f"{path}: unexpected element: {line}")
    if not body or inside:
        raise NetError(f"{path}: no complete line subcircuit")
    return path.read_text(), body


def net_shape(body):
    """What alter cannot change: element kinds, names and resistor models."""
    return [(section.kind, section.name, section.model) for section in body]


def model_elements(text):
    """Element names and values of a two-Pi subcircuit, for alter.

    The first subcircuit is the model. In a chain it holds one instance per piece, and each piece's
    elements are named through their instance (x2.rs1), as alter reaches them.
    """
    bodies, order, current = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2 and current is None:
            current = words[1].lower()
            bodies[current] = []
            order.append(current)
        elif head == ".ends" and current is not None:
            current = None
        elif current is None or head.startswith("."):
            raise NetError(f"two-Pi model: unexpected line: {line}")
        else:
            bodies[current].append(line)
    if not order or current is not None:
        raise NetError("two-Pi model: no complete subcircuit")

    def flatten(name, prefix):
        found = []
        for line in bodies[name]:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x" and not prefix and len(words) == 5 and words[4].lower() in order[1:]:
                found += flatten(words[4].lower(), f"{words[0].lower()}.")
                continue
            if kind not in "rcl" or len(words) != 4:
                raise NetError(f"two-Pi model: unexpected line: {line}")
            try:
                value = float(words[3])
            except ValueError:
                raise NetError(f"two-Pi model: cannot read the value: {line}") from None
            quantity = {"r": "resistance", "c": "capacitance", "l": "inductance"}[kind]
            found.append((kind, prefix + words[0].lower(), quantity, value))
        return found

    return flatten(order[0], "")


def model_capacitance(model_text):
    """The model's total capacitance at DC: every Cox (Csub is in series behind it), the end correction and,
    in a chain, the capacitor at each joint."""
    return sum(value for kind, name, _, value in model_elements(model_text)
               if kind == "c" and name.rpartition(".")[2].startswith(("cox", "cend", "cjoint")))


def lumped_capacitance(body):
    return sum(section.values["capacitance"] for section in body if section.kind == "c")
