import os
import re
import subprocess
from pathlib import Path

import pytest

from ciwirefit.kits import kit, liberty

CASES = Path(__file__).parent / "cases"
TECH = CASES / "tech"
LIBERTY = CASES / "liberty"

# met4 sheet resistance and width loss from the kit parameter files, tc1 and tc2 from its model
MET4_TC1 = 3.424e-3
MET4_TC2 = -7.739e-7
MET4_TT = {"rsh": 0.046, "dw": 0.0125}
MET4_HIGH = {"rsh": 0.053, "dw": 0.045}
MET4_LOW = {"rsh": 0.039, "dw": -0.02}
RES_HIGH = kit.Corner("hi", "tt", 1.8, 30, "high", "high", 3.3)


def metal_resistance(corner, tmp_path, temp=30, layer="met4", length=100):
    """DC resistance of a 0.30 um wide kit resistor, met4 x 100 um unless told, from one ngspice operating point."""
    includes = [line for line in kit.corner_includes(corner, wires_only=True) if not line.startswith(".temp")]
    deck = [
        f"* {layer} 0.30 x {length:g} um kit resistor",
        *includes,
        f".temp {temp}",
        "V1 a 0 1",
        f"R1 a 0 {kit.layer(layer).resistor} w=0.3 l={length:g}",
        ".control",
        "op",
        "let rdc = -1/i(v1)",
        "print rdc",
        ".endc",
        ".end",
    ]
    path = tmp_path / f"{corner.name}_{layer}.spice"
    path.write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, env=environment, timeout=120)
    assert result.returncode == 0, result.stderr
    match = re.search(r"^rdc\s*=\s*(\S+)", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


def hand_resistance(rsh, dw, length=100.0, width=0.3, temp=30.0):
    # ngspice 45 takes 27 C as the reference and ignores tref = 30 in the model card
    delta = temp - 27.0
    return rsh * length / (width - 2 * dw) * (1 + MET4_TC1 * delta + MET4_TC2 * delta ** 2)


# metal resistor through ngspice

def test_met4_resistor_tt(tmp_path):
    measured = metal_resistance(kit.corner("tt"), tmp_path)
    assert measured == pytest.approx(hand_resistance(**MET4_TT), rel=1e-3, abs=0)
    assert measured == pytest.approx(16.9, abs=0.1)


def test_met4_resistor_res_high(tmp_path):
    measured = metal_resistance(RES_HIGH, tmp_path)
    assert measured == pytest.approx(hand_resistance(**MET4_HIGH), rel=1e-3, abs=0)
    assert measured == pytest.approx(25.5, abs=0.1)


def test_met3_resistor_tt(tmp_path):
    measured = metal_resistance(kit.corner("tt"), tmp_path, temp=25, layer="met3", length=400)
    assert measured == pytest.approx(hand_resistance(**MET4_TT, length=400.0, temp=25.0), rel=1e-3, abs=0)
    assert measured == pytest.approx(66.5, abs=0.1)


# ss is 31.442 ohm at 100 C and ff is 8.7993 ohm at -40 C; the ff line comes out wider than drawn
@pytest.mark.parametrize("name, rule", [("ss", MET4_HIGH), ("ff", MET4_LOW)])
def test_met4_resistor_at_corner(tmp_path, name, rule):
    corner = kit.corner(name)
    assert kit.corner_includes(corner, wires_only=True)[-1] == f".temp {corner.temp:g}"
    measured = metal_resistance(corner, tmp_path, temp=corner.temp)
    assert measured == pytest.approx(hand_resistance(**rule, temp=corner.temp), rel=1e-3, abs=0)


# width rules

def test_min_width_from_kit():
    assert kit.min_width_um("met5") == 1.6
    assert kit.min_width_um("met4") == 0.3
    assert kit.min_width_um("met3") == 0.3


def test_min_width_from_case():
    assert kit.min_width_um("met4", TECH / "good.tech") == 0.3
    assert kit.min_width_um("met5", TECH / "good.tech") == 1.6
    assert kit.min_width_um("met3", TECH / "good.tech") == 0.3
    assert kit.min_width_um("met4", TECH / "same_width_twice.tech") == 0.3


@pytest.mark.parametrize("case, layer_name, message", [
    ("no_rule.tech", "met5", "no width rule met5.1"),
    ("garbled.tech", "met4", "cannot read rule met4.1"),
    ("no_rule.tech", "met3", "no width rule met3.1"),
    ("garbled.tech", "met3", "cannot read rule met3.1"),
    ("two_widths.tech", "met5", "several widths"),
    ("missing.tech", "met4", "missing"),
])
def test_min_width_bad_tech(case, layer_name, message):
    with pytest.raises(kit.KitError, match=message):
        kit.min_width_um(layer_name, TECH / case)


def test_min_width_unknown_layer():
    with pytest.raises(kit.KitError, match="unknown layer"):
        kit.min_width_um("met9", TECH / "good.tech")


# Liberty thresholds

@pytest.mark.parametrize("name, library", [
    ("tt", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("ss", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    ("ff", "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
])
def test_thresholds_per_corner(name, library):
    path = liberty.liberty_path(kit.corner(name))
    assert path == kit.pdk_path() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / library
    values = liberty.read_thresholds(path)
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert values[key] == 50.0
    assert values["slew_lower_threshold_pct_rise"] == values["slew_lower_threshold_pct_fall"] == 20.0
    assert values["slew_upper_threshold_pct_rise"] == values["slew_upper_threshold_pct_fall"] == 80.0
    assert values["slew_derate_from_library"] == 1.0


def test_thresholds_small_header():
    values = liberty.read_thresholds(LIBERTY / "good.lib")
    assert values["output_threshold_pct_fall"] == 50.0
    assert values["slew_upper_threshold_pct_rise"] == 80.0


@pytest.mark.parametrize("case, message", [
    ("no_key.lib", "no input_threshold_pct_rise"),
    ("not_number.lib", "output_threshold_pct_fall"),
    ("quoted_text.lib", "slew_derate_from_library"),
    ("rise_order.lib", "out of order"),
    ("fall_order.lib", "out of order"),
    ("full_percent.lib", "not a percentage"),
    ("no_library.lib", "no library group"),
    ("missing.lib", "missing"),
])
def test_thresholds_bad_header(case, message):
    with pytest.raises(kit.KitError, match=message):
        liberty.read_thresholds(LIBERTY / case)


# Liberty units

UNITS_HEADER = """library (units) {
    time_unit : "TIME";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (CAP);
    cell (one) {
    }
}
"""


def test_units_of_the_kit_header():
    units = liberty.read_units(liberty.liberty_path(kit.corner("tt")))
    # read by hand from sky130_fd_sc_hd__tt_025C_1v80: 1ns, 1V, 1mA, 1nW, 1kohm and (1.0, "pf")
    assert {key: size for key, (_, size) in units.items()} == {
        "time_unit": 1e-9, "voltage_unit": 1.0, "current_unit": 1e-3, "leakage_power_unit": 1e-9,
        "pulling_resistance_unit": 1e3, "capacitive_load_unit": 1e-12}


@pytest.mark.parametrize("time, cap, time_size, cap_size", [
    ("10ps", '1, "ff"', 1e-11, 1e-15),
    ("100ps", "1, pf", 1e-10, 1e-12),
])
def test_units_off_the_kit(tmp_path, time, cap, time_size, cap_size):
    path = tmp_path / "units.lib"
    path.write_text(UNITS_HEADER.replace("TIME", time).replace("CAP", cap))
    units = liberty.read_units(path)
    assert units["time_unit"][1] == pytest.approx(time_size, rel=1e-12, abs=0)
    assert units["capacitive_load_unit"][1] == pytest.approx(cap_size, rel=1e-12, abs=0)


@pytest.mark.parametrize("time, cap, message", [
    ("1 ns", "1, pf", "time_unit"),
    ("1nss", "1, pf", "time_unit"),
    ("1ns", "1, pfarad", "capacitive_load_unit"),
    ("1ns", "0, pf", "capacitive_load_unit"),
])
def test_units_garbled(tmp_path, time, cap, message):
    path = tmp_path / "units.lib"
    path.write_text(UNITS_HEADER.replace("TIME", time).replace("CAP", cap))
    with pytest.raises(kit.KitError, match=message):
        liberty.read_units(path)


@pytest.mark.parametrize("process, temp, vdd, name", [
    ("tt", 25, 1.80, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("ss", 100, 1.60, "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    ("ff", -40, 1.95, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
])
def test_liberty_name(process, temp, vdd, name):
    assert liberty.liberty_name(kit.Corner(process, process, vdd, temp, "typ", "typ", 3.3)) == name


# corner table

def test_corner_tt():
    corner = kit.corner("tt")
    assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == ("tt", 1.8, 25.0, "typ", "typ")


def included(path, seen=None):
    """A sign-off configuration and every file it includes, each once."""
    import tomllib
    seen = seen if seen is not None else []
    if path in seen:
        return seen
    seen.append(path)
    data = tomllib.loads(path.read_text())
    for other in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        included(kit.ROOT / other.replace("$heldout", "ci"), seen)
    return seen


def test_both_configurations_take_the_corner_table_from_one_file():
    import tomllib
    for name in ("ciwirefit.toml", "pathcells.toml"):
        files = included(kit.ROOT / "signoff" / name)
        assert kit.CORNERS in files, name
        for path in files:
            corners = tomllib.loads(path.read_text()).get("corner", [])
            if path == kit.CORNERS:
                assert [entry["name"] for entry in corners] == list(kit.load_corners())
            else:
                # another file may only name a corner's libraries
                assert all(set(entry) <= {"name", "lib"} for entry in corners), path


def test_corner_table_missing(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.load_corners(tmp_path / "none.toml")


def test_corner_table_empty(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n\n[vars]\nheldout_bound_pct = "5"\n')
    with pytest.raises(kit.KitError, match="no \\[\\[corner\\]\\]"):
        kit.load_corners(path)


def test_corner_without_vddio(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'
                    'res = "typ"\ncap = "typ"\nparams = {}\n')
    with pytest.raises(kit.KitError, match="vddio"):
        kit.load_corners(path)


def test_corner_unknown():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner("nokit")


# full model headers

@pytest.mark.parametrize("name, fet, res, cap, rescap", [
    ("ss", "ss", "high", "high", "res_high__cap_high"),
    ("ff", "ff", "low", "low", "res_low__cap_low"),
])
def test_full_includes(name, fet, res, cap, rescap):
    lines = kit.corner_includes(kit.corner(name))
    combined = kit.pdk_path() / "libs.tech" / "combined"
    included = [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include")]
    for path in (combined / "continuous" / f"parameters_fet_{fet}.spice",
                 combined / "continuous" / f"parameters_res_{res}.spice",
                 combined / "continuous" / f"parameters_cap_{cap}.spice",
                 combined / "corners" / f"{fet}.spice",
                 combined / "rescap" / f"{rescap}.spice"):
        assert path in included
    opposite = {"high": "_low", "low": "_high"}[res]
    assert not any(word in line for line in lines for word in (opposite, "_typical", "_nom", "fet_tt"))
    assert lines[-1] == f".temp {kit.corner(name).temp:g}"


# Magic extraction styles

@pytest.mark.parametrize("res, style", [
    ("typ", "ngspice()"),
    ("high", "ngspice(hrhc)"),
    ("low", "ngspice(lrlc)"),
])
def test_magic_style(res, style):
    assert kit.magic_style(kit.Corner("c", "tt", 1.8, 25, res, res, 3.3)) == style


@pytest.mark.parametrize("res, cap", [("typ", "high"), ("high", "low")])
def test_magic_style_mixed(res, cap):
    with pytest.raises(kit.KitError):
        kit.magic_style(kit.Corner("c", "tt", 1.8, 25, res, cap, 3.3))


# kit location

def test_includes_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        kit.corner_includes(kit.corner("tt"), wires_only=True)


def test_includes_unknown_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner_includes(kit.corner("tt"), wires_only=True)


def test_netlist_text_follows_includes(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "cell.spice").write_text(".subckt cell a b\nR1 a b 1\n.ends cell\n")
    (tmp_path / "middle.spice").write_text('.include "inner/cell.spice"\n')
    (tmp_path / "top.spice").write_text(f".include {tmp_path / 'middle.spice'}\n* top\n")
    text = kit.netlist_text(tmp_path / "top.spice")
    assert ".subckt cell a b" in text and "* top" in text and ".include" not in text


def test_netlist_text_fails_on_a_missing_or_looping_include(tmp_path):
    (tmp_path / "top.spice").write_text(".include gone.spice\n")
    with pytest.raises(kit.KitError, match="netlist missing"):
        kit.netlist_text(tmp_path / "top.spice")
    (tmp_path / "loop.spice").write_text(".include loop.spice\n")
    with pytest.raises(kit.KitError, match="nest deeper"):
        kit.netlist_text(tmp_path / "loop.spice")


# Magic's fringe capacitance per extraction style

@pytest.mark.parametrize("style, met4, met5", [
    ("ngspice()", 36.68, 38.85), ("ngspice(hrhc)", 42.40, 44.91), ("ngspice(lrlc)", 32.39, 34.65)])
def test_fringe_per_variant(style, met4, met5):
    assert kit.fringe_af_per_um("met4", style, TECH / "fringe.tech") == met4
    assert kit.fringe_af_per_um("met5", style, TECH / "fringe.tech") == met5


def test_fringe_of_the_kit():
    # the values the flow's extractions use, read from the installed technology file
    assert kit.fringe_af_per_um("met5", kit.magic_style(kit.corner("tt"))) == 38.85
    assert kit.fringe_af_per_um("met4", kit.magic_style(kit.corner("ss"))) == 42.40


@pytest.mark.parametrize("case, style, message", [
    ("fringe.tech", "ngspice(orig)", r"no defaultperimeter for allm5 in extraction style ngspice\(orig\)"),
    ("fringe.tech", "pnm", "cannot read the extraction style"),
    ("fringe.tech", "nokit()", "no defaultperimeter"),
    ("fringe_garbled.tech", "ngspice(hrhc)", "cannot read defaultperimeter"),
    ("fringe_two.tech", "ngspice(hrhc)", "several defaultperimeter values"),
    ("missing.tech", "ngspice()", "missing"),
])
def test_fringe_bad_tech_or_style(case, style, message):
    with pytest.raises(kit.KitError, match=message):
        kit.fringe_af_per_um("met5", style, TECH / case)


class LibraryError(RuntimeError):
    pass


def test_a_whole_liberty_is_read_or_fails_in_the_callers_error(tmp_path):
    good = Path(__file__).parent / "cases" / "liberty" / "good.lib"
    assert liberty.read_library(good).get_groups("cell") is not None
    with pytest.raises(LibraryError, match="Liberty missing: .*none.lib"):
        liberty.read_library(tmp_path / "none.lib", LibraryError)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (a) {\n")
    with pytest.raises(LibraryError, match="garbled.lib: cannot parse"):
        liberty.read_library(garbled, LibraryError)
    with pytest.raises(kit.KitError, match="Liberty missing"):
        liberty.read_library(tmp_path / "none.lib")
