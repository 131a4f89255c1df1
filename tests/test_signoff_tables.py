import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

from ciwirefit import geometry, timing

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("signoff_tables", ROOT / "tools" / "signoff_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def test_committed_files_are_as_the_tool_writes_them():
    assert tables.main(check=True) == 0


def test_bench_time_limits_follow_the_size_of_the_line_set():
    assert tables.set_size("ci") == sum(len(geometry.ci_sample(layer)) for layer in tables.LAYERS) == 8
    assert tables.set_size("all") == sum(len(geometry.heldout(layer)) for layer in tables.LAYERS) == 36
    runs = {which: tables.set_size(which) * len(timing.LOADS) * len(timing.copies_for(which)) for which in tables.SETS}
    for driver in timing.DRIVERS:
        for which in tables.SETS:
            estimate = runs[which] * tables.RUN_MINUTES.get(driver, tables.RUN_MINUTES_CELL)
            assert tables.minutes(driver, which) == max(tables.LEAST_MINUTES,
                                                        math.ceil(tables.LIMIT_FACTOR * estimate))
    # the pad driver over the whole set: 36 lines, 7 load pins and 4 copies, against 8, 7 and 2
    assert tables.minutes(timing.PAD, "all") >= 9 * tables.minutes(timing.PAD, "ci") - 9


def test_each_set_has_a_bench_per_driver_and_load_cell():
    for which in tables.SETS:
        data = set_file(which)
        held = {bench["name"]: bench for bench in data["bench"] if bench["name"].startswith("heldout_")}
        assert len(data["bench"]) == (3 * len(timing.DRIVERS)
                                      + len(timing.drivers_for("long", which)) * len(timing.parts_for("long", which)))
        assert all(f"--heldout {which}" in bench["command"] and "$heldout" not in bench["command"]
                   for bench in data["bench"])
        for driver in timing.DRIVERS:
            short = timing.short_name(driver)
            mux, aoi, pad = (held[f"heldout_{short}_{suffix}"] for suffix in ("mux2_1", "a21oi_2", "out"))
            assert mux["command"].endswith("--part mux2_1" + (" --dc" if driver == tables.DC_DRIVER else ""))
            assert aoi["command"].endswith("--part a21oi_2") and pad["command"].endswith("--part pad")
            assert mux["cell"] == [driver, "sky130_fd_sc_hd__mux2_1"]
            assert aoi["cell"] == [driver, "sky130_fd_sc_hd__a21oi_2"]
            assert pad["cell"] == list(dict.fromkeys([driver, timing.PAD]))
            # each part keeps the limit of the driver's whole bench
            assert mux["minutes"] == aoi["minutes"] == pad["minutes"] == tables.minutes(driver, which)


def test_the_parts_split_every_load_pin_once():
    assert timing.PARTS == ("mux2_1", "a21oi_2", "pad")
    for kind, which in (("heldout", "ci"), ("long", "ci"), ("long", "all")):
        parts = [timing.pins_for(kind, which, part) for part in timing.parts_for(kind, which)]
        assert sorted(key for pins in parts for key in pins) == sorted(timing.pins_for(kind, which))
    assert timing.pins_for("heldout", "ci", "pad") == ((timing.PAD, "OUT"),)
    assert timing.pins_for("long", "ci", "a21oi_2") == (("sky130_fd_sc_hd__a21oi_2", "A1"),)
    assert timing.parts_for("long", "ci") == ("mux2_1", "a21oi_2")
    with pytest.raises(timing.TimingError, match="no part 'wires'"):
        timing.pins_for("heldout", "ci", "wires")


def test_every_driver_and_load_pin_keeps_its_four_rows():
    text = "\n".join(tables.rows())
    for driver, load, pin in tables.pairs():
        for what in ("delay", "slew"):
            for edge in timing.EDGES:
                name = f"heldout_{timing.short_name(driver)}_{timing.short_name(load)}_{pin}_{what}_{edge}"
                bench = timing.bench_name(driver) + ("_out" if load == timing.PAD else f"_{timing.short_name(load)}")
                figure = f"{bench}.{timing.pin_name(load, pin)}_{what}_{edge}_of_bound"
                assert f'name = "{name}"\nfigure = "{figure}"' in text


def test_a_stale_bench_file_is_found(tmp_path, monkeypatch):
    for name in ("ciwirefit.limits.toml", "heldout.ci.toml", "heldout.all.toml"):
        (tmp_path / "signoff").mkdir(exist_ok=True)
        (tmp_path / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())
    monkeypatch.setattr(tables, "ROOT", tmp_path)
    assert tables.main(check=True) == 0
    path = tmp_path / "signoff" / "heldout.all.toml"
    path.write_text(path.read_text().replace("minutes = ", "minutes = 1", 1))
    assert tables.main(check=True) == 1
    path.unlink()
    assert tables.main(check=True) == 1


def test_missing_marker_lines_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("kind = \"models\"\n")
    with pytest.raises(SystemExit, match="marker lines"):
        tables.splice(path, "rows", [])


# long lines

def set_file(which):
    return tomllib.loads("\n".join(tables.benches(which)))


def test_long_bench_limits_follow_the_size_of_the_long_set():
    assert tables.long_size("ci") == 5 and tables.long_size("all") == 24
    for driver in timing.DRIVERS:
        for which in tables.SETS:
            runs = tables.long_size(which) * len(timing.pins_for("long", which)) * len(timing.copies_for(which, "long"))
            estimate = runs * tables.LONG_RUN_MINUTES.get(driver, tables.LONG_RUN_MINUTES_CELL)
            assert tables.minutes(driver, which, "long") == max(tables.LEAST_MINUTES,
                                                                math.ceil(tables.LIMIT_FACTOR * estimate))
    # the whole set runs 16.8 times the work of the CI sample: 24 lines and 7 load pins against 5 and 2, both
    # with all four copies
    cell = "sky130_fd_sc_hd__buf_8"
    assert tables.minutes(cell, "all", "long") >= 16.8 * tables.minutes(cell, "ci", "long") - 16.8
    assert tables.minutes(timing.PAD, "all", "long") > tables.minutes(cell, "all", "long")


def test_the_long_ci_sample_times_two_pins_behind_each_sc_hd_driver():
    data = set_file("ci")
    long = {bench["name"]: bench for bench in data["bench"] if bench["name"].startswith("long_")}
    assert sorted(long) == sorted(f"long_{driver}_{cell}" for driver in ("buf_8", "clkbuf_4", "dlygate4sd3_1")
                                  for cell in ("mux2_1", "a21oi_2"))
    for name, bench in long.items():
        assert "--heldout ci --long" in bench["command"]
        assert ("--dc" in bench["command"]) == (name == "long_buf_8_mux2_1")
        assert bench["cell"][1:] == ["sky130_fd_sc_hd__" + name.rsplit("_", 2)[-2] + "_" + name.rsplit("_", 1)[-1]]
    rows = {row["name"]: row for row in data["spec"]}
    # four model rows and two whole-path rows a driver and pin, four DC rows and the last-cell row
    assert len(rows) == 3 * 2 * (4 + 2) + 4 + 1
    assert rows["long_sta_last_cell"]["figure"] == "long_dlygate4sd3_1_a21oi_2.sta_last_cell_paths"
    assert rows["long_sta_last_cell"]["min"] == 1
    for driver in timing.drivers_for("long", "ci"):
        for load, pin in timing.LONG_CI_PINS:
            for what in ("delay", "slew"):
                for edge in timing.EDGES:
                    row = rows[f"long_{timing.short_name(driver)}_{timing.pin_name(load, pin)}_{what}_{edge}"]
                    assert row["figure"] == (f"long_{timing.short_name(driver)}_{timing.short_name(load)}."
                                             f"{timing.pin_name(load, pin)}_{what}_{edge}_of_bound")
                    assert row["max"] == 1.0
            for edge in timing.EDGES:
                row = rows[f"long_{timing.short_name(driver)}_{timing.pin_name(load, pin)}_sta_{edge}"]
                assert row["figure"] == (f"long_{timing.short_name(driver)}_{timing.short_name(load)}."
                                         f"{timing.pin_name(load, pin)}_sta_{edge}_err_abs_pct")
                assert row["max"] == 10 and row["unit"] == "%"
    for layer in tables.LAYERS:
        for what in ("resistance", "capacitance"):
            assert rows[f"long_dc_{layer}_{what}"]["figure"] == f"long_buf_8_mux2_1.{layer}_dc_{what}_err_abs_pct"
            assert rows[f"long_dc_{layer}_{what}"]["max"] == 5


def test_the_whole_long_set_times_every_driver_and_load_pin():
    data = set_file("all")
    long = [bench for bench in data["bench"] if bench["name"].startswith("long_")]
    assert [bench["name"] for bench in long] == [timing.bench_name(driver, "long", part) for part in timing.PARTS
                                                 for driver in timing.DRIVERS]
    assert long[3]["cell"] == ["sky130_fd_io__top_gpiov2", "sky130_fd_sc_hd__mux2_1"]
    assert long[-1]["cell"] == ["sky130_fd_io__top_gpiov2"] and long[-1]["name"] == "long_gpiov2_out"
    rows = {row["name"]: row for row in data["spec"]}
    assert rows["long_buf_8_gpiov2_OUT_sta_rise"]["figure"] == "long_buf_8_out.gpiov2_OUT_sta_rise_err_abs_pct"
    assert rows["long_buf_8_mux2_1_A0_slew_fall"]["figure"] == "long_buf_8_mux2_1.mux2_1_A0_slew_fall_of_bound"
    names = {row["name"] for row in data["spec"]}
    # four model rows and two whole-path rows a driver and pin, four DC rows and the last-cell row
    assert len(names) == len(timing.DRIVERS) * len(timing.LOADS) * (4 + 2) + 4 + 1
    assert f"long_gpiov2_gpiov2_OUT_sta_fall" in names and "long_buf_8_gpiov2_OUT_sta_rise" in names
    for driver, load, pin in tables.pairs():
        assert f"long_{timing.short_name(driver)}_{timing.pin_name(load, pin)}_slew_fall" in names


def test_the_long_faults_point_at_rows_of_both_sets():
    with open(ROOT / "signoff" / "ciwirefit.toml", "rb") as handle:
        faults = {fault["name"]: fault for fault in tomllib.load(handle)["fault"]}
    assert faults["single_800_model"]["fails"] == "spec:long_buf_8_mux2_1_A0_delay_rise"
    assert faults["series_resistance_dropped"]["fails"] == "spec:long_buf_8_mux2_1_A0_delay_fall"
    for which in tables.SETS:
        names = {row["name"] for row in set_file(which)["spec"]}
        for name in ("single_800_model", "series_resistance_dropped"):
            assert faults[name]["fails"].removeprefix("spec:") in names
            patch = ROOT / faults[name]["patch"]
            assert patch.read_text().lower().startswith("deliberate test bug")
