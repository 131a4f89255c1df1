import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ciwirefit.cells import gpiov2, gpiov2_runs, padlib, pathcells
from ciwirefit.kits import kit

# pins of the pad's Liberty, driven or read by signoff; every other pin is bias
LIBERTY_PINS = {"PAD", "IN", "OUT"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad")
    paths = gpiov2.build(folder)
    paths["header"] = pathcells.header_file(kit.corner("tt"), folder)
    return paths


def test_the_sign_off_bias_is_the_operating_point_of_driver_mode():
    with open(kit.ROOT / "signoff" / "gpiov2.toml", "rb") as handle:
        cell = tomllib.load(handle)["cell"][0]
    expected = {pin: level for pin, level in dict(gpiov2.SUPPLIES, **gpiov2.MODES["driver"]).items()
                if pin not in LIBERTY_PINS}
    assert cell["bias"] == expected
    assert cell["levels"] == {"PAD": [0, "vddio"]}
    assert cell["netlist"] == f"build/gpiov2/{gpiov2.CELL_FILE}"


def test_the_cell_netlist_holds_the_two_blocks_and_every_pad_port(built):
    cells = gpiov2.read_netlist(built["pad"])
    text = built["cell"].read_text()
    wrapper = text.split(f".subckt {gpiov2.TOP} ", 1)[1].split("\n")
    assert wrapper[0].split() == gpiov2.lookup(cells, gpiov2.TOP).ports
    assert [line.split()[-1] for line in wrapper[1:3]] == list(gpiov2.BLOCKS)
    assert wrapper[3] == f".ends {gpiov2.TOP}"
    # none of the pad's own hierarchy above the blocks' parts is copied
    assert "sky130_fd_io__gpiov2_octl_dat" not in text.lower()


def fake_arcs(slews, loads):
    return {(slew, load): {edge: padlib.Arc(1e-9 + slew + 1e3 * load + (edge == "fall") * 1e-10, 2e-11 + 1e3 * load)
                           for edge in padlib.EDGES} for slew in slews for load in loads}


def test_the_library_holds_three_pins_and_one_arc():
    caps = {"PAD": {"rise": 0.61e-12, "fall": 0.60e-12}, "OUT": {"rise": 11e-15, "fall": 12e-15}}
    text = padlib.library_text(kit.corner("ss"), fake_arcs(padlib.SLEWS, padlib.LOADS), caps, "test", area=16000)
    assert "library (ciwirefit_gpiov2_ss) {" in text
    assert "    voltage_map (VDDIO, 3);" in text and "    voltage_map (VCCD, 1.6);" in text
    assert text.count("        pin (") == 3 and text.count("timing ()") == 1
    assert '            function : "PAD";' in text
    pad = text.split("pin (PAD) {")[1].split("}")[0]
    assert "direction : inout;" in pad and "rise_capacitance : 0.61;" in pad and "capacitance : 0.605;" in pad
    out = text.split("pin (OUT) {")[1].split("}")[0]
    assert "direction : input;" in out and "fall_capacitance : 0.012;" in out
    # cell_fall at the first slew and load: 1 ns + 30 ps + 1 ps + 0.1 ns
    fall = text.split("cell_fall (delay_gpiov2) {")[1]
    assert fall.split('values ("')[1].split(",")[0] == "1.131"



def written_library(loads, slews=padlib.SLEWS):
    caps = {"PAD": {"rise": 0.61e-12, "fall": 0.60e-12}, "OUT": {"rise": 11e-15, "fall": 12e-15}}
    return padlib.library_text(kit.corner("tt"), fake_arcs(slews, loads), caps, "test", slews=slews, loads=loads,
                               area=16000)


@pytest.mark.parametrize("loads, largest", [(padlib.LOADS, "0.75"), (pathcells.femtofarads(2, 25, 300), "0.3")],
                         ids=["build_index", "short_index"])
def test_max_capacitance_on_in_is_the_last_load(loads, largest):
    text = written_library(loads)
    index = text.split("lu_table_template (delay_gpiov2) {")[1].split("index_2 (\"")[1].split('"')[0].split(", ")
    pin = text.split("pin (IN) {")[1].split("timing ()")[0]
    found = [line.split(":")[1].strip(" ;") for line in pin.splitlines() if "max_capacitance" in line]
    assert found == [largest] == index[-1:]
    assert float(index[0]) < float(largest)


@pytest.mark.parametrize("loads, slews, message", [
    ((1, 650, 10, 40, 160), (30, 60, 250, 1000), r"IN load index \(0.001, 0.65, 0.01, 0.04, 0.16\) is not increasing"),
    ((650, 160, 40, 10, 1), (30, 60, 250, 1000), r"IN load index \(0.65, 0.16, 0.04, 0.01, 0.001\) is not increasing"),
    ((1, 10, 10, 650), (30, 60, 250, 1000), r"IN load index \(0.001, 0.01, 0.01, 0.65\) is not increasing"),
    # apart by less than the six digits that are written
    ((1, 10, 10.0000001, 650), (30, 60, 250, 1000), r"IN load index \(0.001, 0.01, 0.01, 0.65\) is not increasing"),
    ((), (30, 60, 250, 1000), "the IN load index is empty"),
    ((1, 10, 40, 160, 650), (30, 250, 60, 1000), r"PAD slew index \(0.03, 0.25, 0.06, 1\) is not increasing"),
])
def test_an_index_that_does_not_increase_fails(loads, slews, message):
    with pytest.raises(padlib.PadlibError, match=message):
        written_library(pathcells.femtofarads(*loads), pathcells.picoseconds(*slews))


def test_loads_apart_in_the_last_written_digit_pass():
    loads = pathcells.femtofarads(1, 10, 10.0001, 650)
    assert "index_2 (\"0.001, 0.01, 0.0100001, 0.65\");" in written_library(loads)


def test_a_missing_point_fails():
    arcs = fake_arcs(padlib.SLEWS, padlib.LOADS)
    del arcs[(padlib.SLEWS[1], padlib.LOADS[2])]
    with pytest.raises(padlib.PadlibError, match="no PAD to IN run at 60 ps and 40 fF"):
        padlib.library_text(kit.corner("tt"), arcs, {"PAD": {"rise": 1e-12, "fall": 1e-12},
                                                    "OUT": {"rise": 1e-14, "fall": 1e-14}}, "test", area=16000)


def test_a_mode_that_leaves_in_undriven_fails_with_a_clear_error(built, tmp_path):
    # the input buffer disabled (INP_DIS_H_N low): IN no longer follows PAD
    block = gpiov2.BLOCKS["gpiov2_in_block"]
    part = block.parts[0]
    disabled = replace(block, parts=(replace(part, ties=dict(part.ties, INP_DIS_H_N="VSSD")),))
    path = tmp_path / "gpiov2_in_block.spice"
    path.write_text(gpiov2.block_text(gpiov2.read_netlist(built["pad"]), disabled))
    paths = dict(built, gpiov2_in_block=path)
    with pytest.raises(padlib.PadlibError, match=r"PAD rise at slew 60 ps into 10 fF on IN: IN never crosses"):
        padlib.characterise_arc(kit.corner("tt"), paths, tmp_path / "run", slews=(60e-12,), loads=(10e-15,))


def test_one_point_of_the_arc_in_both_edges(built, tmp_path):
    arcs, _ = padlib.characterise_arc(kit.corner("tt"), built, tmp_path, slews=(60e-12,), loads=(20e-15,))
    found = arcs[(60e-12, 20e-15)]
    # the comparison bench reads the same block behind the same 100 ps ramp into 20 fF (doc/gpiov2.rst)
    values, _ = gpiov2_runs.run_block(gpiov2.BLOCKS["gpiov2_in_block"], kit.corner("tt"), tmp_path / "bench", built)
    bench = gpiov2_runs.delays("driver", kit.corner("tt"), values, "bench")
    for edge in padlib.EDGES:
        assert found[edge].delay == pytest.approx(bench[edge], rel=2e-3, abs=0)
    assert abs(found["rise"].delay - found["fall"].delay) > 0.05 * found["rise"].delay


def writing_current(monkeypatch, folder):
    """Every ngspice run of gpiov2 also writes its stimulus sources' currents, which the hand integral reads."""
    run = gpiov2_runs.run_ngspice
    written = {}

    def wrapped(path):
        text = Path(path).read_text()
        assert text.count("\nquit\n.endc") == 1
        data = folder / f"{Path(path).stem}.current.txt"
        source = "vpad" if "Vpad " in text else "vout"
        Path(path).write_text(text.replace("\nquit\n.endc", f"\nwrdata {data} i({source})\nquit\n.endc"))
        written[Path(path).stem] = data
        return run(path)

    monkeypatch.setattr(gpiov2_runs, "run_ngspice", wrapped)
    return written


def hand_charge(data, half):
    """The charge into a pin over each edge, integrated here by the trapezoid rule from the current that ngspice
    wrote, over the windows that the deck's measures use."""
    starts, stop = gpiov2_runs.schedule(padlib.EDGES, half)
    windows = {"rise": (starts["rise"] * 0.5, starts["fall"]), "fall": (starts["fall"], stop)}
    table = np.loadtxt(data)
    time, current = table[:, 0], table[:, 1]
    charge = {}
    for edge, (begin, end) in windows.items():
        inside = (time >= begin) & (time <= end)
        charge[edge] = float(np.trapezoid(current[inside], time[inside]))
    return {"rise": -charge["rise"], "fall": charge["fall"]}


def test_pad_and_out_capacitance_against_a_hand_charge_integral(built, tmp_path, monkeypatch):
    # the whole pad in driver mode (OE_N high, so the output driver is off) and the OUT block, as the build runs them
    corner = kit.corner("tt")
    written = writing_current(monkeypatch, tmp_path)
    caps, _ = padlib.capacitances(corner, built, tmp_path)
    assert "Voe_n oe_n 0 1.8" in (tmp_path / f"pad_driver_{corner.name}.sp").read_text().splitlines()
    pad = hand_charge(written[f"pad_driver_{corner.name}"], padlib.PAD_HALF_S)
    out = hand_charge(written[f"gpiov2_out_block_{corner.name}"], gpiov2_runs.HALF_S)
    for edge in padlib.EDGES:
        assert caps["PAD"][edge] == pytest.approx(pad[edge] / corner.vddio, rel=2e-3, abs=0)
        assert caps["OUT"][edge] == pytest.approx(out[edge] / corner.vdd, rel=2e-3, abs=0)
    # the rise and fall charges of PAD differ by more than the tolerance, so a swapped edge shows
    assert abs(pad["rise"] / pad["fall"] - 1) > 5e-3
    assert 0.1e-12 < caps["PAD"]["rise"] < 2e-12 and 1e-15 < caps["OUT"]["rise"] < 100e-15


def test_a_fall_table_written_from_the_rise_runs_is_caught(tmp_path):
    from mutants import assert_caught

    assert_caught("pad_fall_from_rise", ["tests/test_padlib.py::test_the_library_holds_three_pins_and_one_arc"],
                  tmp_path)


# the grid

def bent_arcs(bump):
    """fake_arcs, straight in slew and load, with a bump on IN's delay at the midpoint of the last load interval."""
    middle = (padlib.LOADS[-2] + padlib.LOADS[-1]) / 2

    def characterise(corner, paths, workdir, slews, loads):
        arcs = fake_arcs(slews, loads)
        for (slew, load), edges in arcs.items():
            if abs(load - middle) < 1e-18:
                edges["rise"] = padlib.Arc(edges["rise"].delay + bump, edges["rise"].transition)
        return arcs, [2.0]
    return characterise


@pytest.mark.parametrize("bump", [10e-12, 0.0])
def test_the_grid_finds_a_bend_between_load_points(tmp_path, monkeypatch, bump):
    monkeypatch.setattr(padlib, "characterise_arc", bent_arcs(bump))
    misses, seconds = padlib.grid_check("tt", tmp_path, {})
    share, _, edge, what, slew, load = misses[0]
    # one session for each of the 7 slews
    assert seconds == [2.0] * 7
    # every midpoint in either axis and in both: 7 slews by 11 loads less the 24 grid points, two edges and figures
    assert len(misses) == (7 * 11 - 4 * 6) * 2 * 2
    if bump:
        delay = fake_arcs([slew], [load])[(slew, load)]["rise"].delay
        assert (edge, what) == ("rise", "delay") and load == pytest.approx(700e-15, rel=1e-9)
        assert share == pytest.approx(bump / (0.05 * (delay + bump)), rel=1e-6)
    assert all(entry[0] < 1e-6 for entry in misses if entry[5] != pytest.approx(700e-15, rel=1e-9) or not bump)


@pytest.mark.parametrize("bump, code", [(80e-12, 1), (20e-12, 0)])
def test_the_grid_command_fails_past_the_grid_share(tmp_path, monkeypatch, capsys, bump, code):
    # 80 ps against 5% of IN's delay there (1.81 ns at 30 ps) is 0.88 of the bound, 20 ps 0.23
    monkeypatch.setattr(padlib, "characterise_arc", bent_arcs(bump))
    monkeypatch.setattr(padlib, "built_paths", lambda: {})
    from ciwirefit import padlib as command
    assert command.main(["grid", "--corners", "tt", "--out", str(tmp_path), "--jobs", "1"]) == code
    out = capsys.readouterr().out
    assert f"gpiov2 at tt: 212 midpoints, worst {'0.884' if code else '0.229'} of the bound, {5 if code else 0} over 0.75, 14.0 s" in out
    with pytest.raises(SystemExit):
        command.main(["grid", "--install"])


GRID_FF_MISS = ("signoff/pending plan:padlib:grid_ff: at ff ngspice stops with a timestep too small at the start "
                "of PAD's rise into 700 fF at 30 and 45 ps, so the grid command fails there")


@pytest.mark.xfail(strict=True, raises=padlib.PadlibError, reason=GRID_FF_MISS)
def test_the_pads_rise_into_the_last_load_midpoint_at_ff(built, tmp_path):
    # the midpoint of the last load interval at the first slew, a point of the grid command's sessions at ff
    slew, load = 30e-12, 700e-15
    paths = dict(built, header=pathcells.header_file(kit.corner("ff"), tmp_path))
    arcs, _ = padlib.characterise_arc(kit.corner("ff"), paths, tmp_path / "ff", [slew], [load])
    assert set(arcs[(slew, load)]) == set(padlib.EDGES)
