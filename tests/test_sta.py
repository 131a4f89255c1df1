import pytest
from liberty.parser import parse_liberty

from ciwirefit.bench import deck, figures as bench_figures, paths as bench_paths, session as bench_session
from ciwirefit.cells import padlib, pathcell_library
from ciwirefit.kits import kit, pins
from ciwirefit.line import emit, geometry
from ciwirefit.sta import paths as sta, session as sta_session, spef

BUF = "sky130_fd_sc_hd__buf_8"
MUX = "sky130_fd_sc_hd__mux2_1"
AOI = "sky130_fd_sc_hd__a21oi_2"
LIBERTY = pathcell_library.sample_path()


def lumped(capacitance, resistance=1.0):
    """A net of one resistor and one capacitor at the load end."""
    return spef.Network([("r1", "p1", "p2", resistance)], [("c1", "p2", capacitance)])


def one_path(load=MUX, pin="A0", capacitance=50e-15, key="p0", output_load=0.0, line="met5_l700_w2"):
    return sta.TimedPath(key, BUF, load, pin, line, lumped(capacitance), lumped(capacitance), output_load)


def cell_table(cell, pin, edge):
    """The (slews, loads, values) of a cell's first timing group from pin, in ns and pF."""
    library = parse_liberty(LIBERTY.read_text())
    templates = {group.args[0]: (list(group.get_array("index_1")[0]), list(group.get_array("index_2")[0]))
                 for group in library.get_groups("lu_table_template")}
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    output = next(item for item in group.get_groups("pin") if str(item["direction"]) == "output")
    arc = next(item for item in output.get_groups("timing") if str(item["related_pin"]).strip('"') == pin)
    table = arc.get_group(f"cell_{edge}")
    slews, loads = templates[table.args[0]]
    return slews, loads, [list(row) for row in table.get_array("values")]


# places on an index

INDEX = [0.01, 0.06, 0.5, 3.0]


@pytest.mark.parametrize("value, place", [
    (0.06, ("at", 1)), (0.06 * (1 + 1e-7), ("at", 1)), (0.06 * (1 + 1e-5), ("in", 1)), (0.005, ("below", 0)),
    (3.0, ("at", 3)), (2.999, ("in", 2)), (3.001, ("above", 3)), (1.0, ("in", 2)),
])
def test_places_on_an_index(value, place):
    assert sta.axis_place(value, INDEX) == place


@pytest.mark.parametrize("index", [[0.1], [0.1, 0.1], [0.2, 0.1], []])
def test_an_index_that_does_not_rise_fails(index):
    with pytest.raises(sta.StaError, match="rising points"):
        sta.axis_place(0.1, index)


def test_place_text_names_the_last_interval():
    assert sta.place_text(("in", 2), INDEX) == "0.5-3 (last)"
    assert sta.place_text(("in", 1), INDEX) == "0.06-0.5"
    assert sta.place_text(("at", 1), INDEX) == "on 0.06"
    assert sta.place_text(("above", 3), INDEX) == "above 3"


@pytest.mark.parametrize("slew, load, corners, expected", [
    (2.0, 0.4, [(1, 2, 3, 4)], True),
    (3.0, 0.4, [(1, 2, 3, 4)], False),          # on the last slew point
    (2.0, 0.6, [(1, 2, 3, 4)], False),          # on the last load point
    (0.4, 0.4, [(1, 2, 3, 4)], True),           # slew in the interval before the last
    (0.06, 0.4, [(1, 2, 3, 4)], False),         # on a slew point
    (2.0, 0.05, [(1, 2, 3, 4)], False),         # load in the first interval
    (3.1, 0.4, [(1, 2, 3, 4)], False),          # slew past the last point
    (0.005, 0.4, [(1, 2, 3, 4)], False),        # slew below the first point
    (2.0, 0.4, [(1, 2, 3, 3)], False),          # two corners equal
    (2.0, 0.4, [(1, 2, 3, 4), (1, 1, 3, 4)], False),  # one group of the arc with two corners equal
    (2.0, 0.4, [], False),
])
def test_last_cell(slew, load, corners, expected):
    arc = sta.Arc(slew, load, (0.5, 3.0), (0.2, 0.6), list(corners))
    assert sta.last_cell(arc, INDEX, [0.001, 0.2, 0.6]) is expected


# written files

def test_sdc_holds_the_bench_ramp_and_each_output_load():
    paths = [one_path(), one_path(key="p1", output_load=0.45e-12)]
    text = sta.sdc_text(paths)
    assert "set_input_transition 0.06 [all_inputs]" in text.splitlines()
    assert "set_load 0 [get_ports op0]" in text.splitlines()
    assert "set_load 0.45 [get_ports op1]" in text.splitlines()
    assert "set_load 450 [get_ports op1]" in sta.sdc_text(paths, capacitance_unit=1e-15).splitlines()
    with pytest.raises(sta.StaError, match="not positive"):
        sta.sdc_text(paths, slew_ps=0.0)
    with pytest.raises(sta.StaError, match="negative"):
        sta.sdc_text([one_path(output_load=-1e-15)])


def test_verilog_ties_the_side_inputs_to_the_bench_levels():
    text = sta.verilog_text([one_path(), one_path(AOI, "B1", key="p1")], LIBERTY)
    assert f"  {MUX} lp0 (.A0(wp0), .A1(1'b0), .S(1'b0), .X(op0));" in text.splitlines()
    assert f"  {AOI} lp1 (.B1(wp1), .A1(1'b0), .A2(1'b0), .Y(op1));" in text.splitlines()
    assert f"  {BUF} dp1 (.A(ip1), .X(wp1));" in text.splitlines()


def test_paths_outside_the_benches_or_with_one_key_twice_are_refused():
    with pytest.raises(sta.StaError, match="sky130_fd_sc_hd__inv_1 is no bench driver"):
        sta.check_paths([sta.TimedPath("p0", "sky130_fd_sc_hd__inv_1", MUX, "A0", "x", lumped(1e-15))])
    with pytest.raises(sta.StaError, match="sky130_fd_sc_hd__mux2_1 X is no bench load pin"):
        sta.check_paths([sta.TimedPath("p0", BUF, MUX, "X", "x", lumped(1e-15))])
    with pytest.raises(sta.StaError, match="share a key: p0"):
        sta.check_paths([one_path(), one_path()])
    with pytest.raises(sta.StaError, match="no path"):
        sta.check_paths([])


def test_each_path_is_a_net_of_its_own_in_the_spef():
    text = sta.spef_text([one_path(), one_path(key="p1", capacitance=80e-15)], "dense")
    assert "*D_NET wp0 50" in text.splitlines() and "*D_NET wp1 80" in text.splitlines()
    assert "*I dp1:X O *D sky130_fd_sc_hd__buf_8" in text.splitlines()
    with pytest.raises(sta.StaError, match="no SPEF 'lumped'"):
        sta.spef_text([one_path()], "lumped")


# OpenSTA on small nets

def test_driver_arc_in_the_last_cell_against_a_hand_interpolation(tmp_path):
    # buf_8 read at 2.9 ns and about 0.7 pF: inside the last interval of both its slew index (2.75 to 3 ns) and its
    # load index (0.65 to 0.75 pF), whose four corners all differ
    path = one_path(capacitance=0.7e-12)
    found = sta.time_paths([path], tmp_path, LIBERTY, slew_ps=2900.0)
    slews, loads, values = cell_table(BUF, "A", "rise")
    timed = found[("model", sta.GATED_CALCULATOR, "p0", "rise")]
    arc = timed.arcs["d"]
    assert arc.slew == pytest.approx(2.9, abs=1e-6)
    assert 0.65 < arc.load < 0.75 and slews[-2:] == [2.75, 3.0] and loads[-2:] == [0.65, 0.75]
    assert sta.last_cell(arc, slews, loads)
    corners = (values[-2][-2], values[-2][-1], values[-1][-2], values[-1][-1])
    assert len(set(corners)) == 4 and arc.corners == [pytest.approx(corners, abs=1e-5)]
    hand = pathcell_library.interpolate(slews, loads, values, 2.9, arc.load) * 1e-9
    # OpenSTA's arrival at the driver pin lies 0.02% from its table value through the one-ohm net
    assert timed.point("dp0/X").arrival == pytest.approx(hand, rel=1e-3, abs=0)
    # the fall table, or the lookup a point off in either axis, lies well outside that
    other = cell_table(BUF, "A", "fall")
    assert abs(pathcell_library.interpolate(*other, 2.9, arc.load) * 1e-9 / hand - 1) > 0.01
    assert abs(pathcell_library.interpolate(slews, loads, values, 2.75, arc.load) * 1e-9 / hand - 1) > 0.002
    assert abs(pathcell_library.interpolate(slews, loads, values, 2.9, 0.65) * 1e-9 / hand - 1) > 0.01
    # the load arc reads its open output on the first load point, 0 fF
    assert sta.axis_place(timed.arcs["l"].load, cell_table(MUX, "A0", "rise")[1]) == ("at", 0)


def test_an_inverting_load_times_the_other_edge_at_its_output(tmp_path):
    found = sta.time_paths([one_path(AOI, "A1")], tmp_path, LIBERTY)
    rise = found[("model", sta.GATED_CALCULATOR, "p0", "rise")]
    # buf_8 rises, so A1 rises and Y falls: the output's slew is the fall slew
    assert rise.points[-1].pin == "op0" and rise.point("lp0/Y").arrival > rise.point("lp0/A1").arrival


def test_a_swapped_sense_finds_no_path_and_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sta, "output_edge", lambda edge, positive: edge)
    with pytest.raises(sta.StaError, match="found 0 paths, not one"):
        sta.time_paths([one_path(AOI, "A1")], tmp_path, LIBERTY)


def test_an_output_load_slows_the_load_cell_as_its_table_says(tmp_path):
    bare = sta.time_paths([one_path(AOI, "A1")], tmp_path / "open", LIBERTY)
    loaded = sta.time_paths([one_path(AOI, "A1", output_load=0.45e-12)], tmp_path / "loaded", LIBERTY)
    for edge in pins.EDGES:
        key = ("model", sta.GATED_CALCULATOR, "p0", edge)
        open_arc, loaded_arc = bare[key].arcs["l"], loaded[key].arcs["l"]
        assert open_arc.load == 0.0 and loaded_arc.load == pytest.approx(0.45, abs=1e-6)
        slews, loads, values = cell_table(AOI, "A1", pins.output_edge(edge, False))
        delay = loaded[key].point("lp0/Y").arrival - loaded[key].point("lp0/A1").arrival
        hand = pathcell_library.interpolate(slews, loads, values, loaded_arc.slew, 0.45) * 1e-9
        # the first timing group of a21oi_2 A1 may not be the tied one, so hold it to a few percent
        assert delay == pytest.approx(hand, rel=0.05, abs=0)


def test_load_arc_in_the_last_cell_of_its_slew_index_against_a_hand_interpolation(tmp_path):
    # behind 22 kOhm and 0.2 pF the slew at a21oi_2 A1 lies inside the last interval of tt's slew index (6 to 7 ns)
    # on both edges, 6.42 and 6.32 ns, and its output ends on 0.45 pF, inside the last load interval
    net = spef.Network([("r1", "p1", "p2", 22e3)], [("c1", "p2", 0.2e-12)])
    path = sta.TimedPath("p0", BUF, AOI, "A1", "x", net, net, 0.45e-12)
    found = sta.time_paths([path], tmp_path, LIBERTY)
    for edge in pins.EDGES:
        timed = found[("model", sta.GATED_CALCULATOR, "p0", edge)]
        arc = timed.arcs["l"]
        slews, loads, values = cell_table(AOI, "A1", pins.output_edge(edge, False))
        assert 6.0 < arc.slew < 7.0 and slews[-2:] == [6.0, 7.0] and loads[-2:] == [0.32, 0.65]
        assert sta.last_cell(arc, slews, loads)
        delay = timed.point("lp0/Y").arrival - timed.point("lp0/A1").arrival
        hand = pathcell_library.interpolate(slews, loads, values, arc.slew, 0.45) * 1e-9
        assert delay == pytest.approx(hand, rel=1e-4, abs=0)


def test_a_net_without_resistance_is_timed_as_its_capacitance(tmp_path):
    built = spef.from_model_text((kit.ROOT / "tests" / "cases" / "spef" / "shorted_ends.sp").read_text())
    paths = [sta.TimedPath("p0", BUF, MUX, "A0", "x", built), sta.TimedPath("p1", BUF, MUX, "A0", "y", lumped(4e-14, 1e-3))]
    found = sta.time_paths(paths, tmp_path, LIBERTY)
    for edge in pins.EDGES:
        shorted = found[("model", sta.GATED_CALCULATOR, "p0", edge)]
        assert shorted.point("lp0/A0").arrival == shorted.point("dp0/X").arrival
        plain = found[("model", sta.GATED_CALCULATOR, "p1", edge)]
        assert shorted.arrival == pytest.approx(plain.arrival, rel=0, abs=1e-15)


def test_a_missing_liberty_or_calculator_fails(tmp_path):
    with pytest.raises(sta.StaError, match="Liberty missing"):
        sta.time_paths([one_path()], tmp_path, tmp_path / "none.lib")
    with pytest.raises(sta.StaError, match="no delay calculator 'dmp_ceff_two_pole'"):
        sta.time_paths([one_path()], tmp_path, LIBERTY, calculators=("dmp_ceff_two_pole",))


# reading OpenSTA's output

GOOD_DCALC = """Library: ciwirefit_pathcells_tt
Cell: sky130_fd_sc_hd__buf_8
A ^ -> X ^
Pi model C2=0.03348 Rpi=0.11422 C1=0.15451, Ceff=0.17634
------- input_net_transition = 0.060000
|       total_output_net_capacitance = 0.176341
|        0.160000     0.320000
v      --------------------
0.060000 | 0.227590     0.375440
0.120000 | 0.248000     0.396080
Table value = 0.242690
Delay = 0.242690

------- input_net_transition = 0.060000
|       total_output_net_capacitance = 0.176341
|        0.160000     0.320000
v      --------------------
0.060000 | 0.222690     0.432720
0.120000 | 0.222710     0.432900
Table value = 0.244140
Slew = 0.244140
"""


def test_dcalc_reads_the_lookup_and_its_bracket():
    arc = sta.read_dcalc(GOOD_DCALC.splitlines(), "A", "rise", "here")
    assert (arc.slew, arc.load, arc.slews, arc.loads) == (0.06, 0.176341, (0.06, 0.12), (0.16, 0.32))
    assert arc.corners == [(0.22759, 0.37544, 0.248, 0.39608)]
    with pytest.raises(sta.StaError, match="no fall delay lookup from A"):
        sta.read_dcalc(GOOD_DCALC.splitlines(), "A", "fall", "here")


def test_a_garbled_dcalc_fails():
    garbled = GOOD_DCALC.replace("0.060000 | 0.227590     0.375440", "0.060000 | 0.227590")
    with pytest.raises(sta.StaError, match="cannot read a report_dcalc lookup"):
        sta.read_dcalc(garbled.splitlines(), "A", "rise", "here")


def good_output(path):
    out = ["ANNOTATION model", "Found 0 unannotated drivers.", "Found 0 partially unannotated drivers."]
    for edge in pins.EDGES:
        out += [f"PATH model dmp_ceff_elmore {path.key} {edge} 1",
                f"POINT i{path.key} 0.000000 60.000000 60.000000",
                f"POINT d{path.key}/X 100.000000 80.000000 70.000000",
                f"POINT l{path.key}/A0 110.000000 85.000000 75.000000",
                f"POINT l{path.key}/X 250.000000 30.000000 40.000000",
                f"POINT o{path.key} 250.000000 30.000000 40.000000"]
    return "\n".join(out + ["TIME_PATHS DONE"]) + "\n"


def parse(text, path):
    return sta.parse(text, [path], ("model",), ("dmp_ceff_elmore",), False, "here",
                     {path.key: {"rise": "rise", "fall": "fall"}})


def test_the_path_parser_reads_a_good_report():
    path = one_path()
    found = parse(good_output(path), path)
    timed = found[("model", "dmp_ceff_elmore", "p0", "fall")]
    assert timed.arrival == pytest.approx(250e-12)
    assert timed.point("lp0/A0").slew == pytest.approx(75e-12)
    assert found[("model", "dmp_ceff_elmore", "p0", "rise")].point("lp0/A0").slew == pytest.approx(85e-12)


def test_only_a_tolerated_warning_passes_in_full():
    path = one_path()
    warning = "Warning 1171: /kit/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib line 33, default_fanout_load is 0.0."
    text = warning + "\n" + good_output(path)
    found = sta.parse(text, [path], ("model",), ("dmp_ceff_elmore",), False, "here",
                      {path.key: {"rise": "rise", "fall": "fall"}}, tolerated=sta_session.KIT_WARNINGS)
    assert found[("model", "dmp_ceff_elmore", "p0", "rise")].arrival == pytest.approx(250e-12)
    for other in (warning.replace("0.0.", "0.5."), warning.replace("gpiov2", "sc_hd"), warning + " more"):
        with pytest.raises(sta.StaError, match="Warning 1171"):
            sta.parse(other + "\n" + good_output(path), [path], ("model",), ("dmp_ceff_elmore",), False, "here",
                      {path.key: {"rise": "rise", "fall": "fall"}}, tolerated=sta_session.KIT_WARNINGS)
    with pytest.raises(sta.StaError, match="Warning 1171"):
        parse(text, path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("TIME_PATHS DONE\n", ""), "stopped before the end"),
    (lambda text: text.replace("POINT op0 250.000000 30.000000 40.000000", "POINT op0 250.0 thirty 40.0"),
     "cannot read OpenSTA's line"),
    (lambda text: text.replace("p0 fall 1\n", "p0 fall 0\n"), "found 0 paths"),
    (lambda text: text.replace("PATH model dmp_ceff_elmore p0 fall 1", "PATH model dmp_ceff_elmore p9 fall 1"),
     "no report for model dmp_ceff_elmore p0 fall"),
    (lambda text: text.replace("Found 0 unannotated drivers.", "Found 1 unannotated drivers.\n dp0/X"),
     "leaves driver pin dp0/X unannotated"),
    (lambda text: text.replace("ANNOTATION model\n", ""), "no annotation report"),
    (lambda text: "Warning: something odd\n" + text, "Warning: something odd"),
    (lambda text: text.replace("POINT op0 250.000000 30.000000 40.000000\n", ""), "ends at lp0/X, not op0"),
])
def test_a_garbled_or_failing_report_fails(change, message):
    path = one_path()
    with pytest.raises(sta.StaError, match=message):
        parse(change(good_output(path)), path)


# the bench's figures

def fake_result(line, pin, edge, dense_path):
    result = bench_session.Result(line, edge, 4e-9, 1.5e-10, pin=pin)
    result.copies["dense"] = bench_session.Copy(delay=100e-12, slew=60e-12, arrive=250e-12, path=dense_path)
    result.copies["model"] = bench_session.Copy(delay=100e-12, slew=60e-12, arrive=250e-12, path=dense_path)
    return result


def test_bench_figures_take_each_pin_and_edge_worst_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setattr(padlib, "sta_library", lambda corner: LIBERTY)
    lines = [{"line": geometry.Line("met5", 700, 2), "withdrawn": False,
              "model_text": emit.model_text("met5", 700, 2, "tt", name="model_net")},
             {"line": geometry.Line("met5", 650, 2), "withdrawn": False,
              "model_text": emit.model_text("met5", 650, 2, "tt", name="model_net")}]
    bench = deck.Bench(BUF, ((MUX, "A0"),), deck.GATED_COPIES)
    setup = deck.Setup(kit.corner("tt"), None, None, tmp_path, {}, 1.8)
    # first the true arrivals, then ngspice set 4% early on one line and 6% late on the other
    reference = [fake_result(line["line"], (MUX, "A0"), edge, 400e-12) for line in lines for edge in pins.EDGES]
    rows, _, _ = bench_paths.sta_figures(bench, setup, lines, reference, set())
    arrivals = {(row["line"], row["edge"]): row["sta_ps"] * 1e-12 for row in rows}
    for order in (lines, lines[::-1]):
        factors = {"met5_l700_w2": 1 / 1.04, "met5_l650_w2": 1 / 0.94}
        results = [fake_result(line["line"], (MUX, "A0"), edge, arrivals[(line["line"].name, edge)]
                               * factors[line["line"].name]) for line in order for edge in pins.EDGES]
        rows, summary, notes = bench_paths.sta_figures(bench, setup, order, results, set())
        assert summary["mux2_1_A0_sta_rise_err_abs_pct"] == pytest.approx(6.0, abs=1e-6)
        assert summary["mux2_1_A0_sta_fall_err_abs_pct"] == pytest.approx(6.0, abs=1e-6)
        signed = {row["line"]: row["sta_err_pct"] for row in rows}
        assert signed == {"met5_l700_w2": pytest.approx(4.0, abs=1e-6), "met5_l650_w2": pytest.approx(-6.0, abs=1e-6)}
        assert notes == []


def test_bench_figures_leave_out_withdrawn_lines(tmp_path, monkeypatch):
    monkeypatch.setattr(padlib, "sta_library", lambda corner: LIBERTY)
    line = {"line": geometry.Line("met5", 700, 2), "withdrawn": True,
            "model_text": emit.model_text("met5", 700, 2, "tt", name="model_net")}
    setup = deck.Setup(kit.corner("tt"), None, None, tmp_path, {}, 1.8)
    rows, summary, notes = bench_paths.sta_figures(deck.Bench(BUF, ((MUX, "A0"),)), setup, [line], [], {"met5_l700_w2"})
    assert (rows, summary) == ([], {}) and "every line of the bench is withdrawn" in notes[0]


def test_bench_figures_of_a_path_into_out_hold_the_arrival_at_the_pin(tmp_path, monkeypatch):
    monkeypatch.setattr(padlib, "sta_library", lambda corner: BOTH)
    line = {"line": geometry.Line("met5", 700, 2), "withdrawn": False,
            "model_text": emit.model_text("met5", 700, 2, "tt", name="model_net")}
    setup = deck.Setup(kit.corner("tt"), None, None, tmp_path, {}, 1.8)
    pin = (pins.PAD, "OUT")
    results = []
    for edge in pins.EDGES:
        result = bench_session.Result(line["line"], edge, 4e-9, 1.5e-10, pin=pin)
        # no output past OUT, so ngspice's arrival is the pin's
        result.copies["dense"] = bench_session.Copy(delay=200e-12, slew=60e-12, arrive=350e-12)
        result.copies["model"] = bench_session.Copy(delay=201e-12, slew=60e-12, arrive=351e-12)
        results.append(result)
    rows, summary, _ = bench_paths.sta_figures(deck.Bench(BUF, (pin,)), setup, [line], results, set())
    for row in rows:
        assert row["ends_at_pin"] and row["ngspice_dense_ps"] == pytest.approx(200.0)
        assert row["sta_err_pct"] == pytest.approx(100 * (row["sta_ps"] - 200.0) / 200.0)
        assert row["l_slew_interval"] == "no arc"
    assert set(summary) == {"gpiov2_OUT_sta_rise_err_abs_pct", "gpiov2_OUT_sta_fall_err_abs_pct", "sta_last_cell_paths"}


def test_a_missing_path_cell_library_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(padlib, "sta_library", lambda corner: tmp_path / "pathcells_tt.lib")
    line = {"line": geometry.Line("met5", 700, 2), "withdrawn": False,
            "model_text": emit.model_text("met5", 700, 2, "tt", name="model_net")}
    results = [fake_result(line["line"], (MUX, "A0"), edge, 400e-12) for edge in pins.EDGES]
    setup = deck.Setup(kit.corner("tt"), None, None, tmp_path, {}, 1.8)
    with pytest.raises(deck.TimingError, match="Liberty missing"):
        bench_paths.sta_figures(deck.Bench(BUF, ((MUX, "A0"),)), setup, [line], results, set())


# the report's session per corner

def bench_folder(tmp_path, monkeypatch):
    """A bench folder as signoff leaves it, with the rows that sta_figures wrote for met5 700 x 2 um into mux2_1
    A0 and a21oi_2 B1, and the line's dense net where the build keeps it."""
    from ciwirefit.run import folders

    monkeypatch.setattr(padlib, "sta_library", lambda corner: LIBERTY)
    dense = tmp_path / "line"
    dense.mkdir()
    (dense / "bare.spice").write_text((kit.ROOT / "tests" / "cases" / "timing" / "met5_l700_w2_line.spice").read_text())
    monkeypatch.setattr(folders, "line_dir", lambda corner, line: dense)
    line = {"line": geometry.Line("met5", 700, 2), "withdrawn": False,
            "model_text": emit.model_text("met5", 700, 2, "tt", name="model_net")}
    keys = ((MUX, "A0"), (AOI, "B1"))
    results = [fake_result(line["line"], pin, edge, 400e-12) for pin in keys for edge in pins.EDGES]
    setup = deck.Setup(kit.corner("tt"), None, None, tmp_path / "work", {}, 1.8)
    rows, _, _ = bench_paths.sta_figures(deck.Bench(BUF, keys), setup, [line], results, set())
    folder = tmp_path / "spec" / "heldout_buf_8" / "tt"
    folder.mkdir(parents=True)
    bench_figures.write_csv([dict(row, corner="tt", driver=BUF) for row in rows], folder / "heldout_buf_8.sta.txt")
    return tmp_path / "spec", folder / "heldout_buf_8.sta.txt"


def test_the_corner_session_gives_each_bench_arrival_back(tmp_path, monkeypatch):
    benches, _ = bench_folder(tmp_path, monkeypatch)
    session = sta_session.corner_session("tt", benches, tmp_path / "session", our_liberty=LIBERTY)
    assert len(session.rows) == 4 and {row["key"] for row in session.rows} == {"p0", "p1"}
    for row in session.rows:
        for spef_name in sta.SPEFS:
            for calculator in sta.CALCULATORS:
                ours = session.ours[(spef_name, calculator, row["key"], row["edge"])].arrival
                theirs = session.kit[(spef_name, calculator, row["key"], row["edge"])].arrival
                assert ours > 0 and theirs > 0
    # the dense SPEF of a 700 um met5 line moves the arrival by well under a picosecond
    first = session.rows[0]
    model = session.ours[("model", sta.GATED_CALCULATOR, first["key"], first["edge"])].arrival
    dense = session.ours[("dense", sta.GATED_CALCULATOR, first["key"], first["edge"])].arrival
    assert abs(model - dense) < 1e-12


def test_a_bench_arrival_unlike_the_session_fails(tmp_path, monkeypatch):
    benches, path = bench_folder(tmp_path, monkeypatch)
    text = path.read_text().splitlines()
    header = text[0].split(",")
    column = header.index("sta_ps")
    cells = text[1].split(",")
    cells[column] = f"{float(cells[column]) + 0.01:.6f}"
    path.write_text("\n".join([text[0], ",".join(cells)] + text[2:]) + "\n")
    with pytest.raises(sta.StaError, match="the corner's session at"):
        sta_session.corner_session("tt", benches, tmp_path / "session", our_liberty=LIBERTY)


def test_a_corner_without_bench_rows_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no bench of corner ss timed a path"):
        sta_session.corner_session("ss", tmp_path, tmp_path / "session")


# the pad's paths

PAD_LIBERTY = kit.ROOT / "models" / "gpiov2_tt.lib"
BOTH = [LIBERTY, PAD_LIBERTY]


def test_the_pad_drives_a_path_from_pad_to_the_load_output(tmp_path):
    path = sta.TimedPath("p0", pins.PAD, MUX, "A0", "x", lumped(50e-15))
    text = sta.verilog_text([path], BOTH)
    assert f"  {pins.PAD} dp0 (.PAD(ip0), .IN(wp0));" in text.splitlines()
    found = sta.time_paths([path], tmp_path, BOTH)
    for edge in pins.EDGES:
        timed = found[("model", sta.GATED_CALCULATOR, "p0", edge)]
        assert [point.pin for point in timed.points] == ["ip0", "dp0/PAD", "dp0/IN", "lp0/A0", "lp0/X", "op0"]
        # the pad's own table at the bench ramp and about 52 fF on IN, read by hand
        slews, loads, values = pad_table(edge)
        hand = pathcell_library.interpolate(slews, loads, values, 0.06, timed.arcs["d"].load) * 1e-9
        assert timed.point("dp0/IN").arrival == pytest.approx(hand, rel=1e-3, abs=0)


def pad_table(edge):
    library = parse_liberty(PAD_LIBERTY.read_text())
    template = next(group for group in library.get_groups("lu_table_template"))
    cell = next(group for group in library.get_groups("cell"))
    pin = next(group for group in cell.get_groups("pin") if group.args[0] == "IN")
    table = pin.get_groups("timing")[0].get_group(f"cell_{edge}")
    return (list(template.get_array("index_1")[0]), list(template.get_array("index_2")[0]),
            [list(row) for row in table.get_array("values")])


def test_a_path_into_the_pad_ends_at_out(tmp_path):
    path = sta.TimedPath("p0", BUF, pins.PAD, "OUT", "x", lumped(50e-15))
    assert path.ends_at_pin and path.end == "lp0/OUT"
    text = sta.verilog_text([path], BOTH)
    assert f"  {pins.PAD} lp0 (.OUT(wp0));" in text.splitlines() and "op0" not in text
    assert "op0" not in sta.sdc_text([path])
    with pytest.raises(sta.StaError, match="has no output to load"):
        sta.sdc_text([sta.TimedPath("p0", BUF, pins.PAD, "OUT", "x", lumped(50e-15), output_load=1e-15)])
    found = sta.time_paths([path], tmp_path, BOTH)
    for edge in pins.EDGES:
        timed = found[("model", sta.GATED_CALCULATOR, "p0", edge)]
        assert timed.points[-1].pin == "lp0/OUT" and "l" not in timed.arcs
        # the wire adds its Elmore delay, one ohm times the 50 fF and OUT's own capacitance, to the driver's arrival
        out = pad_capacitance(edge)
        elmore = 1.0 * (50e-15 + out)
        assert timed.arrival - timed.point("dp0/X").arrival == pytest.approx(elmore, rel=1e-2, abs=0)


def pad_capacitance(edge):
    library = parse_liberty(PAD_LIBERTY.read_text())
    cell = next(group for group in library.get_groups("cell"))
    pin = next(group for group in cell.get_groups("pin") if group.args[0] == "OUT")
    return float(pin[f"{edge}_capacitance"]) * 1e-12


def test_a_library_that_holds_no_load_cell_fails(tmp_path):
    with pytest.raises(sta.StaError, match="holds sky130_fd_sc_hd__mux2_1"):
        sta.time_paths([sta.TimedPath("p0", pins.PAD, MUX, "A0", "x", lumped(5e-14))], tmp_path, [PAD_LIBERTY])
