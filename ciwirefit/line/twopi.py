"""The two-section (two-Pi) line model: blocks, Y-parameters and their back-solution.

Each section has a series block Y1 = 1 / (Rs + jw Ls + (Lsk || Rsk)) and a shunt block
Y2 = 1 / (1/(jw Cox) + (Csub || Rsub)) at each end, so the middle node carries 2 Y2.
Eliminating the middle node gives Y11 = Y1 + Y2 - Y1^2 / (2 (Y1 + Y2)) and
Y12 = -Y1^2 / (2 (Y1 + Y2)); doc/twopi.rst has the derivation.
"""

import numpy as np

SERIES = ("Rs", "Ls", "Lsk", "Rsk")
SHUNT = ("Cox", "Csub", "Rsub")
ELEMENTS = SERIES + SHUNT
UNITS = {"Rs": "ohm", "Ls": "H", "Lsk": "H", "Rsk": "ohm", "Cox": "F", "Csub": "F", "Rsub": "ohm"}

# Pinning an element to zero shorts the element beside it, so that one has no effect.
PINNABLE = {"Ls": None, "Lsk": "Rsk", "Rsub": "Csub"}
ALWAYS_FREE = ("Rs", "Cox")


class ModelError(ValueError):
    pass


def active(elements):
    """Elements that take part in the model, after pins (a pinned element is absent or zero)."""
    values = {name: elements.get(name) for name in ELEMENTS}
    for name in ALWAYS_FREE:
        if values[name] is None:
            raise ModelError(f"{name} is missing from the model")
    used = {"Rs": values["Rs"], "Cox": values["Cox"]}
    if values["Ls"]:
        used["Ls"] = values["Ls"]
    if values["Lsk"]:
        if values["Rsk"] is None:
            raise ModelError("Lsk is given without Rsk")
        used["Lsk"] = values["Lsk"]
        used["Rsk"] = values["Rsk"]
    if values["Rsub"]:
        if values["Csub"] is None:
            raise ModelError("Rsub is given without Csub")
        used["Rsub"] = values["Rsub"]
        used["Csub"] = values["Csub"]
    for name, value in used.items():
        if not np.isfinite(value) or value <= 0.0:
            raise ModelError(f"{name} = {value:g} {UNITS[name]} is not positive")
    return used


def series_impedance(elements, omega):
    omega = np.asarray(omega, dtype=float)
    used = active(elements)
    z = used["Rs"] + 1j * omega * used.get("Ls", 0.0)
    if "Lsk" in used:
        zl = 1j * omega * used["Lsk"]
        z = z + zl * used["Rsk"] / (zl + used["Rsk"])
    return z


def shunt_impedance(elements, omega):
    omega = np.asarray(omega, dtype=float)
    used = active(elements)
    z = 1.0 / (1j * omega * used["Cox"])
    if "Rsub" in used:
        z = z + used["Rsub"] / (1.0 + 1j * omega * used["Csub"] * used["Rsub"])
    return z


def blocks(elements, omega):
    return 1.0 / series_impedance(elements, omega), 1.0 / shunt_impedance(elements, omega)


def y_parameters(y1, y2):
    """Y11 (= Y22) and Y12 (= Y21) of two identical cascaded Pi sections."""
    y1 = np.asarray(y1, dtype=complex)
    y2 = np.asarray(y2, dtype=complex)
    y12 = -y1 * y1 / (2.0 * (y1 + y2))
    return y1 + y2 + y12, y12


def y_matrix(elements, omega):
    y11, y12 = y_parameters(*blocks(elements, omega))
    return np.stack([np.stack([y11, y12], -1), np.stack([y12, y11], -1)], -2)


def back_solve(y):
    """Y1 and Y2 from a line's 2x2 Y-parameters (shape (..., 2, 2)).

    The line is symmetric and reciprocal, so we average Y11 with Y22 and Y12 with Y21.
    Y1 = sqrt(2 Y12 (Y12 - Y11)) with the root of positive real part, Y2 = Y11 - Y12 - Y1.
    """
    y = np.asarray(y, dtype=complex)
    if y.shape[-2:] != (2, 2):
        raise ModelError(f"Y must be 2x2 per frequency, not {y.shape}")
    y11 = 0.5 * (y[..., 0, 0] + y[..., 1, 1])
    y12 = 0.5 * (y[..., 0, 1] + y[..., 1, 0])
    y1 = np.sqrt(2.0 * y12 * (y12 - y11))
    y1 = np.where(y1.real < 0.0, -y1, y1)
    return y1, y11 - y12 - y1


def end_lines(end, ports=("p1", "p2", "sub")):
    """The end correction: one shunt capacitor at each outer end of a line."""
    if not np.isfinite(end) or end <= 0.0:
        raise ModelError(f"end correction = {end:g} F is not positive")
    first, second, ground = ports
    return [f"Cend1 {first} {ground} {end:.9e}", f"Cend2 {second} {ground} {end:.9e}"]


def subckt(name, elements, ports=("p1", "p2", "sub"), end=None):
    """SPICE text of the two-Pi, with pinned elements left out (L pinned: a short), and the end
    correction at both ports when it is given."""
    used = active(elements)
    first, second, ground = ports
    lines = [f".subckt {name} {first} {second} {ground}"]

    def series(index, start, end):
        node = start
        steps = [("Rs", "r")]
        if "Ls" in used:
            steps.append(("Ls", "l"))
        if "Lsk" in used:
            steps.append(("Lsk", "skin"))
        for position, (element, kind) in enumerate(steps):
            last = position == len(steps) - 1
            target = end if last else f"s{index}_{position}"
            if kind == "r":
                lines.append(f"Rs{index} {node} {target} {used['Rs']:.9e}")
            elif kind == "l":
                lines.append(f"Ls{index} {node} {target} {used['Ls']:.9e}")
            else:
                lines.append(f"Lsk{index} {node} {target} {used['Lsk']:.9e}")
                lines.append(f"Rsk{index} {node} {target} {used['Rsk']:.9e}")
            node = target

    def shunt(tag, node, scale):
        cox = used["Cox"] * scale
        if "Rsub" in used:
            inner = f"b{tag}"
            lines.append(f"Cox{tag} {node} {inner} {cox:.9e}")
            lines.append(f"Csub{tag} {inner} {ground} {used['Csub'] * scale:.9e}")
            lines.append(f"Rsub{tag} {inner} {ground} {used['Rsub'] / scale:.9e}")
        else:
            lines.append(f"Cox{tag} {node} {ground} {cox:.9e}")

    shunt("1", first, 1.0)
    series(1, first, "mid")
    shunt("m", "mid", 2.0)
    series(2, "mid", second)
    shunt("2", second, 1.0)
    if end is not None:
        lines += end_lines(end, ports)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
