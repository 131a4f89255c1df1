import pytest

from ciwirefit import geometry
from ciwirefit.geometry import Line

LAYERS = ("met4", "met5")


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
    sample = geometry.heldout_set(layer, "ci")
    expected = {(length, width) for length in (150.0, 700.0) for width in widths}
    assert {(line.length, line.width) for line in sample} == expected
    assert len(sample) == 4
    assert set(sample) <= set(geometry.heldout_set(layer, "all"))


def test_heldout_set_unknown():
    with pytest.raises(ValueError, match="nope"):
        geometry.heldout_set("met5", "nope")


def test_line_names():
    assert Line("met4", 150, 0.5).name == "met4_l150_w0p5"
    assert Line("met5", 800, 20).name == "met5_l800_w20"
    assert Line("met4", 150, 0.5).open_name == "met4_l150_open"


# long lines

def test_long_set():
    for layer, widths in (("met4", (0.5, 3.0)), ("met5", (3.0, 10.0))):
        lines = geometry.long_set(layer, "all")
        assert {(line.length, line.width) for line in lines} == {
            (length, width) for length in (803.0, 1000.0, 1600.0, 2400.0, 3200.0, 4000.0) for width in widths}
        assert all(line.length > geometry.MAX_SECTION_UM for line in lines)
        assert set(geometry.long_set(layer, "ci")) <= set(lines)
    assert [(line.length, line.width) for line in geometry.long_set("met4", "ci")] == [
        (1600.0, 0.5), (2400.0, 0.5), (3200.0, 0.5), (4000.0, 0.5)]
    assert [(line.length, line.width) for line in geometry.long_set("met5", "ci")] == [(2400.0, 10.0)]
    with pytest.raises(ValueError, match="nope"):
        geometry.long_set("met5", "nope")
