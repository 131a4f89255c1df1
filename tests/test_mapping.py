import json
import re
import shutil

import pytest

from ciwirefit.cells import pathcell_library
from ciwirefit.sta import mapping

SAMPLE = pathcell_library.sample_path()
MUX = "sky130_fd_sc_hd__mux2_1"


def without(cell, target):
    """The committed tt library with one cell's group taken out."""
    text = SAMPLE.read_text()
    start = text.index(f"    cell ({cell}) {{")
    depth, end = 0, start
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0 and text[end] == "}":
            break
    target.write_text(text[:start] + text[end + 1:])
    return target


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    netlist, used = mapping.map_design(SAMPLE, folder)
    return folder, netlist, used


# the library's needs

def test_the_sample_has_an_inverter_and_a_nand():
    inverters, gates = mapping.needs(SAMPLE)
    assert inverters == ["sky130_fd_sc_hd__inv_1"] and gates == ["sky130_fd_sc_hd__nand2_1"]


@pytest.mark.parametrize("cell, message", [
    ("sky130_fd_sc_hd__inv_1", "has no inverter, so ABC cannot map on it"),
    ("sky130_fd_sc_hd__nand2_1", "has no two-input NAND, NOR, AND or OR, so ABC cannot map on it"),
])
def test_a_library_without_a_needed_cell_fails_mapping(tmp_path, cell, message):
    library = without(cell, tmp_path / "short.lib")
    with pytest.raises(mapping.MappingError, match=message):
        mapping.map_design(library, tmp_path / "map")


def test_missing_or_garbled_library(tmp_path):
    with pytest.raises(mapping.MappingError, match="Liberty missing"):
        mapping.needs(tmp_path / "none.lib")
    (tmp_path / "bad.lib").write_text("library (x) { cell (y) {")
    with pytest.raises(mapping.MappingError, match="cannot parse"):
        mapping.needs(tmp_path / "bad.lib")


# mapping and proof

def test_the_mapping_uses_the_mux_and_the_aoi(mapped):
    _, _, used = mapped
    assert MUX in used and "sky130_fd_sc_hd__a21oi_2" in used
    assert set(used) <= set(mapping.library_cells(SAMPLE))


def test_the_mapping_is_proved_equal_to_its_source(mapped, tmp_path):
    _, netlist, _ = mapped
    # gt, eq, lt and the four bits of y
    assert mapping.prove(SAMPLE, netlist, tmp_path) == 7


def test_one_gate_changed_fails_the_proof(mapped, tmp_path):
    _, netlist, _ = mapped
    text = netlist.read_text()
    # the first mux with its data inputs swapped
    start = text.index(f"{MUX} ")
    body = text[start:text.index(");", start)]
    first, second = re.search(r"\.A0\(([^)]*)\)", body).group(1), re.search(r"\.A1\(([^)]*)\)", body).group(1)
    changed = body.replace(f".A0({first})", "@").replace(f".A1({second})", f".A1({first})").replace("@", f".A0({second})")
    broken = tmp_path / "broken.v"
    broken.write_text(text[:start] + changed + text[start + len(body):])
    with pytest.raises(mapping.MappingError, match=r"is not proved equal to .* outputs unproven"):
        mapping.prove(SAMPLE, broken, tmp_path / "proof")


def test_a_cell_left_unmapped_fails(tmp_path, monkeypatch):
    def fake_yosys(script, values, folder, what):
        stats = {"modules": {"\\cmp4": {"num_cells_by_type": {"$_AND_": 1, "sky130_fd_sc_hd__inv_1": 2}}}}
        (folder / "stat.json").write_text(json.dumps(stats))

    monkeypatch.setattr(mapping, "yosys", fake_yosys)
    with pytest.raises(mapping.MappingError, match=r"left cells unmapped: \$_AND_"):
        mapping.map_design(SAMPLE, tmp_path)
    monkeypatch.setattr(mapping, "yosys", lambda script, values, folder, what: (folder / "stat.json").write_text("{"))
    with pytest.raises(mapping.MappingError, match="no cell count"):
        mapping.map_design(SAMPLE, tmp_path)


# timing

def test_opensta_times_every_output(mapped, tmp_path):
    _, netlist, _ = mapped
    found = mapping.time_mapped(SAMPLE, netlist, tmp_path)
    assert sorted(found) == ["eq", "gt", "lt", "y[0]", "y[1]", "y[2]", "y[3]"]
    assert all(0.05 < arrival < 5.0 for arrival, _ in found.values())


def test_an_opensta_warning_fails(mapped, tmp_path):
    _, netlist, _ = mapped
    sdc = tmp_path / "extra.sdc"
    sdc.write_text(mapping.SDC.read_text() + "set_load 0.001 [get_ports nothere]\n")
    with pytest.raises(mapping.MappingError, match="OpenSTA on .*(Warning|Error)"):
        mapping.time_mapped(SAMPLE, netlist, tmp_path, sdc=sdc)


@pytest.mark.parametrize("text, message", [
    ("", "printed no output arrival"),
    ("OUTPUT gt none", "no timed path"),
    ("OUTPUT gt 0.5x a[0]", "cannot read the arrival"),
    ("OUTPUT gt", "no timed path"),
])
def test_garbled_or_missing_arrivals_fail(text, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.arrivals(text)


@pytest.mark.parametrize("lines", [["OUTPUT gt 0.5 a[0]", "OUTPUT eq 0.7 b[1]"],
                                   ["OUTPUT eq 0.7 b[1]", "OUTPUT gt 0.5 a[0]"]])
def test_the_worst_output_in_either_order(lines):
    assert mapping.worst(mapping.arrivals("\n".join(lines))) == ("eq", 0.7, "b[1]")
