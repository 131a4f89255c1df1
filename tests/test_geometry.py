from pathlib import Path

import pytest

from ciwirefit.kits import kit
from ciwirefit.line import geometry, linesets, model
from ciwirefit.line.geometry import Line

LAYERS = ("met3", "met4", "met5")


@pytest.mark.parametrize("layer", LAYERS)
def test_sets_disjoint(layer):
    assert geometry.check_disjoint(layer)

    train = geometry.training(layer)
    lengths = {line.length for line in train}
    widths = {line.width for line in train}
    for line in geometry.heldout(layer):
        assert line.length not in lengths and line.width not in widths, line.name


@pytest.mark.parametrize("layer", LAYERS)
def test_heldout_inside_training_range(layer):
    train = geometry.training(layer)
    lengths = [line.length for line in train]
    widths = [line.width for line in train]
    for line in geometry.heldout(layer):
        assert min(lengths) < line.length < max(lengths), line.name
        assert min(widths) < line.width < max(widths), line.name


def test_grid_overlap_caught(monkeypatch):
    monkeypatch.setattr(geometry, "HELDOUT_LENGTHS", (150.0, 400.0))
    with pytest.raises(ValueError, match="met5_l400"):
        geometry.check_disjoint("met5")

    monkeypatch.setattr(geometry, "HELDOUT_LENGTHS", (150.0,))
    monkeypatch.setattr(geometry, "HELDOUT_WIDTHS", (10.0,))
    with pytest.raises(ValueError, match="met4_l150_w10"):
        geometry.check_disjoint("met4")


@pytest.mark.parametrize("layer, widths", [("met5", (2.0, 15.0)), ("met4", (0.5, 15.0))])
def test_ci_sample(layer, widths):
    sample = linesets.heldout_set(layer, "ci")
    expected = {(length, width) for length in (150.0, 700.0) for width in widths}
    assert {(line.length, line.width) for line in sample} == expected
    assert len(sample) == 4
    assert set(sample) <= set(linesets.heldout_set(layer, "all"))


def test_met3_takes_two_corners_of_the_sample_into_ci():
    sample = linesets.heldout_set("met3", "ci")
    assert [line.name for line in sample] == ["met3_l700_w0p5", "met3_l150_w15"]
    assert set(sample) <= set(linesets.heldout_set("met3", "all"))
    assert [line.name for line in linesets.long_set("met3", "ci")] == ["met3_l2400_w0p5"]


def test_met3_sets_are_met4_sets_on_the_met3_minimum():
    assert kit.min_width_um("met3") == kit.min_width_um("met4") == 0.3
    for which in ("training", "heldout", "long_lines"):
        found = getattr(geometry, which)
        assert [(line.length, line.width) for line in found("met3")] == [
            (line.length, line.width) for line in found("met4")]
    assert len(geometry.training("met3")) == 20 and len(geometry.heldout("met3")) == 20
    assert len(geometry.long_lines("met3")) == 12


def test_heldout_set_unknown():
    with pytest.raises(ValueError, match="nope"):
        linesets.heldout_set("met5", "nope")


def test_line_names():
    assert Line("met4", 150, 0.5).name == "met4_l150_w0p5"
    assert Line("met5", 800, 20).name == "met5_l800_w20"
    assert Line("met4", 150, 0.5).open_name == "met4_l150_open"


# long lines

def test_long_set():
    for layer, widths in (("met3", (0.5, 3.0)), ("met4", (0.5, 3.0)), ("met5", (3.0, 10.0))):
        lines = linesets.long_set(layer, "all")
        assert {(line.length, line.width) for line in lines} == {
            (length, width) for length in (803.0, 1000.0, 1600.0, 2400.0, 3200.0, 4000.0) for width in widths}
        assert all(line.length > geometry.MAX_SECTION_UM for line in lines)
        assert set(linesets.long_set(layer, "ci")) <= set(lines)
    assert [(line.length, line.width) for line in linesets.long_set("met4", "ci")] == [
        (1600.0, 0.5), (2400.0, 0.5), (3200.0, 0.5), (4000.0, 0.5)]
    assert [(line.length, line.width) for line in linesets.long_set("met5", "ci")] == [(2400.0, 10.0)]
    with pytest.raises(ValueError, match="nope"):
        linesets.long_set("met5", "nope")


# line sets and the training grid

@pytest.mark.parametrize("which", linesets.BUILT_IN_SETS)
@pytest.mark.parametrize("layer", LAYERS)
def test_every_built_in_set_is_off_the_grid(which, layer):
    held = linesets.heldout_set(layer, which)
    assert geometry.check_disjoint(layer, held)
    assert {geometry.grid_check(line).place for line in held} == {"off"}
    assert linesets.line_set(which).heldout(layer) == held
    assert linesets.line_set(which).long(layer) == linesets.long_set(layer, which)


@pytest.mark.parametrize("length, width, place", [
    (350.0, 1.2, "off"), (400.0, 1.2, "length"), (350.0, 3.0, "width"), (400.0, 3.0, "training"),
    (800.0, 20.0, "training"), (800.005, 20.0, "width"), (350.0, 0.3, "width"), (350.0, 0.305, "off"),
])
def test_grid_place_in_each_axis(length, width, place):
    check = geometry.grid_check(Line("met4", length, width))
    assert check.place == place
    assert check.fitted == (place == "training")


def test_a_chain_of_training_pieces_is_named_so():
    minimum = geometry.grid_check(Line("met5", 1600.0, 1.6))
    assert (minimum.place, minimum.pieces, minimum.piece_length, minimum.piece_place) == ("width", 2, 800.0, "training")
    assert minimum.fitted and "tests the chaining and not the forms" in minimum.text()
    # 2400 um at 0.5 um: training-length pieces of a width off the grid
    narrow = geometry.grid_check(Line("met4", 2400.0, 0.5))
    assert (narrow.place, narrow.pieces, narrow.piece_place, narrow.fitted) == ("off", 3, "length", False)
    odd = geometry.grid_check(Line("met4", 2300.0, 0.5))
    assert odd.piece_place == "off" and "3 pieces of 766.667 um" in odd.text()
    assert geometry.grid_check(Line("met4", 400.0, 3.0)).text().endswith("it is not held out")


def test_the_ci_long_sample_holds_one_chain_of_training_lines():
    fitted = [line.name for layer in LAYERS for line in linesets.long_set(layer, "ci")
              if geometry.grid_check(line).fitted]
    assert fitted == ["met5_l2400_w10"]


def test_piece_count_at_the_section_limit():
    assert [geometry.piece_count(length) for length in (800.0, 800.005, 1600.0, 1600.005, 32800.0)] == [1, 2, 2, 3, 41]
    from ciwirefit.line import emit
    assert all(model.pieces(length) == geometry.piece_count(length) for length in (100.0, 803.0, 2300.005, 32800.0))


# line lists

LISTS = Path(__file__).parent / "cases" / "lines"


def test_a_line_list_is_read_and_split_by_kind():
    chosen = linesets.read_lines(LISTS / "mixed.txt")
    assert chosen.name == "mixed" and chosen.listed
    assert [line.name for line in chosen.heldout("met4")] == [
        "met4_l350_w1p2", "met4_l400_w1p2", "met4_l350_w3", "met4_l400_w3"]
    assert [line.name for line in chosen.long("met4")] == [
        "met4_l1700_w0p5", "met4_l2300_w0p5", "met4_l2300p005_w0p5"]
    assert chosen.heldout("met5") == [] and [line.name for line in chosen.long("met5")] == ["met5_l1600_w1p6"]
    assert chosen.layers() == ["met4", "met5"] and chosen.layers("heldout") == ["met4"]
    assert chosen.layers("long") == ["met5", "met4"]
    assert linesets.heldout_set("met4", chosen) == chosen.heldout("met4")
    assert linesets.long_set("met5", chosen) == chosen.long("met5")


def write_list(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_a_line_list_at_its_limits_is_read(tmp_path):
    path = write_list(tmp_path, "edges.txt", "met4 800 0.3\nmet4 800.005 0.3\nmet4 32800 0.5  # 41 pieces\n"
                                             "met5 0.003 1.6\n\n  # a comment row\nmet4 350.001 1.2\n")
    chosen = linesets.read_lines(path)
    assert [line.name for line in chosen.lines] == [
        "met4_l800_w0p3", "met4_l800p005_w0p3", "met4_l32800_w0p5", "met5_l0p005_w1p6", "met4_l350_w1p2"]
    assert [line.name for line in chosen.heldout("met4")] == ["met4_l800_w0p3", "met4_l350_w1p2"]


@pytest.mark.parametrize("name, message", [
    ("fields", "fields.txt:2: expected 'layer length width', found 2 fields"),
    ("extra_field", "extra_field.txt:2: expected 'layer length width', found 4 fields"),
    ("layer", "layer.txt:1: unknown layer 'met2'; known: met3, met4, met5"),
    ("negative", "negative.txt:1: length -350 um is not a positive number"),
    ("zero", "zero.txt:1: width 0 um is not a positive number"),
    ("not_number", "not_number.txt:1: width 'wide' is not a number"),
    ("not_finite", "not_finite.txt:1: length nan um is not a positive number"),
    ("zero_on_grid", "zero_on_grid.txt:1: length 0.001 um is 0 on the kit's 0.005 um grid"),
    ("narrow", "narrow.txt:1: width 0.295 um is below the met4 minimum of 0.3 um"),
    ("too_long", "too_long.txt:2: length 32800.005 um needs 42 pieces of 800 um, more than the 41"),
    ("repeated", "repeated.txt:3: met4_l350_w1p2 repeats row 1 once on the kit's grid"),
    ("empty", "empty.txt: the line list holds no line"),
])
def test_a_bad_line_list_is_refused_with_its_row(name, message):
    with pytest.raises(linesets.LineListError) as refused:
        linesets.read_lines(LISTS / "refused" / f"{name}.txt")
    assert message in str(refused.value) and "\n" not in str(refused.value)


def test_a_missing_or_garbled_line_list_is_refused(tmp_path):
    with pytest.raises(linesets.LineListError, match="missing.txt: no such line list"):
        linesets.read_lines(tmp_path / "missing.txt")
    path = tmp_path / "garbled.txt"
    path.write_bytes(b"met4 350 1.2\n\xff\xfe\x00\n")
    with pytest.raises(linesets.LineListError, match="garbled.txt: cannot read the line list"):
        linesets.read_lines(path)


@pytest.mark.parametrize("name", ["ci.txt", "all.txt", "ALL.txt", "none.txt", "minimum.txt", "my.lines.txt",
                                  "my-lines.txt", "my lines.txt", "ünï.txt"])
def test_a_set_name_that_is_taken_or_not_plain_is_refused(tmp_path, name):
    path = write_list(tmp_path, name, "met4 350 1.2\n")
    with pytest.raises(linesets.LineListError, match="set name .* is taken|is not a plain name"):
        linesets.read_lines(path)


@pytest.mark.parametrize("name", ["lines.txt", "my_lines2.txt", "cim", "all_long.list"])
def test_a_plain_set_name_is_taken_from_the_file(tmp_path, name):
    assert linesets.read_lines(write_list(tmp_path, name, "met4 350 1.2\n")).name == name.split(".")[0]


def test_the_met3_list_of_the_committed_report_is_met3s_whole_sets():
    listed = linesets.read_lines(Path(__file__).parent / "cases" / "lines" / "met3_all.txt")
    assert listed.name == "met3_all"
    assert list(listed.lines) == geometry.heldout("met3") + geometry.long_lines("met3")
