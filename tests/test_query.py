import contextlib
import decimal
import io
import json
import os
import re
import shutil
import subprocess
import sys
import types
from pathlib import Path

import pytest

from ciwirefit import cli
from ciwirefit.kits import kit
from ciwirefit.line import coefficients, emit, geometry, model as line_model
from ciwirefit.run import folders

TECH = Path(__file__).parent / "cases" / "tech"


def model(*arguments):
    """ciwirefit model run in this process, as the command runs it: exit code, standard output and error."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            code = cli.main(["model", *arguments])
        except SystemExit as end:
            code = end.code
    return types.SimpleNamespace(returncode=code, stdout=out.getvalue(), stderr=err.getvalue())


def elements(text):
    """Element values by name, over every subcircuit of the text."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0].lower() in "rcl":
            found[words[0].lower()] = float(words[3])
    return found


# the kit's grid

def test_grid_from_the_kit():
    assert kit.manufacturing_grid_um() == decimal.Decimal("0.005")
    assert kit.manufacturing_grid_um(TECH / "grid.tlef") == decimal.Decimal("0.005")


@pytest.mark.parametrize("case, message", [
    ("grid_garbled.tlef", "cannot read MANUFACTURINGGRID"),
    ("grid_no_end.tlef", "cannot read MANUFACTURINGGRID"),
    ("grid_none.tlef", "no MANUFACTURINGGRID"),
    ("grid_two.tlef", "several MANUFACTURINGGRID values"),
    ("grid_zero.tlef", "is not a positive length"),
    ("missing.tlef", "technology LEF missing"),
])
def test_grid_bad_lef(case, message):
    with pytest.raises(kit.KitError, match=message):
        kit.manufacturing_grid_um(TECH / case)


# snapping and names

@pytest.mark.parametrize("value, snapped, name", [
    (1234.567, 1234.565, "1234p565"),
    (1234.568, 1234.57, "1234p57"),
    (0.7 - 0.4, 0.3, "0p3"),
    (150.0, 150.0, "150"),
    (401.5, 401.5, "401p5"),
    (0.0025, 0.0, "0"),
    (0.0075, 0.01, "0p01"),
])
def test_snap(value, snapped, name):
    assert geometry.snap(value) == snapped
    assert geometry.exact(value).replace(".", "p") == name


def test_names_off_the_grid_are_refused():
    assert geometry.Line("met4", 700.0, 0.7 - 0.4).name == "met4_l700_w0p3"
    with pytest.raises(geometry.GridError, match="1234.567 um is not on the kit's 0.005 um grid"):
        geometry.Line("met5", 1234.567, 2.0).name


def test_every_grid_value_has_its_own_name():
    names = {geometry.number(step * 0.005) for step in range(1, 400001, 97)}
    assert len(names) == len(range(1, 400001, 97))
    assert all("+" not in name and "e" not in name for name in names)


def test_neighbours_on_the_grid_get_two_names():
    first, second = model("--layer", "met5", "--length", "1234.567", "--width", "2"), \
        model("--layer", "met5", "--length", "1234.568", "--width", "2")
    assert first.returncode == second.returncode == 0, first.stderr + second.stderr
    assert ".subckt met5_l1234p565_w2_tt " in first.stdout
    assert ".subckt met5_l1234p57_w2_tt " in second.stdout
    assert "length 1234.567 um snapped to 1234.565 um on the kit's 0.005 um grid" in first.stderr
    assert "* grid: length 1234.568 um snapped to 1234.57 um" in second.stdout
    assert elements(first.stdout)["rs1"] != elements(second.stdout)["rs1"]


def test_the_same_grid_value_gives_the_same_model():
    first = model("--layer", "met5", "--length", "1234.566", "--width", "2")
    second = model("--layer", "met5", "--length", "1234.564", "--width", "2")
    strip = lambda text: [line for line in text.splitlines() if not line.startswith("* grid:")]
    assert strip(first.stdout) == strip(second.stdout)


def test_float_noise_at_the_width_rule_is_accepted():
    result = model("--layer", "met4", "--length", "700", "--width", repr(0.7 - 0.4))
    assert result.returncode == 0, result.stderr
    assert ".subckt met4_l700_w0p3_tt " in result.stdout
    assert "snapped to 0.3 um" in result.stderr


@pytest.mark.parametrize("width, shown", [
    ("0.295", "width 0.295 um is below the met4 minimum of 0.3 um"),
    ("0.2974", "width 0.2974 um (0.295 um on the kit's 0.005 um grid) is below the met4 minimum of 0.3 um"),
])
def test_width_below_the_rule_shows_the_digits(width, shown):
    result = model("--layer", "met4", "--length", "700", "--width", width)
    assert result.returncode == 1
    assert shown in result.stderr


# lengths

@pytest.mark.parametrize("length", ["0.0001", "1e-300", "0.002"])
def test_length_that_is_no_line_on_the_grid(length):
    result = model("--layer", "met5", "--length", length, "--width", "2")
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [
        f"ciwirefit model: length {float(length)!r} um is 0 on the kit's 0.005 um grid, so no line can be drawn"]


@pytest.mark.parametrize("length", ["1", "0.005"])
def test_length_that_makes_a_form_negative_names_the_query_and_box(length):
    result = model("--layer", "met5", "--length", length, "--width", "2")
    assert result.returncode == 1
    line, = result.stderr.strip().splitlines()
    assert line.startswith(f"ciwirefit model: met5 {length} x 2 um at tt: ")
    assert line.endswith("the forms were fitted over lengths of 100 to 800 um and widths of 1.6 to 20 um")


def test_piece_count_limit():
    longest = geometry.MAX_PIECES * geometry.MAX_SECTION_UM
    assert line_model.pieces(longest) == geometry.MAX_PIECES
    with pytest.raises(line_model.EmitError, match=f"needs {geometry.MAX_PIECES + 1} pieces"):
        line_model.pieces(longest + 0.005)
    result = model("--layer", "met5", "--length", "1e9", "--width", "2")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip().splitlines() == [
        "ciwirefit model: length 1000000000 um needs 1250000 pieces of 800 um, more than the 41 (32800 um) "
        "that a die can hold"]


def test_longest_chain_is_emitted():
    result = model("--layer", "met4", "--length", "32800", "--width", "0.5")
    assert result.returncode == 0, result.stderr
    pieces = [line for line in result.stdout.splitlines() if line.startswith("X")]
    assert len(pieces) == geometry.MAX_PIECES
    assert "Cjoint40 " in result.stdout and "Cjoint41 " not in result.stdout


@pytest.mark.parametrize("length, warned", [("4000", False), ("4000.005", True), ("1600", False), ("150", False),
                                            ("8000", True)])
def test_lengths_past_the_timed_ones_are_flagged(length, warned):
    result = model("--layer", "met5", "--length", length, "--width", "2")
    assert result.returncode == 0, result.stderr
    flag = f"is past the longest line timed against its own dense net ({geometry.LONGEST_TIMED_UM:g} um)"
    assert (flag in result.stderr) == warned
    assert (f"* range: length {length} um {flag}" in result.stdout) == warned


# coefficient files and their digest

def committed(tmp_path, layer="met5", corner="tt"):
    target = tmp_path / "models" / f"{layer}_{corner}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(folders.coefficients_path(layer, corner), target)
    return target


@pytest.mark.parametrize("layer", ["met4", "met5"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_models_carry_their_digest(layer, corner):
    data = coefficients.read(folders.coefficients_path(layer, corner))
    assert data[coefficients.DIGEST] == coefficients.digest(data)
    assert re.fullmatch(r"sha256:[0-9a-f]{64}", data[coefficients.DIGEST])


def edit_rs(data):
    data["forms"]["Rs"]["coefficients"]["b"] *= 1000


def edit_digit(data):
    text = repr(data["forms"]["Cox"]["coefficients"]["e"])
    digit = next(index for index, char in enumerate(text) if char in "123456789")
    data["forms"]["Cox"]["coefficients"]["e"] = float(text[:digit] + str(int(text[digit]) % 9 + 1) + text[digit + 1:])


def edit_end(data):
    for name in ("a", "b"):
        data["end_correction"]["coefficients"][name] *= 0.5


@pytest.mark.parametrize("edit", [edit_rs, edit_digit, edit_end])
def test_hand_edit_is_refused(tmp_path, monkeypatch, edit):
    path = committed(tmp_path)
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data, indent=1) + "\n")
    with pytest.raises(coefficients.ScaleError, match="content does not match its digest"):
        coefficients.read(path)
    monkeypatch.setattr(folders, "models_dir", lambda: tmp_path / "models")
    with pytest.raises(coefficients.ScaleError, match="does not match its digest"):
        emit.model_text("met5", 700.0, 2.0, "tt")


def test_hand_edit_from_the_command_line(tmp_path):
    copy = tmp_path / "project"
    for part in ("ciwirefit", "models", "signoff"):
        shutil.copytree(Path(kit.ROOT) / part, copy / part)
    path = copy / "models" / "met5_tt.json"
    data = json.loads(path.read_text())
    edit_rs(data)
    path.write_text(json.dumps(data, indent=1) + "\n")
    result = subprocess.run([sys.executable, "-m", "ciwirefit", "model", "--layer", "met5", "--length", "700",
                             "--width", "2"], capture_output=True, text=True, cwd=copy,
                            env=dict(os.environ, PYTHONPATH=str(copy)), timeout=120)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "met5_tt.json: content does not match its digest" in result.stderr


def test_file_without_a_digest_is_refused(tmp_path):
    path = committed(tmp_path)
    data = json.loads(path.read_text())
    del data[coefficients.DIGEST]
    path.write_text(json.dumps(data, indent=1) + "\n")
    with pytest.raises(coefficients.ScaleError, match="no digest"):
        coefficients.read(path)


def test_digest_follows_content_not_layout(tmp_path):
    path = committed(tmp_path)
    data = json.loads(path.read_text())
    path.write_text(json.dumps(data, indent=4, sort_keys=True))
    assert coefficients.read(path)[coefficients.DIGEST] == data[coefficients.DIGEST]


def test_model_names_its_file_and_digest():
    result = model("--layer", "met5", "--length", "700", "--width", "2")
    assert result.returncode == 0, result.stderr
    digest = coefficients.read(folders.coefficients_path("met5", "tt"))[coefficients.DIGEST]
    assert result.stdout.splitlines()[1] == f"* coefficients models/met5_tt.json, {digest}"


# the model read once per process

def test_a_thousand_queries_read_the_coefficient_file_once(monkeypatch):
    parsed = []
    parse = coefficients.parse
    monkeypatch.setattr(coefficients, "parse", lambda text, path: parsed.append(path) or parse(text, path))
    monkeypatch.setattr(line_model, "MODELS", {})
    texts = {emit.model_text("met5", 100.0 + 0.7 * number, 2.0 + number % 7, "tt") for number in range(1000)}
    assert len(texts) == 1000
    assert parsed == [folders.coefficients_path("met5", "tt")]


def test_a_query_after_a_hand_edit_is_refused(tmp_path, monkeypatch):
    path = committed(tmp_path)
    monkeypatch.setattr(folders, "models_dir", lambda: tmp_path / "models")
    before = emit.model_text("met5", 700.0, 2.0, "tt")
    data = json.loads(path.read_text())
    edit_digit(data)
    text = json.dumps(data, indent=1) + "\n"
    assert len(text) == path.stat().st_size
    path.write_text(text)
    with pytest.raises(coefficients.ScaleError, match="does not match its digest"):
        emit.model_text("met5", 700.0, 2.0, "tt")
    assert before.splitlines()[1].endswith(json.loads(text)["digest"])
