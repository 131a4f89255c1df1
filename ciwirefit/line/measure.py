"""Measure stage: an ngspice AC sweep of one structure, read back as S and Y."""

import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from ..kits import kit
from ..run import spice
from ..run.folders import ROOT

DECK = ROOT / "decks" / "ac.sp"
Z0 = 50.0
START_HZ = 50e6
STOP_HZ = 25e9
POINTS = 201
GRID_RTOL = 1e-9
NODES = ("pa1", "pa2", "pb1", "pb2")

# A hang guard only. A sweep of one structure takes well under a second.
HANG_GUARD_S = 120


class MeasureError(RuntimeError):
    pass


@dataclass
class Measurement:
    freq: np.ndarray
    y: np.ndarray
    s: np.ndarray | None = None
    seconds: float | None = None


def frequencies():
    return np.linspace(START_HZ, STOP_HZ, POINTS)


def write_deck(netlist_path, subckt_name, corner, deck_path):
    netlist_path = Path(netlist_path).resolve()
    if not netlist_path.is_file():
        raise MeasureError(f"netlist missing: {netlist_path}")
    if '"' in str(netlist_path):
        raise MeasureError(f"netlist path cannot hold a quote: {netlist_path}")
    pattern = re.compile(r"^\s*\.subckt\s+" + re.escape(subckt_name) + r"\s", re.I | re.M)
    if not pattern.search(netlist_path.read_text(errors="replace")):
        raise MeasureError(f"{netlist_path}: no .subckt {subckt_name}")
    if not DECK.is_file():
        raise MeasureError(f"deck template missing: {DECK}")

    text = Template(DECK.read_text()).substitute(
        subckt=subckt_name,
        includes="\n".join(kit.corner_includes(corner, wires_only=True)),
        netlist=netlist_path,
        z0=f"{Z0:g}",
        points=POINTS,
        start=f"{START_HZ:.12g}",
        stop=f"{STOP_HZ:.12g}",
    )
    Path(deck_path).write_text(text)
    return Path(deck_path)


def run_ngspice(deck_path, raw_path, log_path=None):
    """Run one batch ngspice job on one thread and return its wall time in seconds."""
    try:
        _, seconds = spice.run(deck_path, log_path, raw_path, HANG_GUARD_S, error_lines=True)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    return seconds


def read_raw(raw_path, expected=None):
    """Frequency and the four port voltages from an AC raw file, checked against the grid."""
    raw_path = Path(raw_path)
    if not raw_path.is_file():
        raise MeasureError(f"raw file missing: {raw_path}")

    from spicelib import RawRead

    try:
        raw = RawRead(str(raw_path), dialect="ngspice", verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise MeasureError(f"{raw_path}: cannot read the raw file ({error})") from None
    if not names:
        raise MeasureError(f"{raw_path}: cannot read the raw file (no vectors found)")

    wanted = ["frequency"] + [f"v({node})" for node in NODES]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{raw_path}: raw file has no {', '.join(missing)} "
                           f"(it holds {', '.join(names)})")
    try:
        waves = {name: np.asarray(raw.get_trace(names[name]).get_wave(0), dtype=complex)
                 for name in wanted}
    except Exception as error:
        raise MeasureError(f"{raw_path}: cannot read the vectors ({error})") from None

    # ngspice leaves junk in the imaginary part of the frequency, so only the real part is used
    freq = waves.pop("frequency").real
    expected = frequencies() if expected is None else np.asarray(expected, dtype=float)
    if freq.shape != expected.shape or not np.allclose(freq, expected, rtol=GRID_RTOL, atol=0.0):
        raise MeasureError(f"{raw_path}: frequency grid is {describe(freq)}, "
                           f"expected {describe(expected)}")

    for name, wave in waves.items():
        if wave.shape != freq.shape:
            raise MeasureError(f"{raw_path}: {name} has {wave.size} points, frequency {freq.size}")
        bad = ~np.isfinite(wave)
        if bad.any():
            raise MeasureError(f"{raw_path}: {name} is non-finite at {bad.sum()} points, "
                               f"first at {freq[bad.argmax()]:.6g} Hz")
    return freq, waves


def describe(freq):
    if freq.size == 0:
        return "empty"
    return f"{freq.size} points from {freq[0]:.6g} to {freq[-1]:.6g} Hz"


def scattering(waves):
    # the 1 V source behind Z0 sends an incident wave of 0.5 V into a matched port
    s = np.empty(waves["v(pa1)"].shape + (2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * waves["v(pa1)"] - 1.0
    s[:, 1, 0] = 2.0 * waves["v(pa2)"]
    s[:, 1, 1] = 2.0 * waves["v(pb2)"] - 1.0
    s[:, 0, 1] = 2.0 * waves["v(pb1)"]
    return s


def network(freq, s, name):
    import skrf

    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z0, name=name)


def measure(netlist_path, subckt_name, corner, workdir, name):
    """Sweep one structure and write <name>.sp, .raw, .log, .s2p and .npz into workdir."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = write_deck(netlist_path, subckt_name, corner, workdir / f"{name}.sp")
    raw_path = workdir / f"{name}.raw"
    seconds = run_ngspice(deck, raw_path, workdir / f"{name}.log")

    freq, waves = read_raw(raw_path)
    s = scattering(waves)
    two_port = network(freq, s, name)
    y = np.asarray(two_port.y, dtype=complex)
    if not np.isfinite(y).all():
        raise MeasureError(f"{raw_path}: Y is non-finite (S + I is singular somewhere)")

    two_port.write_touchstone(filename=name, dir=str(workdir))
    np.savez(workdir / f"{name}.npz", freq=freq, s=s, y=y, seconds=seconds)
    return Measurement(freq=freq, y=y, s=s, seconds=seconds)


def save(measurement, path):
    path = Path(path)
    arrays = {"freq": measurement.freq, "y": measurement.y}
    if measurement.s is not None:
        arrays["s"] = measurement.s
    if measurement.seconds is not None:
        arrays["seconds"] = measurement.seconds
    np.savez(path, **arrays)
    return path


def load(npz_path):
    npz_path = Path(npz_path)
    if not npz_path.is_file():
        raise MeasureError(f"measurement missing: {npz_path}")
    try:
        with np.load(npz_path) as data:
            contents = {key: data[key] for key in data.files}
    except Exception as error:
        raise MeasureError(f"{npz_path}: cannot read ({error})") from None

    for key in ("freq", "y"):
        if key not in contents:
            raise MeasureError(f"{npz_path}: no {key} array")
    freq = np.asarray(contents["freq"], dtype=float)
    y = np.asarray(contents["y"], dtype=complex)
    if freq.ndim != 1 or y.shape != freq.shape + (2, 2):
        raise MeasureError(f"{npz_path}: y has shape {y.shape} for {freq.size} frequencies")
    if not (np.isfinite(freq).all() and np.isfinite(y).all()):
        raise MeasureError(f"{npz_path}: non-finite values")
    s = np.asarray(contents["s"], dtype=complex) if "s" in contents else None
    seconds = float(contents["seconds"]) if "seconds" in contents else None
    return Measurement(freq=freq, y=y, s=s, seconds=seconds)
