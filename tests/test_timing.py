import math
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ciwirefit.bench import deck as bench_deck, figures as bench_figures, session as bench_session, timing
from ciwirefit.cells import netlists
from ciwirefit.kits import kit, liberty, pins
from ciwirefit.line import densify, draw, emit, extract, geometry, linesets, model as line_model, nets, twopi
from ciwirefit.run import figures
from mutants import assert_caught

CASES = Path(__file__).parent / "cases" / "timing"
LINE = CASES / "met5_l700_w2_line.spice"
DRIVER, LOAD, PIN = "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__mux2_1", "A0"
OTHER = ("sky130_fd_sc_hd__a21oi_2", "A1")
BENCH = bench_deck.Bench(DRIVER, ((LOAD, PIN),))

# Read by hand from the kit's sky130_fd_sc_hd Liberty header at tt, 25 C and 1.80 V (sky130_fd_sc_hd__tt_025C_1v80):
# input thresholds 50% on both edges, slew thresholds 20% and 80% on both edges, slew derate 1.0.
HEADER_VDD = 1.80
HEADER_LEVELS = {"input": 0.90, "lower": 0.36, "upper": 1.44}
HEADER_SLEW_DERATE = 1.0

# the slew thresholds in the order an edge passes them
CROSSING_ORDER = {"rise": ("lower", "upper"), "fall": ("upper", "lower")}


def kit_cells(names, target):
    """The named subcircuits, cut from the kit's cell netlist at run time."""
    source = kit.kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    keep, out = False, []
    for line in source.read_text().splitlines():
        if line.lower().startswith(".subckt") and line.split()[1] in names:
            keep = True
        if keep:
            out.append(line)
        if keep and line.lower().startswith(".ends"):
            keep = False
    target.write_text("\n".join(out) + "\n")
    return target


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("timing")
    corner = kit.corner("tt")
    header = folder / "header.spice"
    header.write_text("\n".join(kit.corner_includes(corner)) + "\n")
    cells = kit_cells({DRIVER, LOAD, OTHER[0]}, folder / "cells.spice")
    thresholds = liberty.read_thresholds(liberty.liberty_path(corner))
    return bench_deck.Setup(corner, header, cells, folder / "bench", thresholds, corner.vdd)


def line_totals():
    _, body = nets.read_line_net(LINE)
    capacitance = nets.lumped_capacitance(body)
    return body, capacitance


def hand_model(name, scale_rs=1.0):
    body, capacitance = line_totals()
    # met5 at tt, 27 C reference: rsh 0.0275 ohm/sq, dw 0.045 um, tc1 3.5e-3
    resistance = 0.0275 * 700 / (2 - 2 * 0.045) * (1 + 3.5e-3 * (25 - 27))
    return twopi.subckt(name, {"Rs": scale_rs * resistance / 2, "Cox": capacitance / 4})


def bench_lines(scale_rs=1.0):
    return [{"line": geometry.Line("met5", 700, 2), "dense": LINE, "model_text": hand_model("model_net", scale_rs)}]


# picking and bounds

def test_bound_is_the_larger_of_percent_and_picoseconds():
    assert figures.bound(40e-12, 5, 2) == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert figures.bound(30e-12, 5, 2) == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert figures.bound(100e-12, 5, 2) == pytest.approx(5e-12, rel=1e-9, abs=0)


def test_worst_picks_the_largest_in_both_orders():
    rows = [{"name": "a", "value": 0.3}, {"name": "b", "value": 0.9}]
    assert figures.worst(rows, lambda row: row["value"])["name"] == "b"
    assert figures.worst(rows[::-1], lambda row: row["value"])["name"] == "b"


def fake_results(model_delays, dense=100e-12):
    results = []
    for (index, model), edge in ((item, edge) for item in enumerate(model_delays) for edge in pins.EDGES):
        result = bench_session.Result(geometry.Line("met5", 150 + index, 2), edge, 4e-9, 1.5e-10)
        base = dict(slew=50e-12, first=1e-10, last=1.5e-10)
        result.copies["dense"] = bench_session.Copy(delay=dense, arrive=1.5e-10 + dense, **base)
        result.copies["model"] = bench_session.Copy(delay=model, arrive=None if model is None else 1.5e-10 + model, **base)
        result.copies["lumped"] = bench_session.Copy(delay=dense, arrive=1.5e-10 + dense, **base)
        result.copies["nowire"] = bench_session.Copy(delay=dense / 2, arrive=1.5e-10 + dense / 2, **base)
        results.append(result)
    return results


def test_figures_just_inside_and_past_the_bound():
    _, summary = bench_figures.figures(fake_results([104.99e-12]), 5, 2)
    assert summary["met5_delay_rise_of_bound"] < 1.0
    _, summary = bench_figures.figures(fake_results([105.01e-12]), 5, 2)
    assert summary["met5_delay_rise_of_bound"] > 1.0
    _, summary = bench_figures.figures(fake_results([94.99e-12]), 5, 2)
    assert summary["met5_delay_rise_of_bound"] > 1.0


def test_figures_take_the_worst_line_in_both_orders():
    for order in ([101e-12, 108e-12], [108e-12, 101e-12]):
        _, summary = bench_figures.figures(fake_results(order), 5, 2)
        assert summary["met5_delay_rise_err_ps"] == pytest.approx(8.0)
        assert summary["met5_wire_share_rise_max_pct"] == pytest.approx(50.0)


def test_a_copy_that_never_crosses_is_a_miss_of_at_least_stop_less_dense():
    rows, summary = bench_figures.figures(fake_results([None]), 5, 2)
    stop, dense_arrive = 4e-9, 1.5e-10 + 100e-12
    assert rows[0]["model_delay_miss"]
    assert rows[0]["model_delay_err_ps"] == pytest.approx((stop - dense_arrive) * 1e12)
    assert summary["met5_delay_rise_of_bound"] > 1.0


def measured_set(arrive=200e-12, first=180e-12, last=240e-12, out=300e-12):
    """Every copy of line 0 and load pin 0 crossing the input level at arrive and its slew thresholds at first and
    last, in the order of each edge, and the gated copies' load output crossing at out."""
    measured = {}
    for edge in pins.EDGES:
        for copy in bench_deck.COPIES:
            earlier, later = CROSSING_ORDER[edge]
            measured[bench_deck.tag(0, edge, 0, copy, "arrive")] = arrive
            measured[bench_deck.tag(0, edge, 0, copy, earlier)] = first
            measured[bench_deck.tag(0, edge, 0, copy, later)] = last
            if copy in bench_deck.OUTPUT_COPIES:
                measured[bench_deck.tag(0, edge, 0, copy, "out")] = out
    return measured


def test_a_dense_copy_that_never_crosses_is_an_error(setup):
    lines = bench_lines()
    measured = measured_set()
    measured[bench_deck.tag(0, "fall", 0, "dense", "arrive")] = None
    with pytest.raises(bench_deck.TimingError, match="never crosses"):
        bench_session.collect(lines, setup, [4e-9], measured)


@pytest.mark.parametrize("edge", pins.EDGES)
@pytest.mark.parametrize("copy", ["dense", "model"])
def test_slew_thresholds_crossed_out_of_order_fail(setup, edge, copy):
    measured = measured_set()
    lower, upper = (bench_deck.tag(0, edge, 0, copy, what) for what in ("lower", "upper"))
    measured[lower], measured[upper] = measured[upper], measured[lower]
    with pytest.raises(bench_deck.TimingError, match=f"^met5_l700_w2 {edge} into {LOAD} {PIN}, {copy} copy: "
                                                 "slew -60 ps is not positive"):
        bench_session.collect(bench_lines(), setup, [4e-9], measured, pins=((LOAD, PIN),))


@pytest.mark.parametrize("edge", pins.EDGES)
def test_a_zero_slew_fails_and_one_femtosecond_is_kept(setup, edge):
    measured = measured_set()
    earlier, later = (bench_deck.tag(0, edge, 0, "model", what) for what in CROSSING_ORDER[edge])
    measured[later] = measured[earlier]
    with pytest.raises(bench_deck.TimingError, match=f"met5_l700_w2 {edge}, model copy: slew 0 ps is not positive"):
        bench_session.collect(bench_lines(), setup, [4e-9], measured)
    measured[later] = measured[earlier] + 1e-15
    results = bench_session.collect(bench_lines(), setup, [4e-9], measured)
    slews = {result.edge: result.copies["model"].slew for result in results}
    assert slews[edge] * 1e15 == pytest.approx(1.0, rel=1e-3, abs=0)
    assert slews[{"rise": "fall", "fall": "rise"}[edge]] * 1e12 == pytest.approx(60.0)


@pytest.mark.parametrize("rise_pct, fall_pct, rise_ps, fall_ps", [(40, 60, 140, 140), (60, 40, 160, 160),
                                                                   (40, 30, 140, 170)])
def test_trigger_times_follow_each_edge_input_threshold(tmp_path, rise_pct, fall_pct, rise_ps, fall_ps):
    # The input ramp holds from 0 to 100 ps and moves over 100 ps, so it passes p% of vdd at 100 + p ps on the
    # rise and, falling from vdd, at 100 + (100 - p) ps on the fall.
    assert bench_deck.ramp("rise", 1.8, 4e-9) == "[ 0 0 1e-10 0 2e-10 1.8 4e-09 1.8 ]"
    assert bench_deck.ramp("fall", 1.8, 4e-9) == "[ 0 1.8 1e-10 1.8 2e-10 0 4e-09 0 ]"
    thresholds = {"input_threshold_pct_rise": rise_pct, "input_threshold_pct_fall": fall_pct,
                  "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
                  "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
                  "slew_derate_from_library": 1.0}
    setup = bench_deck.Setup(kit.corner("tt"), None, None, tmp_path, thresholds, 1.8)
    line = {"line": geometry.Line("met5", 700, 2)}
    results = bench_session.collect([line], setup, [4e-9], measured_set(arrive=250e-12))
    assert [result.edge for result in results] == ["rise", "fall"]
    assert [result.trigger * 1e12 for result in results] == pytest.approx([rise_ps, fall_ps], abs=1e-6)
    delays = [result.copies["dense"].delay * 1e12 for result in results]
    assert delays == pytest.approx([250 - rise_ps, 250 - fall_ps], abs=1e-6)


def test_fall_trigger_taken_as_on_the_rise_is_caught(tmp_path):
    assert_caught("fall_trigger_as_rise",
                  ["tests/test_timing.py::test_trigger_times_follow_each_edge_input_threshold"], tmp_path)


# parsing

def test_parse_reads_values_and_failures():
    output = ("m0r_p1_dense_arrive      =  2.5e-10 at= 2.5e-10\n"
              " meas tran m0r_p1_model_arrive when v(x)=0.9 rise=1 failed!\n")
    found = bench_session.parse(output, ["m0r_p1_dense_arrive", "m0r_p1_model_arrive"])
    assert found == {"m0r_p1_dense_arrive": 2.5e-10, "m0r_p1_model_arrive": None}


def test_parse_fails_on_a_missing_measurement():
    with pytest.raises(bench_deck.TimingError, match="missing"):
        bench_session.parse("m0r_p0_dense_arrive = 1e-10\n", ["m0r_p0_dense_arrive", "m0r_p0_dense_lower"])


def test_parse_fails_on_a_measurement_both_printed_and_failed():
    output = "m0r_p0_dense_arrive = 1e-10\nmeas tran m0r_p0_dense_arrive when v(x)=0.9 rise=1 failed!\n"
    with pytest.raises(bench_deck.TimingError, match="both"):
        bench_session.parse(output, ["m0r_p0_dense_arrive"])


@pytest.mark.parametrize("text", [
    "R1 p1 p2 sky130_fd_pr__res_generic_m5 w=2 l=\n",
    ".subckt line p1 p2 sub\nR1 p1 p2 sky130_fd_pr__res_generic_m5 w=2\n.ends line\n",
    ".subckt line p1 p2 sub\nC1 p1 sub 1f 2f\n.ends line\n",
    ".subckt other p1 p2 sub\n.ends other\n",
    ".subckt line p1 p2 sub\nR1 p1 p2 sky130_fd_pr__res_generic_m5 w=2 l=5\n",
])
def test_garbled_dense_net_fails(tmp_path, text):
    path = tmp_path / "line.spice"
    path.write_text(text)
    with pytest.raises(nets.NetError):
        nets.read_line_net(path)


def test_missing_dense_net_fails(tmp_path):
    with pytest.raises(nets.NetError, match="missing"):
        nets.read_line_net(tmp_path / "line.spice")


def test_a_missing_side_input_is_refused(setup, monkeypatch):
    monkeypatch.setitem(pins.LOADS, (LOAD, PIN), pins.LoadPin((("A1", 0),)))
    with pytest.raises(pins.PinError, match="unknown token 'S'"):
        bench_deck.build_deck(BENCH, setup, bench_lines(), [4e-9])


def test_side_inputs_sensitise_every_load_pin(setup):
    for (cell, pin), load in pins.LOADS.items():
        if load.liberty:
            pins.check_sensitised(cell, pin, dict(load.side), liberty.liberty_path(setup.corner))


def test_a_wrong_side_value_makes_the_pin_dead(setup, monkeypatch):
    monkeypatch.setitem(pins.LOADS, (LOAD, PIN), pins.LoadPin((("A1", 0), ("S", 1))))
    with pytest.raises(pins.PinError, match="dead"):
        bench_deck.build_deck(BENCH, setup, bench_lines(), [4e-9])


# second simulation: each path alone, read back from a raw file

def crossing(time, value, level, edge):
    sign = 1 if edge == "rise" else -1
    above = sign * (value - level) > 0
    index = np.argmax(above[1:] & ~above[:-1]) + 1
    assert above[index] and not above[index - 1], "no crossing"
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def alone(setup, copy, edge, folder):
    from spicelib import RawRead

    driver_in, driver_out = pins.DRIVERS[DRIVER].input, pins.DRIVERS[DRIVER].output
    ports = netlists.read_ports(setup.netlist)
    vdd = setup.vdd
    low, high = (0, vdd) if edge == "rise" else (vdd, 0)
    wire = {"dense": "Xwire out ld 0 line", "model": "Xwire out ld 0 model_net",
            "lumped": f"Cwire out 0 {line_totals()[1]:.9e}\nVshort out ld 0", "nowire": "Vshort out ld 0"}[copy]
    driver = dict(pins.SUPPLIES, **{driver_in: "in", driver_out: "out"})
    load = dict(pins.SUPPLIES, A0="ld", A1="0", S="0", X="nc")
    deck = "\n".join([
        f"* {copy} {edge} alone",
        f".include {setup.header}", f".include {setup.netlist}", f".include {LINE}", hand_model("model_net"),
        f"Vsupply vpwr 0 {vdd}",
        f"Vin in 0 PWL(0 {low} {bench_deck.START_S} {low} {bench_deck.START_S + bench_deck.RAMP_S} {high})",
        bench_deck.instance("Xdrv", DRIVER, ports[DRIVER], driver), wire,
        bench_deck.instance("Xload", LOAD, ports[LOAD], load),
        ".control", "set num_threads=1", f"tran 1p 1.5n 0 {bench_deck.MAX_STEP_S}", "write alone.raw v(in) v(ld)", ".endc", ".end"])
    workdir = folder / f"{copy}_{edge}"
    workdir.mkdir(parents=True)
    (workdir / "alone.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "alone.sp"], cwd=workdir, check=True, capture_output=True,
                   env=dict(os.environ, OMP_NUM_THREADS="1"))
    raw = RawRead(str(workdir / "alone.raw"))
    time = np.abs(np.asarray(raw.get_trace("time").get_wave()))
    node = np.asarray(raw.get_trace("v(ld)").get_wave())
    source = np.asarray(raw.get_trace("v(in)").get_wave())
    assert vdd == HEADER_VDD
    level = HEADER_LEVELS["input"]
    delay = crossing(time, node, level, edge) - crossing(time, source, level, edge)
    first, last = CROSSING_ORDER[edge]
    slew = crossing(time, node, HEADER_LEVELS[last], edge) - crossing(time, node, HEADER_LEVELS[first], edge)
    return delay, slew / HEADER_SLEW_DERATE


def test_levels_are_the_liberty_header_values(setup):
    assert setup.vdd == HEADER_VDD
    assert setup.thresholds["slew_derate_from_library"] == HEADER_SLEW_DERATE
    for edge in pins.EDGES:
        assert bench_deck.levels(setup, edge) == pytest.approx(HEADER_LEVELS, abs=1e-9)


def test_swapped_slew_thresholds_are_caught(tmp_path):
    assert_caught("slew_thresholds_swapped", ["tests/test_timing.py::test_levels_are_the_liberty_header_values",
                                              "tests/test_timing.py::test_bench_figures_match_each_path_alone"],
                  tmp_path)


def test_bench_figures_match_each_path_alone(setup, tmp_path):
    results, _ = bench_session.run(BENCH, setup, bench_lines())
    rows, _ = bench_figures.figures(results, 5, 2)
    for row in rows:
        edge = row["edge"]
        alone_values = {copy: alone(setup, copy, edge, tmp_path) for copy in bench_deck.COPIES}
        for copy in bench_deck.COPIES:
            delay, slew = alone_values[copy]
            assert row[f"{copy}_delay_ps"] == pytest.approx(delay * 1e12, abs=0.3)
            assert row[f"{copy}_slew_ps"] == pytest.approx(slew * 1e12, abs=0.3)
        dense_delay, dense_slew = alone_values["dense"]
        model_delay, model_slew = alone_values["model"]
        assert row["model_delay_err_ps"] == pytest.approx((model_delay - dense_delay) * 1e12, abs=0.3)
        assert row["model_slew_err_ps"] == pytest.approx((model_slew - dense_slew) * 1e12, abs=0.3)
        lumped_pct = 100 * (alone_values["lumped"][0] - dense_delay) / dense_delay
        assert row["lumped_delay_err_pct"] == pytest.approx(lumped_pct, abs=0.3)
        share = 100 * (dense_delay - alone_values["nowire"][0]) / dense_delay
        assert row["wire_share_pct"] == pytest.approx(share, abs=0.5)


def test_a_model_with_a_thousand_times_the_resistance_misses(setup):
    results, _ = bench_session.run(BENCH, setup, bench_lines(scale_rs=1000.0))
    rows, summary = bench_figures.figures(results, 5, 2)
    assert summary["met5_delay_rise_of_bound"] > 1.0
    assert summary["met5_delay_fall_of_bound"] > 1.0


def test_dc_figures_against_a_hand_calculation(setup):
    lines = bench_lines()
    _, dc_rows = bench_session.run(BENCH, setup, lines, dc_lines=lines + bench_lines(scale_rs=0.5))
    body, capacitance = line_totals()
    # met5 at 25 C: rsh 0.0275 ohm/sq, dw 0.045 um, tc1 3.5e-3, tc2 -7.5e-7, ngspice's reference 27 C
    hand = 0.0275 * 700 / (2 - 2 * 0.045) * (1 + 3.5e-3 * (25 - 27) - 7.5e-7 * (25 - 27) ** 2)
    assert dc_rows[0]["dense_ohm"] == pytest.approx(hand, rel=1e-3, abs=0)
    assert dc_rows[0]["dense_ff"] == pytest.approx(capacitance * 1e15, rel=1e-9, abs=0)
    assert dc_rows[0]["capacitance_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert dc_rows[1]["resistance_err_pct"] == pytest.approx(dc_rows[0]["resistance_err_pct"] / 2 - 50, abs=0.05)
    summary = bench_figures.dc_figures(dc_rows)
    assert summary["met5_dc_resistance_err_abs_pct"] == pytest.approx(abs(dc_rows[1]["resistance_err_pct"]))


def test_dc_figures_pick_the_worst_in_both_orders():
    rows = [{"layer": "met5", "line": "a", "resistance_err_pct": -7.0, "capacitance_err_pct": 1.0},
            {"layer": "met5", "line": "b", "resistance_err_pct": 3.0, "capacitance_err_pct": -2.0}]
    for order in (rows, rows[::-1]):
        summary = bench_figures.dc_figures(order)
        assert summary["met5_dc_resistance_err_abs_pct"] == 7.0
        assert summary["met5_dc_capacitance_err_abs_pct"] == 2.0


def test_a_short_window_grows_until_the_dense_copy_settles(setup, monkeypatch):
    monkeypatch.setitem(bench_deck.WINDOWS, pins.short_name(DRIVER), bench_deck.Windows((("tt", 2e-10),)))
    results, _ = bench_session.run(BENCH, setup, bench_lines())
    assert [result.stop for result in results] == pytest.approx([8e-10, 8e-10], rel=1e-9, abs=0)
    monkeypatch.undo()
    reference, _ = bench_session.run(BENCH, setup, bench_lines())
    for short, normal in zip(results, reference):
        assert short.copies["dense"].delay == pytest.approx(normal.copies["dense"].delay, abs=0.2e-12)


def test_lines_of_two_layers_never_share_a_dense_net(setup):
    met4 = {"line": geometry.Line("met4", 700, 0.5), "dense": CASES / "met4_l700_w0p5_line.spice",
            "model_text": hand_model("model_net")}
    with pytest.raises(bench_deck.TimingError, match="resistor model"):
        bench_deck.build_deck(BENCH, setup, bench_lines() + [met4], [4e-9, 4e-9])
    assert timing.topology(met4) != timing.topology(bench_lines()[0])


def test_pad_paths_build_their_decks(setup, tmp_path):
    from ciwirefit.cells import gpiov2

    paths = gpiov2.build(tmp_path / "gpiov2")
    cells = tmp_path / "cells.spice"
    cells.write_text(setup.netlist.read_text() + paths["bench"].read_text())
    pad_setup = bench_deck.Setup(setup.corner, setup.header, cells, tmp_path / "bench", setup.thresholds, setup.vdd)
    driver = bench_deck.Bench(pins.PAD, ((LOAD, PIN),))
    deck = bench_deck.build_deck(driver, pad_setup, bench_lines(), [2e-9])
    assert "Xdrv_p0_dense in out_p0_dense vpwr vpwr vio vio vio 0 0 0 0 vio gpiov2_in_block" in deck
    assert f"alter @vin[pwl] = [ 0 0 {bench_deck.START_S:.6g} 0" in deck and f" {setup.corner.vddio:g} " in deck
    assert "tran 1p 2e-09 0 5e-12" in deck
    load = bench_deck.Bench(DRIVER, ((pins.PAD, "OUT"),))
    deck = bench_deck.build_deck(load, pad_setup, bench_lines(), [2e-9])
    assert "Xload_p0_model ld_p0_model vpwr vpwr vio vio vio 0 0 0 0 vio gpiov2_out_block" in deck


# the gated copies of the CI sample

def test_ci_sample_runs_the_gated_copies_and_the_whole_set_all_four():
    assert timing.copies_for("ci") == ("dense", "model")
    assert timing.copies_for("all") == bench_deck.COPIES
    assert timing.copies_for("ci", "long") == timing.copies_for("all", "long") == bench_deck.COPIES


def test_deck_with_the_gated_copies_only(setup):
    bench = bench_deck.Bench(DRIVER, ((LOAD, PIN),), bench_deck.GATED_COPIES)
    deck = bench_deck.build_deck(bench, setup, bench_lines(), [4e-9])
    for copy in ("dense", "model"):
        assert f"Xdrv_p0_{copy} " in deck and f"Xload_p0_{copy} " in deck and f"_p0_{copy}_arrive when" in deck
    for copy in ("lumped", "nowire"):
        assert f"_{copy}" not in deck
    assert "cwire_p0_lumped" not in deck.lower()


def test_figures_without_lumped_and_nowire_keep_the_gated_ones():
    four = fake_results([101e-12, 108e-12])
    two = fake_results([101e-12, 108e-12])
    for result in two:
        del result.copies["lumped"], result.copies["nowire"]
    rows_four, summary_four = bench_figures.figures(four, 5, 2)
    rows_two, summary_two = bench_figures.figures(two, 5, 2)
    assert all(row["lumped_delay_err_pct"] is None and row["wire_share_pct"] is None for row in rows_two)
    assert not [name for name in summary_two if "lumped" in name or "wire_share" in name]
    assert summary_two == {name: value for name, value in summary_four.items()
                           if "lumped" not in name and "wire_share" not in name}


# the bare line as the reference

def test_bare_net_is_read_and_renamed(tmp_path):
    text = LINE.read_text().replace(".subckt line", ".subckt bare").replace(".ends line", ".ends bare")
    bare = tmp_path / "bare.spice"
    bare.write_text(text)
    read, body = nets.read_line_net(bare)
    assert nets.net_shape(body) == nets.net_shape(nets.read_line_net(LINE)[1])
    renamed = bench_deck.rename_subckt(read, "dense_net")
    assert ".subckt dense_net p1 p2 sub" in renamed and ".ends dense_net" in renamed
    assert "bare" not in renamed.split("*", 1)[0]


def test_line_inputs_take_the_bare_net(setup, tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    lines = timing.line_inputs(setup, ["met5"], "ci")
    assert [line["dense"].name for line in lines] == ["bare.spice"] * len(geometry.ci_sample("met5"))


def test_model_capacitance_holds_the_end_correction():
    # 4 Cox in the two sections and one end correction at each end
    text = twopi.subckt("model_net", {"Rs": 1.0, "Cox": 5e-15}, end=0.7e-15)
    assert nets.model_capacitance(text) == pytest.approx(4 * 5e-15 + 2 * 0.7e-15, rel=1e-12, abs=0)
    assert nets.model_capacitance(twopi.subckt("model_net", {"Rs": 1.0, "Cox": 5e-15})) == \
        pytest.approx(20e-15, rel=1e-12, abs=0)


# every load pin of a driver in one session

def test_one_session_holds_two_load_pins_and_reports_each_apart(setup, tmp_path):
    both = bench_deck.Bench(DRIVER, ((LOAD, PIN), OTHER), bench_deck.GATED_COPIES)
    session = bench_deck.Setup(setup.corner, setup.header, setup.netlist, tmp_path / "both", setup.thresholds, setup.vdd)
    results, _ = bench_session.run(both, session, bench_lines())
    assert [deck.name for deck in (tmp_path / "both").glob("*.sp")] == ["heldout_buf_8_mux2_1_A0_a21oi_2_A1.0.sp"]
    delays = {}
    for number, pin in enumerate(both.pins):
        single = bench_deck.Setup(setup.corner, setup.header, setup.netlist, tmp_path / f"p{number}", setup.thresholds,
                              setup.vdd)
        alone_results, _ = bench_session.run(bench_deck.Bench(DRIVER, (pin,), bench_deck.GATED_COPIES), single, bench_lines())
        mine = [result for result in results if result.pin == pin]
        assert [result.edge for result in mine] == [result.edge for result in alone_results] == list(pins.EDGES)
        for together, apart in zip(mine, alone_results):
            for copy in bench_deck.GATED_COPIES:
                assert together.copies[copy].delay == pytest.approx(apart.copies[copy].delay, abs=0.1e-12)
                assert together.copies[copy].slew == pytest.approx(apart.copies[copy].slew, abs=0.1e-12)
        delays[pin] = mine[0].copies["dense"].delay
    # the two loads differ, so neither pin's figures are the other's
    assert abs(delays[(LOAD, PIN)] - delays[OTHER]) > 1e-12


def pin_results(pin, model_delays):
    results = fake_results(model_delays)
    for result in results:
        result.pin = pin
    return results


def test_each_load_pin_takes_its_own_worst_in_both_orders():
    first = pin_results((LOAD, PIN), [101e-12, 108e-12])
    second = pin_results(OTHER, [103e-12, 102e-12])
    for pins in (((LOAD, PIN), OTHER), (OTHER, (LOAD, PIN))):
        for results in (first + second, second + first):
            rows, summary = bench_figures.pin_figures(results, pins, set(), 5, 2)
            # the bound is 5% of the 100 ps dense delay: 8 ps is 1.6 of it, 3 ps is 0.6
            assert summary["mux2_1_A0_delay_rise_of_bound"] == pytest.approx(1.6)
            assert summary["mux2_1_A0_met5_delay_rise_err_ps"] == pytest.approx(8.0)
            assert summary["a21oi_2_A1_delay_rise_of_bound"] == pytest.approx(0.6)
            assert summary["a21oi_2_A1_met5_delay_rise_err_ps"] == pytest.approx(3.0)
            assert {(row["load"], row["pin"]) for row in rows} == {(LOAD, PIN), OTHER}


def test_a_load_pin_without_results_fails():
    with pytest.raises(bench_deck.TimingError, match="no results for load sky130_fd_sc_hd__a21oi_2 pin A1"):
        bench_figures.pin_figures(pin_results((LOAD, PIN), [101e-12]), ((LOAD, PIN), OTHER), set(), 5, 2)


def test_a_withdrawn_line_stays_out_of_its_pins_gated_figures():
    results = pin_results((LOAD, PIN), [101e-12, 108e-12])
    _, summary = bench_figures.pin_figures(results, ((LOAD, PIN),), {"met5_l151_w2"}, 5, 2)
    assert summary["mux2_1_A0_delay_rise_of_bound"] == pytest.approx(0.2)
    assert summary["mux2_1_A0_withdrawn_met5_delay_rise_of_bound"] == pytest.approx(1.6)


def test_copies_left_out_are_printed_as_not_run():
    results = pin_results((LOAD, PIN), [101e-12])
    for result in results:
        del result.copies["lumped"], result.copies["nowire"]
    rows, summary = bench_figures.pin_figures(results, ((LOAD, PIN),), set(), 5, 2)
    text = bench_figures.printout(rows, [], summary, bench_deck.GATED_COPIES)
    assert text.splitlines()[0] == "# copies not run: lumped, nowire (this set runs dense, model only)"
    for line in text.splitlines()[1:3]:
        assert line.endswith("lumped C not run, wire share not run")
    figures = [line for line in text.splitlines() if not line.startswith("#")]
    assert figures and not [line for line in figures if "lumped" in line or "wire_share" in line]


def test_all_four_copies_print_their_numbers():
    rows, summary = bench_figures.pin_figures(pin_results((LOAD, PIN), [101e-12]), ((LOAD, PIN),), set(), 5, 2)
    text = bench_figures.printout(rows, [], summary, bench_deck.COPIES)
    assert "not run" not in text
    assert "mux2_1_A0_met5_lumped_delay_rise_err_pct = 0" in text
    assert "wire 50.00 ps (50.0% of the path)" in text


def test_the_session_limit_follows_the_work_it_holds():
    assert bench_deck.session_limit(36, 7, 4) > bench_deck.session_limit(8, 7, 2) > bench_deck.session_limit(1, 1, 1)
    assert bench_deck.session_limit(2, 1, 1) - bench_deck.session_limit(1, 1, 1) == bench_deck.SESSION_PER_RUN_S


def test_the_bench_runs_one_session_per_layer_and_load_pin(setup, tmp_path, monkeypatch):
    met4 = {"line": geometry.Line("met4", 700, 0.5), "dense": CASES / "met4_l700_w0p5_line.spice",
            "model_text": hand_model("model_net"), "withdrawn": False}
    met5 = dict(bench_lines()[0], withdrawn=False)
    monkeypatch.setattr(timing, "line_inputs", lambda setup, layers, which, kind="heldout": [met5, met4])
    calls = []

    def fake_run(bench, session, group, group_dc):
        calls.append((bench.pins, bench.copies, tuple(line["line"].layer for line in group), len(group_dc)))
        results = []
        for pin in bench.pins:
            for line in group:
                for result in fake_results([101e-12]):
                    result.line, result.pin = line["line"], pin
                    results.append(result)
        dc_rows = [{"layer": line["line"].layer, "line": line["line"].name, "dense_ohm": 1.0, "model_ohm": 1.0,
                    "resistance_err_pct": 0.0, "dense_ff": 1.0, "model_ff": 1.0, "capacitance_err_pct": 0.0}
                   for line in group_dc]
        return results, dc_rows

    monkeypatch.setattr(timing, "run", fake_run)
    # the OpenSTA part has tests of its own in tests/test_sta.py
    monkeypatch.setattr(timing, "sta_figures", lambda *arguments: ([], {}, []))
    session = bench_deck.Setup(setup.corner, setup.header, setup.netlist, tmp_path, setup.thresholds, setup.vdd)
    rows, summary, text = timing.bench(DRIVER, ["met4", "met5"], "ci", session, dc=True)
    # the DC copies run once per layer, in the first load pin's session
    assert calls == [((key,), bench_deck.GATED_COPIES, (layer,), 2 if key == next(iter(pins.LOADS)) else 0)
                     for layer in ("met5", "met4") for key in pins.LOADS]
    assert summary["met4_dc_resistance_err_abs_pct"] == 0.0 and summary["met5_dc_capacitance_err_abs_pct"] == 0.0
    for load, pin in pins.LOADS:
        assert f"{bench_deck.pin_name(load, pin)}_delay_rise_of_bound" in summary
    assert (tmp_path / "heldout_buf_8.csv").is_file()


# long lines: chained models, their own dense nets and longer windows

def test_a_chain_is_read_through_its_pieces():
    text = emit.model_text("met5", 2400.0, 10.0, "tt", name="model_net")
    count, _, values, end, _ = line_model.Model.read("met5", "tt").elements(2400.0, 10.0)
    found = {name: (kind, value) for kind, name, _, value in nets.model_elements(text)}
    assert count == 3
    assert found["x3.rs2"] == ("r", pytest.approx(values["Rs"], rel=1e-8))
    assert found["cjoint2"] == ("c", pytest.approx(end, rel=1e-8))
    assert not [name for name in found if name.startswith("x4.")]
    assert nets.model_capacitance(text) == pytest.approx(line_model.Model.read("met5", "tt").total_capacitance(2400.0, 10.0),
                                                           rel=1e-8)
    steps = bench_deck.alter_lines("xwire_p0", None, text)
    assert f"alter @r.xwire_p0_model.x3.rs2[resistance] = {values['Rs']:.9e}" in steps
    assert f"alter @c.xwire_p0_model.cjoint1[capacitance] = {end:.9e}" in steps


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".subckt model_net_piece", ".subckt other_piece"),
    lambda text: text.rstrip("\n").rsplit("\n", 1)[0] + "\n",
    lambda text: text.replace("Cjoint1 c1 sub ", "Cjoint1 c1 sub x"),
    lambda text: text.replace("Cjoint1 c1 sub", ".param a=1\nCjoint1 c1 sub"),
    lambda text: "Rstray p1 p2 1\n" + text,
])
def test_a_garbled_chain_fails(change):
    text = emit.model_text("met4", 1600.0, 0.5, "tt", name="model_net")
    nets.model_elements(text)
    with pytest.raises(nets.NetError, match="two-Pi model"):
        nets.model_elements(change(text))


def test_the_long_ci_sample_times_two_pins_behind_the_sc_hd_drivers():
    assert timing.pins_for("long", "ci") == bench_deck.LONG_CI_PINS == (("sky130_fd_sc_hd__mux2_1", "A0"),
                                                                     ("sky130_fd_sc_hd__a21oi_2", "A1"))
    assert timing.pins_for("long", "all") == timing.pins_for("heldout", "ci") == tuple(pins.LOADS)
    assert timing.drivers_for("long", "ci") == tuple(driver for driver in pins.DRIVERS if driver != pins.PAD)
    assert timing.drivers_for("long", "all") == timing.drivers_for("heldout", "ci") == tuple(pins.DRIVERS)
    assert bench_deck.Bench(DRIVER, kind="long").name == "long_buf_8"


def test_a_part_names_its_bench_and_an_empty_part_is_refused(setup):
    assert bench_deck.Bench(DRIVER, part="pad").name == "heldout_buf_8_out"
    assert bench_deck.Bench(DRIVER, kind="long", part="mux2_1").name == "long_buf_8_mux2_1"
    assert bench_deck.Bench(DRIVER).name == "heldout_buf_8"
    assert bench_deck.part_of((pins.PAD, "OUT")) == "pad" and bench_deck.part_of((LOAD, PIN)) == "mux2_1"
    with pytest.raises(bench_deck.TimingError, match="ci set of long-line benches times no load pin of part pad"):
        timing.bench(DRIVER, ["met5"], "ci", setup, kind="long", part="pad")


def test_every_driver_has_a_longer_long_window_at_every_corner():
    for name in pins.DRIVERS:
        windows = bench_deck.WINDOWS[pins.short_name(name)]
        long, short = dict(windows.long), dict(windows.first)
        assert set(long) == set(short) == set(kit.load_corners()), name
        for corner in long:
            assert long[corner] > short[corner], (name, corner)
            assert bench_deck.Bench(name, kind="long").first_window(kit.corner(corner)) == long[corner]
            assert bench_deck.Bench(name).first_window(kit.corner(corner)) == short[corner]


@pytest.mark.parametrize("share, grows", [(0.7499, False), (0.7501, True)])
def test_a_window_grows_just_past_three_quarters_settled(setup, tmp_path, monkeypatch, share, grows):
    bench = bench_deck.Bench(DRIVER, ((LOAD, PIN),), bench_deck.GATED_COPIES, "long")
    first = bench.first_window(setup.corner)

    # the last slew threshold is crossed at a share of the first window, and every earlier one 10 ps before
    def crossing(name):
        edge = re.match(r"m\d+([rf])_", name).group(1)
        last = name.endswith("_upper" if edge == "r" else "_lower")
        return share * first - (0 if last else 10e-12)

    def session(deck, log, limit):
        names = re.findall(r"^meas tran (\S+) when", Path(deck).read_text(), re.M)
        return "\n".join(f"{name} = {crossing(name):.12g}" for name in names)

    monkeypatch.setattr(bench_session, "run_ngspice", session)
    results, _ = bench_session.run(bench, replace(setup, workdir=tmp_path), bench_lines())
    assert [result.stop for result in results] == pytest.approx([first * (4 if grows else 1)] * 2)
    assert len(list(tmp_path.glob("*.sp"))) == (2 if grows else 1)


def test_the_long_bench_times_its_pins_and_compares_its_own_lines_at_dc(setup, tmp_path, monkeypatch):
    chosen = []

    def inputs(setup, layers, which, kind="heldout"):
        chosen.append((which, kind))
        return [dict(bench_lines()[0], withdrawn=False)]

    calls = []

    def fake_run(bench, session, group, group_dc):
        calls.append((bench.name, bench.pins, bench.kind, len(group_dc)))
        results = []
        for result in fake_results([101e-12]):
            result.pin = bench.pins[0]
            results.append(result)
        return results, [{"layer": "met5", "line": line["line"].name, "dense_ohm": 1.0, "model_ohm": 1.0,
                          "resistance_err_pct": 0.0, "dense_ff": 1.0, "model_ff": 1.0, "capacitance_err_pct": 0.0}
                         for line in group_dc]

    monkeypatch.setattr(timing, "line_inputs", inputs)
    monkeypatch.setattr(timing, "run", fake_run)
    # the OpenSTA part has tests of its own in tests/test_sta.py
    monkeypatch.setattr(timing, "sta_figures", lambda *arguments: ([], {}, []))
    rows, summary, text = timing.bench(DRIVER, ["met5"], "ci", replace(setup, workdir=tmp_path), dc=True, kind="long")
    # no minimum-width training line joins the long DC rows
    assert chosen == [("ci", "long")]
    assert calls == [("long_buf_8", (pin,), "long", 1 if pin == bench_deck.LONG_CI_PINS[0] else 0)
                     for pin in bench_deck.LONG_CI_PINS]
    assert sorted(name for name in summary if name.endswith("_of_bound") and "met5" not in name) == sorted(
        f"{bench_deck.pin_name(load, pin)}_{what}_{edge}_of_bound" for load, pin in bench_deck.LONG_CI_PINS
        for what in ("delay", "slew") for edge in pins.EDGES)
    assert "met5_dc_resistance_err_abs_pct" in summary
    assert (tmp_path / "long_buf_8.csv").is_file() and (tmp_path / "long_buf_8.dc.txt").is_file()
    with pytest.raises(bench_deck.TimingError, match="no line set"):
        timing.bench(DRIVER, ["met5"], "ci", replace(setup, workdir=tmp_path), kind="longer")


# The longest lines, drawn alone and extracted by Magic at tt as the build does. The benches below run
# buf_8 into mux2_1 A0 from the kit's schematic cell netlist (libs.ref/sky130_fd_sc_hd/spice, the setup
# fixture), not the extracted cells of the signoff benches; buf_8 gives the sharpest edge of the drivers.
LONGEST = max(geometry.LONG_LENGTHS)


@pytest.fixture(scope="module")
def longest(tmp_path_factory):
    folder = tmp_path_factory.mktemp("long")
    corner = kit.corner("tt")
    found = {}
    for layer, widths in sorted(geometry.LONG_WIDTHS.items()):
        for width in widths:
            line = geometry.Line(layer, LONGEST, width)
            gds = draw.draw_bare(line, folder / line.name / "bare.gds")
            found[line] = extract.extract(gds, "bare", corner, folder / line.name / "extract")
    return folder, found


def long_inputs(longest, layer, count):
    folder, extractions = longest
    lines = []
    for line, extraction in extractions.items():
        if line.layer == layer:
            target = folder / str(count) / line.name
            densify.densify_bare(line, extraction, kit.magic_style(kit.corner("tt")), target, count)
            lines.append({"line": line, "dense": target / "bare.spice",
                          "model_text": emit.model_text(layer, line.length, line.width, "tt", name="model_net")})
    return lines


@pytest.mark.parametrize("layer", sorted(geometry.LONG_WIDTHS))
def test_doubling_the_sections_of_the_longest_lines_moves_no_delay(setup, longest, tmp_path, layer):
    bench = bench_deck.Bench(DRIVER, ((LOAD, PIN),), bench_deck.GATED_COPIES, "long")
    found = {}
    for count in (densify.sections(LONGEST), 2 * densify.sections(LONGEST)):
        # both widths in one session, so the second line's chain is set by alter alone
        found[count], _ = bench_session.run(bench, replace(setup, workdir=tmp_path / str(count)),
                                     long_inputs(longest, layer, count))
    coarse, fine = found.values()
    assert len(coarse) == len(fine) == 2 * len(geometry.LONG_WIDTHS[layer])
    for first, second in zip(coarse, fine):
        assert (first.line, first.edge) == (second.line, second.edge)
        moved = abs(first.copies["dense"].delay - second.copies["dense"].delay)
        assert moved < 0.1e-12, f"{first.line.name} {first.edge}: {moved * 1e12:.4f} ps"
    rows, _ = bench_figures.figures(coarse, 5, 2)
    for row in rows:
        assert row["model_delay_of_bound"] < 1.0 and row["model_slew_of_bound"] < 1.0, row


def test_a_long_line_whose_first_window_is_too_short_grows(setup, longest, tmp_path, monkeypatch):
    lines = [line for line in long_inputs(longest, "met4", densify.sections(LONGEST)) if line["line"].width == 0.5]
    bench = bench_deck.Bench(DRIVER, ((LOAD, PIN),), bench_deck.GATED_COPIES, "long")
    normal, _ = bench_session.run(bench, replace(setup, workdir=tmp_path / "normal"), lines)
    assert [result.stop for result in normal] == [bench.first_window(setup.corner)] * 2

    # half the settling of the dense copy: the first run is too short and the second, four times longer, settles
    short = max(result.copies["dense"].last for result in normal) / 2
    windows = bench_deck.WINDOWS[pins.short_name(DRIVER)]
    monkeypatch.setitem(bench_deck.WINDOWS, pins.short_name(DRIVER), replace(windows, long=(("tt", short),)))
    grown, _ = bench_session.run(bench, replace(setup, workdir=tmp_path / "short"), lines)
    assert [result.stop for result in grown] == pytest.approx([4 * short] * 2)
    assert sorted(path.name for path in (tmp_path / "short").glob("*.sp")) == [
        "long_buf_8_mux2_1_A0.0.sp", "long_buf_8_mux2_1_A0.1.sp"]
    for first, second in zip(grown, normal):
        for copy in bench_deck.GATED_COPIES:
            assert first.copies[copy].delay == pytest.approx(second.copies[copy].delay, abs=0.2e-12)
            assert first.copies[copy].slew == pytest.approx(second.copies[copy].slew, abs=0.2e-12)


def test_only_the_long_dlygate_bench_ends_a21oi_2_on_a_load(setup, monkeypatch):
    aoi = ("sky130_fd_sc_hd__a21oi_2", "A1")
    assert bench_deck.Bench("sky130_fd_sc_hd__dlygate4sd3_1", (aoi,), kind="long").output_load(aoi) == 0.45e-12
    assert bench_deck.Bench("sky130_fd_sc_hd__dlygate4sd3_1", (aoi,), kind="heldout").output_load(aoi) == 0.0
    assert bench_deck.Bench(DRIVER, (aoi,), kind="long").output_load(aoi) == 0.0
    assert bench_deck.Bench("sky130_fd_sc_hd__dlygate4sd3_1", ((LOAD, PIN),), kind="long").output_load((LOAD, PIN)) == 0.0
    deck = bench_deck.build_deck(bench_deck.Bench(DRIVER, (aoi,), kind="long"), setup, bench_lines(), [4e-9])
    assert "Cout_" not in deck
    monkeypatch.setitem(bench_deck.LONG_OUTPUT_LOADS, (DRIVER, aoi), 0.45e-12)
    deck = bench_deck.build_deck(bench_deck.Bench(DRIVER, (aoi,), kind="long"), setup, bench_lines(), [4e-9])
    for copy in bench_deck.COPIES:
        assert f"Cout_p0_{copy} nc_p0_{copy} 0 4.5e-13" in deck.splitlines()
    # a21oi_2 inverts, so its output is read falling on the rising input edge, at the output threshold
    assert "meas tran m0r_p0_dense_out when v(nc_p0_dense)=0.9 fall=1" in deck.splitlines()
    assert "meas tran m0f_p0_model_out when v(nc_p0_model)=0.9 rise=1" in deck.splitlines()
    assert "_p0_lumped_out" not in deck


def test_a_session_saves_every_node_that_it_reads_and_no_other(setup):
    aoi = ("sky130_fd_sc_hd__a21oi_2", "A1")
    deck = bench_deck.build_deck(bench_deck.Bench(DRIVER, (aoi, (LOAD, PIN)), bench_deck.GATED_COPIES), setup, bench_lines(),
                             [4e-9], dc_lines=bench_lines())
    saves = [line for line in deck.splitlines() if line.startswith("save ")]
    assert len(saves) == 1
    read = {node for line in deck.splitlines() if line.startswith(("meas ", "let "))
            for node in re.findall(r"\bv\((\w+)\)", line)}
    assert set(saves[0].split()[1:]) == read
    assert {"dcd", "dcm", "ld_p0_dense", "nc_p1_model"} <= read
    control = deck.split(".control", 1)[1]
    assert control.index("save ") < control.index("op") < control.index("tran ")


def test_one_session_of_two_chains_whose_pieces_differ_defines_each_subcircuit_once(setup):
    # 2300 and 2300.005 um share a topology, so one session holds both: the first line's chain is defined and
    # the second line's piece values come in by alter
    lines = [{"line": geometry.Line("met4", length, 0.5), "dense": LINE,
              "model_text": emit.model_text("met4", length, 0.5, "tt", name="model_net")} for length in (2300.0, 2300.005)]
    deck = bench_deck.build_deck(bench_deck.Bench(DRIVER, ((LOAD, PIN),), bench_deck.GATED_COPIES), setup, lines, [4e-9, 4e-9])
    names = [line.split()[1].lower() for line in deck.splitlines() if line.lower().startswith(".subckt")]
    assert sorted(names) == ["dense_net", "model_net", "model_net_piece"]
    second = deck.split("echo @@line 1 ")[1]
    for length, text in ((2300.0, deck.split("echo @@line 1 ")[0].split("echo @@line 0 ")[1]), (2300.005, second)):
        _, _, values, _, _ = line_model.Model.read("met4", "tt").elements(length, 0.5)
        assert f"alter @r.xwire_p0_model.x2.rs1[resistance] = {values['Rs']:.9e}" in text
    assert line_model.Model.read("met4", "tt").elements(2300.0, 0.5)[2]["Rs"] != line_model.Model.read("met4", "tt").elements(2300.005, 0.5)[2]["Rs"]


def test_a_listed_set_times_every_driver_and_pin_in_four_copies(setup, tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("met4 350 1.2\n")
    chosen = linesets.read_lines(path)
    for kind in bench_deck.KINDS:
        assert timing.copies_for(chosen, kind) == bench_deck.COPIES
        assert timing.pins_for(kind, chosen) == tuple(pins.LOADS)
        assert timing.drivers_for(kind, chosen) == tuple(pins.DRIVERS)
    with pytest.raises(bench_deck.TimingError, match="the short set has no line for the long-line benches on met4"):
        timing.bench(DRIVER, ["met4"], chosen, replace(setup, workdir=tmp_path), kind="long")
