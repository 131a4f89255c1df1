import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ciwirefit.kits import kit
from ciwirefit.line import coefficients, emit, fit, geometry, linesets, model, pipeline, scale, twopi
from ciwirefit.run import folders
from mutants import assert_caught


CASES = Path(__file__).parent / "cases"


def table():
    return coefficients.read(folders.coefficients_path("met5", "tt"))


def test_model_prints_a_subcircuit(capsys):
    from ciwirefit.cli import main

    assert main(["model", "--layer", "met5", "--length", "700", "--width", "2", "--corner", "tt"]) == 0
    out = capsys.readouterr()
    assert ".subckt met5_l700_w2_tt p1 p2 sub" in out.out
    assert out.err == ""


def test_python_m_entry_point():
    result = subprocess.run([sys.executable, "-m", "ciwirefit", "model", "--layer", "met5", "--length", "150",
                             "--width", "15", "--corner", "tt"], capture_output=True, text=True, cwd=kit.ROOT)
    assert result.returncode == 0, result.stderr
    assert ".ends met5_l150_w15_tt" in result.stdout


@pytest.mark.parametrize("length, width, flagged", [
    (100.0, 1.6, None), (800.0, 20.0, None),
    (99.9, 5.0, "length"), (800.1, 5.0, "length"), (400.0, 20.01, "width"), (400.0, 1.59, "width"),
])
def test_range_edges(length, width, flagged):
    flags = model.Model(table()).range_flags(length, width)
    if flagged is None:
        assert flags == []
    else:
        assert len(flags) == 1 and flags[0].startswith(flagged)


def test_query_past_the_range_is_flagged_but_not_refused(capsys):
    from ciwirefit.cli import main

    assert main(["model", "--layer", "met5", "--length", "99", "--width", "21", "--corner", "tt"]) == 0
    out = capsys.readouterr()
    assert "* range: length 99 um is outside" in out.out
    assert "* range: width 21 um is outside" in out.out
    assert "outside the training range" in out.err


def test_negative_element_fails_with_a_clear_message(tmp_path, monkeypatch, capsys):
    data = table()
    data["forms"]["Cox"]["coefficients"]["a"] = -1e-12
    path = tmp_path / "met5_tt.json"
    scale.write(data, path)
    monkeypatch.setattr(folders, "coefficients_path", lambda layer, corner: path)
    from ciwirefit.cli import main

    assert main(["model", "--layer", "met5", "--length", "150", "--width", "2", "--corner", "tt"]) == 1
    err = capsys.readouterr().err
    assert "Cox" in err and "150" in err and "not positive" in err


def test_missing_model_fails(tmp_path, monkeypatch, capsys):
    from ciwirefit.cli import main

    monkeypatch.setattr(folders, "coefficients_path", lambda layer, corner: tmp_path / f"{layer}_{corner}.json")
    assert main(["model", "--layer", "met4", "--length", "150", "--width", "2", "--corner", "tt"]) == 1
    assert "no model for met4 at tt" in capsys.readouterr().err


@pytest.mark.parametrize("length, count", [(800.0, 1), (800.5, 2), (803.0, 2), (1000.0, 2), (1600.0, 2),
                                           (1600.5, 3), (2400.0, 3)])
def test_long_lines_split_into_equal_pieces_in_range(length, count):
    assert model.pieces(length) == count
    assert length / count <= geometry.MAX_SECTION_UM


def subcircuit_totals(text):
    """Series resistance and total capacitance of an emitted model, with its pieces expanded."""
    blocks, current, top = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = blocks.setdefault(words[1], {"R": 0.0, "C": 0.0, "X": []})
            top = top or words[1]
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            kind = words[0][0].upper()
            if kind == "X":
                current["X"].append(words[-1])
            else:
                current[kind] += float(words[3])

    def total(name):
        block = blocks[name]
        r, c = block["R"], block["C"]
        for child in block["X"]:
            child_r, child_c = total(child)
            r, c = r + child_r, c + child_c
        return r, c

    return total(top)


def test_lengths_past_the_long_set_are_flagged():
    assert model.Model.read("met5", "tt").elements(4000.0, 3.0)[4] == []
    assert model.Model.read("met5", "tt").elements(4000.005, 3.0)[4] == [
        "length 4000.005 um is past the longest line timed against its own dense net (4000 um)"]


def test_chained_model_keeps_the_totals():
    count, piece, values, end, flags = model.Model.read("met5", "tt").elements(1000.0, 3.0)
    assert (count, piece, flags) == (2, 500.0, [])
    resistance, capacitance = subcircuit_totals(emit.model_text("met5", 1000.0, 3.0, "tt"))

    # two pieces of the 500 um forms with the end correction at both ends and at the one joint, and about
    # one 1000 um evaluation, whose forms are linear in l
    assert resistance == pytest.approx(2 * 2 * values["Rs"], rel=1e-8, abs=0)
    assert capacitance == pytest.approx(2 * 4 * values["Cox"] + 3 * end, rel=1e-8, abs=0)
    whole = model.Model(table()).evaluate(1000.0, 3.0)
    assert resistance == pytest.approx(2 * whole["Rs"], rel=0.01, abs=0)
    assert capacitance == pytest.approx(4 * whole["Cox"] + 2 * end, rel=0.01, abs=0)

    # hand values: rsh l / (W - 2 dw) with the kit's met5 tt terms (rsh 0.0275, dw 0.045 um, tc1 3.5e-3, ngspice
    # at 27 C against 25 C), and Magic's met5 area and fringe (6.32 aF/um2, 38.85 aF/um) of the line as drawn,
    # with both its sides and both its ends
    hand_resistance = 0.0275 * 1000.0 / (3.0 - 0.09) * (1 + 3.5e-3 * (25 - 27) - 7.5e-7 * 4)
    hand_capacitance = (6.32 * 1000.0 * 3.0 + 38.85 * (2 * 1000.0 + 2 * 3.0)) * 1e-18
    assert resistance == pytest.approx(hand_resistance, rel=0.01, abs=0)
    assert capacitance == pytest.approx(hand_capacitance, rel=0.01, abs=0)


def element_lines(text):
    """Element lines of each subcircuit of a model, by subcircuit name."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        else:
            current.append(words)
    return found


def test_end_correction_against_the_tech_file():
    # met5 150 x 15 um at tt: the bare line less the de-embedded line is 4 W f, with f = 38.85 aF/um read
    # from the kit's technology file, so 2.331 fF in all, 1.166 fF at each end, added to the line
    fringe = kit.fringe_af_per_um("met5", kit.magic_style(kit.corner("tt"))) * 1e-18
    _, _, values, end, _ = model.Model.read("met5", "tt").elements(150.0, 15.0)
    assert 2 * end == pytest.approx(4 * 15.0 * fringe, rel=0.005, abs=0)
    assert 2 * end == pytest.approx(2.331e-15, rel=0.005, abs=0)
    blocks = element_lines(emit.model_text("met5", 150.0, 15.0, "tt"))
    ends = [words for words in blocks["met5_l150_w15_tt"] if words[0].startswith("Cend")]
    assert [words[:3] for words in ends] == [["Cend1", "p1", "sub"], ["Cend2", "p2", "sub"]]
    assert all(float(words[3]) == pytest.approx(end, rel=1e-9, abs=0) for words in ends)
    _, capacitance = subcircuit_totals(emit.model_text("met5", 150.0, 15.0, "tt"))
    assert capacitance == pytest.approx(4 * values["Cox"] + 4 * 15.0 * fringe, rel=1e-3, abs=0)
    # and the line as drawn by hand: 6.32 aF/um2 over the area, 38.85 aF/um round the whole outline
    assert capacitance == pytest.approx((6.32 * 150 * 15 + 38.85 * (2 * 150 + 2 * 15)) * 1e-18, rel=0.01, abs=0)


def test_chain_of_three_has_the_end_correction_twice():
    text = emit.model_text("met5", 2400.0, 10.0, "tt")
    _, _, values, end, _ = model.Model.read("met5", "tt").elements(2400.0, 10.0)
    blocks = element_lines(text)
    top, piece = blocks["met5_l2400_w10_tt"], blocks["met5_l2400_w10_tt_piece"]
    assert [words[:3] for words in top if words[0].startswith("Cend")] == [["Cend1", "p1", "sub"],
                                                                             ["Cend2", "p2", "sub"]]
    assert [words[:3] for words in top if words[0].startswith("Cjoint")] == [["Cjoint1", "c1", "sub"],
                                                                               ["Cjoint2", "c2", "sub"]]
    assert not any(words[0].startswith(("Cend", "Cjoint")) for words in piece)
    assert len([words for words in top if words[0].startswith("X")]) == 3
    # the line as drawn: 6.32 aF/um2 over the area and 38.85 aF/um round the outline, so neither six end
    # corrections (one pair per piece) nor two alone (the joints short of their pad-edge fringe)
    _, capacitance = subcircuit_totals(text)
    hand = (6.32 * 2400 * 10 + 38.85 * (2 * 2400 + 2 * 10)) * 1e-18
    assert capacitance == pytest.approx(hand, rel=0.01, abs=0)
    assert abs(capacitance - 2 * end - hand) > 0.01 * hand / 4
    assert capacitance - (3 * 4 * values["Cox"] + 6 * end) < -end


def test_chain_evaluated_at_the_whole_length_is_caught(tmp_path):
    assert_caught("chain_whole_length", ["tests/test_emit.py::test_chained_model_keeps_the_totals"], tmp_path)


def test_printed_end_corrections_are_two_fringes():
    # Each Cend and Cjoint is 2 W f, with f the met5 fringe of the kit's technology file (38.85 aF/um), so
    # 1.1655 fF at 15 um and 0.777 fF at 10 um. The fitted form stays within 0.5% of its training lines
    # (Fitting and scaling, End correction), so 1% holds the committed model and a halved value misses by far.
    # Values are compared in fF because approx adds an absolute 1e-12 that would swallow any value in farads.
    fringe_ff = kit.fringe_af_per_um("met5", kit.magic_style(kit.corner("tt"))) * 1e-3
    assert fringe_ff == pytest.approx(38.85e-3, rel=1e-9, abs=0)
    assert 2 * 15 * fringe_ff == pytest.approx(1.1655, rel=1e-9, abs=0)
    for length, width, joints in ((150, 15, 0), (2400, 10, 2)):
        result = model_command("--layer", "met5", "--length", str(length), "--width", str(width), "--corner", "tt")
        assert result.returncode == 0, result.stderr
        blocks = element_lines(result.stdout)
        name = f"met5_l{length}_w{width}_tt"
        expected = {"Cend1": "p1", "Cend2": "p2"} | {f"Cjoint{index}": f"c{index}" for index in range(1, joints + 1)}
        found = {words[0]: words for words in blocks[name] if words[0].startswith(("Cend", "Cjoint"))}
        assert sorted(found) == sorted(expected)
        for element, node in expected.items():
            assert found[element][1:3] == [node, "sub"]
            assert float(found[element][3]) * 1e15 == pytest.approx(2 * width * fringe_ff, rel=0.01, abs=0), element
        assert not [words for other, lines in blocks.items() if other != name for words in lines
                    if words[0].startswith(("Cend", "Cjoint"))]


@pytest.mark.parametrize("mutation", ["end_halved_single", "end_halved_chain"])
def test_halved_end_correction_is_caught(tmp_path, mutation):
    assert_caught(mutation, ["tests/test_emit.py::test_printed_end_corrections_are_two_fringes"], tmp_path)


def test_width_in_mm_still_simulates():
    # the planted unit fault must fail on timing, not on a negative element
    for width in (0.002, 0.015):
        values = model.Model(table()).evaluate(700.0, width)
        twopi.active(values)


@pytest.mark.parametrize("layer", ["met4", "met5"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_width_in_mm_at_every_committed_model(layer, corner):
    # the query is refused below the width rule, so the forms are evaluated as the mm fault reaches them
    committed = coefficients.read(folders.coefficients_path(layer, corner))
    for width in (0.0005, 0.002, 0.015):
        for length in (150.0, 700.0):
            values = model.Model(committed).evaluate(length, width)
            assert any(flag.startswith("width") for flag in model.Model(committed).range_flags(length, width))
            assert set(twopi.active(values)) >= {"Rs", "Cox"}


@pytest.mark.parametrize("factor", [1.00001, 0.99999], ids=["raised", "lowered"])
def test_compare_catches_a_changed_coefficient(tmp_path, monkeypatch, factor):
    # e scales the l/(W + h) term of Rs, so the built Rs moves in the same direction everywhere on the grid
    data = table()
    built = tmp_path / "build"
    (built / "models").mkdir(parents=True)
    scale.write(data, built / "models" / "met5_tt.json")
    monkeypatch.setenv("CIWIREFIT_BUILD", str(built))
    assert pipeline.compare_installed(["met5"], ["tt"]) == 0
    data["forms"]["Rs"]["coefficients"]["e"] *= factor
    scale.write(data, built / "models" / "met5_tt.json")
    assert pipeline.compare_installed(["met5"], ["tt"]) == 1


def test_signed_compare_is_caught(tmp_path):
    assert_caught("compare_signed", ["tests/test_emit.py::test_compare_catches_a_changed_coefficient[lowered]"],
                  tmp_path)


def test_compare_takes_element_values_not_coefficients(tmp_path, monkeypatch):
    # two builds of one commit whose Rs coefficients differ by up to 28% (h) and whose values agree to 1e-10;
    # both files carry the end correction of the met4 tt build of this change, which is a linear fit
    cases = CASES / "compare"
    built = tmp_path / "build"
    (built / "models").mkdir(parents=True)
    shutil.copy(cases / "met4_tt_second_build.json", built / "models" / "met4_tt.json")
    monkeypatch.setenv("CIWIREFIT_BUILD", str(built))
    monkeypatch.setattr(folders, "coefficients_path", lambda layer, corner: cases / f"{layer}_{corner}_committed.json")
    first = coefficients.read(cases / "met4_tt_committed.json")["forms"]["Rs"]["coefficients"]
    second = coefficients.read(built / "models" / "met4_tt.json")["forms"]["Rs"]["coefficients"]
    assert abs(second["h"] / first["h"] - 1) > 0.2
    assert pipeline.compare_installed(["met4"], ["tt"]) == 0
    assert pipeline.compare_installed(["met4"], ["tt"], tolerance=1e-11) == 1


@pytest.mark.parametrize("change", ["box", "pins", "garbled", "end"])
def test_compare_fails_on_a_changed_class(tmp_path, monkeypatch, change):
    data = table()
    if change == "end":
        data["end_correction"]["coefficients"]["b"] *= 1 + 1e-5
    elif change == "box":
        data["training_box"]["width_um"] = [1.5, 20.0]
    elif change == "pins":
        data["pins"]["pinned"] = data["pins"]["pinned"][1:]
    built = tmp_path / "build"
    (built / "models").mkdir(parents=True)
    if change == "garbled":
        (built / "models" / "met5_tt.json").write_text("{")
    else:
        scale.write(data, built / "models" / "met5_tt.json")
    monkeypatch.setenv("CIWIREFIT_BUILD", str(built))
    assert pipeline.compare_installed(["met5"], ["tt"]) == 1


def test_heldout_lines_never_reach_fit_or_scale(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    seen = []
    monkeypatch.setattr(pipeline, "fit_layer", lambda corner, layer, lines: seen.extend(lines))
    monkeypatch.setattr(pipeline, "scale_layer", lambda corner, layer, lines, install: seen.extend(lines))
    monkeypatch.setattr(pipeline, "deembed_job", lambda corner, line: seen.append(line))
    monkeypatch.setattr(pipeline, "measure_job", lambda corner, line: seen.append(line))
    monkeypatch.setattr(pipeline, "check_inputs", lambda stage, plan: None)
    pipeline.run(["measure", "deembed", "fit", "scale"], ["met5"], ["tt"], heldout="all", count=1)
    held = set(geometry.heldout("met5"))
    assert seen and not held & set(seen)
    with pytest.raises(fit.FitError):
        fit.check_training([geometry.heldout("met5")[0]])


# queries and files that must be refused

def model_command(*arguments):
    return subprocess.run([sys.executable, "-m", "ciwirefit", "model", *arguments], capture_output=True, text=True,
                          cwd=kit.ROOT)


def one_line_error(result):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


@pytest.mark.parametrize("source, target", [("met4_tt", "met5_tt"), ("met5_ss", "met5_tt"), ("met5_tt", "met4_tt"),
                                            ("met5_tt", "met5_ff")])
def test_coefficient_file_of_another_class(tmp_path, monkeypatch, capsys, source, target):
    shutil.copy(kit.ROOT / "models" / f"{source}.json", tmp_path / f"{target}.json")
    monkeypatch.setattr(folders, "coefficients_path", lambda layer, corner: tmp_path / f"{layer}_{corner}.json")
    from ciwirefit.cli import main

    layer, corner = target.split("_")
    assert main(["model", "--layer", layer, "--length", "700", "--width", "2", "--corner", corner]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    held_layer, held_corner = source.split("_")
    assert f"holds the {held_layer} model at {held_corner}, not {layer} at {corner}" in out.err


def test_bench_table_of_another_class():
    with pytest.raises(model.EmitError, match="holds the met5 model at tt, not met4 at tt"):
        model.check_class(table(), "met4", "tt")


@pytest.mark.parametrize("layer, width, refused", [("met4", 0.30, False), ("met4", 0.29, True),
                                                   ("met5", 1.60, False), ("met5", 1.59, True),
                                                   ("met4", 0.20, True), ("met5", 1.0, True)])
def test_width_rule(layer, width, refused):
    result = model_command("--layer", layer, "--length", "400", "--width", str(width), "--corner", "tt")
    if refused:
        rule, minimum = {"met4": ("met4.1", "0.3"), "met5": ("met5.1", "1.6")}[layer]
        message = one_line_error(result)
        assert f"below the {layer} minimum of {minimum} um (rule {rule}" in message
        assert result.stdout == ""
    else:
        assert result.returncode == 0, result.stderr
        assert f".subckt {layer}_l400_w{geometry.number(width)}_tt p1 p2 sub" in result.stdout


def test_width_rule_follows_the_kit(monkeypatch):
    monkeypatch.setattr(kit, "min_width_um", lambda layer, tech=None: 2.5)
    with pytest.raises(model.EmitError, match="below the met5 minimum of 2.5 um"):
        model.Model.read("met5", "tt").elements(400.0, 2.0)


@pytest.mark.parametrize("length, width", [("nan", "2"), ("inf", "2"), ("-inf", "2"), ("0", "2"), ("-700", "2"),
                                           ("700", "nan"), ("700", "inf")])
def test_numbers_that_are_no_line(length, width):
    message = one_line_error(model_command("--layer", "met5", f"--length={length}", f"--width={width}"))
    assert "is not a positive finite number" in message


@pytest.mark.parametrize("box", [{"length_um": [], "width_um": [1.6, 20.0]},
                                 {"length_um": [100.0, 800.0], "width_um": [20.0, 1.6]},
                                 {"length_um": [100.0, 100.0], "width_um": [1.6, 20.0]},
                                 {"length_um": [0.0, 800.0], "width_um": [1.6, 20.0]},
                                 {"length_um": [100.0, "800"], "width_um": [1.6, 20.0]},
                                 {"width_um": [1.6, 20.0]}, {}])
def test_empty_training_box(tmp_path, monkeypatch, box):
    data = table()
    data["training_box"] = box
    path = tmp_path / "met5_tt.json"
    path.write_text(json.dumps(data))
    monkeypatch.setattr(folders, "coefficients_path", lambda layer, corner: path)
    with pytest.raises(coefficients.ScaleError, match="training_box"):
        model.Model.read("met5", "tt").elements(700.0, 2.0)


def test_empty_training_box_from_the_command_line(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("ciwirefit", "models", "signoff"):
        shutil.copytree(kit.ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    data = json.loads((copy / "models" / "met5_tt.json").read_text())
    data["training_box"]["length_um"] = []
    (copy / "models" / "met5_tt.json").write_text(json.dumps(data))
    result = subprocess.run([sys.executable, "-m", "ciwirefit", "model", "--layer", "met5", "--length", "700",
                             "--width", "2"], capture_output=True, text=True, cwd=copy,
                            env=dict(os.environ, PYTHONPATH=str(copy)))
    assert "training_box length_um must be two increasing positive numbers" in one_line_error(result)


def test_long_lines_never_reach_fit_or_scale(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    seen, drawn, extracted, densified = [], [], [], []
    monkeypatch.setattr(pipeline, "fit_layer", lambda corner, layer, lines: seen.extend(lines))
    monkeypatch.setattr(pipeline, "scale_layer", lambda corner, layer, lines, install: seen.extend(lines))
    monkeypatch.setattr(pipeline, "deembed_job", lambda corner, line: seen.append(line))
    monkeypatch.setattr(pipeline, "measure_job", lambda corner, line: seen.append(line))
    monkeypatch.setattr(pipeline, "draw_job", lambda corner, line, structure: drawn.append((line, structure)))
    monkeypatch.setattr(pipeline, "extract_job", lambda corner, line, structure: extracted.append((line, structure)))
    monkeypatch.setattr(pipeline, "densify_job", lambda corner, line: densified.append((line, "whole")))
    monkeypatch.setattr(pipeline, "densify_long_job", lambda corner, line: densified.append((line, "bare")))
    pipeline.run(list(pipeline.STAGES), ["met4", "met5"], ["tt"], heldout="all", count=1)
    long = set(linesets.long_set("met4", "all") + linesets.long_set("met5", "all"))
    assert seen and not long & set(seen)

    # the bare line alone is drawn, extracted and densified, once, and no open of a long length
    for done in (drawn, extracted):
        assert sorted(pair for pair in done if pair[0] in long) == sorted((line, "bare") for line in long)
        assert not [line for line, structure in done if structure == "open" and line.length > 800]
    assert sorted(pair for pair in densified if pair[0] in long) == sorted((line, "bare") for line in long)
    with pytest.raises(fit.FitError):
        fit.check_training([linesets.long_set("met4", "ci")[0]])


def test_listed_lines_are_drawn_and_densified_but_never_fitted(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    seen, drawn, densified = [], [], []
    monkeypatch.setattr(pipeline, "fit_layer", lambda corner, layer, lines: seen.extend(lines))
    monkeypatch.setattr(pipeline, "scale_layer", lambda corner, layer, lines, install: seen.extend(lines))
    monkeypatch.setattr(pipeline, "deembed_job", lambda corner, line: seen.append(line))
    monkeypatch.setattr(pipeline, "measure_job", lambda corner, line: seen.append(line))
    monkeypatch.setattr(pipeline, "draw_job", lambda corner, line, structure: drawn.append((line, structure)))
    monkeypatch.setattr(pipeline, "extract_job", lambda corner, line, structure: None)
    monkeypatch.setattr(pipeline, "densify_job", lambda corner, line: densified.append((line, "whole")))
    monkeypatch.setattr(pipeline, "densify_long_job", lambda corner, line: densified.append((line, "bare")))
    chosen = linesets.read_lines(kit.ROOT / "tests" / "cases" / "lines" / "mixed.txt")
    pipeline.run(list(pipeline.STAGES), ["met4", "met5"], ["tt"], heldout=chosen, count=1)
    training = set(geometry.training("met4") + geometry.training("met5"))
    listed = set(chosen.lines) - training
    assert seen and not listed & set(seen)
    # the list's training line is drawn once, as the grid's
    assert len(drawn) == len(set(drawn))
    short = {line for line in listed if line.length <= geometry.MAX_SECTION_UM}
    assert sorted(pair for pair in drawn if pair[0] in short and pair[1] != "open") == sorted(
        (line, structure) for line in short for structure in ("test", "bare"))
    opens = {line.open_name for line, structure in drawn if structure == "open"}
    assert {line.open_name for line in short} <= opens and not [name for name in opens if "_l1700_" in name]
    assert sorted(pair for pair in densified if pair[0] in listed) == sorted(
        (line, "whole" if line in short else "bare") for line in listed)


# piece subcircuits in one deck

def subcircuits(text):
    """Every subcircuit definition of a deck, by name, with its element lines."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found.setdefault(current, []).append([])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][-1].append(line)
    return found


def test_two_chains_whose_pieces_differ_never_share_a_piece_name():
    # 2300 um is three pieces of 766.667 um, off the grid, and 2300.005 um three of 766.668 um
    texts = [emit.model_text("met4", length, 0.5, "tt") for length in (2300.0, 2300.005)]
    found = subcircuits("\n".join(texts))
    assert sorted(found) == ["met4_l2300_w0p5_tt", "met4_l2300_w0p5_tt_piece", "met4_l2300p005_w0p5_tt",
                             "met4_l2300p005_w0p5_tt_piece"]
    pieces = [found[f"{name}_piece"][0] for name in ("met4_l2300_w0p5_tt", "met4_l2300p005_w0p5_tt")]
    assert pieces[0] != pieces[1]
    # a query that the grid moves onto 2300 um gives back the same subcircuits, so including both is harmless
    again = subcircuits("\n".join(texts + [emit.model_text("met4", 2300.001, 0.5, "tt")]))
    assert {name: bodies for name, bodies in again.items() if len(bodies) > 1} == {
        name: [found[name][0]] * 2 for name in ("met4_l2300_w0p5_tt", "met4_l2300_w0p5_tt_piece")}
    for name, bodies in again.items():
        assert all(body == bodies[0] for body in bodies), name
