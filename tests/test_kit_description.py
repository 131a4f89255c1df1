import re

import pytest

from ciwirefit.kits import description, kit, liberty, pins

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
