import contextlib
import io
import re

import pytest
from liberty.parser import parse_liberty

from ciwirefit import cli
from ciwirefit.cells import pathcell_library
from ciwirefit.kits import cards, kit, liberty, pins
from ciwirefit.line import model, nets
from ciwirefit.run import spice
from ciwirefit.sta import readback, spef

CASES = kit.ROOT / "tests" / "cases" / "spef"
DENSE = kit.ROOT / "tests" / "cases" / "timing" / "met5_l700_w2_line.spice"
BUF = "sky130_fd_sc_hd__buf_8"
MUX = "sky130_fd_sc_hd__mux2_1"
DRIVER = spef.driver_pin(BUF, "X")
LOAD = spef.load_pin(MUX, "A0")


@pytest.fixture(scope="module")
def pin_capacitance():
    """mux2_1 A0's rise and fall capacitance in F, from the tt path-cell Liberty."""
    path = pathcell_library.sample_path()
    unit = liberty.read_units(path)["capacitive_load_unit"][1]
    library = parse_liberty(path.read_text())
    cell = next(group for group in library.get_groups("cell") if group.args[0] == MUX)
    pin = next(group for group in cell.get_groups("pin") if group.args[0] == "A0")
    return {"rise": float(pin["rise_capacitance"]) * unit, "fall": float(pin["fall_capacitance"]) * unit}


def spef_file(folder, built, name="line.spef", driver=DRIVER, load=LOAD, net="line"):
    path = folder / name
    path.write_text(spef.net_text(built, driver, load, net))
    return path


def sections(text, start, stop):
    lines = text.splitlines()
    return [line.split() for line in lines[lines.index(start) + 1:lines.index(stop)]]


# one two-Pi read back

def test_two_pi_total_capacitance_in_opensta(tmp_path):
    _, _, values, end, _ = model.Model.read("met5", "tt").elements(700, 2)
    expected = 4 * values["Cox"] + 2 * end
    path = spef_file(tmp_path, spef.from_model("met5", 700, 2, "tt"))
    text = path.read_text()
    total = float(re.search(r"^\*D_NET line (\S+)$", text, re.M).group(1))
    assert total == pytest.approx(expected * 1e15, rel=1e-9, abs=0)
    for unit in ("*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"):
        assert unit in text.splitlines()

    found = readback.read_back(path, DRIVER, LOAD, "line", tmp_path / "sta")
    low, high = found.wire_capacitance
    assert low == pytest.approx(expected, rel=1e-3, abs=0) and high == pytest.approx(expected, rel=1e-3, abs=0)


def test_two_pi_elmore_against_hand(tmp_path, pin_capacitance):
    _, _, values, end, _ = model.Model.read("met5", "tt").elements(700, 2)
    rs, cox = values["Rs"], values["Cox"]
    path = spef_file(tmp_path, spef.from_model("met5", 700, 2, "tt"))
    found = readback.read_back(path, DRIVER, LOAD, "line", tmp_path / "sta")
    for edge in pins.EDGES:
        # each Rs times everything downstream of it, the load pin included
        far = cox + end + pin_capacitance[edge]
        hand = rs * (2 * cox + far) + rs * far
        assert found.elmore[edge] == pytest.approx(hand, rel=1e-3, abs=0), edge
        assert found.wire_delay[edge] == pytest.approx(hand, rel=0.01, abs=0), edge


# chains

@pytest.mark.parametrize("length, count", [(1600, 2), (2400, 3)])
def test_chain_is_flattened(tmp_path, length, count):
    pieces, _, values, end, _ = model.Model.read("met5", "tt").elements(length, 2)
    assert pieces == count
    built = spef.from_model("met5", length, 2, "tt")
    text = spef.net_text(built, DRIVER, LOAD)
    capacitors = sections(text, "*CAP", "*RES")
    resistors = sections(text, "*RES", "*END")
    internal = {word for row in resistors for word in row[1:3] if word.startswith("line:")}
    # a middle node per piece and a joint between pieces
    assert internal == {f"line:{k}" for k in range(1, 2 * count)}
    assert len(resistors) == 2 * count
    assert len(capacitors) == 3 * count + 2 + (count - 1)
    assert sum(float(row[3]) for row in resistors) == pytest.approx(2 * count * values["Rs"], rel=1e-9, abs=0)
    expected = count * 4 * values["Cox"] + (count + 1) * end
    assert sum(float(row[2]) for row in capacitors) * 1e-15 == pytest.approx(expected, rel=1e-9, abs=0)
    total = float(re.search(r"^\*D_NET line (\S+)$", text, re.M).group(1))
    assert total * 1e-15 == pytest.approx(expected, rel=1e-9, abs=0)

    path = spef_file(tmp_path, built)
    low, high = readback.read_back(path, DRIVER, LOAD, "line", tmp_path / "sta").wire_capacitance
    assert low == pytest.approx(expected, rel=1e-3, abs=0) and high == pytest.approx(expected, rel=1e-3, abs=0)


# the dense net

def test_dense_net_against_ngspice_and_opensta(tmp_path, pin_capacitance):
    corner = kit.corner("tt")
    built = spef.from_dense(DENSE, "tt")
    assert len(built.resistors) == 64 and len(built.capacitors) == 65
    resistance = sum(value for *_, value in built.resistors)
    _, body = nets.read_line_net(DENSE)
    capacitance = nets.lumped_capacitance(body)
    assert built.capacitance == pytest.approx(capacitance, rel=1e-12, abs=0)

    # ngspice's DC resistance of the same net, 1 mA into p1 with p2 grounded
    deck = tmp_path / "dc.sp"
    deck.write_text("\n".join(["* dense net DC resistance", *cards.resistor_includes(corner), f".include {DENSE}",
                               "Xline a 0 0 line", "Idc 0 a dc 1m", ".control", "op", "print v(a)", ".endc",
                               ".end", ""]))
    output, _ = spice.run(deck, limit_s=120)
    measured = float(re.search(r"^v\(a\)\s*=\s*(\S+)", output, re.M).group(1)) / 1e-3
    assert resistance == pytest.approx(measured, rel=1e-3, abs=0)

    path = spef_file(tmp_path, built)
    found = readback.read_back(path, DRIVER, LOAD, "line", tmp_path / "sta")
    assert found.wire_capacitance[0] == pytest.approx(capacitance, rel=1e-3, abs=0)
    for edge in pins.EDGES:
        # equal sections with half a share of capacitance at each end give exactly R C / 2
        hand = resistance * (capacitance / 2 + pin_capacitance[edge])
        assert found.elmore[edge] == pytest.approx(hand, rel=1e-3, abs=0), edge


def test_dense_net_of_another_corner_fails(tmp_path):
    with pytest.raises(spef.SpefError, match=r"extracted in style ngspice\(\), not the ngspice\(hrhc\) of corner ss"):
        spef.from_dense(DENSE, "ss")
    untitled = tmp_path / "line.spice"
    untitled.write_text(DENSE.read_text().replace(", style ngspice()", ""))
    with pytest.raises(spef.SpefError, match="names no extraction style"):
        spef.from_dense(untitled, "tt")


@pytest.mark.parametrize("old, new, message", [
    ("C5 n5 sub ", "C5 n5 sub -", "capacitor c5 = -.* F is negative"),
    ("w=2 l=10.9375\nR3 ", "w=-2 l=10.9375\nR3 ", "resistor r2 has w = -2"),
    ("R7 n6 n7 sky130_fd_pr__res_generic_m5", "R7 n6 n7 sky130_fd_pr__res_generic_m2", "res_generic_m2 is not a metal"),
    ("R7 n6 n7 sky130_fd_pr__res_generic_m5 w=2 l=10.9375", "R7 n6 n7 sky130_fd_pr__res_generic_m5 w=2 l=ten",
     "cannot read resistor"),
    ("R9 n8 n9", "R9 n8 n99", "p2, n9, n10, n11 and 52 more not joined to p1"),
    ("w=2 l=10.9375\nR3 ", "w=0.09 l=10.9375\nR3 ", "no wider than the card's width offset of 0.045 um"),
    ("R9 n8 n9", "R8 n8 n9", "element r8 is named twice"),
])
def test_garbled_dense_net_fails(tmp_path, old, new, message):
    text = DENSE.read_text()
    assert old in text
    path = tmp_path / "line.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(spef.SpefError, match=message):
        spef.from_dense(path, "tt")


def test_resistor_just_wider_than_the_width_offset(tmp_path):
    card = cards.resistor_card("met5", kit.corner("tt"))
    path = tmp_path / "line.spice"
    path.write_text(DENSE.read_text().replace("w=2 l=10.9375\nR3 ", f"w={2 * card.dw + 0.005:g} l=10.9375\nR3 ", 1))
    narrow = spef.from_dense(path, "tt").resistors[1]
    assert narrow[0] == "r2" and narrow[3] == pytest.approx(card.resistance(0.095, 10.9375, 25.0), rel=1e-12, abs=0)


def test_missing_dense_net_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="dense net missing"):
        spef.from_dense(tmp_path / "bare.spice", "tt")


# the dense net at ss and ff

MET4_DENSE = kit.ROOT / "tests" / "cases" / "timing" / "met4_l700_w0p5_line.spice"
MET4_CARD = ('tc1 = {tc1sky130_fd_pr__res_generic_m4} tc2 = {tc2sky130_fd_pr__res_generic_m4} '
             'rsh = {sw_sky130_fd_pr__res_generic_m4_rs} dw = {"-sw_m4_dw/2-m4_dw/2"} tref = 30')


def kit_parameter(path, name):
    """The value of one parameter of a kit file, as written, from its .param or continuation line."""
    found = re.findall(rf"^(?:\.param\s+|\+\s*){name}\s*=\s*(\S+)", path.read_text(), re.M)
    assert len(found) == 1, f"{path}: {name} set {len(found)} times"
    return found[0]


def stepped(text):
    # a corner file writes {base+corner_factor*step}, and our decks hold corner_factor at 1
    match = re.fullmatch(r"\{([-+.\de]+)\+corner_factor\*([-+.\de]+)\}", text)
    assert match, text
    return float(match.group(1)) + float(match.group(2))


def met4_by_hand(corner_file):
    """rsh (ohm/sq), dw (um per edge), tc1 and tc2 of the combined set's met4 card, read here apart from
    cards.resistor_card."""
    continuous = kit.pdk_path() / "libs.tech" / "combined" / "continuous"
    models = continuous / "models_resistors.spice"
    card = re.findall(r"^\.model sky130_fd_pr__res_generic_m4 r (.*)$", models.read_text(), re.M)
    assert [line.split() for line in card] == [MET4_CARD.split()]
    corner = continuous / corner_file
    rsh = stepped(kit_parameter(corner, "sw_sky130_fd_pr__res_generic_m4_rs"))
    edge = kit_parameter(models, "m4_dw")
    assert edge.endswith("u"), edge
    dw = -stepped(kit_parameter(corner, "sw_m4_dw")) / 2 * 1e6 - float(edge[:-1]) / 2
    tc1 = float(kit_parameter(models, "tc1sky130_fd_pr__res_generic_m4"))
    tc2 = float(kit_parameter(models, "tc2sky130_fd_pr__res_generic_m4"))
    return rsh, dw, tc1, tc2


@pytest.mark.parametrize("name, temp, corner_file", [("ss", 100.0, "parameters_res_high.spice"),
                                                     ("ff", -40.0, "parameters_res_low.spice")])
def test_dense_net_resistance_at_the_corner_temperature(tmp_path, name, temp, corner_file):
    corner = kit.corner(name)
    assert corner.temp == temp

    # The case net was extracted at tt. The densifier writes each resistor from the drawn width and section
    # length, which no extraction style changes, so a copy titled with the corner's style is read at ss or ff.
    path = tmp_path / "line.spice"
    original = MET4_DENSE.read_text()
    assert original.startswith("* line met4_l700_w0p5 in 64 sections, style ngspice()\n")
    path.write_text(original.replace("style ngspice()", f"style {kit.magic_style(corner)}", 1))
    built = spef.from_dense(path, corner)
    text = spef_file(tmp_path, built).read_text()
    resistors = sections(text, "*RES", "*END")
    assert len(resistors) == 64
    total = sum(float(row[3]) for row in resistors)

    # ngspice 45 ignores the card's tref = 30, so the reference is its default 27 C
    rsh, dw, tc1, tc2 = met4_by_hand(corner_file)
    geometry = rsh * 700.0 / (0.5 - 2 * dw)

    def hand(delta, factor=1.0):
        return geometry * (1 + factor * (tc1 * delta + tc2 * delta ** 2))

    assert total == pytest.approx(hand(temp - 27.0), rel=1e-6, abs=0)

    # ngspice's DC resistance of the same net at the corner, 1 mA into p1 with p2 grounded
    deck = tmp_path / "dc.sp"
    deck.write_text("\n".join([f"* met4 dense net DC resistance at {name}", *cards.resistor_includes(corner),
                               f".include {path}", "Xline a 0 0 line", "Idc 0 a dc 1m", ".control", "op",
                               "print v(a)", ".endc", ".end", ""]))
    output, _ = spice.run(deck, limit_s=120)
    assert total == pytest.approx(float(re.search(r"^v\(a\)\s*=\s*(\S+)", output, re.M).group(1)) / 1e-3,
                                  rel=1e-3, abs=0)

    # the tolerance tells apart 25 C, a doubled temperature term and one of the wrong sign
    for wrong in (hand(25.0 - 27.0), hand(temp - 27.0, 2.0), hand(temp - 27.0, -1.0)):
        assert abs(wrong / total - 1) > 0.1


# what SPEF can and cannot carry

def test_zero_inductors_and_substrate_are_shorts():
    built = spef.from_model_text((CASES / "shorts.sp").read_text())
    assert [name for name, *_ in built.resistors] == ["rs1", "rs2"]
    assert [(name, value) for name, _, value in built.capacitors] == [("cox1", 1e-14), ("coxm", 2e-14),
                                                                      ("cox2", 1e-14)]
    assert built.capacitors[0][1] == "p1"
    text = spef.net_text(built, DRIVER, LOAD)
    assert sections(text, "*RES", "*END") == [["1", "d:X", "line:1", "5"], ["2", "line:1", "l:A0", "5"]]


@pytest.mark.parametrize("case, message", [
    ("inductor.sp", r"inductor ls1 = 2e-12 H; SPEF carries resistance and capacitance only"),
    ("substrate.sp", r"capacitor cox1 joins p1 and b1, two nodes of the line"),
    ("to_sub.sp", r"resistor rleak = 1e\+06 ohm runs to sub"),
    ("stray.sp", r"q not joined to p1 through resistors"),
    ("open.sp", r"p2 not joined to p1 through resistors"),
    ("negative.sp", r"resistor rs1 = -5 ohm is negative"),
    ("garbled.sp", r"cannot read the value: Rs1 p1 mid 5.0ohmx"),
    ("unended.sp", r"no complete subcircuit"),
    ("ports.sp", r"ports p1 p2 sub"),
])
def test_model_text_that_spef_cannot_carry_fails(case, message):
    with pytest.raises(spef.SpefError, match=message):
        spef.from_model_text((CASES / case).read_text())


def test_a_model_without_series_resistance_is_written_as_its_capacitance():
    # a model that lost its series resistance must still reach OpenSTA, so the timing rows judge it
    built = spef.from_model_text((CASES / "shorted_ends.sp").read_text())
    assert built.capacitance == pytest.approx(4e-14, rel=1e-12, abs=0)
    assert [value for _, _, _, value in built.resistors] == [0.0]
    assert {built.resistors[0][1], built.resistors[0][2]} == {"p1", "p2"}
    assert any("no resistance" in note for note in built.notes)
    text = spef.net_text(built, DRIVER, LOAD)
    assert "1 d:X l:A0 0" in text.splitlines() or "1 l:A0 d:X 0" in text.splitlines()


@pytest.mark.parametrize("text", ["", "* nothing but a comment\n"])
def test_missing_model_text_fails(text):
    with pytest.raises(spef.SpefError, match="no complete subcircuit"):
        spef.from_model_text(text)


@pytest.mark.parametrize("value, fails", [(-1e-30, True), (0.0, False), (1e-30, False)])
def test_capacitance_just_past_zero(value, fails):
    elements = [("r", "r1", "p1", "p2", 5.0), ("c", "c1", "p2", "sub", value)]
    if fails:
        with pytest.raises(spef.SpefError, match="capacitor c1 = -1e-30 F is negative"):
            spef.network(elements, "case")
    else:
        assert spef.network(elements, "case").capacitance == value


def test_resistance_just_past_zero():
    tiny = spef.network([("r", "r1", "p1", "p2", 1e-9), ("c", "c1", "p2", "sub", 1e-15)], "case")
    assert tiny.resistors == [("r1", "p1", "p2", 1e-9)]
    # zero is a short: the capacitor joins the one node, and a 0 ohm resistor joins the load pin to it
    shorted = spef.network([("r", "r1", "p1", "p2", 0.0), ("c", "c1", "p2", "sub", 1e-15)], "case")
    assert [value for _, _, _, value in shorted.resistors] == [0.0] and shorted.capacitance == 1e-15
    with pytest.raises(spef.SpefError, match="resistor r1 = -1e-09 ohm is negative"):
        spef.network([("r", "r1", "p1", "p2", -1e-9), ("c", "c1", "p2", "sub", 1e-15)], "case")


# pins

@pytest.mark.parametrize("make, message", [
    (lambda: spef.driver_pin(BUF, "A"), "sky130_fd_sc_hd__buf_8 has no driver pin 'A'; its output is X"),
    (lambda: spef.driver_pin("sky130_fd_sc_hd__inv_1", "Y"), "no driver cell 'sky130_fd_sc_hd__inv_1'"),
    (lambda: spef.load_pin(MUX, "X"), "sky130_fd_sc_hd__mux2_1 has no load pin 'X'; its load pins are A0, A1, S"),
    (lambda: spef.load_pin("nokit__mux2_1", "A0"), "no load cell 'nokit__mux2_1'"),
    (lambda: spef.load_pin(MUX, "A0", "l/1"), "instance 'l/1' is not a plain name"),
    (lambda: spef.parse_pin(BUF, "driver", "d"), "driver 'sky130_fd_sc_hd__buf_8' is not CELL:PIN"),
    (lambda: spef.port("driver", "in:1"), "port 'in:1' is not a plain name"),
])
def test_unknown_pin_fails(make, message):
    with pytest.raises(spef.SpefError, match=re.escape(message)):
        make()


def test_pins_in_conn():
    built = spef.from_model_text((CASES / "shorts.sp").read_text())
    text = spef.net_text(built, DRIVER, LOAD)
    assert sections(text, "*CONN", "*CAP") == [["*I", "d:X", "O", "*D", BUF], ["*I", "l:A0", "I", "*D", MUX]]
    text = spef.net_text(built, spef.port("driver", "line"), LOAD)
    assert sections(text, "*CONN", "*CAP")[0] == ["*P", "line", "I"]
    text = spef.net_text(built, DRIVER, spef.port("load", "line"))
    assert sections(text, "*CONN", "*CAP")[1] == ["*P", "line", "O"]
    with pytest.raises(spef.SpefError, match="port out must carry the net's own name, line"):
        spef.net_text(built, DRIVER, spef.port("load", "out"))
    with pytest.raises(spef.SpefError, match="first pin must be the driver"):
        spef.net_text(built, LOAD, DRIVER)


@pytest.mark.parametrize("driver, load", [(spef.port("driver", "line"), LOAD), (DRIVER, spef.port("load", "line"))])
def test_port_ends_read_back(tmp_path, driver, load):
    _, _, values, end, _ = model.Model.read("met5", "tt").elements(700, 2)
    path = spef_file(tmp_path, spef.from_model("met5", 700, 2, "tt"), driver=driver, load=load)
    found = readback.read_back(path, driver, load, "line", tmp_path / "sta")
    assert found.wire_capacitance[1] == pytest.approx(4 * values["Cox"] + 2 * end, rel=1e-3, abs=0)


# names

def shorts_text(driver=DRIVER, load=LOAD, net="line", design="path"):
    return spef.net_text(spef.from_model_text((CASES / "shorts.sp").read_text()), driver, load, net, design)


def twins():
    return spef.driver_pin(BUF, "X", "u1"), spef.load_pin(MUX, "A0", "u1")


@pytest.mark.parametrize("make, message", [
    (lambda: shorts_text(*twins()),
     f"driver and load instances are both named u1, so the SPEF would declare u1 as both {BUF} and {MUX}"),
    (lambda: spef.net_lines(spef.from_model_text((CASES / "shorts.sp").read_text()), *twins(), "w0"),
     "driver and load instances are both named u1"),
    (lambda: shorts_text(load=spef.load_pin(MUX, "A0", "line")),
     "load instance line has the name of the net, so OpenSTA would read the net's inner nodes line:k as pins of "
     "instance line"),
    (lambda: shorts_text(driver=spef.driver_pin(BUF, "X", "bus"), net="bus"),
     "driver instance bus has the name of the net, so"),
    (lambda: shorts_text(spef.port("driver", "line"), spef.load_pin(MUX, "A0", "line")),
     "load instance line has the name of the net and port, so"),
    (lambda: shorts_text(spef.driver_pin(BUF, "X", "line"), spef.port("load", "line")),
     "driver instance line has the name of the net and port, so"),
    (lambda: shorts_text(design=BUF),
     f"design {BUF} has the name of the driver cell, so its Verilog module would hold an instance of itself"),
    (lambda: shorts_text(design=MUX), f"design {MUX} has the name of the load cell"),
    (lambda: readback.path_verilog(*twins(), "line", "path", pathcell_library.sample_path()),
     "driver and load instances are both named u1"),
    (lambda: readback.path_verilog(DRIVER, LOAD, "line", MUX, pathcell_library.sample_path()),
     f"design {MUX} has the name of the load cell"),
    (lambda: spef.driver_pin(BUF, "X", "buf"),
     "instance 'buf' is a Verilog keyword, which the design's netlist could carry only escaped"),
    (lambda: spef.load_pin(MUX, "A0", "module"), "instance 'module' is a Verilog keyword"),
    (lambda: spef.port("load", "input"), "port 'input' is a Verilog keyword"),
    (lambda: shorts_text(net="wire"), "net 'wire' is a Verilog keyword"),
    (lambda: shorts_text(design="endmodule"), "design 'endmodule' is a Verilog keyword"),
], ids=["twins", "twins_net_lines", "load_is_net", "driver_is_net", "load_is_port", "driver_is_port",
        "design_is_driver_cell", "design_is_load_cell", "twins_read_back", "design_is_cell_read_back",
        "keyword_driver", "keyword_load", "keyword_port", "keyword_net", "keyword_design"])
def test_names_that_collide_fail(make, message):
    with pytest.raises(spef.SpefError, match=re.escape(message)):
        make()


# names that OpenSTA 3.1.0 keeps apart, each a step past a refused one
APART = [
    ("U1", "u1", "line", "path"),
    ("d", "Line", "line", "path"),
    ("line1", "l", "line", "path"),
    ("d", "l", "line", "d"),
    ("d", "l", "path", "path"),
    ("d", "l", "line", BUF.upper()),
    ("Wire", "buf1", "Module", "Input"),
    ("in", "out", "in1", "path"),
]


@pytest.mark.parametrize("driver, load, net, design", APART)
def test_names_just_apart_are_written(driver, load, net, design):
    text = shorts_text(spef.driver_pin(BUF, "X", driver), spef.load_pin(MUX, "A0", load), net, design)
    lines = text.splitlines()
    assert f'*DESIGN "{design}"' in lines and any(line.startswith(f"*D_NET {net} ") for line in lines)
    assert sections(text, "*RES", "*END") == [["1", f"{driver}:X", f"{net}:1", "5"],
                                              ["2", f"{net}:1", f"{load}:A0", "5"]]


def test_read_back_ports_keep_clear_of_the_names():
    text = readback.path_verilog(spef.driver_pin(BUF, "X", "in"), spef.load_pin(MUX, "A0", "out"), "in1", "path",
                             pathcell_library.sample_path())
    lines = text.splitlines()
    assert lines[0] == "module path (in2, out1);"
    assert f"  {BUF} in (.A(in2), .X(in1));" in lines
    assert f"  {MUX} out (.A0(in1), .A1(1'b0), .S(1'b0), .X(out1));" in lines


def test_names_of_our_own_read_back_in_full(tmp_path):
    built = spef.from_model("met5", 700, 2, "tt")
    driver, load = spef.driver_pin(BUF, "X", "u_drive"), spef.load_pin(MUX, "A0", "u_sink")
    text = spef.net_text(built, driver, load, "bus7", "top_level")
    assert '*DESIGN "top_level"' in text.splitlines()
    assert f"*D_NET bus7 {spef.number(built.capacitance * 1e15)}" in text.splitlines()
    assert sections(text, "*CONN", "*CAP") == [["*I", "u_drive:X", "O", "*D", BUF],
                                               ["*I", "u_sink:A0", "I", "*D", MUX]]
    inner = {word for row in sections(text, "*RES", "*END") for word in row[1:3]} - {"u_drive:X", "u_sink:A0"}
    assert inner and all(re.fullmatch(r"bus7:\d+", word) for word in inner)

    path = tmp_path / "bus7.spef"
    path.write_text(text)
    found = readback.read_back(path, driver, load, "bus7", tmp_path / "sta", design="top_level")
    assert not re.search(r"warning|error", found.log.read_text(), re.I)
    assert found.wire_capacitance == pytest.approx((built.capacitance, built.capacitance), rel=1e-6, abs=0)


@pytest.mark.parametrize("driver, load", [(spef.port("driver", "bus7"), spef.load_pin(MUX, "A0", "u_sink")),
                                          (spef.driver_pin(BUF, "X", "u_drive"), spef.port("load", "bus7"))])
def test_port_names_of_our_own_read_back_in_full(tmp_path, driver, load):
    built = spef.from_model("met5", 700, 2, "tt")
    path = tmp_path / "bus7.spef"
    path.write_text(spef.net_text(built, driver, load, "bus7", "top_level"))
    found = readback.read_back(path, driver, load, "bus7", tmp_path / "sta", design="top_level")
    assert not re.search(r"warning|error", found.log.read_text(), re.I)
    assert found.wire_capacitance == pytest.approx((built.capacitance, built.capacitance), rel=1e-6, abs=0)


@pytest.mark.parametrize("driver, load, net, design", APART)
def test_names_just_apart_read_back_in_full(tmp_path, driver, load, net, design):
    built = spef.from_model("met5", 700, 2, "tt")
    driver, load = spef.driver_pin(BUF, "X", driver), spef.load_pin(MUX, "A0", load)
    path = tmp_path / "line.spef"
    path.write_text(spef.net_text(built, driver, load, net, design))
    found = readback.read_back(path, driver, load, net, tmp_path / "sta", design=design)
    assert not re.search(r"warning|error", found.log.read_text(), re.I)
    assert found.wire_capacitance == pytest.approx((built.capacitance, built.capacitance), rel=1e-6, abs=0)


# read-back failures

@pytest.fixture
def written(tmp_path):
    return spef_file(tmp_path, spef.from_model("met5", 700, 2, "tt"))


@pytest.mark.parametrize("old, new", [("line:1", "n1"), ("line:1", "other:1"), ("l:A0", "l:A1")])
def test_node_outside_the_net_fails(tmp_path, written, old, new):
    written.write_text(written.read_text().replace(old, new))
    with pytest.raises(spef.SpefError, match="OpenSTA on .*Warning"):
        readback.read_back(written, DRIVER, LOAD, "line", tmp_path / "sta")


@pytest.mark.parametrize("drop", [("T", "C", "R", "L"), ("C",)])
def test_spef_without_units_fails(tmp_path, written, drop):
    lines = [line for line in written.read_text().splitlines()
             if not any(line.startswith(f"*{unit}_UNIT") for unit in drop)]
    written.write_text("\n".join(lines) + "\n")
    with pytest.raises(spef.SpefError, match="OpenSTA on .*Error.*syntax error"):
        readback.read_back(written, DRIVER, LOAD, "line", tmp_path / "sta")


def test_spef_of_another_net_fails(tmp_path, written):
    written.write_text(written.read_text().replace("*D_NET line", "*D_NET other"))
    with pytest.raises(spef.SpefError, match="OpenSTA on .*Warning"):
        readback.read_back(written, DRIVER, LOAD, "line", tmp_path / "sta")


def test_spef_of_the_input_net_leaves_the_driver_unannotated(tmp_path, written):
    # a correct SPEF of the design's input net alone, which OpenSTA reads without a word
    text = written.read_text()
    written.write_text(text[:text.index("*D_NET")] + "\n".join(
        ["*D_NET in 1", "*CONN", "*P in I", f"*I d:A I *D {BUF}", "*CAP", "1 in:1 1", "*RES", "1 in in:1 1",
         "2 in:1 d:A 1", "*END", ""]))
    with pytest.raises(spef.SpefError, match="left the net of driver d/X unannotated"):
        readback.read_back(written, DRIVER, LOAD, "line", tmp_path / "sta")


def test_missing_inputs_and_tools_fail(tmp_path, written, monkeypatch):
    with pytest.raises(spef.SpefError, match="SPEF missing"):
        readback.read_back(tmp_path / "none.spef", DRIVER, LOAD, "line", tmp_path / "sta")
    with pytest.raises(spef.SpefError, match="Liberty missing"):
        readback.read_back(written, DRIVER, LOAD, "line", tmp_path / "sta", liberty=tmp_path / "none.lib")
    # the side-state case library holds mux2_1 alone
    with pytest.raises(spef.SpefError, match="no cell sky130_fd_sc_hd__a21oi_2"):
        readback.read_back(written, DRIVER, spef.load_pin("sky130_fd_sc_hd__a21oi_2", "A1"), "line", tmp_path / "sta",
                       liberty=kit.ROOT / "tests" / "cases" / "pathcells" / "sides.lib")
    monkeypatch.setattr(readback, "STA_LIMIT_S", 1e-3)
    with pytest.raises(spef.SpefError, match="did not finish within"):
        readback.read_back(written, DRIVER, LOAD, "line", tmp_path / "sta")
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spef.SpefError, match="sta is not on PATH"):
        readback.read_back(written, DRIVER, LOAD, "line", tmp_path / "sta")


# OpenSTA's output

GOOD = """Found 2 unannotated drivers.
 in
 l/X
Found 1 partially unannotated drivers.
 x/Y
  l/A1
Net line
 Pin capacitance: 1.798230-1.801040
 Wire capacitance: 63.393219
 Total capacitance: 65.191452-65.194260
ELMORE rise 3.35e-13
ARRIVAL rise in 0.000000
ARRIVAL rise d/X 139.042801
ARRIVAL rise l/A0 139.377960
ELMORE fall 3.36e-13
ARRIVAL fall in 0.000000
ARRIVAL fall d/X 150.507477
ARRIVAL fall l/A0 150.842514
READ_SPEF DONE
"""


def test_read_back_output_is_parsed():
    found = readback.parse_read_back(GOOD, DRIVER, LOAD, "line", "log")
    assert found.wire_capacitance == pytest.approx((63.393219e-15, 63.393219e-15), rel=1e-12, abs=0)
    assert found.elmore == {"rise": 3.35e-13, "fall": 3.36e-13}
    assert found.wire_delay["rise"] == pytest.approx(0.335159e-12, rel=1e-5, abs=0)
    assert found.wire_delay["fall"] == pytest.approx(0.335037e-12, rel=1e-5, abs=0)
    assert readback.unannotated(GOOD) == ["in", "l/X", "x/Y"]


@pytest.mark.parametrize("text", ["63.39-63.41", "63.41-63.39"])
def test_capacitance_range_in_either_order(text):
    assert readback.capacitance_range(text) == (63.39, 63.41)
    found = readback.parse_read_back(GOOD.replace("63.393219", text), DRIVER, LOAD, "line", "log")
    assert found.wire_capacitance == pytest.approx((63.39e-15, 63.41e-15), rel=1e-12, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("READ_SPEF DONE", "", "stopped before the end"),
    ("Found 1 partially unannotated drivers.", "", "no parasitic annotation report"),
    (" x/Y\n", " d/X\n", "left the net of driver d/X unannotated or partly annotated"),
    (" in\n", " d/X\n", "left the net of driver d/X unannotated"),
    (" Wire capacitance: 63.393219", "", "no wire capacitance for net line"),
    ("Wire capacitance: 63.393219", "Wire capacitance: 0.000000", "no wire capacitance$"),
    ("Wire capacitance: 63.393219", "Wire capacitance: 63.39x", "cannot read the capacitance"),
    ("Net line", "Net other", "no wire capacitance for net line"),
    ("ELMORE rise 3.35e-13", "ELMORE rise 0.0", "no Elmore delay from d/X to l/A0 \\(rise\\)"),
    ("ELMORE fall 3.36e-13", "ELMORE fall", "cannot read OpenSTA's line: ELMORE fall"),
    ("ARRIVAL fall l/A0 150.842514", "ARRIVAL fall none", "cannot read OpenSTA's line: ARRIVAL fall none"),
    ("ARRIVAL rise l/A0 139.377960", "", "timed no rise path from d/X to l/A0"),
    ("ARRIVAL fall l/A0 150.842514", "ARRIVAL fall l/A0 150.0", "fall wire delay from d/X to l/A0 as -0.507"),
])
def test_garbled_read_back_output_fails(old, new, message):
    assert old in GOOD
    with pytest.raises(spef.SpefError, match=message):
        readback.parse_read_back(GOOD.replace(old, new), DRIVER, LOAD, "line", "log")


# the command

def ciwirefit(*arguments):
    """Exit code, standard output and standard error of the command run in this process."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = cli.main(list(arguments))
    return code, out.getvalue(), err.getvalue()


def test_spef_command_prints_the_net():
    code, out, err = ciwirefit("spef", "--layer", "met5", "--length", "700", "--width", "2", "--corner", "tt",
                               "--driver", f"{BUF}:X", "--load", f"{MUX}:A0")
    assert code == 0, err
    assert out == spef.net_text(spef.from_model("met5", 700, 2, "tt"), DRIVER, LOAD)
    code, out, err = ciwirefit("spef", "--dense", str(DENSE), "--driver-port", "line", "--load", f"{MUX}:A0")
    assert code == 0, err
    assert "*P line I" in out.splitlines() and len(sections(out, "*RES", "*END")) == 64
    code, out, err = ciwirefit("spef", "--layer", "met5", "--length", "700", "--width", "2", "--driver", f"{BUF}:X",
                               "--load", f"{MUX}:A0", "--driver-instance", "u_drive", "--load-instance", "u_sink",
                               "--net", "bus7", "--design", "top_level")
    assert code == 0, err
    assert out == spef.net_text(spef.from_model("met5", 700, 2, "tt"), spef.driver_pin(BUF, "X", "u_drive"),
                                spef.load_pin(MUX, "A0", "u_sink"), "bus7", "top_level")


@pytest.mark.parametrize("arguments, message", [
    (["--layer", "met5", "--length", "700", "--width", "2", "--driver", f"{BUF}:A", "--load", f"{MUX}:A0"],
     "ciwirefit spef: sky130_fd_sc_hd__buf_8 has no driver pin 'A'; its output is X"),
    (["--layer", "met5", "--length", "700", "--width", "2", "--driver", f"{BUF}:X", "--load", f"{MUX}:Y"],
     "ciwirefit spef: sky130_fd_sc_hd__mux2_1 has no load pin 'Y'"),
    (["--layer", "met5", "--length", "700", "--driver", f"{BUF}:X", "--load", f"{MUX}:A0"],
     "ciwirefit spef: the model needs --width (or give --dense)"),
    (["--dense", str(DENSE), "--layer", "met5", "--driver", f"{BUF}:X", "--load", f"{MUX}:A0"],
     "ciwirefit spef: --dense takes the line from the dense net, so --layer must not be given"),
    (["--dense", str(CASES / "none.spice"), "--driver", f"{BUF}:X", "--load", f"{MUX}:A0"],
     "ciwirefit spef: dense net missing"),
    (["--layer", "met5", "--length", "700", "--width", "-2", "--driver", f"{BUF}:X", "--load", f"{MUX}:A0"],
     "ciwirefit spef: width -2.0 um is not a positive finite number"),
    (["--layer", "met5", "--length", "700", "--width", "2", "--driver", f"{BUF}:X", "--load", f"{MUX}:A0",
      "--driver-instance", "u1", "--load-instance", "u1"],
     "ciwirefit spef: driver and load instances are both named u1, so the SPEF would declare u1 as both"),
    (["--layer", "met5", "--length", "700", "--width", "2", "--driver", f"{BUF}:X", "--load", f"{MUX}:A0",
      "--load-instance", "line"],
     "ciwirefit spef: load instance line has the name of the net, so OpenSTA would read"),
    (["--dense", str(DENSE), "--driver-port", "bus", "--net", "bus", "--load", f"{MUX}:A0", "--load-instance", "bus"],
     "ciwirefit spef: load instance bus has the name of the net and port"),
    (["--layer", "met5", "--length", "700", "--width", "2", "--driver", f"{BUF}:X", "--load", f"{MUX}:A0",
      "--design", MUX],
     f"ciwirefit spef: design {MUX} has the name of the load cell"),
    (["--layer", "met5", "--length", "700", "--width", "2", "--driver", f"{BUF}:X", "--load", f"{MUX}:A0",
      "--net", "wire"],
     "ciwirefit spef: net 'wire' is a Verilog keyword"),
    (["--layer", "met5", "--length", "700", "--width", "2", "--driver", f"{BUF}:X", "--load", f"{MUX}:A0",
      "--driver-instance", "buf"],
     "ciwirefit spef: instance 'buf' is a Verilog keyword"),
])
def test_spef_command_errors_are_one_line(arguments, message):
    code, out, err = ciwirefit("spef", *arguments)
    assert code == 1 and out == ""
    assert len(err.strip().splitlines()) == 1 and err.startswith(message), err
