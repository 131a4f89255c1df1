"""Fit stage: two-Pi element values per line, and the pins of a layer and corner."""

import json
import math

import numpy as np
from scipy.optimize import differential_evolution, minimize

from ..run import folders
from . import geometry, twopi

SEED = 20240
GENERATIONS = 50
POLISH_ITERATIONS = 1500
POLISH_EVALUATIONS = 3000
MIN_POINTS = 20

# One decade of a resolved element moves the rms relative admittance error by at least 0.1%,
# also after the other elements of its block have re-adjusted.
RESOLUTION_FLOOR = 1e-3

Y_NAME = "y_line.npz"
RESULT_NAME = "fit.json"
PINS_NAME = "pins.json"

# Search bounds in ohm, H and F, for met3, met4 and met5 lines of 100 to 2400 um by 0.3 to 20 um
# at every corner. The inductance floor sits this low so that an L left on it stays below
# the resolution floor even on the wide short met5 lines, which have the smallest Rs.
BOUNDS = {
    "Rs": (1e-3, 1e4),
    "Ls": (1e-17, 1e-8),
    "Lsk": (1e-17, 1e-8),
    "Rsk": (1e-3, 1e5),
    "Cox": (1e-17, 1e-11),
    "Csub": (1e-17, 1e-11),
    "Rsub": (1e-3, 1e5),
}


class FitError(ValueError):
    pass


# input

def check_y(freq, y, source="Y data"):
    freq = np.asarray(freq)
    y = np.asarray(y)
    if freq.ndim != 1 or freq.size < MIN_POINTS:
        raise FitError(f"{source}: freq must be a vector of at least {MIN_POINTS} points, not shape {freq.shape}")
    if y.shape != (freq.size, 2, 2):
        raise FitError(f"{source}: y must have shape ({freq.size}, 2, 2), not {y.shape}")
    if not np.isrealobj(freq) or not np.all(np.isfinite(freq)):
        raise FitError(f"{source}: freq holds non-finite or complex values")
    if freq[0] <= 0.0 or np.any(np.diff(freq) <= 0.0):
        raise FitError(f"{source}: freq must be positive and increasing")
    if not np.all(np.isfinite(y)):
        raise FitError(f"{source}: y holds non-finite values")
    return freq.astype(float), y.astype(complex)


def read_y(path):
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [key for key in ("freq", "y") if key not in data.files]
            if missing:
                raise FitError(f"{path}: no {' or '.join(missing)} array in the file")
            freq, y = data["freq"], data["y"]
    except FileNotFoundError:
        raise FitError(f"{path}: Y file missing") from None
    except FitError:
        raise
    except Exception as error:
        raise FitError(f"{path}: not a readable .npz file ({error})") from None
    return check_y(freq, y, str(path))


def measured_blocks(y, source="Y data"):
    y1, y2 = twopi.back_solve(y)
    for name, block in (("Y1", y1), ("Y2", y2)):
        if not np.all(np.isfinite(block)) or np.any(block == 0.0):
            raise FitError(f"{source}: back-solved {name} is zero or not finite")
    return y1, y2


# model blocks

def check_pins(pins):
    pins = sorted(set(pins or ()))
    unknown = [name for name in pins if name not in twopi.PINNABLE]
    if unknown:
        raise FitError(f"cannot pin {', '.join(unknown)} (pinnable: {', '.join(twopi.PINNABLE)})")
    return pins


def free_elements(pins):
    series = ["Rs"]
    if "Ls" not in pins:
        series.append("Ls")
    if "Lsk" not in pins:
        series += ["Lsk", "Rsk"]
    shunt = ["Cox"]
    if "Rsub" not in pins:
        shunt += ["Csub", "Rsub"]
    return {"series": series, "shunt": shunt}


def block_impedance(block, names, x, omega):
    """Block impedance for log10 values x of shape (len(names), ...) at every omega."""
    values = {name: 10.0 ** np.asarray(x[k])[..., None] for k, name in enumerate(names)}
    jw = 1j * omega
    if block == "series":
        z = values["Rs"] + jw * values.get("Ls", 0.0)
        if "Lsk" in values:
            skin = jw * values["Lsk"]
            z = z + skin * values["Rsk"] / (skin + values["Rsk"])
        return z
    z = 1.0 / (jw * values["Cox"])
    if "Rsub" in values:
        z = z + values["Rsub"] / (1.0 + jw * values["Csub"] * values["Rsub"])
    return z


def relative_error(z, measured):
    return 1.0 / (z * measured) - 1.0


def objective(error):
    """Equation 19 as we read it: sum of |e|^2 plus the variance of e."""
    spread = error - error.mean(axis=-1, keepdims=True)
    return np.sum(np.abs(error) ** 2, axis=-1) + np.mean(np.abs(spread) ** 2, axis=-1)


# search

def search(block, names, omega, measured, seed):
    bounds = [tuple(math.log10(v) for v in BOUNDS[name]) for name in names]
    evaluations = 0

    def cost(x):
        nonlocal evaluations
        evaluations += np.asarray(x).shape[-1] if np.ndim(x) == 2 else 1
        return objective(relative_error(block_impedance(block, names, x, omega), measured))

    # Vectorised population, so one call prices a whole generation.
    coarse = differential_evolution(cost, bounds, maxiter=GENERATIONS, seed=seed, workers=1,
                                    polish=False, tol=0.0, vectorized=True, updating="deferred")
    fine = minimize(lambda x: float(cost(x)), coarse.x, method="Nelder-Mead", bounds=bounds,
                    options={"maxiter": POLISH_ITERATIONS, "maxfev": POLISH_EVALUATIONS,
                             "xatol": 1e-9, "fatol": 1e-15})
    best = fine if fine.fun <= coarse.fun else coarse
    return np.asarray(best.x, dtype=float), float(best.fun), evaluations


def jacobian(block, names, x, omega, measured, step=1e-6):
    """Residuals [Re e, Im e] / sqrt(n) against log10 of each element, by central differences."""
    scale = math.sqrt(omega.size)

    def residual(point):
        error = relative_error(block_impedance(block, names, point, omega), measured)
        return np.concatenate([error.real, error.imag]) / scale

    columns = []
    for k in range(len(names)):
        shift = np.zeros(len(names))
        shift[k] = step
        columns.append((residual(x + shift) - residual(x - shift)) / (2.0 * step))
    return np.stack(columns, axis=1)


def resolution(matrix, floor=RESOLUTION_FLOOR):
    """Resolution of each column of J, and J's singular values.

    A column whose own norm is below the floor is unresolved as it stands. The others get the
    conditional sensitivity 1/sqrt([(J^T J)^-1]_kk) among themselves. We leave the weak columns
    out there because a linear model lets a nearly dead element stand in for a live one by
    moving it many decades, and finite differences make the direction of a tiny column noise.
    """
    singular = np.linalg.svd(matrix, compute_uv=False)
    rho = np.linalg.norm(matrix, axis=0)
    strong = np.flatnonzero(rho >= floor)
    if strong.size:
        _, values, vt = np.linalg.svd(matrix[:, strong], full_matrices=False)
        weight = vt ** 2
        with np.errstate(divide="ignore", over="ignore", invalid="ignore"):
            inverse = np.where(values > 0.0, 1.0 / values ** 2, np.inf)[:, None]
            diagonal = np.where(weight > 0.0, weight * inverse, 0.0).sum(axis=0)
            rho[strong] = 1.0 / np.sqrt(diagonal)
    return rho, singular


def lumping(rs, cox, omega_max):
    """Apparent Ls and Rsub that two sections give a distributed RC line."""
    r_total = 2.0 * rs
    c_total = 4.0 * cox
    return {
        "R": r_total,
        "C": c_total,
        "Ls": r_total ** 2 * c_total / 48.0,
        "Rsub": r_total / 12.0,
        "omega_rc": omega_max * r_total * c_total,
    }


def check_inside(names, x, margin=1e-3):
    """Rs or Cox on a search bound means the bounds do not hold this line."""
    for k, name in enumerate(names):
        if name not in twopi.ALWAYS_FREE:
            continue
        low, high = (math.log10(v) for v in BOUNDS[name])
        if x[k] < low + margin or x[k] > high - margin:
            raise FitError(f"{name} = {10.0 ** x[k]:.4g} {twopi.UNITS[name]} lies on its search bound "
                           f"({BOUNDS[name][0]:g} to {BOUNDS[name][1]:g})")


def fit_line(freq, y, pins=None, seed=SEED):
    """Fit one line's series and shunt blocks. Pinned elements come back as None."""
    freq, y = check_y(freq, y)
    pins = check_pins(pins)
    omega = 2.0 * math.pi * freq
    measured = dict(zip(("series", "shunt"), measured_blocks(y)))

    elements = {name: None for name in twopi.ELEMENTS}
    objectives, singular_values, directions, resolutions = {}, {}, {}, {}
    evaluations = 0
    for block, names in free_elements(pins).items():
        x, cost, count = search(block, names, omega, measured[block], seed)
        evaluations += count
        check_inside(names, x)
        elements.update({name: float(10.0 ** x[k]) for k, name in enumerate(names)})
        objectives[block] = cost
        rho, singular = resolution(jacobian(block, names, x, omega, measured[block]))
        singular_values[block] = [float(s) for s in singular]
        directions[block] = int(np.sum(singular >= RESOLUTION_FLOOR))
        resolutions.update({name: float(rho[k]) for k, name in enumerate(names)})

    # errors from the shared model, not from the search's own copy
    y1, y2 = twopi.blocks(elements, omega)
    errors = {
        "y1": np.abs(y1 / measured["series"] - 1.0),
        "y2": np.abs(y2 / measured["shunt"] - 1.0),
    }
    return {
        "pins": pins,
        "elements": elements,
        "objective": objectives,
        "freq": [float(f) for f in freq],
        "error": {key: [float(v) for v in value] for key, value in errors.items()},
        "worst_error": {key: float(value.max()) for key, value in errors.items()},
        "singular_values": singular_values,
        "directions": directions,
        "resolution": resolutions,
        "lumping": lumping(elements["Rs"], elements["Cox"], omega[-1]),
        "evaluations": evaluations,
    }


# pins

def decide_pins(results, floor=RESOLUTION_FLOOR):
    """Pin every pinnable element that is not resolved on every line of the free fits.

    An element and the one it shorts (Lsk with Rsk, Rsub with Csub) are kept or pinned together,
    and the pair counts as resolved on a line only if both of its elements are.
    """
    if not results:
        raise FitError("no fitted lines to decide pins on")
    worst = {}
    for line, result in sorted(results.items()):
        if result.get("pins"):
            raise FitError(f"{line} was fitted with pins {result['pins']}, but pins are decided on free fits")
        resolutions = result.get("resolution", {})
        for element, partner in twopi.PINNABLE.items():
            group = [element] + ([partner] if partner else [])
            values = []
            for name in group:
                value = resolutions.get(name)
                if value is None or not math.isfinite(value):
                    raise FitError(f"{line}: no resolution for {name}, so its pin cannot be decided")
                values.append(value)
            if element not in worst or min(values) < worst[element]["resolution"]:
                worst[element] = {"line": line, "resolution": min(values)}

    pinned = [element for element in twopi.PINNABLE if worst[element]["resolution"] < floor]
    no_effect = {twopi.PINNABLE[element]: element for element in pinned if twopi.PINNABLE[element]}
    free = [name for name in twopi.ELEMENTS if name not in pinned and name not in no_effect]
    return {
        "floor": floor,
        "pinned": pinned,
        "no_effect": no_effect,
        "free": free,
        "worst": worst,
        "lines": sorted(results),
    }


def fit_grid(data, seed=SEED, floor=RESOLUTION_FLOOR):
    """Free fits, one pin decision over all of them, then fits with the pins.

    data maps a line name to (freq, y). Each result keeps its free fit as the pin evidence.
    """
    free = {name: fit_line(freq, y, seed=seed) for name, (freq, y) in sorted(data.items())}
    decision = decide_pins(free, floor)
    results = {}
    for name, (freq, y) in sorted(data.items()):
        if decision["pinned"]:
            result = fit_line(freq, y, pins=decision["pinned"], seed=seed)
        else:
            result = dict(free[name])
        evidence = ("elements", "objective", "singular_values", "directions", "resolution", "worst_error")
        result["free_fit"] = {key: free[name][key] for key in evidence}
        results[name] = result
    return results, decision


# run folders

def result_path(corner, line):
    return folders.line_dir(corner, line) / RESULT_NAME


def pins_path(layer, corner):
    return folders.layer_dir(corner, layer) / PINS_NAME


def check_training(lines):
    lines = list(lines)
    if not lines:
        raise FitError("no lines given")
    layers = {line.layer for line in lines}
    if len(layers) != 1:
        raise FitError(f"lines of one layer are fitted together, not {sorted(layers)}")
    layer = layers.pop()
    training = set(geometry.training(layer))
    outside = [line.name for line in lines if line not in training]
    if outside:
        raise FitError(f"only training lines are fitted, and these are not: {', '.join(outside)}")
    return layer, lines


def write_json(data, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def read_json(path, required, error=FitError):
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: file missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise error(f"{path}: not readable JSON ({problem})") from None
    if not isinstance(data, dict):
        raise error(f"{path}: expected a JSON object")
    missing = [key for key in required if key not in data]
    if missing:
        raise error(f"{path}: missing {', '.join(missing)}")
    return data


def read_result(path):
    data = read_json(path, ("elements", "pins", "objective"))
    if not isinstance(data["elements"], dict) or set(data["elements"]) != set(twopi.ELEMENTS):
        raise FitError(f"{path}: elements must name exactly {', '.join(twopi.ELEMENTS)}")
    return data


def read_pins(path):
    return read_json(path, ("pinned", "no_effect", "free", "floor"))


def fit_lines(lines, corner, seed=SEED, y_name=Y_NAME):
    """Fit the training lines of one layer and corner from their run folders, and write the results."""
    layer, lines = check_training(lines)
    data = {line.name: read_y(folders.line_dir(corner, line) / y_name) for line in lines}
    results, decision = fit_grid(data, seed=seed)
    decision = {"layer": layer, "corner": corner, **decision}

    for line in lines:
        results[line.name] = {"line": line.name, "layer": layer, "corner": corner,
                              "length_um": line.length, "width_um": line.width, **results[line.name]}
        write_json(results[line.name], result_path(corner, line))
    write_json(decision, pins_path(layer, corner))
    return results, decision
