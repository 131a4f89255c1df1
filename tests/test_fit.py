import json
from pathlib import Path

import numpy as np
import pytest

from ciwirefit.line import fit, geometry, twopi
from ciwirefit.run import folders

CASES = Path(__file__).parent / "cases"
FREQ = np.linspace(50e6, 25e9, 201)
OMEGA = 2.0 * np.pi * FREQ


def rc_line(r_total, c_total):
    gamma = np.sqrt(1j * OMEGA * r_total * c_total)
    z0 = np.sqrt(r_total / (1j * OMEGA * c_total))
    y11 = 1.0 / (np.tanh(gamma) * z0)
    y12 = -1.0 / (np.sinh(gamma) * z0)
    return np.stack([np.stack([y11, y12], -1), np.stack([y12, y11], -1)], -2)


def rc_at(omega_rc, r_total):
    """Uniform RC line with the given omega R C at 25 GHz."""
    return rc_line(r_total, omega_rc / (OMEGA[-1] * r_total))


# element recovery

def test_recovers_two_pi_elements():
    known = {"Rs": 2.0, "Ls": 300e-12, "Lsk": 200e-12, "Rsk": 5.0,
             "Cox": 50e-15, "Csub": 100e-15, "Rsub": 100.0}
    result = fit.fit_line(FREQ, twopi.y_matrix(known, OMEGA))
    for name, value in known.items():
        assert result["elements"][name] == pytest.approx(value, rel=0.01, abs=0), name
    assert result["worst_error"]["y1"] < 1e-6
    assert result["worst_error"]["y2"] < 1e-6


def test_recovers_with_pins():
    known = {"Rs": 20.0, "Cox": 30e-15, "Rsub": 40.0, "Csub": 10e-15}
    result = fit.fit_line(FREQ, twopi.y_matrix(known, OMEGA), pins=["Ls", "Lsk"])
    assert result["elements"]["Ls"] is None
    assert result["elements"]["Lsk"] is None and result["elements"]["Rsk"] is None
    for name, value in known.items():
        assert result["elements"][name] == pytest.approx(value, rel=0.01, abs=0), name


def test_unknown_pin_fails():
    with pytest.raises(fit.FitError, match="cannot pin Rs"):
        fit.fit_line(FREQ, rc_at(0.1, 10.0), pins=["Rs"])


def test_always_free_element_on_bound_fails():
    outside = {"Rs": 2.0 * fit.BOUNDS["Rs"][1], "Cox": 20e-15}
    with pytest.raises(fit.FitError, match="Rs = .* search bound"):
        fit.fit_line(FREQ, twopi.y_matrix(outside, OMEGA))


# pins on RC lines

def test_rc_grid_reports_no_inductance():
    # narrow 800 um met4 at ss, a mid line and a wide short met5 line
    data = {
        "narrow": (FREQ, rc_at(2.75, 250.0)),
        "middle": (FREQ, rc_at(0.05, 20.0)),
        "wide": (FREQ, rc_at(5e-4, 0.3)),
    }
    results, decision = fit.fit_grid(data)
    assert decision["free"] == ["Rs", "Cox"]
    assert decision["pinned"] == ["Ls", "Lsk", "Rsub"]
    assert decision["no_effect"] == {"Rsk": "Lsk", "Csub": "Rsub"}
    narrow = results["narrow"]
    assert narrow["elements"]["Ls"] is None and narrow["elements"]["Lsk"] is None
    assert narrow["elements"]["Rs"] == pytest.approx(125.0, rel=0.01, abs=0)

    # The residual is the lumping term: omega R C / 24 in Y1 at the top frequency.
    assert narrow["worst_error"]["y1"] == pytest.approx(2.75 / 24.0, rel=0.1, abs=0)
    assert narrow["lumping"]["omega_rc"] == pytest.approx(2.75, rel=0.02, abs=0)

    # Alone, the narrow line keeps Ls (second series singular value 0.15). Rsub is resolved
    # there too, but Csub is not, so the substrate pair is pinned even on this line.
    free = narrow["free_fit"]
    assert free["directions"]["series"] == 2
    assert free["singular_values"]["series"][1] > 0.1
    assert free["resolution"]["Ls"] > 0.1
    assert free["resolution"]["Rsub"] > fit.RESOLUTION_FLOOR
    assert free["resolution"]["Csub"] < fit.RESOLUTION_FLOOR
    alone = fit.decide_pins({"narrow": free})
    assert alone["free"] == ["Rs", "Ls", "Cox"]
    assert decision["worst"]["Ls"]["line"] == "wide"


def test_resolution_rule():
    column = np.linspace(1.0, 2.0, 6) * 1e-2
    other = np.cos(np.arange(6.0)) * 1e-2

    # twins stand in for each other, so neither is resolved
    rho, singular = fit.resolution(np.stack([column, 2.0 * column, other], axis=1))
    assert rho[0] < 1e-9 and rho[1] < 1e-9 and rho[2] > fit.RESOLUTION_FLOOR
    assert singular[-1] < 1e-12

    # a column below the floor cannot stand in for a live one
    rho, _ = fit.resolution(np.stack([column, 1e-7 * column, other], axis=1))
    assert rho[0] > fit.RESOLUTION_FLOOR
    assert rho[1] == pytest.approx(1e-7 * np.linalg.norm(column), rel=1e-6, abs=0)


# pin decision

def free_result(**resolution):
    values = {name: 1.0 for name in twopi.ELEMENTS}
    values.update(resolution)
    return {"pins": [], "resolution": values}


@pytest.mark.parametrize("order", [("sharp", "blurred"), ("blurred", "sharp")])
def test_pin_needs_every_line(order):
    lines = {"sharp": free_result(Ls=0.5), "blurred": free_result(Ls=5e-4)}
    decision = fit.decide_pins({name: lines[name] for name in order})
    assert decision["pinned"] == ["Ls"]
    assert decision["worst"]["Ls"] == {"line": "blurred", "resolution": 5e-4}
    assert "Lsk" not in decision["pinned"] and "Rsub" not in decision["pinned"]


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_pin_just_past_floor(order):
    floor = fit.RESOLUTION_FLOOR
    lines = {"low": free_result(Rsub=floor * 1.01), "high": free_result(Rsub=0.9)}
    assert "Rsub" in fit.decide_pins({name: lines[name] for name in order})["free"]
    lines["low"] = free_result(Rsub=floor * 0.99)
    assert fit.decide_pins({name: lines[name] for name in order})["pinned"] == ["Rsub"]


def test_partner_unresolved_pins_pair():
    decision = fit.decide_pins({"line": free_result(Lsk=0.5, Rsk=1e-4)})
    assert decision["pinned"] == ["Lsk"]
    assert decision["no_effect"] == {"Rsk": "Lsk"}
    assert decision["free"] == ["Rs", "Ls", "Cox", "Csub", "Rsub"]


def test_pins_from_pinned_fit_fail():
    result = free_result()
    result["pins"] = ["Ls"]
    with pytest.raises(fit.FitError, match="pins are decided on free fits"):
        fit.decide_pins({"line": result})


@pytest.mark.parametrize("value", [None, float("nan")])
def test_pins_without_resolution_fail(value):
    result = free_result(Csub=value)
    with pytest.raises(fit.FitError, match="no resolution for Csub"):
        fit.decide_pins({"line": result})


def test_pins_without_lines_fail():
    with pytest.raises(fit.FitError, match="no fitted lines"):
        fit.decide_pins({})


# inputs

def test_missing_y_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="Y file missing"):
        fit.read_y(tmp_path / "y_line.npz")


def test_garbled_y_file_fails():
    with pytest.raises(fit.FitError, match="not a readable .npz"):
        fit.read_y(CASES / "fit_garbled.npz")


def test_y_file_without_y_fails():
    with pytest.raises(fit.FitError, match="no y array"):
        fit.read_y(CASES / "fit_no_y.npz")


def test_bad_y_arrays_fail():
    y = rc_at(0.1, 10.0)
    with pytest.raises(fit.FitError, match="shape"):
        fit.check_y(FREQ, y[:, 0, :])
    broken = y.copy()
    broken[7, 0, 1] = np.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.check_y(FREQ, broken)
    with pytest.raises(fit.FitError, match="increasing"):
        fit.check_y(FREQ[::-1], y)


def test_garbled_result_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"elements": {"Rs": 1.0}, "pins": [], "objective": {}}')
    with pytest.raises(fit.FitError, match="elements must name exactly"):
        fit.read_result(path)
    path.write_text('{"elements": ')
    with pytest.raises(fit.FitError, match="not readable JSON"):
        fit.read_result(path)


# run folders

def test_line_off_training_grid_is_refused():
    line = geometry.heldout("met5")[0]
    with pytest.raises(fit.FitError, match="only training lines"):
        fit.fit_lines([line], "tt")


def test_fit_lines_writes_results(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    lines = [line for line in geometry.training("met5") if line.length == 800.0][:2]
    for line in lines:
        folder = folders.line_dir("tt", line)
        folder.mkdir(parents=True)
        r_total = 0.03 * line.length / line.width
        c_total = 1e-16 * line.length * (line.width + 1.0)
        np.savez(folder / fit.Y_NAME, freq=FREQ, y=rc_line(r_total, c_total))

    results, decision = fit.fit_lines(lines, "tt")
    assert decision["layer"] == "met5" and decision["corner"] == "tt"
    stored = json.loads(fit.pins_path("met5", "tt").read_text())
    assert stored["pinned"] == decision["pinned"]
    for line in lines:
        result = fit.read_result(fit.result_path("tt", line))
        assert result["line"] == line.name
        assert result["elements"]["Rs"] == pytest.approx(results[line.name]["elements"]["Rs"])
        assert len(result["error"]["y1"]) == FREQ.size
