import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from ciwirefit import kitcorners as kitcorners_command
from ciwirefit.cells import kitcorners, pathcells
from ciwirefit.kits import cards, kit, liberty

CASES = Path(__file__).parent / "cases" / "kitcorners"
HEADER = CASES / "sky130_fd_sc_hd__ss_n40C_1v28.lib"
BUF = "sky130_fd_sc_hd__buf_8"
PS, FF = 1e-12, 1e-15


def garbled(tmp_path, *pairs):
    text = HEADER.read_text()
    for old, new in zip(pairs[::2], pairs[1::2]):
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / HEADER.name
    path.write_text(text)
    return path


# Liberty headers

def test_corner_from_a_liberty_header():
    corner = liberty.liberty_corner(HEADER)
    assert corner == kit.Corner("ss_n40C_1v28", "ss", 1.28, -40.0, "high", "high")
    assert liberty.liberty_name(corner) == HEADER.name


def test_the_kit_ss_file_gives_the_corner_table_ss():
    found = liberty.liberty_corner(liberty.liberty_path(kit.corner("ss")))
    table = kit.corner("ss")
    assert (found.process, found.vdd, found.temp, found.res, found.cap) == (
        table.process, table.vdd, table.temp, table.res, table.cap)
    assert kit.corner_includes(found)[1:] == kit.corner_includes(table)[1:]


@pytest.mark.parametrize("old, new, message", [
    ("nom_voltage : 1.2800000000", 'nom_voltage : "high"', "nom_voltage as .high., not a number"),
    ("    nom_temperature : -40.000000000;\n", "", "nom_temperature as None"),
    ("voltage : 1.2800000000", "voltage : 1.3000000000", "gives voltage 1.3, the header nom_voltage 1.28"),
    ('default_operating_conditions : "ss_n40C_1v28"', 'default_operating_conditions : "slow"',
     "does not name a process"),
    ('operating_conditions ("ss_n40C_1v28")', 'operating_conditions ("ss_n40C_1v35")',
     "0 operating_conditions groups named ss_n40C_1v28"),
    ('library ("sky130_fd_sc_hd__ss_n40C_1v28")', 'library ("sky130_fd_sc_hd__tt_025C_1v80")',
     "the library is named"),
])
def test_garbled_header_fails(tmp_path, old, new, message):
    with pytest.raises(kit.KitError, match=message):
        liberty.liberty_corner(garbled(tmp_path, old, new))


def test_conditions_named_for_another_temperature_fail(tmp_path):
    path = garbled(tmp_path, 'default_operating_conditions : "ss_n40C_1v28"',
                   'default_operating_conditions : "ss_n45C_1v28"',
                   'operating_conditions ("ss_n40C_1v28")', 'operating_conditions ("ss_n45C_1v28")')
    with pytest.raises(kit.KitError, match="ss_n45C_1v28 disagree with nom_temperature -40"):
        liberty.liberty_corner(path)


def test_header_of_another_file_name_fails(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__ss_n40C_1v35.lib"
    shutil.copyfile(HEADER, path)
    with pytest.raises(kit.KitError, match="which the kit names sky130_fd_sc_hd__ss_n40C_1v28.lib"):
        liberty.liberty_corner(path)


def test_a_ccsnoise_file_repeats_its_corner(tmp_path):
    shutil.copyfile(HEADER, tmp_path / HEADER.name)
    shutil.copyfile(HEADER, tmp_path / HEADER.name.replace(".lib", "_ccsnoise.lib"))
    corners, files = kitcorners.kit_corners(tmp_path)
    assert files == 2
    assert [(entry.corner.name, entry.path.name, len(entry.repeats)) for entry in corners] == [
        ("ss_n40C_1v28", HEADER.name, 1)]


def test_a_ccsnoise_file_alone_or_no_file_fails(tmp_path):
    lone = tmp_path / "lone"
    lone.mkdir()
    shutil.copyfile(HEADER, lone / HEADER.name.replace(".lib", "_ccsnoise.lib"))
    with pytest.raises(kitcorners.StudyError, match="which no other file holds"):
        kitcorners.kit_corners(lone)
    with pytest.raises(kitcorners.StudyError, match="no sky130_fd_sc_hd Liberty"):
        kitcorners.kit_corners(tmp_path / "empty")


def test_the_kit_ships_sixteen_corners_in_eighteen_files():
    corners, files = kitcorners.kit_corners()
    assert files == 18
    assert len(corners) == 16
    assert sorted(path.name for entry in corners for path in entry.repeats) == [
        "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib", "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"]


# the kit's tables

def test_tables_in_seconds_and_farads():
    tables = kitcorners.kit_tables(HEADER, BUF)
    assert set(tables) == {("X", "A", "cell_rise"), ("X", "A", "cell_fall")}
    rise = tables[("X", "A", "cell_rise")]
    assert rise.slews == pytest.approx((10 * PS, 500 * PS))
    assert rise.loads == pytest.approx((1 * FF, 10 * FF, 100 * FF))
    assert rise.values[1] == pytest.approx((300 * PS, 500 * PS, 900 * PS))
    assert tables[("X", "A", "cell_fall")].values[0][2] == pytest.approx(450 * PS)


@pytest.mark.parametrize("old, new, message", [
    ('variable_1 : "input_net_transition"', 'variable_1 : "input_transition_time"', "axes are"),
    ('"0.3, 0.5, 0.9"', '"0.3, 0.5"', "cannot read the table"),
    ('index_2("0.001, 0.01, 0.1")', 'index_2("0.001, 0.01")', "not 2 by 2"),
    ('cell_fall ("del_1_2_3")', 'cell_fall ("del_9")', "no lu_table_template del_9"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    with pytest.raises(kitcorners.StudyError, match=message):
        kitcorners.kit_tables(garbled(tmp_path, old, new), BUF)


def test_unclosed_cell_group_fails(tmp_path):
    path = tmp_path / HEADER.name
    path.write_text(HEADER.read_text().rstrip().removesuffix("}").rstrip().removesuffix("}"))
    with pytest.raises(kit.KitError, match="is not closed"):
        kitcorners.kit_tables(path, BUF)


def test_points_inside_the_kit_index_just_past_each_end():
    index = (10 * PS, 100 * PS)
    points = (9.89 * PS, 9.91 * PS, 50 * PS, 100.9 * PS, 101.1 * PS)
    assert kitcorners.inside(points, index) == (9.91 * PS, 50 * PS, 100.9 * PS)


def test_compared_points_follow_the_narrowest_table():
    slews, loads = pathcells.spec(BUF).slews, pathcells.spec(BUF).loads
    wide = kitcorners.Table((slews[0], slews[-1]), (loads[0], loads[-1]), ())
    narrow = kitcorners.Table((slews[1], slews[-1]), (loads[0], loads[2]), ())
    for order in ((wide, narrow), (narrow, wide)):
        found = kitcorners.compared_points(BUF, dict(enumerate(order)))
        assert found == (slews[1:], loads[:3])
    with pytest.raises(kitcorners.StudyError, match="only 1 slews"):
        kitcorners.compared_points(BUF, {0: kitcorners.Table((slews[-1], 2 * slews[-1]), (loads[0], loads[-1]), ())})


# arithmetic

def test_ratios_and_median_of_unequal_tables():
    top, bottom = [[2.0, 3.0], [5.0, 8.0]], [[1.0, 2.0], [4.0, 4.0]]
    assert kitcorners.ratios(top, bottom, "case") == [2.0, 1.5, 1.25, 2.0]
    assert kitcorners.median(kitcorners.ratios(top, bottom, "case"), "case") == pytest.approx(1.75)
    assert kitcorners.median(kitcorners.ratios(bottom, top, "case"), "case") == pytest.approx((0.5 + 2 / 3) / 2)
    assert kitcorners.median([3.0, 1.0, 2.0], "case") == 2.0


def test_ratio_of_a_delay_of_zero_or_less_or_of_unlike_shapes_fails():
    with pytest.raises(kitcorners.StudyError, match="has no ratio"):
        kitcorners.ratios([[1.0, 2.0]], [[1.0, 0.0]], "case")
    with pytest.raises(kitcorners.StudyError, match="has no ratio"):
        kitcorners.ratios([[-1.0, 2.0]], [[1.0, 1.0]], "case")
    with pytest.raises(kitcorners.StudyError, match="differ in shape"):
        kitcorners.ratios([[1.0, 2.0]], [[1.0]], "case")
    with pytest.raises(kitcorners.StudyError, match="nothing to take the median of"):
        kitcorners.median([], "case")


def test_spread_rows_leave_out_a_point_with_a_negative_delay():
    def source(scale, ss, ff):
        return {name: {kind: [[factor * scale, 2 * factor * scale], [3 * factor * scale, 4 * factor * scale]]
                       for kind in kitcorners.DELAYS} for name, factor in (("tt", 1.0), ("ss", ss), ("ff", ff))}

    delays = {"kit": source(1.0, 1.6, 0.7), "combined": source(0.9, 1.4, 0.8), "ngspice": source(0.8, 1.7, 0.65)}
    delays["ngspice"]["ff"]["cell_fall"][1][0] = -0.1
    rows, dropped = kitcorners.spread_rows(delays, (10 * PS, 100 * PS), (1 * FF, 10 * FF))
    assert dropped == [("cell_fall", 100 * PS, 1 * FF)]
    rise = [row for row in rows if row["table"] == "cell_rise"]
    assert [(row["slew_ps"], row["load_ff"]) for row in rise[:2]] == [pytest.approx((10, 1)), pytest.approx((100, 10))]
    assert rise[2]["slew_ps"] is None
    assert rise[-1]["points"] == 4
    assert rise[-1]["kit ss/tt"] == pytest.approx(1.6)
    assert rise[-1]["ngspice ff/tt"] == pytest.approx(0.65)
    assert rise[-1]["combined ss/kit"] == pytest.approx(0.9 * 1.4 / 1.6)
    assert [row for row in rows if row["table"] == "cell_fall"][-1]["points"] == 3


# on-current

def test_currents_are_read_once_each_and_must_flow_from_the_supply():
    found = kitcorners.parse_currents("nfet_id = 2.96e-04\npfet_id = 1.337e-04\n", "case")
    assert found == {"nfet_id": 2.96e-4, "pfet_id": 1.337e-4}
    for output, message in (("nfet_id = 2e-04\n", "no pfet_id"),
                            ("nfet_id = 2e-04\npfet_id = -1e-04\n", "does not flow from the supply"),
                            ("nfet_id = 2e-O4\npfet_id = 1e-04\n", "as '2e-O4'"),
                            ("nfet_id = 2e-04\nnfet_id = 2e-04\npfet_id = 1e-04\n", "twice")):
        with pytest.raises(kitcorners.StudyError, match=message):
            kitcorners.parse_currents(output, "case")


def test_on_current_deck_runs_on_the_combined_set(tmp_path):
    found, _ = kitcorners.on_current("tt", "combined", tmp_path)
    deck = (tmp_path / "oncurrent_combined_tt.sp").read_text()
    assert "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in deck and "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in deck
    assert found["nfet_id"] > found["pfet_id"] > 0


def test_older_set_includes_name_its_section():
    lines = cards.model_includes(kit.corner("ff"), "ngspice")
    assert lines[1].startswith(".lib ") and lines[1].endswith("libs.tech/ngspice/sky130.lib.spice ff")
    assert lines[-1] == ".temp -40"
    with pytest.raises(kit.KitError, match="has no section nokit"):
        cards.model_includes(kit.Corner("nokit", "nokit", 1.8, 25, "typ", "typ"), "ngspice")
    with pytest.raises(kit.KitError, match="unknown model set"):
        cards.model_includes(kit.corner("tt"), "nokit")


# characterisation at a kit corner

def test_characterise_takes_a_corner_read_from_a_kit_header(tmp_path):
    netlist = tmp_path / "rc.spice"
    netlist.write_text("* stand-in buf_8: an ideal follower behind 1 kOhm\n"
                       ".subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X\n"
                       "Efollow drive VGND A VGND 1\nRout drive X 1k\n.ends sky130_fd_sc_hd__buf_8\n")
    header = tmp_path / "header.spice"
    header.write_text("* no models: the stand-in cell is ideal elements\n")
    corner = liberty.liberty_corner(kit.kit_file("libs.ref", "sky130_fd_sc_hd", "lib",
                                             "sky130_fd_sc_hd__ss_n40C_1v28.lib"))
    found = pathcells.characterise(BUF, corner, netlist, tmp_path / "work", [60 * PS], [10 * FF], header=header)
    assert found.corner == "ss_n40C_1v28"
    assert "Vsupply vpwr 0 1.28" in (tmp_path / "work" / f"{BUF}_ss_n40C_1v28.0.sp").read_text()
    assert found.results["A"][(60 * PS, 10 * FF)]["rise"].delay > 0


# signoff's figures

def test_config_names_each_corner_and_its_library(tmp_path):
    corner = liberty.liberty_corner(HEADER)
    text = kitcorners.signoff_config("kitcorners_buf_8", [BUF], [corner], {corner.name: tmp_path / "buf_8.lib"},
                                     root=tmp_path)
    data = tomllib.loads(text)
    assert data["library"]["cells"] == [BUF]
    assert data["corner"] == [{"name": "ss_n40C_1v28", "process": "ss", "vdd": 1.28, "temp": -40, "res": "high",
                               "cap": "high", "lib": ["buf_8.lib"]}]


def test_signoff_reads_the_written_config(tmp_path):
    corner = liberty.liberty_corner(HEADER)
    config = tmp_path / "kitcorners_buf_8.toml"
    config.write_text(kitcorners.signoff_config("kitcorners_buf_8", [BUF], [corner],
                                                {corner.name: tmp_path / "buf_8.lib"}))
    result = subprocess.run(["signoff", "validate", str(config)], cwd=kit.ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_medians_and_verdicts_from_the_report():
    found = kitcorners.read_medians(CASES / "report.json", ["tt_100C_1v80", "ss_n40C_1v28"])
    assert found == {"tt_100C_1v80": (8.25, True), "ss_n40C_1v28": (22.5, False)}


def test_a_corner_without_a_median_or_with_an_errored_item_fails(tmp_path):
    with pytest.raises(kitcorners.StudyError, match="no median against the kit at ff_n40C_1v56 .*ships none"):
        kitcorners.read_medians(CASES / "report.json", ["ff_n40C_1v56"])
    report = json.loads((CASES / "report.json").read_text())
    report["figures"]["kit_median_error_ff_100C_1v65_extracted_pct"] = 12.0
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(kitcorners.StudyError, match="is 'error'"):
        kitcorners.read_medians(path, ["ff_100C_1v65"])


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(kitcorners.StudyError, match="no report from signoff"):
        kitcorners.read_medians(tmp_path / "report.json", ["tt_100C_1v80"])
    (tmp_path / "report.json").write_text('{"figures": {}, "checks": {}}')
    with pytest.raises(kitcorners.StudyError, match="cannot read the reference check"):
        kitcorners.read_medians(tmp_path / "report.json", ["tt_100C_1v80"])


def test_signed_errors_per_table():
    found = kitcorners.signed_errors(CASES / "reference.csv")
    cell = "sky130_fd_sc_hd__inv_1"
    assert found == {(cell, "cell_rise"): pytest.approx(0.2), (cell, "cell_fall"): pytest.approx(-0.1)}


@pytest.mark.parametrize("old, new, message", [
    (",45,50", ",45,0", "the kit's entry is zero"),
    (",45,50", ",45,fifty", "cannot read the pair"),
])
def test_garbled_reference_pairs_fail(tmp_path, old, new, message):
    path = tmp_path / "reference.csv"
    path.write_text((CASES / "reference.csv").read_text().replace(old, new))
    with pytest.raises(kitcorners.StudyError, match=message):
        kitcorners.signed_errors(path)


def test_empty_or_missing_reference_pairs_fail(tmp_path):
    with pytest.raises(kitcorners.StudyError, match="no reference pairs"):
        kitcorners.signed_errors(tmp_path / "gone.csv")
    path = tmp_path / "reference.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n")
    with pytest.raises(kitcorners.StudyError, match="compared no entry"):
        kitcorners.signed_errors(path)


def test_command_errors_are_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(kitcorners, "kit_folder", lambda: tmp_path)
    assert kitcorners_command.main(["libraries", "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("kitcorners libraries: no sky130_fd_sc_hd Liberty in") and "\n" not in error
