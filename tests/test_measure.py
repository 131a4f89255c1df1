import re
import struct
from pathlib import Path

import numpy as np
import pytest

from ciwirefit.kits import kit
from ciwirefit.line.deembed import DeembedError, deembed, deembed_files
from ciwirefit.line.measure import (POINTS, Z0, Measurement, MeasureError, frequencies, load, measure,
                               read_raw, run_ngspice)

CASES = Path(__file__).parent / "cases"
MET5 = CASES / "met5_l400_w5"
MET4 = CASES / "met4_l800_w0p3"


@pytest.fixture(scope="module")
def tt():
    return kit.corner("tt")


@pytest.fixture(scope="module")
def met5_dir(tt, tmp_path_factory):
    workdir = tmp_path_factory.mktemp("met5")
    for name in ("open", "test", "line"):
        measure(MET5 / f"{name}.spice", name, tt, workdir, name)
    return workdir


@pytest.fixture(scope="module")
def met5(met5_dir):
    return {name: load(met5_dir / f"{name}.npz") for name in ("open", "test", "line")}


@pytest.fixture(scope="module")
def raw_file(met5_dir):
    return (met5_dir / "test.raw").read_bytes()


def worst_relative(actual, expected):
    scale = np.abs(expected).max(axis=(-2, -1))
    return (np.abs(actual - expected).max(axis=(-2, -1)) / scale).max()


def total_capacitance(netlist):
    units = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    total = 0.0
    for line in netlist.read_text().splitlines():
        match = re.match(r"C\S*\s+\S+\s+sub\s+([0-9.e+-]+)([fap])$", line, re.I)
        if match:
            total += float(match.group(1)) * units[match.group(2).lower()]
    assert total > 0, f"no capacitors read from {netlist}"
    return total


def dc_resistance(netlist, corner, workdir):
    from spicelib import RawRead

    deck = workdir / "dc.sp"
    deck.write_text("* dc resistance of the line\n" + "\n".join(kit.corner_includes(corner, wires_only=True))
                    + f'\n.include "{netlist.resolve()}"\nXl p1 p2 0 line\n'
                    + "V1 p1 0 dc 1\nVm p2 0 dc 0\n.op\n.end\n")
    run_ngspice(deck, workdir / "dc.raw")
    current = RawRead(str(workdir / "dc.raw"), dialect="ngspice", verbose=False).get_trace("i(vm)").get_wave(0)
    return 1.0 / abs(np.real(current[0]))


# de-embedding

def test_test_less_open_is_line(met5):
    line = deembed(met5["test"], met5["open"])
    assert worst_relative(line.y, met5["line"].y) < 1e-9


def test_deembed_files(met5_dir, met5, tmp_path):
    path = deembed_files(met5_dir / "test.npz", met5_dir / "open.npz", tmp_path / "out")
    assert path == tmp_path / "out" / "line.npz"
    assert worst_relative(load(path).y, met5["line"].y) < 1e-9


def test_deembed_grid_mismatch(met5):
    test, opened = met5["test"], met5["open"]
    shifted = Measurement(freq=opened.freq * (1 + 1e-8), y=opened.y)
    with pytest.raises(DeembedError, match="grids differ"):
        deembed(test, shifted)
    with pytest.raises(DeembedError, match="grids differ"):
        deembed(shifted, test)
    nearly = Measurement(freq=opened.freq * (1 + 1e-10), y=opened.y)
    deembed(test, nearly)
    short = Measurement(freq=opened.freq[:-1], y=opened.y[:-1])
    with pytest.raises(DeembedError, match="200"):
        deembed(test, short)


# against the exact RC line

@pytest.mark.parametrize("netlist", [MET5 / "line.spice", MET4 / "line.spice"], ids=["met5", "met4"])
def test_shunt_against_exact_rc_line(netlist, tt, tmp_path):
    line = measure(netlist, "line", tt, tmp_path, "line")
    resistance = dc_resistance(netlist, tt, tmp_path)
    capacitance = total_capacitance(netlist)
    assert line.freq[-1] == 25e9

    omega = 2 * np.pi * line.freq[-1]
    gamma_l = np.sqrt(1j * omega * resistance * capacitance)
    z0 = np.sqrt(resistance / (1j * omega * capacitance))
    exact = np.tanh(gamma_l / 2) / z0
    shunt = line.y[-1, 0, 0] + line.y[-1, 0, 1]
    assert abs(shunt / exact - 1) < 0.005


def test_s_to_y_by_hand(met5):
    test = met5["test"]
    k = 120
    (s11, s12), (s21, s22) = test.s[k]
    d = (1 + s11) * (1 + s22) - s12 * s21
    y = np.array([[((1 - s11) * (1 + s22) + s12 * s21), -2 * s12],
                  [-2 * s21, ((1 + s11) * (1 - s22) + s12 * s21)]]) / (d * Z0)
    assert np.allclose(test.y[k], y, rtol=1e-9, atol=0)


def test_outputs_written(met5_dir, met5):
    touchstone = (met5_dir / "test.s2p").read_text().splitlines()
    assert sum(1 for line in touchstone if line[:1].isdigit()) == POINTS
    test = met5["test"]
    assert test.freq.shape == (POINTS,) and test.s.shape == test.y.shape == (POINTS, 2, 2)
    assert test.seconds > 0


# broken inputs

def test_missing_raw(tmp_path):
    with pytest.raises(MeasureError, match="raw file missing"):
        read_raw(tmp_path / "none.raw")


def test_garbled_raw(raw_file, tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_file[:len(raw_file) // 2])
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(path)
    path.write_bytes(b"not a raw file\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(path)


def test_raw_without_vectors(raw_file, tmp_path):
    path = tmp_path / "renamed.raw"
    path.write_bytes(raw_file.replace(b"v(pb2)", b"v(qb2)", 1))
    with pytest.raises(MeasureError, match=re.escape("no v(pb2)")):
        read_raw(path)


def test_raw_non_finite(raw_file, tmp_path):
    header, data = raw_file.split(b"Binary:\n", 1)
    # one point is frequency and four voltages, each a complex double
    point = 5 * 16
    nan = struct.pack("<d", float("nan"))
    at = 7 * point + 16
    path = tmp_path / "nan.raw"
    path.write_bytes(header + b"Binary:\n" + data[:at] + nan + data[at + 8:])
    with pytest.raises(MeasureError, match="non-finite"):
        read_raw(path)


def test_raw_grid(raw_file, tmp_path):
    path = tmp_path / "test.raw"
    path.write_bytes(raw_file)
    read_raw(path, expected=frequencies() * (1 + 1e-10))
    with pytest.raises(MeasureError, match="frequency grid"):
        read_raw(path, expected=frequencies() * (1 + 1e-8))
    with pytest.raises(MeasureError, match="frequency grid"):
        read_raw(path, expected=np.linspace(50e6, 25e9, 101))


def test_ngspice_error(tt, tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed"):
        measure(CASES / "garbled.spice", "test", tt, tmp_path, "garbled")
    assert not (tmp_path / "garbled.npz").exists()


def test_no_ngspice(tt, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="not on PATH"):
        measure(MET5 / "open.spice", "open", tt, tmp_path, "open")


def test_bad_netlist(tt, tmp_path):
    with pytest.raises(MeasureError, match="netlist missing"):
        measure(tmp_path / "none.spice", "test", tt, tmp_path, "none")
    with pytest.raises(MeasureError, match="no .subckt line"):
        measure(MET5 / "test.spice", "line", tt, tmp_path, "wrong")


def test_load_broken(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        load(tmp_path / "none.npz")
    np.savez(tmp_path / "partial.npz", freq=frequencies())
    with pytest.raises(MeasureError, match="no y"):
        load(tmp_path / "partial.npz")
