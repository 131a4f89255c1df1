import re
from pathlib import Path

import pytest

from ciwirefit.kits import cards, kit
from ciwirefit.run import spice

DOC = Path(__file__).resolve().parent.parent / "doc" / "model_sets.rst"
CORNERS = ("tt", "ss", "ff")
QUOTED = {"met4": (0.3, 800.0), "met5": (1.6, 800.0)}


def doc_table(title):
    """Body rows of the list-table with this title in the model sets note."""
    lines = DOC.read_text().splitlines()
    start = lines.index(f".. list-table:: {title}")
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):].strip())
        elif line and not line.startswith("   "):
            break
    assert rows, f"no rows under {title}"
    return rows[1:]


def percent(text):
    match = re.fullmatch(r"([+-]\d+\.\d)%", text)
    assert match, text
    return float(match.group(1))


@pytest.fixture(scope="module")
def measure(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_sets")

    def run(model_set, corner_name):
        """DC resistance of the quoted met4 and met5 lines from one ngspice operating point."""
        corner = kit.corner(corner_name)
        deck = [f"* quoted lines, {model_set} set at {corner_name}", *cards.resistor_includes(corner, model_set)]
        for index, (name, (width, length)) in enumerate(QUOTED.items()):
            deck += [f"V{index} n{index} 0 1",
                     f"R{index} n{index} 0 {kit.layer(name).resistor} w={width:g} l={length:g}"]
        deck += [".control", "op", *[f"let r{index} = -1/i(v{index})" for index in range(len(QUOTED))],
                 "print " + " ".join(f"r{index}" for index in range(len(QUOTED))), ".endc", ".end"]
        path = folder / f"{model_set}_{corner_name}.spice"
        path.write_text("\n".join(deck) + "\n")
        output, _ = spice.run(path, limit_s=120)
        values = {}
        for index, name in enumerate(QUOTED):
            match = re.search(rf"^r{index}\s*=\s*(\S+)", output, re.M)
            assert match, output
            values[name] = float(match.group(1))
        return values

    return run


# parameter tables against the kit

def test_parameter_table_matches_kit():
    rows = doc_table("Sheet resistance and width offset")
    expected = sorted((name, corner) for name in QUOTED for corner in CORNERS)
    assert sorted((row[0], row[1]) for row in rows) == expected
    for name, corner_name, *numbers in rows:
        corner = kit.corner(corner_name)
        combined = cards.resistor_card(name, corner, "combined")
        older = cards.resistor_card(name, corner, "ngspice")
        kit_numbers = (combined.rsh, combined.dw, older.rsh, older.dw)
        for text, value in zip(numbers, kit_numbers, strict=True):
            assert float(text) == pytest.approx(value, rel=1e-9, abs=0), (name, corner_name, text)


def test_temperature_table_matches_kit():
    rows = doc_table("Temperature terms")
    expected = sorted((model_set, name) for model_set in cards.MODEL_SETS for name in QUOTED)
    assert sorted((row[0], row[1]) for row in rows) == expected
    for model_set, name, tc1, tc2, tnom in rows:
        for corner_name in CORNERS:
            card = cards.resistor_card(name, kit.corner(corner_name), model_set)
            kit_numbers = (card.tc1, card.tc2, card.tnom)
            assert (float(tc1), float(tc2), float(tnom)) == pytest.approx(kit_numbers, rel=1e-9, abs=0)


# ngspice against the hand formula and the note

@pytest.mark.parametrize("corner_name", CORNERS)
def test_measured_resistance(measure, corner_name):
    corner = kit.corner(corner_name)
    rows = {row[0]: row for row in doc_table("Measured DC resistance") if row[1] == corner_name}
    assert sorted(rows) == sorted(QUOTED)
    for name, (width, length) in QUOTED.items():
        results = {}
        for model_set in cards.MODEL_SETS:
            results[model_set] = measure(model_set, corner_name)[name]
            hand = cards.resistor_card(name, corner, model_set).resistance(width, length, corner.temp)
            assert results[model_set] == pytest.approx(hand, rel=1e-3, abs=0), (model_set, name)
        _, _, combined, older, difference = rows[name]
        assert float(combined) == pytest.approx(results["combined"], abs=0.0051)
        assert float(older) == pytest.approx(results["ngspice"], abs=0.0051)
        ratio = results["combined"] / results["ngspice"]
        assert percent(difference) == pytest.approx(100 * (ratio - 1), abs=0.051)


# corner order

def test_sheet_resistance_order():
    for model_set in cards.MODEL_SETS:
        for name in QUOTED:
            rsh = {corner: cards.resistor_card(name, kit.corner(corner), model_set).rsh for corner in CORNERS}
            assert rsh["ff"] < rsh["tt"] < rsh["ss"]


# failing inputs

def fake_kit(root, rsh="{0.046+corner_factor*0.0}", card_extra=""):
    continuous = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    (continuous / "parameters_res_nom.spice").write_text(
        f".param sw_sky130_fd_pr__res_generic_m4_rs = {rsh}\n.param sw_m4_dw = 0.0\n")
    (continuous / "models_global.spice").write_text(".option scale=1.0u\n")
    (continuous / "models_resistors.spice").write_text(
        ".param tc1m4 = 3.424e-3 tc2m4 = -7.739e-7\n+ m4_dw = -0.025u\n"
        ".model sky130_fd_pr__res_generic_m4 r tc1 = {tc1m4} tc2 = {tc2m4}\n"
        f'+ rsh = {{sw_sky130_fd_pr__res_generic_m4_rs}} dw = {{"-sw_m4_dw/2-m4_dw/2"}} tref = 30{card_extra}\n')


def test_fake_kit_reads(tmp_path, monkeypatch):
    fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    card = cards.resistor_card("met4", kit.corner("tt"))
    assert (card.rsh, card.dw, card.tnom) == pytest.approx((0.046, 0.0125, 27.0))


@pytest.mark.parametrize("rsh, card_extra, message", [
    ("{0.046+corner_factor*}", "", "cannot read"),
    ("{0.046+GAUSS(0,0.05,1)}", "", "cannot read"),
    ("{0.046+corner_factor*sw_m4_step}", "", "sw_m4_step is not set"),
    ("{0.046} + process_mc_factor*MC_MM_SWITCH*GAUSS(0,0.05,1)", "", "cannot read"),
    ("{-0.046}", "", "not positive"),
    ("{0.046}", " narrow = 0.01", "outside the hand formula"),
])
def test_unreadable_card(tmp_path, monkeypatch, rsh, card_extra, message):
    fake_kit(tmp_path, rsh, card_extra)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=message):
        cards.resistor_card("met4", kit.corner("tt"))


@pytest.mark.parametrize("model_set", cards.MODEL_SETS)
def test_empty_pdk_root(tmp_path, monkeypatch, model_set):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        cards.resistor_card("met5", kit.corner("ss"), model_set)


@pytest.mark.parametrize("model_set", cards.MODEL_SETS)
def test_kit_without_model_files(tmp_path, monkeypatch, model_set):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=f"kit file missing: .*{model_set}"):
        cards.resistor_card("met4", kit.corner("ff"), model_set)


def test_unknown_model_set():
    with pytest.raises(kit.KitError, match="unknown model set 'legacy'"):
        cards.resistor_card("met4", kit.corner("tt"), "legacy")


def test_unknown_layer():
    with pytest.raises(kit.KitError, match="unknown layer 'met2'"):
        cards.resistor_card("met2", kit.corner("tt"), "combined")
