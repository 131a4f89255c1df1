import importlib.util
import math
import shlex
import tomllib
from pathlib import Path

import pytest

from ciwirefit import options
from ciwirefit.bench import deck, session as bench_session, timing
from ciwirefit.kits import kit, pins
from ciwirefit.line import emit, geometry, linesets

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("signoff_tables", ROOT / "tools" / "signoff_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def test_committed_files_are_as_the_tool_writes_them():
    assert tables.main(check=True) == 0


def test_bench_time_limits_follow_the_size_of_the_line_set():
    assert tables.set_size("ci") == sum(len(geometry.ci_sample(layer)) for layer in tables.LAYERS) == 10
    assert tables.set_size("all") == sum(len(geometry.heldout(layer)) for layer in tables.LAYERS) == 56
    runs = {which: tables.set_size(which) * len(pins.LOADS) * len(timing.copies_for(which)) for which in tables.SETS}
    for driver in pins.DRIVERS:
        for which in tables.SETS:
            estimate = runs[which] * tables.RUN_MINUTES.get(driver, tables.RUN_MINUTES_CELL)
            assert tables.minutes(driver, which) == max(tables.LEAST_MINUTES,
                                                        math.ceil(tables.LIMIT_FACTOR * estimate))
    # the pad driver over the whole set: 56 lines, 7 load pins and 4 copies, against 10, 7 and 2
    assert tables.minutes(pins.PAD, "all") >= 11.2 * tables.minutes(pins.PAD, "ci") - 11.2


def test_each_set_has_a_bench_per_driver_and_load_cell():
    for which in tables.SETS:
        data = set_file(which)
        held = {bench["name"]: bench for bench in data["bench"] if bench["name"].startswith("heldout_")}
        assert len(data["bench"]) == (3 * len(pins.DRIVERS)
                                      + len(timing.drivers_for("long", which)) * len(timing.parts_for("long", which)))
        assert all(f"--heldout {which}" in bench["command"] and "$heldout" not in bench["command"]
                   for bench in data["bench"])
        for driver in pins.DRIVERS:
            short = pins.short_name(driver)
            mux, aoi, pad = (held[f"heldout_{short}_{suffix}"] for suffix in ("mux2_1", "a21oi_2", "out"))
            assert mux["command"].endswith("--part mux2_1" + (" --dc" if driver == tables.DC_DRIVER else ""))
            assert aoi["command"].endswith("--part a21oi_2") and pad["command"].endswith("--part pad")
            assert mux["cell"] == [driver, "sky130_fd_sc_hd__mux2_1"]
            assert aoi["cell"] == [driver, "sky130_fd_sc_hd__a21oi_2"]
            assert pad["cell"] == list(dict.fromkeys([driver, pins.PAD]))
            # each part keeps the limit of the driver's whole bench
            assert mux["minutes"] == aoi["minutes"] == pad["minutes"] == tables.minutes(driver, which)


def test_the_parts_split_every_load_pin_once():
    assert deck.PARTS == ("mux2_1", "a21oi_2", "pad")
    for kind, which in (("heldout", "ci"), ("long", "ci"), ("long", "all")):
        parts = [timing.pins_for(kind, which, part) for part in timing.parts_for(kind, which)]
        assert sorted(key for pins in parts for key in pins) == sorted(timing.pins_for(kind, which))
    assert timing.pins_for("heldout", "ci", "pad") == ((pins.PAD, "OUT"),)
    assert timing.pins_for("long", "ci", "a21oi_2") == (("sky130_fd_sc_hd__a21oi_2", "A1"),)
    assert timing.parts_for("long", "ci") == ("mux2_1", "a21oi_2")
    with pytest.raises(deck.TimingError, match="no part 'wires'"):
        timing.pins_for("heldout", "ci", "wires")


def test_every_driver_and_load_pin_keeps_its_four_rows():
    text = "\n".join(tables.heldout_rows())
    for driver, load, pin in tables.pairs():
        for what in ("delay", "slew"):
            for edge in pins.EDGES:
                name = f"heldout_{pins.short_name(driver)}_{pins.short_name(load)}_{pin}_{what}_{edge}"
                bench = deck.bench_name(driver) + ("_out" if load == pins.PAD else f"_{pins.short_name(load)}")
                figure = f"{bench}.{deck.pin_name(load, pin)}_{what}_{edge}_of_bound"
                assert f'name = "{name}"\nfigure = "{figure}"' in text


def test_the_rows_of_both_sets_name_every_layer_they_cover():
    assert tables.LAYERS == ("met3", "met4", "met5")
    assert [tables.named(layers) for layers in (["met4"], ["met4", "met5"], tables.LAYERS)] == [
        "met4", "met4 and met5", "met3, met4 and met5"]
    for which in tables.SETS:
        data = set_file(which)
        assert data["bench"][0]["command"].split("--layers ")[1].startswith("met3 met4 met5 --heldout")
        rows = {row["name"]: row for row in data["spec"]}
        for name in ("heldout_buf_8_mux2_1_A0_delay_rise", "long_buf_8_mux2_1_A0_slew_fall"):
            assert rows[name]["about"].endswith(", met3, met4 and met5, as a share of 5% or 2 ps")
        for prefix, bench in (("", "heldout_buf_8_mux2_1"), ("long_", "long_buf_8_mux2_1")):
            for what in ("resistance", "capacitance"):
                row = rows[f"{prefix}dc_met3_{what}"]
                assert row["figure"] == f"{bench}.met3_dc_{what}_err_abs_pct" and row["max"] == 5
                assert "met3 lines" in row["about"]


def test_a_stale_bench_file_is_found(tmp_path, monkeypatch):
    for name in ("heldout.ci.toml", "heldout.all.toml"):
        (tmp_path / "signoff").mkdir(exist_ok=True)
        (tmp_path / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())
    monkeypatch.setattr(tables, "ROOT", tmp_path)
    assert tables.main(check=True) == 0
    path = tmp_path / "signoff" / "heldout.all.toml"
    path.write_text(path.read_text().replace("minutes = ", "minutes = 1", 1))
    assert tables.main(check=True) == 1
    path.unlink()
    assert tables.main(check=True) == 1


def test_the_timing_rows_stand_in_each_sets_own_file():
    with open(ROOT / "signoff" / "ciwirefit.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    assert all(row["figure"].startswith("gpiov2_blocks.") for row in limits["spec"])
    for which in tables.SETS:
        data = set_file(which)
        benches = {bench["name"] for bench in data["bench"]}
        assert data["include"] == [tables.FAULTS]
        assert all(row["figure"].rpartition(".")[0] in benches for row in data["spec"])
        assert "heldout_gpiov2_gpiov2_OUT_sta_fall" in {row["name"] for row in data["spec"]}


# long lines

def set_file(which, drivers=tuple(pins.DRIVERS), corners=None):
    return tomllib.loads(tables.whole(tables.set_file(which, drivers, corners)))


def test_long_bench_limits_follow_the_size_of_the_long_set():
    assert tables.long_size("ci") == 6 and tables.long_size("all") == 36
    for driver in pins.DRIVERS:
        for which in tables.SETS:
            runs = tables.long_size(which) * len(timing.pins_for("long", which)) * len(timing.copies_for(which, "long"))
            estimate = runs * tables.LONG_RUN_MINUTES.get(driver, tables.LONG_RUN_MINUTES_CELL)
            assert tables.minutes(driver, which, "long") == max(tables.LEAST_MINUTES,
                                                                math.ceil(tables.LIMIT_FACTOR * estimate))
    # the whole set runs 21 times the work of the CI sample: 36 lines and 7 load pins against 6 and 2, both
    # with all four copies
    cell = "sky130_fd_sc_hd__buf_8"
    assert tables.minutes(cell, "all", "long") >= 21 * tables.minutes(cell, "ci", "long") - 21
    assert tables.minutes(pins.PAD, "all", "long") > tables.minutes(cell, "all", "long")


def test_the_long_ci_sample_times_two_pins_behind_each_sc_hd_driver():
    data = set_file("ci")
    long = {bench["name"]: bench for bench in data["bench"] if bench["name"].startswith("long_")}
    assert sorted(long) == sorted(f"long_{driver}_{cell}" for driver in ("buf_8", "clkbuf_4", "dlygate4sd3_1")
                                  for cell in ("mux2_1", "a21oi_2"))
    for name, bench in long.items():
        assert "--heldout ci --long" in bench["command"]
        assert ("--dc" in bench["command"]) == (name == "long_buf_8_mux2_1")
        assert bench["cell"][1:] == ["sky130_fd_sc_hd__" + name.rsplit("_", 2)[-2] + "_" + name.rsplit("_", 1)[-1]]
    rows = {row["name"]: row for row in data["spec"] if row["name"].startswith("long_")}
    # four model rows and two whole-path rows a driver and pin, two DC rows a layer and the last-cell row
    assert len(rows) == 3 * 2 * (4 + 2) + 2 * 3 + 1
    assert rows["long_sta_last_cell"]["figure"] == "long_dlygate4sd3_1_a21oi_2.sta_last_cell_paths"
    assert rows["long_sta_last_cell"]["min"] == 1
    for driver in timing.drivers_for("long", "ci"):
        for load, pin in deck.LONG_CI_PINS:
            for what in ("delay", "slew"):
                for edge in pins.EDGES:
                    row = rows[f"long_{pins.short_name(driver)}_{deck.pin_name(load, pin)}_{what}_{edge}"]
                    assert row["figure"] == (f"long_{pins.short_name(driver)}_{pins.short_name(load)}."
                                             f"{deck.pin_name(load, pin)}_{what}_{edge}_of_bound")
                    assert row["max"] == 1.0
            for edge in pins.EDGES:
                row = rows[f"long_{pins.short_name(driver)}_{deck.pin_name(load, pin)}_sta_{edge}"]
                assert row["figure"] == (f"long_{pins.short_name(driver)}_{pins.short_name(load)}."
                                         f"{deck.pin_name(load, pin)}_sta_{edge}_err_abs_pct")
                assert row["max"] == 10 and row["unit"] == "%"
    for layer in tables.LAYERS:
        for what in ("resistance", "capacitance"):
            assert rows[f"long_dc_{layer}_{what}"]["figure"] == f"long_buf_8_mux2_1.{layer}_dc_{what}_err_abs_pct"
            assert rows[f"long_dc_{layer}_{what}"]["max"] == 5


def test_the_whole_long_set_times_every_driver_and_load_pin():
    data = set_file("all")
    long = [bench for bench in data["bench"] if bench["name"].startswith("long_")]
    assert [bench["name"] for bench in long] == [deck.bench_name(driver, "long", part) for part in deck.PARTS
                                                 for driver in pins.DRIVERS]
    assert long[3]["cell"] == ["sky130_fd_io__top_gpiov2", "sky130_fd_sc_hd__mux2_1"]
    assert long[-1]["cell"] == ["sky130_fd_io__top_gpiov2"] and long[-1]["name"] == "long_gpiov2_out"
    rows = {row["name"]: row for row in data["spec"]}
    assert rows["long_buf_8_gpiov2_OUT_sta_rise"]["figure"] == "long_buf_8_out.gpiov2_OUT_sta_rise_err_abs_pct"
    assert rows["long_buf_8_mux2_1_A0_slew_fall"]["figure"] == "long_buf_8_mux2_1.mux2_1_A0_slew_fall_of_bound"
    names = {row["name"] for row in data["spec"] if row["name"].startswith("long_")}
    # four model rows and two whole-path rows a driver and pin, two DC rows a layer and the last-cell row
    assert len(names) == len(pins.DRIVERS) * len(pins.LOADS) * (4 + 2) + 2 * len(tables.LAYERS) + 1
    assert f"long_gpiov2_gpiov2_OUT_sta_fall" in names and "long_buf_8_gpiov2_OUT_sta_rise" in names
    for driver, load, pin in tables.pairs():
        assert f"long_{pins.short_name(driver)}_{deck.pin_name(load, pin)}_slew_fall" in names


def test_every_fault_points_at_a_row_of_both_sets():
    with open(ROOT / tables.FAULTS, "rb") as handle:
        faults = {fault["name"]: fault for fault in tomllib.load(handle)["fault"]}
    assert faults["single_800_model"]["fails"] == "spec:long_buf_8_mux2_1_A0_delay_rise"
    assert faults["series_resistance_dropped"]["fails"] == "spec:long_buf_8_mux2_1_A0_delay_fall"
    assert len(faults) == 6
    for which in tables.SETS:
        names = {row["name"] for row in set_file(which)["spec"]}
        for fault in faults.values():
            assert fault["fails"].removeprefix("spec:") in names
            assert (ROOT / fault["patch"]).read_text().lower().startswith("deliberate test bug")
    with open(ROOT / "signoff" / "ciwirefit.toml", "rb") as handle:
        assert "fault" not in tomllib.load(handle)


# a designer's line list

LISTS = ROOT / "tests" / "cases" / "lines"
MIXED = LISTS / "mixed.txt"
BUF_8 = "sky130_fd_sc_hd__buf_8"


def test_a_listed_set_runs_four_copies_of_every_driver_into_every_pin():
    chosen = linesets.read_lines(MIXED)
    data = set_file(chosen)
    rows = {row["name"]: row for row in data["spec"]}
    benches = {bench["name"]: bench for bench in data["bench"]}
    assert "long_sta_last_cell" not in rows and "include" not in data
    assert timing.copies_for(chosen) == timing.copies_for(chosen, "long") == deck.COPIES
    assert sorted(benches) == sorted(deck.bench_name(driver, kind, part) for kind in deck.KINDS
                                     for part in deck.PARTS for driver in pins.DRIVERS)
    for bench in benches.values():
        words = bench["command"].split()
        assert words[words.index("--lines") + 1] == "tests/cases/lines/mixed.txt"
        assert "--heldout" not in words and "--layers" not in words
        kind = "long" if "--long" in words else "heldout"
        assert bench["minutes"] == tables.minutes(words[words.index("--driver") + 1], chosen, kind)
    for driver, load, pin in tables.pairs():
        for kind in deck.KINDS:
            for what in ("delay_rise", "slew_fall", "sta_rise"):
                assert f"{kind}_{pins.short_name(driver)}_{deck.pin_name(load, pin)}_{what}" in rows
    # the held-out lines are all met4, the long ones met4 and met5
    assert sorted(name for name in rows if name.startswith(("dc_", "long_dc_"))) == sorted(
        ["dc_met4_resistance", "dc_met4_capacitance"]
        + [f"long_dc_{layer}_{what}" for layer in ("met4", "met5") for what in ("resistance", "capacitance")])
    assert rows["heldout_buf_8_mux2_1_A0_delay_rise"]["about"].endswith(", met4, as a share of 5% or 2 ps")


def test_the_copies_and_limits_of_a_listed_set():
    chosen = linesets.read_lines(MIXED)
    # four short lines into seven pins in four copies, and four long ones with 2, 3, 3 and 3 pieces
    assert tables.set_size(chosen) == 4 and tables.long_size(chosen) == 4
    assert tables.minutes(BUF_8, chosen) == math.ceil(4 * 4 * 7 * 4 * tables.RUN_MINUTES_CELL)
    assert tables.minutes(pins.PAD, chosen, "long") == math.ceil(4 * 4 * 7 * 4 * 0.2)


def test_a_line_past_the_long_sets_pieces_counts_for_more_runs(tmp_path):
    path = tmp_path / "longest.txt"
    path.write_text("met4 4000 0.5\nmet4 4000.005 0.5\nmet4 8000 0.5\n")
    chosen = linesets.read_lines(path)
    weights = [deck.run_weight(line) for line in chosen.lines]
    assert weights == [1.0, 6 / 5, 2.0]
    assert tables.minutes(BUF_8, chosen, "long") == math.ceil(4 * 4.2 * 7 * 4 * tables.LONG_RUN_MINUTES_CELL)
    assert deck.session_limit(1, 1, 4, 2.0) - deck.SESSION_BASE_S == 2 * 4 * deck.SESSION_PER_RUN_S


@pytest.mark.parametrize("drivers", [(BUF_8,), ("sky130_fd_sc_hd__dlygate4sd3_1", pins.PAD),
                                     (pins.PAD, "sky130_fd_sc_hd__dlygate4sd3_1")])
def test_a_listed_set_for_some_drivers(drivers):
    data = set_file(linesets.read_lines(MIXED), drivers)
    shorts = {pins.short_name(driver) for driver in drivers}
    assert {bench["command"].split()[5] for bench in data["bench"]} == set(drivers)
    assert len(data["bench"]) == len(drivers) * 2 * len(deck.PARTS)
    dc_rows = [row for row in data["spec"] if row["name"].startswith(("dc_", "long_dc_"))]
    for row in data["spec"]:
        if row not in dc_rows:
            assert row["name"].split("_", 1)[1].startswith(tuple(f"{short}_" for short in shorts)), row["name"]
    # the DC rows come from the first chosen driver in the table's order, whatever the order asked
    first = pins.short_name(next(driver for driver in pins.DRIVERS if driver in drivers))
    dc = {row["figure"].split(".")[0] for row in dc_rows}
    assert dc == {f"heldout_{first}_mux2_1", f"long_{first}_mux2_1"}
    assert sum("--dc" in bench["command"] for bench in data["bench"]) == 2


def fake_inputs(setup, layers, which, kind="heldout"):
    """Each line of the set with a dense net from the test cases and its committed model at tt."""
    if which == "minimum":
        chosen = [line for layer in layers for line in geometry.training(layer) if line.width == kit.min_width_um(layer)]
    else:
        chosen = [line for layer in layers for line in (linesets.long_set(layer, which) if kind == "long"
                                                         else linesets.heldout_set(layer, which))]
    dense = ROOT / "tests" / "cases" / "timing" / "met4_l700_w0p5_line.spice"
    return [{"line": line, "dense": dense, "withdrawn": False,
             "model_text": emit.model_text(line.layer, line.length, line.width, "tt", name="model_net")}
            for line in chosen]


def fake_run(bench, session, group, group_dc):
    results = []
    for line in group:
        for edge in pins.EDGES:
            result = bench_session.Result(line["line"], edge, 4e-9, 1.5e-10, pin=bench.pins[0])
            for copy, delay in zip(deck.COPIES, (100e-12, 101e-12, 100e-12, 50e-12)):
                result.copies[copy] = bench_session.Copy(delay=delay, arrive=1.5e-10 + delay, slew=50e-12, first=1e-10,
                                                  last=1.5e-10)
            results.append(result)
    dc = [{"layer": line["line"].layer, "line": line["line"].name, "dense_ohm": 1.0, "model_ohm": 1.0,
           "resistance_err_pct": 0.0, "dense_ff": 1.0, "model_ff": 1.0, "capacitance_err_pct": 0.0}
          for line in group_dc]
    return results, dc


def fake_sta(timed, setup, lines, results, withdrawn):
    # the figure names of bench_paths.sta_figures, which tests/test_sta.py holds
    summary = {f"{deck.pin_name(load, pin)}_sta_{edge}_err_abs_pct": 1.0 for load, pin in timed.pins
               for edge in pins.EDGES}
    return [], dict(summary, sta_last_cell_paths=0), []


@pytest.mark.parametrize("drivers", [tuple(pins.DRIVERS), (BUF_8,)])
def test_every_row_of_a_listed_set_is_printed_by_a_bench_of_its_file(tmp_path, monkeypatch, drivers):
    monkeypatch.setattr(timing, "line_inputs", fake_inputs)
    monkeypatch.setattr(timing, "run", fake_run)
    monkeypatch.setattr(timing, "sta_figures", fake_sta)
    corner = kit.corner("tt")
    data = set_file(linesets.read_lines(MIXED), drivers)
    printed = {}
    for number, bench in enumerate(data["bench"]):
        words = shlex.split(bench["command"])
        assert words[:4] == ["python3", "-m", "ciwirefit", "time"]
        arguments = options.parser().parse_args(words[3:])
        kind = "long" if arguments.long else "heldout"
        layers, chosen = options.chosen_set(arguments, kind)
        (tmp_path / str(number)).mkdir()
        setup = deck.Setup(corner, tmp_path / "header", tmp_path / "cells", tmp_path / str(number), {}, corner.vdd)
        _, _, text = timing.bench(arguments.driver, layers, chosen, setup, dc=arguments.dc, kind=kind,
                                  part=arguments.part)
        printed[bench["name"]] = {line.split(" = ")[0] for line in text.splitlines() if " = " in line
                                  and not line.startswith("#")}
    for row in data["spec"]:
        source, _, quantity = row["figure"].rpartition(".")
        assert quantity in printed[source], row["name"]


def test_the_writer_puts_a_listed_set_beside_the_built_in_ones(tmp_path, monkeypatch, capsys):
    (tmp_path / "signoff").mkdir()
    monkeypatch.setattr(tables, "ROOT", tmp_path)
    assert tables.run(["--lines", str(MIXED), "--drivers", BUF_8, "--corners", "tt"]) == 0
    path = tmp_path / "signoff" / "heldout.mixed.toml"
    assert capsys.readouterr().out.strip() == "signoff/heldout.mixed.toml"
    data = tomllib.loads(path.read_text())
    assert all(row["corners"] == ["tt"] and "tt only" in row["reason"] for row in data["spec"])
    assert "not committed" in path.read_text().splitlines()[1]
    assert sorted(path.parent.iterdir()) == [path]


@pytest.mark.parametrize("argv, message", [
    (["--lines", str(LISTS / "refused" / "layer.txt")], "layer.txt:1: unknown layer 'met2'"),
    (["--lines", str(MIXED), "--corners", "tt", "hot"], "no corner hot in the corner table"),
])
def test_the_writer_refuses_a_bad_list_in_one_line(tmp_path, monkeypatch, capsys, argv, message):
    (tmp_path / "signoff").mkdir()
    monkeypatch.setattr(tables, "ROOT", tmp_path)
    assert tables.run(argv) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error and error.startswith("tools/signoff_tables.py: ")
    assert not list((tmp_path / "signoff").iterdir())


@pytest.mark.parametrize("argv", [["--drivers", BUF_8], ["--corners", "tt"], ["--check", "--lines", str(MIXED)],
                                  ["--lines", str(MIXED), "--drivers", "sky130_fd_sc_hd__inv_1"]])
def test_the_writers_options_that_do_not_go_together(argv):
    with pytest.raises(SystemExit) as stopped:
        tables.arguments(argv)
    assert stopped.value.code == 2
