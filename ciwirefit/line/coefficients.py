"""The coefficient file: the forms in length and width, their checks and the digest that every read holds."""

import hashlib
import json
import math
import numbers
from pathlib import Path

import numpy as np

from . import twopi


class ScaleError(ValueError):
    pass


# forms in l and W (um)
def _log_width_terms(l, w):
    return [np.ones_like(l), l, np.log(w), np.log(w) ** 2, l * np.log(w)]


def _inverse_width_terms(l, w):
    return [np.ones_like(l), l, 1.0 / w, 1.0 / w ** 2]


def _resistance_terms(l, w, offset=0.0):
    return [np.ones_like(l), l, 1.0 / w, 1.0 / w ** 2, l / (w + offset), l / w ** 2, l / w ** 3]


def _capacitance_terms(l, w):
    return [np.ones_like(l), l, w, w ** 2, l * w]


def _power_terms(l, w):
    return [np.ones_like(l), np.log(l), np.log(w)]


LINEAR_FORMS = {
    "Ls": ("a + b*l + c*ln(W) + d*ln(W)**2 + e*l*ln(W)", "abcde", _log_width_terms),
    "Lsk": ("a + b*l + c/W + d/W**2", "abcd", _inverse_width_terms),
    "Rs": ("a + b*l + c/W + d/W**2 + e*l/(W + h) + f*l/W**2 + g*l/W**3", "abcdefg", _resistance_terms),
    "Rsk": ("a + b*l + c/W + d/W**2 + e*l/(W + h) + f*l/W**2 + g*l/W**3", "abcdefg", _resistance_terms),
    "Cox": ("a + b*l + c*W + d*W**2 + e*l*W", "abcde", _capacitance_terms),
    "Csub": ("a + b*l + c*W + d*W**2 + e*l*W", "abcde", _capacitance_terms),
}
POWER_FORM = ("a * l**b * W**c", "abc", _power_terms)
FORMS = {**LINEAR_FORMS, "Rsub": POWER_FORM}

# A narrower line never has less resistance, so these stay non-negative.
NON_NEGATIVE = {"Rs": "cdefg", "Rsk": "cdefg"}

# The kit's width bias makes the effective width W - 2 dw. Where dw > 0 the l/W**2 and l/W**3
# terms follow it, where dw < 0 the width offset h >= 0 does, and every term stays positive for
# any W > 0, so a width in the wrong unit still gives a model that simulates.
OFFSET = {"Rs": "h", "Rsk": "h"}

# End correction: the capacitance the open de-embedding takes from the line as drawn (the fringe of
# the two pad edges that the line covers and of the line's own two ends), per end of the line.
END_FORM = ("a + b*W", "ab")
END_UNIT = "F"

# forms

def form_value(element, coefficients, length, width):
    _, names, columns = FORMS[element]
    length = np.asarray(length, dtype=float)
    width = np.asarray(width, dtype=float)
    values = [coefficients[name] for name in names]
    if element == "Rsub":
        return values[0] * length ** values[1] * width ** values[2]
    if element in OFFSET:
        return sum(c * column for c, column in zip(values, columns(length, width, coefficients[OFFSET[element]])))
    return sum(c * column for c, column in zip(values, columns(length, width)))


def end_value(coefficients, width):
    a, b = (coefficients[name] for name in END_FORM[1])
    return a + b * np.asarray(width, dtype=float)



# coefficient files

def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


REQUIRED = ("generated", "command", "layer", "corner", "training_box", "pins", "forms", "end_correction")


def check(coefficients, source="coefficients"):
    missing = [key for key in REQUIRED if key not in coefficients]
    if missing:
        raise ScaleError(f"{source}: missing {', '.join(missing)}")
    forms, pins = coefficients["forms"], coefficients["pins"]
    if not isinstance(forms, dict) or not isinstance(pins, dict):
        raise ScaleError(f"{source}: forms and pins must be objects")
    for key in ("layer", "corner"):
        if not isinstance(coefficients[key], str) or not coefficients[key]:
            raise ScaleError(f"{source}: {key} must be a name, not {coefficients[key]!r}")
    check_box(coefficients["training_box"], source)
    pinned = set(pins.get("pinned", [])) | set(pins.get("no_effect", {}))
    for element in twopi.ALWAYS_FREE:
        if element not in forms:
            raise ScaleError(f"{source}: no form for {element}")
    for element, form in forms.items():
        if element not in FORMS:
            raise ScaleError(f"{source}: unknown element {element}")
        if element in pinned:
            raise ScaleError(f"{source}: {element} is pinned and must have no form")
        expression, names, _ = FORMS[element]
        if not isinstance(form, dict) or form.get("form") != expression:
            raise ScaleError(f"{source}: {element} form must be {expression}")
        values = form.get("coefficients")
        names = names + OFFSET.get(element, "")
        if not isinstance(values, dict) or sorted(values) != sorted(names):
            raise ScaleError(f"{source}: {element} needs coefficients {', '.join(names)}")
        for name, value in values.items():
            if not is_number(value):
                raise ScaleError(f"{source}: {element} coefficient {name} = {value!r} is not a number")
    end = coefficients["end_correction"]
    if not isinstance(end, dict) or end.get("form") != END_FORM[0] or end.get("per") != "end":
        raise ScaleError(f"{source}: end_correction must be the per-end form {END_FORM[0]}")
    values = end.get("coefficients")
    if (not isinstance(values, dict) or sorted(values) != sorted(END_FORM[1])
            or not all(is_number(value) for value in values.values())):
        raise ScaleError(f"{source}: end_correction needs numeric coefficients {', '.join(END_FORM[1])}")
    return coefficients


def check_box(box, source="coefficients"):
    if not isinstance(box, dict):
        raise ScaleError(f"{source}: training_box must be an object")
    for key in ("length_um", "width_um"):
        span = box.get(key)
        if (not isinstance(span, list) or len(span) != 2 or not all(is_number(value) for value in span)
                or not 0.0 < span[0] < span[1]):
            raise ScaleError(f"{source}: training_box {key} must be two increasing positive numbers, not {span!r}")


DIGEST = "digest"


def digest(coefficients):
    """SHA-256 of a coefficient table without its digest, over canonical JSON (sorted keys, no spaces)."""
    content = {key: value for key, value in coefficients.items() if key != DIGEST}
    text = json.dumps(content, sort_keys=True, separators=(",", ":"), allow_nan=False)
    return "sha256:" + hashlib.sha256(text.encode()).hexdigest()


def read(path):
    path = Path(path)
    return parse(read_text(path), path)


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ScaleError(f"{path}: coefficient file missing") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise ScaleError(f"{path}: not readable JSON ({problem})") from None


def parse(text, path):
    """The table of a coefficient file's text, checked, with its digest held to its content."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as problem:
        raise ScaleError(f"{path}: not readable JSON ({problem})") from None
    if not isinstance(data, dict):
        raise ScaleError(f"{path}: expected a JSON object")
    check(data, str(path))

    # A hand edit keeps the structure, so only the digest written by the build can show it.
    if not isinstance(data.get(DIGEST), str):
        raise ScaleError(f"{path}: no digest, so the file cannot be told from a hand edit; rebuild it with "
                         "'ciwirefit run --install'")
    if data[DIGEST] != digest(data):
        raise ScaleError(f"{path}: content does not match its digest {data[DIGEST]}; the file was changed after "
                         "the build wrote it")
    return data
