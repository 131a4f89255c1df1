import re

import pytest

from ciwirefit.kits import cards, description, kit, liberty, pins

SKY130 = description.FOLDER / "sky130.toml"


def edited(tmp_path, old, new):
    text = SKY130.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sky130.toml"
    path.write_text(text.replace(old, new))
    return path


def test_the_kit_description_names_what_the_flow_used_to_type():
    described = description.read("sky130")
    assert described["signoff"] == "sky130" and described["pdk"] == "sky130A"
    assert kit.LAYERS["met4"] == kit.Layer("met4", (71, 20), (71, 5), "met4.1", "sky130_fd_pr__res_generic_m4",
                                           "allm4", "met4.2")
    assert kit.LAYERS["met5"].resistor == "sky130_fd_pr__res_generic_m5"
    assert pins.PAD == "sky130_fd_io__top_gpiov2"
    assert list(pins.DRIVERS)[0] == "sky130_fd_sc_hd__buf_8" and pins.DRIVERS[pins.PAD] == pins.DriverCell("PAD", "IN")
    assert pins.LOADS[("sky130_fd_sc_hd__mux2_1", "S")] == pins.LoadPin((("A0", 0), ("A1", 1)))
    assert pins.short_name("sky130_fd_sc_hd__dlygate4sd3_1") == "dlygate4sd3_1" and pins.short_name(pins.PAD) == "gpiov2"
    assert described.cell("nand2_1") == "sky130_fd_sc_hd__nand2_1"


def test_met3_is_read_from_the_kit():
    assert kit.LAYERS["met3"] == kit.Layer("met3", (70, 20), (70, 5), "met3.1", "sky130_fd_pr__res_generic_m3",
                                           "allm3", "met3.2")
    assert kit.min_width_um("met3") == 0.3
    assert 'width allm3,m3fill 300 "Metal3 width < %d (met3.1)"' in kit.magic_tech().read_text()
    # the combined set gives met3 the sheet resistance, width loss and temperature terms of met4
    for name, rsh, dw in (("tt", 0.046, 0.0125), ("ss", 0.053, 0.045), ("ff", 0.039, -0.02)):
        card = cards.resistor_card("met3", kit.corner(name))
        assert (card.rsh, card.dw, card.tc1, card.tc2, card.tnom) == pytest.approx((rsh, dw, 3.424e-3, -7.739e-7, 27))
        assert card == cards.resistor_card("met4", kit.corner(name))
    assert cards.resistor_card("met3", kit.corner("tt")).resistance(0.3, 400.0, 25.0) == pytest.approx(66.45, abs=0.01)


@pytest.mark.parametrize("old, new, message", [
    ('width_rule = "met3.1"\n', "", "layers.met3 has no width_rule"),
    ('drawing = [70, 20]', 'drawing = [70]', "layers.met3.drawing must be a GDS layer and datatype, not \\[70\\]"),
    ('label = [70, 5]', 'label = [70, -5]', "layers.met3.label must be a GDS layer and datatype"),
    ('magic = "allm3"', 'magic = ""', "layers.met3.magic must be a name, not ''"),
    ('resistor = "sky130_fd_pr__res_generic_m3"', "resistor = 3", "layers.met3.resistor must be a name, not 3"),
])
def test_a_missing_or_garbled_met3_entry_is_refused_in_one_line(tmp_path, old, new, message):
    with pytest.raises(kit.KitError, match=message) as error:
        description.read(edited(tmp_path, old, new))
    assert "\n" not in str(error.value) and str(error.value).startswith(str(tmp_path))


def test_a_met3_rule_or_card_that_the_kit_lacks_is_refused(monkeypatch):
    met3 = kit.LAYERS["met3"]
    monkeypatch.setitem(kit.LAYERS, "met3", kit.Layer("met3", met3.gds, met3.label, "met3.9", met3.resistor,
                                                       met3.magic_types, met3.spacing_rule))
    with pytest.raises(kit.KitError, match=r"sky130A.tech: no width rule met3\.9$"):
        kit.min_width_um("met3")
    monkeypatch.setitem(kit.LAYERS, "met3", kit.Layer("met3", met3.gds, met3.label, met3.rule,
                                                       "sky130_fd_pr__res_generic_m9", met3.magic_types,
                                                       met3.spacing_rule))
    with pytest.raises(kit.KitError, match="^combined set, corner tt: 0 model cards for sky130_fd_pr__res_generic_m9$"):
        cards.resistor_card("met3", kit.corner("tt"))


def test_every_path_of_the_description_is_in_the_kit():
    described = description.read("sky130", kit.pdk_path())
    assert described.path == SKY130


def test_liberty_names_follow_the_description():
    corner = kit.corner("ff")
    assert liberty.liberty_name(corner) == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    assert liberty.liberty_name(corner, "io") == "sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib"
    assert liberty.liberty_path(corner, "io").is_file()


def test_an_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="^no kit description nokit; known: sky130$"):
        description.read("nokit")


def test_a_missing_kit_description_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match=f"^kit description missing: {re.escape(str(tmp_path))}/nokit.toml$"):
        description.read(tmp_path / "nokit.toml")


@pytest.mark.parametrize("old, new, message", [
    ('magic = "allm4"\n', 'magic = "allm4"\ncolour = "red"\n', "unknown key layers.met4.colour"),
    ('signoff = "sky130"\n', 'signoff = "sky130"\nfoundry = "nokit"\n', "unknown key foundry"),
    ('resistor = "sky130_fd_pr__res_generic_m4"\n', "", "layers.met4 has no resistor"),
    ("label = [71, 5]", "label = [71, 5, 0]", "layers.met4.label must be a GDS layer and datatype"),
    ("side = {A1 = 0, S = 0}", "side = {A1 = 2, S = 0}", r"loads\[1\].side.A1 must be 0 or 1, not 2"),
    ('VPWR = "vdd"', 'VPWR = "vcc"', "libraries.sc_hd.supplies.VPWR must be one of vdd, vddio, 0"),
    ('prefix = "sky130_fd_io__top_"', "prefix = 7", "libraries.io.prefix must be a name"),
    ('pdk = "sky130A"', 'pdk = "sky130A', "cannot read the kit description"),
])
def test_a_garbled_description_is_refused_in_one_line(tmp_path, old, new, message):
    with pytest.raises(kit.KitError, match=message) as error:
        description.read(edited(tmp_path, old, new))
    assert "\n" not in str(error.value) and str(error.value).startswith(str(tmp_path))


@pytest.mark.parametrize("old, new, key", [
    ('lef = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"', 'lef = "libs.ref/sky130_fd_sc_hd/lef/nokit.lef"',
     "libraries.sc_hd.lef"),
    ('wires = "libs.tech/ngspice/r+c/res_{rescap_res}__cap_{rescap_cap}.spice"',
     'wires = "libs.tech/ngspice/r+c/nokit_{rescap_res}.spice"', "models.ngspice.wires"),
    ('"libs.tech/combined/continuous/models_bjt.spice"', '"libs.tech/combined/continuous/nokit.spice"',
     r"models.combined.devices\[6\]"),
])
def test_a_kit_path_that_is_not_in_the_kit_is_refused(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    assert description.read(path).path == path
    with pytest.raises(kit.KitError, match=f"^{re.escape(str(path))}: {key} names .*nokit.*, which is not in the "
                                           f"kit at {re.escape(str(kit.pdk_path()))}$"):
        description.read(path, kit.pdk_path())
