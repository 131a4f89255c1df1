import numpy as np
import pytest

from ciwirefit.kits import kit
from ciwirefit.line import twopi
from ciwirefit.line.measure import measure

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


def test_end_correction_lines():
    elements = {"Rs": 2.0, "Cox": 10e-15}
    text = twopi.subckt("wire", elements, end=1.5e-15)
    assert "Cend1 p1 sub 1.500000000e-15" in text and "Cend2 p2 sub 1.500000000e-15" in text
    assert "Cend" not in twopi.subckt("wire", elements)
    assert twopi.end_lines(1e-21, ("a", "b", "g")) == ["Cend1 a g 1.000000000e-21", "Cend2 b g 1.000000000e-21"]
    for end in (0.0, -1e-21, float("nan")):
        with pytest.raises(twopi.ModelError, match="end correction .* is not positive"):
            twopi.subckt("wire", elements, end=end)


def test_end_correction_adds_its_admittance(tt, tmp_path):
    # ngspice on the emitted text: Y11 of the model with the end correction is Y11 without it plus jw Cend
    elements = {"Rs": 3.0, "Cox": 20e-15}
    netlist = tmp_path / "wire.spice"
    netlist.write_text(twopi.subckt("wire", elements, end=2e-15))
    swept = measure(netlist, "wire", tt, tmp_path, "wire")
    omega = 2 * np.pi * swept.freq
    expected = twopi.y_matrix(elements, omega)
    expected[:, 0, 0] += 1j * omega * 2e-15
    expected[:, 1, 1] += 1j * omega * 2e-15
    assert worst_relative(expected, swept.y) < 1e-8
