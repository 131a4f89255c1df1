import numpy as np
import pytest

from ciwirefit import kit, twopi
from ciwirefit.measure import measure

# log-uniform draws over a wide spread of plausible line values
RANGES = {
    "Rs": (0.5, 200.0),
    "Ls": (10e-12, 1e-9),
    "Lsk": (10e-12, 1e-9),
    "Rsk": (0.5, 200.0),
    "Cox": (5e-15, 500e-15),
    "Csub": (5e-15, 500e-15),
    "Rsub": (5.0, 2000.0),
}


def draw(names, seed):
    rng = np.random.default_rng(seed)
    return {name: float(10 ** rng.uniform(*np.log10(RANGES[name]))) for name in names}


def worst_relative(actual, expected):
    actual, expected = np.asarray(actual), np.asarray(expected)
    if actual.ndim == 3:
        scale = np.abs(expected).max(axis=(-2, -1))
        return (np.abs(actual - expected).max(axis=(-2, -1)) / scale).max()
    return (np.abs(actual - expected) / np.abs(expected)).max()


@pytest.fixture(scope="module")
def tt():
    return kit.corner("tt")


@pytest.mark.parametrize("names, seed", [(twopi.ELEMENTS, 20240), (twopi.ALWAYS_FREE, 20241)],
                         ids=["all", "pinned"])
def test_twopi_against_ngspice(names, seed, tt, tmp_path):
    elements = draw(names, seed)
    netlist = tmp_path / "twopi.spice"
    netlist.write_text(twopi.subckt("twopi", elements))
    swept = measure(netlist, "twopi", tt, tmp_path, "twopi")
    omega = 2 * np.pi * swept.freq

    assert worst_relative(twopi.y_matrix(elements, omega), swept.y) < 1e-8

    y1, y2 = twopi.back_solve(swept.y)
    block1, block2 = twopi.blocks(elements, omega)
    assert worst_relative(y1, block1) < 1e-8
    assert worst_relative(y2, block2) < 1e-8
