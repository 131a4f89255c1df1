from pathlib import Path

import klayout.db as db
import pytest

from ciwirefit.kits import kit
from ciwirefit.line import draw, extract
from ciwirefit.line.geometry import Line

CASES = Path(__file__).parent / "cases" / "extract"

# met5 terms of style ngspice(), from defaultareacap and defaultperimeter in the tech file
AREA_AF_UM2 = 6.32
PERIMETER_AF_UM = 38.85


def read_layer(path, cell_name, layer_pair):
    """Boxes and labels of one layer, copied out while the layout is alive."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    assert cell is not None
    assert layout.dbu == pytest.approx(0.001)
    index = layout.find_layer(*layer_pair)
    found_boxes, found_labels = [], []
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found_labels.append((shape.text_string, shape.text_pos.x, shape.text_pos.y))
            else:
                box = shape.box
                found_boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(found_boxes), sorted(found_labels)


def boxes(path, cell_name, layer_pair):
    return read_layer(path, cell_name, layer_pair)[0]


def labels(path, cell_name, layer_pair):
    return read_layer(path, cell_name, layer_pair)[1]


# drawing

def test_test_structure_read_back(tmp_path):
    line = Line("met5", 400.0, 5.0)
    path = draw.draw_test(line, tmp_path / "test.gds")
    assert boxes(path, "test", (72, 20)) == [
        (0, 0, 60000, 60000),
        (60000, 27500, 460000, 32500),
        (460000, 0, 520000, 60000),
    ]
    assert labels(path, "test", (72, 5)) == [("p1", 30000, 30000), ("p2", 490000, 30000)]


def test_open_has_pads_only(tmp_path):
    line = Line("met4", 150.0, 0.5)
    path = draw.draw_open(line, tmp_path / "open.gds")
    assert boxes(path, "open", (71, 20)) == [(0, 0, 60000, 60000), (210000, 0, 270000, 60000)]
    assert labels(path, "open", (71, 5)) == [("p1", 30000, 30000), ("p2", 240000, 30000)]


def test_bare_line_read_back(tmp_path):
    path = draw.draw_bare(Line("met5", 400.0, 5.0), tmp_path / "bare.gds")
    assert boxes(path, "bare", (72, 20)) == [(0, -2500, 400000, 2500)]
    assert labels(path, "bare", (72, 5)) == [("p1", 1000, 0), ("p2", 399000, 0)]


def test_bare_line_labels_of_a_short_line(tmp_path):
    # 1 um inside each end, but never past the quarter points
    path = draw.draw_bare(Line("met4", 2.0, 0.3), tmp_path / "bare.gds")
    assert boxes(path, "bare", (71, 20)) == [(0, -150, 2000, 150)]
    assert labels(path, "bare", (71, 5)) == [("p1", 500, 0), ("p2", 1500, 0)]
    path = draw.draw_bare(Line("met4", 4.005, 0.3), tmp_path / "bare4.gds")
    assert labels(path, "bare", (71, 5)) == [("p1", 1000, 0), ("p2", 3005, 0)]


def test_bare_line_refuses_what_the_test_structure_refuses(tmp_path):
    with pytest.raises(draw.DrawError, match="width 0.3005 um is off the kit's 0.005 um manufacturing grid"):
        draw.draw_bare(Line("met4", 100.0, 0.3005), tmp_path / "bare.gds")
    with pytest.raises(draw.DrawError, match="positive"):
        draw.draw_bare(Line("met5", 100.0, 0.0), tmp_path / "bare.gds")


def test_narrow_width_on_grid(tmp_path):
    path = draw.draw_test(Line("met4", 100.0, 0.3), tmp_path / "test.gds")
    assert (60000, 29850, 160000, 30150) in boxes(path, "test", (71, 20))


def test_off_grid_width_fails(tmp_path):
    with pytest.raises(draw.DrawError, match="width 0.3005 um is off the kit's 0.005 um manufacturing grid"):
        draw.draw_test(Line("met4", 100.0, 0.3005), tmp_path / "test.gds")
    with pytest.raises(draw.DrawError, match="length 100.001 um is off"):
        draw.draw_open(Line("met4", 100.001, 0.3), tmp_path / "open.gds")


def test_width_limit_at_pad(tmp_path):
    draw.draw_test(Line("met5", 100.0, 60.0), tmp_path / "wide.gds")
    with pytest.raises(draw.DrawError, match="wider than"):
        draw.draw_test(Line("met5", 100.0, 60.005), tmp_path / "wider.gds")


def test_zero_length_fails(tmp_path):
    with pytest.raises(draw.DrawError, match="positive"):
        draw.draw_open(Line("met5", 0.0, 5.0), tmp_path / "open.gds")


# Magic at tt

@pytest.fixture(scope="module")
def met5_400x5(tmp_path_factory):
    folder = tmp_path_factory.mktemp("met5")
    line = Line("met5", 400.0, 5.0)
    corner = kit.corner("tt")
    test = extract.extract(draw.draw_test(line, folder / "test.gds"), "test", corner, folder / "test")
    opened = extract.extract(draw.draw_open(line, folder / "open.gds"), "open", corner, folder / "open")
    bare = extract.extract(draw.draw_bare(line, folder / "bare.gds"), "bare", corner, folder / "bare")
    return folder, test, opened, bare


def test_pad_against_hand_sum(met5_400x5):
    _, _, opened, _ = met5_400x5
    pad = (AREA_AF_UM2 * 60 * 60 + PERIMETER_AF_UM * 4 * 60) * 1e-18
    assert opened["ports"] == {"p1": "p1", "p2": "p2"}
    for port in ("p1", "p2"):
        assert opened["nodes"][port] == pytest.approx(pad, rel=1e-3, abs=0)


def test_line_against_hand_sum(met5_400x5):
    folder, test, opened, _ = met5_400x5
    length, width = 400.0, 5.0
    hand = (AREA_AF_UM2 * length * width + PERIMETER_AF_UM * (2 * length - 2 * width)) * 1e-18
    assert test["ports"] == {"p1": "p1", "p2": "p1"}
    c_line = sum(test["nodes"].values()) - sum(opened["nodes"].values())
    assert c_line == pytest.approx(hand, rel=5e-3, abs=0)
    assert extract.read_extraction(folder / "test" / "test.json")["nodes"] == test["nodes"]


def test_bare_line_against_hand_sum(met5_400x5):
    _, test, opened, bare = met5_400x5
    length, width = 400.0, 5.0
    assert bare["ports"] == {"p1": "p1", "p2": "p1"}
    hand = (AREA_AF_UM2 * length * width + PERIMETER_AF_UM * (2 * length + 2 * width)) * 1e-18
    assert sum(bare["nodes"].values()) == pytest.approx(hand, rel=5e-3, abs=0)
    # What the open de-embedding takes from the line as drawn is 4 W f, with f read from the kit's
    # technology file: 4 x 5 um x 38.85 aF/um = 777 aF, and the bare line carries it, not the other way.
    fringe = kit.fringe_af_per_um("met5", bare["style"]) * 1e-18
    c_line = sum(test["nodes"].values()) - sum(opened["nodes"].values())
    assert sum(bare["nodes"].values()) - c_line == pytest.approx(4 * width * fringe, rel=2e-3, abs=0)


def test_magic_without_ext_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("test")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(extract.ExtractError, match="wrote no test.ext"):
        extract.extract(tmp_path / "empty.gds", "test", kit.corner("tt"), tmp_path / "run")


def test_magic_unknown_style_fails(tmp_path):
    gds = draw.draw_open(Line("met5", 100.0, 2.0), tmp_path / "open.gds")
    with pytest.raises(extract.ExtractError, match=r"does not know extraction style ngspice\(nokit\)"):
        extract.run_magic(gds, "open", "ngspice(nokit)", tmp_path / "run")


# failures before Magic runs

def test_corner_without_style_fails(tmp_path):
    corner = kit.Corner("mixed", "tt", 1.8, 25.0, "typ", "high", 3.3)
    with pytest.raises(extract.ExtractError, match="no Magic style"):
        extract.extract(tmp_path / "open.gds", "open", corner, tmp_path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="GDS file missing"):
        extract.extract(tmp_path / "none.gds", "open", kit.corner("tt"), tmp_path)


def test_magic_not_on_path(tmp_path, monkeypatch):
    gds = draw.draw_open(Line("met5", 100.0, 2.0), tmp_path / "open.gds")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractError, match="not on PATH"):
        extract.extract(gds, "open", kit.corner("tt"), tmp_path / "run")


# .ext parsing

def test_read_coupled_open():
    result = extract.read_ext(CASES / "open_short.ext", "ngspice()")
    assert result["nodes"] == pytest.approx({"p1": 30439.6e-18, "p2": 30439.6e-18}, rel=1e-6, abs=0)
    assert result["coupling"] == pytest.approx({"p1 p2": 2066.67e-18}, rel=1e-6, abs=0)


def test_read_joined_test():
    result = extract.read_ext(CASES / "test_met5.ext")
    assert result["nodes"] == pytest.approx({"p1": 107483e-18}, rel=1e-6, abs=0)
    assert result["ports"] == {"p1": "p1", "p2": "p1"}
    assert result["equiv"] == [["p1", "p2"]]


@pytest.mark.parametrize("name, message", [
    ("no_p2.ext", "no node for p2"),
    ("node_garbled.ext", "cannot parse node line"),
    ("node_zero.ext", "node p1 has capacitance 0"),
    ("no_style.ext", "no style line"),
    ("use_line.ext", "unexpected 'use' line"),
    ("empty.ext", "no style line"),
    ("absent.ext", "file missing"),
])
def test_broken_ext_fails(name, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.read_ext(CASES / name)


def test_wrong_style_fails():
    with pytest.raises(extract.ExtractError, match=r"expected ngspice\(hrhc\)"):
        extract.read_ext(CASES / "test_met5.ext", "ngspice(hrhc)")
