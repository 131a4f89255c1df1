import json

import pytest

from ciwirefit.line import densify
from ciwirefit.line.geometry import Line

LINE = Line("met5", 400.0, 5.0)
PAD = 32076e-18
TEST_TOTAL = 107483e-18
# the de-embedded line plus 4 W f, with Magic's met5 side fringe f = 38.85 aF/um at 5 um
BARE_TOTAL = TEST_TOTAL - 2 * PAD + 4 * 5.0 * 38.85e-18


def split_open(p1=PAD, p2=PAD, coupling=None):
    result = {"nodes": {"p1": p1, "p2": p2}, "ports": {"p1": "p1", "p2": "p2"},
              "coupling": {}, "style": "ngspice()"}
    if coupling:
        result["coupling"] = {"p1 p2": coupling}
    return result


def joined_test(total=TEST_TOTAL):
    return {"nodes": {"p1": total}, "ports": {"p1": "p1", "p2": "p1"}, "coupling": {}, "style": "ngspice()"}


def bare(total=BARE_TOTAL, style="ngspice()"):
    return {"nodes": {"p1": total}, "ports": {"p1": "p1", "p2": "p1"}, "coupling": {}, "style": style}


def elements(path):
    """Element lines of the one subcircuit in a netlist, keyed by instance name."""
    lines = path.read_text().splitlines()
    start = next(k for k, text in enumerate(lines) if text.startswith(".subckt"))
    end = next(k for k, text in enumerate(lines) if text.startswith(".ends"))
    return lines[start].split(), {text.split()[0]: text.split()[1:] for text in lines[start + 1:end]}


def capacitors(parts, prefix="C"):
    return {name: float(fields[2]) for name, fields in parts.items() if name.startswith(prefix)}


def test_three_netlists(tmp_path):
    caps = densify.densify(LINE, split_open(), joined_test(), bare(), tmp_path)
    c_line = TEST_TOTAL - 2 * PAD
    assert caps["C_line"] == pytest.approx(c_line, rel=1e-12, abs=0)

    header, line = elements(tmp_path / "line.spice")
    assert header == [".subckt", "line", "p1", "p2", "sub"]
    resistors = {name: fields for name, fields in line.items() if name.startswith("R")}
    assert len(resistors) == densify.SECTIONS == 64
    assert resistors["R1"] == ["p1", "n1", "sky130_fd_pr__res_generic_m5", "w=5", "l=6.25"]
    assert resistors["R64"] == ["n63", "p2", "sky130_fd_pr__res_generic_m5", "w=5", "l=6.25"]
    assert sorted(resistors) == sorted(f"R{k}" for k in range(1, 65))

    shares = capacitors(line)
    assert len(shares) == 65
    assert sum(shares.values()) == pytest.approx(c_line, rel=1e-9, abs=0)
    assert shares["C0"] == shares["C64"] == pytest.approx(c_line / 128, rel=1e-9, abs=0)
    assert shares["C32"] == pytest.approx(c_line / 64, rel=1e-9, abs=0)

    header, pads = elements(tmp_path / "open.spice")
    assert header == [".subckt", "open", "p1", "p2", "sub"]
    assert pads == {"Cpad1": ["p1", "sub", "3.2076e-14"], "Cpad2": ["p2", "sub", "3.2076e-14"]}

    header, test = elements(tmp_path / "test.spice")
    assert header == [".subckt", "test", "p1", "p2", "sub"]
    assert test == {**pads, **line}
    assert sum(capacitors(test, "Cpad").values()) == pytest.approx(2 * PAD, rel=1e-12, abs=0)


def test_unequal_pads_follow_ports(tmp_path):
    for first, second in ((30e-15, 35e-15), (35e-15, 30e-15)):
        densify.densify(LINE, split_open(first, second), joined_test(), bare(), tmp_path)
        _, pads = elements(tmp_path / "open.spice")
        assert pads["Cpad1"][:2] == ["p1", "sub"] and float(pads["Cpad1"][2]) == first
        assert pads["Cpad2"][:2] == ["p2", "sub"] and float(pads["Cpad2"][2]) == second
        assert densify.read_caps(tmp_path)["C_line"] == pytest.approx(TEST_TOTAL - first - second, rel=1e-6, abs=0)


def test_pad_coupling_kept(tmp_path):
    caps = densify.densify(LINE, split_open(coupling=2e-15), joined_test(), bare(), tmp_path)
    assert caps["C_pads"] == 2e-15
    for name in ("open", "test"):
        _, parts = elements(tmp_path / f"{name}.spice")
        assert parts["Cpads"] == ["p1", "p2", "2e-15"]
    _, line = elements(tmp_path / "line.spice")
    assert "Cpads" not in line


def test_met4_resistor(tmp_path):
    densify.densify(Line("met4", 150.0, 0.5), split_open(), joined_test(), bare(), tmp_path)
    _, line = elements(tmp_path / "line.spice")
    assert line["R7"] == ["n6", "n7", "sky130_fd_pr__res_generic_m4", "w=0.5", "l=2.34375"]


def test_caps_file(tmp_path):
    densify.densify(LINE, split_open(), joined_test(), bare(), tmp_path)
    caps = densify.read_caps(tmp_path)
    assert (caps["layer"], caps["length"], caps["width"], caps["sections"]) == ("met5", 400.0, 5.0, 64)
    assert caps["C_test"] == TEST_TOTAL
    assert caps["C_pad1"] == caps["C_pad2"] == PAD


@pytest.mark.parametrize("total", [2 * PAD - 1e-15, 2 * PAD])
def test_line_capacitance_not_positive_fails(tmp_path, total):
    with pytest.raises(densify.DensifyError, match="met5_l400_w5: line capacitance .* is not positive"):
        densify.densify(LINE, split_open(), joined_test(total), bare(), tmp_path)


def test_line_capacitance_just_positive(tmp_path):
    caps = densify.densify(LINE, split_open(), joined_test(2 * PAD + 1e-18), bare(2e-18), tmp_path)
    assert caps["C_line"] == pytest.approx(1e-18, rel=1e-3, abs=0)


def test_pads_joined_in_open_fails(tmp_path):
    joined = joined_test(2 * PAD)
    with pytest.raises(densify.DensifyError, match="one node"):
        densify.densify(LINE, joined, joined_test(), bare(), tmp_path)


def test_test_not_joined_fails(tmp_path):
    with pytest.raises(densify.DensifyError, match="does not join"):
        densify.densify(LINE, split_open(), split_open(), bare(), tmp_path)


def test_stray_node_fails(tmp_path):
    stray = joined_test()
    stray["nodes"]["a_10_10#"] = 1e-15
    with pytest.raises(densify.DensifyError, match="besides the pads"):
        densify.densify(LINE, split_open(), stray, bare(), tmp_path)


def test_style_mismatch_fails(tmp_path):
    other = joined_test()
    other["style"] = "ngspice(hrhc)"
    with pytest.raises(densify.DensifyError, match="differ"):
        densify.densify(LINE, split_open(), other, bare(), tmp_path)


def test_missing_port_fails(tmp_path):
    broken = split_open()
    del broken["nodes"]["p2"]
    with pytest.raises(densify.DensifyError, match="no capacitance for p2"):
        densify.densify(LINE, broken, joined_test(), bare(), tmp_path)


def test_read_caps_missing_or_garbled(tmp_path):
    with pytest.raises(densify.DensifyError, match="missing"):
        densify.read_caps(tmp_path)
    (tmp_path / densify.CAPS_FILE).write_text("{ not json")
    with pytest.raises(densify.DensifyError, match="not JSON"):
        densify.read_caps(tmp_path)
    (tmp_path / densify.CAPS_FILE).write_text(json.dumps({"layer": "met5"}))
    with pytest.raises(densify.DensifyError, match="no length"):
        densify.read_caps(tmp_path)


def test_bare_net(tmp_path):
    caps = densify.densify(LINE, split_open(), joined_test(), bare(), tmp_path)
    assert caps["C_bare"] == BARE_TOTAL
    # the bare line's ends: 4 W f more than the de-embedded line, 0.777 fF at 5 um on met5
    assert caps["C_bare"] - caps["C_line"] == pytest.approx(777e-18, rel=1e-9, abs=0)
    header, net = elements(tmp_path / "bare.spice")
    assert header == [".subckt", "bare", "p1", "p2", "sub"]
    _, line = elements(tmp_path / "line.spice")
    # the same resistor sections, with the bare line's capacitance shared out
    assert {name: fields for name, fields in net.items() if name.startswith("R")} == \
        {name: fields for name, fields in line.items() if name.startswith("R")}
    shares = capacitors(net)
    assert len(shares) == 65
    assert sum(shares.values()) == pytest.approx(BARE_TOTAL, rel=1e-9, abs=0)
    assert shares["C0"] == pytest.approx(BARE_TOTAL / 128, rel=1e-9, abs=0)
    assert densify.read_caps(tmp_path)["C_bare"] == BARE_TOTAL


@pytest.mark.parametrize("total", [TEST_TOTAL - 2 * PAD, TEST_TOTAL - 2 * PAD - 1e-18])
def test_bare_not_above_line_fails(tmp_path, total):
    with pytest.raises(densify.DensifyError, match="not above the de-embedded line"):
        densify.densify(LINE, split_open(), joined_test(), bare(total), tmp_path)


def test_bare_just_above_line(tmp_path):
    caps = densify.densify(LINE, split_open(), joined_test(), bare(TEST_TOTAL - 2 * PAD + 1e-18), tmp_path)
    assert caps["C_bare"] - caps["C_line"] == pytest.approx(1e-18, rel=1e-3, abs=0)


def test_bare_split_or_stray_fails(tmp_path):
    with pytest.raises(densify.DensifyError, match="bare line is not one node"):
        densify.densify(LINE, split_open(), joined_test(), split_open(), tmp_path)
    stray = bare()
    stray["nodes"]["a_10_10#"] = 1e-15
    with pytest.raises(densify.DensifyError, match="bare line is not one node"):
        densify.densify(LINE, split_open(), joined_test(), stray, tmp_path)


def test_bare_style_mismatch_fails(tmp_path):
    with pytest.raises(densify.DensifyError, match="bare style ngspice.hrhc. and test style"):
        densify.densify(LINE, split_open(), joined_test(), bare(style="ngspice(hrhc)"), tmp_path)


def test_read_caps_without_bare_fails(tmp_path):
    densify.densify(LINE, split_open(), joined_test(), bare(), tmp_path)
    caps = json.loads((tmp_path / densify.CAPS_FILE).read_text())
    del caps["C_bare"]
    (tmp_path / densify.CAPS_FILE).write_text(json.dumps(caps))
    with pytest.raises(densify.DensifyError, match="no C_bare"):
        densify.read_caps(tmp_path)
    caps["C_bare"] = "lots"
    (tmp_path / densify.CAPS_FILE).write_text(json.dumps(caps))
    with pytest.raises(densify.DensifyError, match="C_bare 'lots' is not positive"):
        densify.read_caps(tmp_path)


# long lines

@pytest.mark.parametrize("length, count", [(100.0, 64), (800.0, 64), (800.5, 128), (803.0, 128), (1600.0, 128),
                                           (1600.5, 192), (2400.0, 192), (4000.0, 320)])
def test_sections_follow_the_length(length, count):
    assert densify.sections(length) == count
    assert length / count <= 800.0 / 64


def test_a_long_line_has_its_bare_net_alone(tmp_path):
    line = Line("met5", 2400.0, 10.0)
    total = (6.32 * 2400 * 10 + 38.85 * (2 * 2400 + 2 * 10)) * 1e-18
    caps = densify.densify_bare(line, bare(total), "ngspice()", tmp_path)
    assert caps["sections"] == 192 and caps["C_bare"] == total
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bare.spice", "caps.json"]
    header, net = elements(tmp_path / "bare.spice")
    assert header == [".subckt", "bare", "p1", "p2", "sub"]
    resistors = {name: fields for name, fields in net.items() if name.startswith("R")}
    assert len(resistors) == 192 and resistors["R192"] == ["n191", "p2", "sky130_fd_pr__res_generic_m5", "w=10",
                                                           "l=12.5"]
    shares = capacitors(net)
    assert len(shares) == 193 and sum(shares.values()) == pytest.approx(total, rel=1e-9)
    assert shares["C0"] == pytest.approx(total / 384, rel=1e-9)

    # twice the sections where asked
    densify.densify_bare(line, bare(total), "ngspice()", tmp_path / "double", 384)
    _, net = elements(tmp_path / "double" / "bare.spice")
    assert len([name for name in net if name.startswith("R")]) == 384


@pytest.mark.parametrize("extraction, message", [
    (bare(style="ngspice(hrhc)"), "style"),
    ({"nodes": {"p1": 1e-13, "p2": 1e-13}, "ports": {"p1": "p1", "p2": "p2"}, "coupling": {}, "style": "ngspice()"},
     "not one node"),
    ({"nodes": {}, "style": "ngspice()"}, "no nodes or ports"),
    ({"nodes": {"p1": -1e-13}, "ports": {"p1": "p1", "p2": "p1"}, "coupling": {}, "style": "ngspice()"},
     "not positive"),
])
def test_a_garbled_long_line_extraction_fails(tmp_path, extraction, message):
    with pytest.raises(densify.DensifyError, match=message):
        densify.densify_bare(Line("met4", 4000.0, 0.5), extraction, "ngspice()", tmp_path)
    assert not (tmp_path / "bare.spice").exists()
