import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from ciwirefit.cells import pathcell_library, pathcells
from ciwirefit.kits import kit, liberty
from ciwirefit.sta import sides

CASES = Path(__file__).parent / "cases" / "pathcells"
FIXTURES = Path(__file__).parent / "fixtures"
MUX = "sky130_fd_sc_hd__mux2_1"
AOI = "sky130_fd_sc_hd__a21oi_2"
BUF = "sky130_fd_sc_hd__buf_8"
PS, FF = 1e-12, 1e-15

# The kit's sky130_fd_sc_hd header at tt, read by hand: 50% input and output thresholds, 20% and 80% slew
# thresholds, slew derate 1.0.
KIT_THRESHOLDS = {f"{key}_{edge}": value for edge in ("rise", "fall") for key, value in (
    ("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
    ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))}
KIT_THRESHOLDS["slew_derate_from_library"] = 1.0

# unequal thresholds on every edge, so a swapped edge or level shows
ODD_THRESHOLDS = {"input_threshold_pct_rise": 40.0, "input_threshold_pct_fall": 60.0,
                  "output_threshold_pct_rise": 45.0, "output_threshold_pct_fall": 55.0,
                  "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
                  "slew_lower_threshold_pct_fall": 30.0, "slew_upper_threshold_pct_fall": 70.0,
                  "slew_derate_from_library": 0.5}

# A stand-in buf_8 whose output follows its input through 1 kOhm, so the load makes a single RC pole.
RC_BUFFER = """* stand-in buf_8 for tests/test_pathcells.py: an ideal follower behind 1 kOhm
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
Efollow drive VGND A VGND 1
Rout drive X 1k
.ends sky130_fd_sc_hd__buf_8
"""
STUCK_BUFFER = """* stand-in buf_8 for tests/test_pathcells.py: the output is held at ground
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
Rin A VGND 1meg
Rout X VGND 1k
.ends sky130_fd_sc_hd__buf_8
"""


def state(cell, name):
    return next(entry for entry in pathcells.states(cell) if entry.name == name)


# side states

def test_states_of_the_mux_and_the_aoi():
    found = {(entry.pin, entry.side, entry.sense) for entry in pathcells.states(MUX)}
    assert found == {
        ("A0", (("A1", 0), ("S", 0)), "positive_unate"), ("A0", (("A1", 1), ("S", 0)), "positive_unate"),
        ("A1", (("A0", 0), ("S", 1)), "positive_unate"), ("A1", (("A0", 1), ("S", 1)), "positive_unate"),
        ("S", (("A0", 0), ("A1", 1)), "positive_unate"), ("S", (("A0", 1), ("A1", 0)), "negative_unate")}
    aoi = [(entry.pin, entry.when, entry.sense) for entry in pathcells.states("sky130_fd_sc_hd__a21oi_2")]
    assert aoi == [("A1", "A2&!B1", "negative_unate"), ("A2", "A1&!B1", "negative_unate"),
                   ("B1", "!A1&!A2", "negative_unate"), ("B1", "!A1&A2", "negative_unate"),
                   ("B1", "A1&!A2", "negative_unate")]


def test_unknown_cell_is_refused():
    with pytest.raises(pathcells.PathcellError, match="no path cell"):
        pathcells.states("sky130_fd_sc_hd__nor2_1")


def figures(delay):
    return pathcells.Figures("rise", delay, 10 * PS, 1e-15, 1e-15)


def table(rise, fall):
    return {(60 * PS, 2 * FF): {"rise": figures(rise), "fall": pathcells.Figures("fall", fall, 20 * PS, 0, 0)}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_is_taken_in_either_order(order):
    tables = [table(100 * PS, 300 * PS), table(120 * PS, 250 * PS)]
    tables = [tables[index] for index in order]
    chosen = pathcell_library.slowest(tables)[(60 * PS, 2 * FF)]
    assert chosen["rise"].delay == 120 * PS
    assert chosen["fall"].delay == 300 * PS
    assert chosen["fall"].transition == 20 * PS


def test_states_share_a_group_only_inside_a_quarter_of_the_bound():
    # 2 ps floor on a 30 ps delay: a quarter is 0.5 ps
    near = [table(30 * PS, 30 * PS), table(30.49 * PS, 30 * PS)]
    far = [table(30 * PS, 30 * PS), table(30.51 * PS, 30 * PS)]
    assert pathcell_library.same_delays(near)
    assert not pathcell_library.same_delays(far)
    assert not pathcell_library.same_delays(far[::-1])


# parsing

def run_names(count=1):
    return [pathcells.tag(index, what) for index in range(count) for what in pathcells.RUN_FIGURES] + ["leak0"]


def test_parse_reads_values_and_failed_crossings():
    lines = [f"{name} = {number}.5e-10" for number, name in enumerate(run_names()) if not name.endswith("_mid")]
    lines.append(" meas tran r0_mid when v(out)=0.9 rise=1 failed!")
    found = pathcells.parse("\n".join(lines), run_names())
    assert found["r0_mid"] is None
    assert found["r0_lower"] == 1.5e-10


@pytest.mark.parametrize("text, message", [
    ("r0_mid = 1.2.3e-10", "not a number"),
    ("r0_mid = nan", "not a number"),
    ("r0_mid = 1e-10\nr0_mid = 2e-10", "twice"),
    ("r0_lower = 1e-10", "r0_mid is missing"),
])
def test_parse_fails_on_garbled_output(text, message):
    with pytest.raises(pathcells.PathcellError, match=message):
        pathcells.parse(text, ["r0_mid"])


def test_a_leakage_point_that_failed_is_an_error():
    with pytest.raises(pathcells.PathcellError, match="leak0 is missing"):
        pathcells.parse(" meas tran leak0 when v(out)=1 rise=1 failed!", ["leak0"])


def values_for(run, thresholds, vdd, crossings, supply=0.0, charge=0.0, begin=0.0, end=None):
    start, _, stop = run.times(thresholds)
    values = {pathcells.tag(0, what): start + value for what, value in crossings.items()}
    values.update({pathcells.tag(0, "begin"): begin, pathcells.tag(0, "end"): vdd if end is None else end,
                   pathcells.tag(0, "supply"): supply, pathcells.tag(0, "input"): charge})
    return values


def test_figures_by_hand_with_unequal_thresholds():
    # mux2_1 S falling with A0 = 1, A1 = 0: the output rises
    run = pathcells.Run(state(MUX, "S_A0_nA1"), 100 * PS, 10 * FF, "fall", 1e-9)
    vdd = 1.8
    length = 100 * PS * 0.5 / 0.4  # slew times derate over the fall thresholds' span
    assert run.times(ODD_THRESHOLDS)[1] == pytest.approx(length, rel=1e-12, abs=0)
    values = values_for(run, ODD_THRESHOLDS, vdd, {"mid": 300 * PS, "lower": 250 * PS, "upper": 400 * PS},
                        supply=-30e-15, charge=-5e-15, begin=0.1, end=1.7)
    leakage = [0.0] * 8
    leakage[pathcells.after(MUX, run)] = 2e-9
    found = pathcells.figures(MUX, run, 0, values, ODD_THRESHOLDS, vdd, leakage)
    assert found.output == "rise"
    # the input crosses 60% of its fall 40% of the way down the ramp
    assert found.delay == pytest.approx(300 * PS - 0.4 * length, rel=1e-9, abs=0)
    # the output rises past 10% then 90%, 150 ps apart, which a derate of 0.5 doubles in the table
    assert found.transition == pytest.approx(150 * PS / 0.5, rel=1e-9, abs=0)
    start, _, stop = run.times(ODD_THRESHOLDS)
    drawn = 1.8 * 30e-15 - 2e-9 * (stop - 1e-12 - start) - 10e-15 * 1.8 * 1.6
    assert found.energy == pytest.approx(drawn, rel=1e-9, abs=0)
    assert found.charge == 5e-15
    assert pathcells.after(MUX, run) == pathcells.vectors(MUX).index((1, 0, 0))


def test_an_output_that_never_crosses_is_an_error():
    run = pathcells.Run(state(MUX, "A0_nA1_nS"), 60 * PS, 5 * FF, "rise", 1e-9)
    values = values_for(run, KIT_THRESHOLDS, 1.8, {"mid": 100 * PS, "lower": 80 * PS, "upper": 120 * PS})
    values[pathcells.tag(0, "upper")] = None
    with pytest.raises(pathcells.PathcellError, match=r"mux2_1 A0 rise with !A1&!S, output rise, at slew 60 ps "
                                                      r"and load 5 fF: the output never crosses its upper"):
        pathcells.figures(MUX, run, 0, values, KIT_THRESHOLDS, 1.8, [0.0] * 8)


def test_a_transition_out_of_order_is_an_error():
    run = pathcells.Run(state(MUX, "A0_nA1_nS"), 60 * PS, 5 * FF, "rise", 1e-9)
    values = values_for(run, KIT_THRESHOLDS, 1.8, {"mid": 100 * PS, "lower": 130 * PS, "upper": 120 * PS})
    with pytest.raises(pathcells.PathcellError, match="not positive"):
        pathcells.figures(MUX, run, 0, values, KIT_THRESHOLDS, 1.8, [0.0] * 8)


@pytest.mark.parametrize("last, settled", [(0.6 * 1e-9 - 1 * PS, True), (0.6 * 1e-9 + 1 * PS, False), (None, False)])
def test_settling_inside_the_window(last, settled):
    run = pathcells.Run(state(MUX, "A0_nA1_nS"), 10 * PS, 5 * FF, "rise", 1e-9 - pathcells.ramp(10 * PS, KIT_THRESHOLDS, "rise"))
    start, _, stop = run.times(KIT_THRESHOLDS)
    assert stop - start == pytest.approx(1e-9, rel=1e-12, abs=0)
    values = {pathcells.tag(0, "upper"): None if last is None else start + last}
    assert pathcells.settled(run, 0, values, KIT_THRESHOLDS) is settled


# ngspice sessions

def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(pathcells.PathcellError, match="netlist of sky130_fd_sc_hd__buf_8 missing"):
        pathcells.characterise(BUF, "tt", tmp_path / "gone.spice", tmp_path / "work")


def test_netlist_without_the_cell_is_an_error(tmp_path):
    with pytest.raises(pathcells.PathcellError, match="has no subcircuit sky130_fd_sc_hd__buf_8"):
        pathcells.characterise(BUF, "tt", FIXTURES / f"{MUX}.spice", tmp_path / "work")


def empty_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* no models: the stand-in cells are ideal elements\n")
    return path


def test_a_delay_that_never_crosses_fails_after_every_window(tmp_path):
    netlist = tmp_path / "stuck.spice"
    netlist.write_text(STUCK_BUFFER)
    with pytest.raises(pathcells.PathcellError, match="never crosses"):
        pathcells.characterise(BUF, "tt", netlist, tmp_path / "work", [60 * PS], [10 * FF],
                               header=empty_header(tmp_path))
    assert len(list((tmp_path / "work").glob("*.sp"))) == pathcells.WINDOW_TRIES


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "rc.spice"
    netlist.write_text(RC_BUFFER)
    monkeypatch.setattr(pathcells.spice, "run", lambda *args, **kwargs: ("leak0 = 0\nleak1 = 0\nr0_mid = 1e-1O\n", 0.1))
    with pytest.raises(pathcells.PathcellError, match="r0_mid as '1e-1O'"):
        pathcells.characterise(BUF, "tt", netlist, tmp_path / "work", [60 * PS], [10 * FF],
                               header=empty_header(tmp_path))


def rc_crossing(level, length, tau):
    """When a single RC pole behind a 0 to 1 ramp of the given length reaches level, by bisection."""
    def value(t):
        if t <= length:
            return (t - tau * (1 - math.exp(-t / tau))) / length
        return 1 - tau / length * (math.exp(length / tau) - 1) * math.exp(-t / tau)

    low, high = 0.0, length + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if value(middle) < level else (low, middle)
    return low


def test_rc_buffer_against_the_closed_form(tmp_path):
    netlist = tmp_path / "rc.spice"
    netlist.write_text(RC_BUFFER)
    found = pathcells.characterise(BUF, "tt", netlist, tmp_path / "work", [60 * PS], [100 * FF],
                                   header=empty_header(tmp_path))
    point = found.results["A"][(60 * PS, 100 * FF)]
    length, tau = 100 * PS, 1e3 * 100 * FF
    delay = rc_crossing(0.5, length, tau) - length / 2
    slew = rc_crossing(0.8, length, tau) - rc_crossing(0.2, length, tau)
    for edge in ("rise", "fall"):
        assert point[edge].output == edge
        assert point[edge].delay == pytest.approx(delay, rel=0.01, abs=0)
        assert point[edge].transition == pytest.approx(slew, rel=0.01, abs=0)


@pytest.mark.parametrize("slew, load", [(60 * PS, 0.0), (10500 * PS, 0.0), (10500 * PS, 650 * FF)])
def test_an_open_output_and_a_slow_ramp_against_the_closed_form(tmp_path, slew, load):
    # the open output of a bench load is a 0 fF point, and the long lines' slews reach 10.5 ns
    netlist = tmp_path / "rc.spice"
    netlist.write_text(RC_BUFFER)
    found = pathcells.characterise(BUF, "tt", netlist, tmp_path / "work", [slew], [load],
                                   header=empty_header(tmp_path))
    point = found.results["A"][(slew, load)]
    length = slew / 0.6
    if load:
        tau = 1e3 * load
        delay = rc_crossing(0.5, length, tau) - length / 2
        transition = rc_crossing(0.8, length, tau) - rc_crossing(0.2, length, tau)
    else:
        delay, transition = 0.0, slew
    for edge in ("rise", "fall"):
        assert point[edge].delay == pytest.approx(delay, rel=0.01, abs=0.1 * PS)
        assert point[edge].transition == pytest.approx(transition, rel=0.01, abs=0)
    assert len(found.seconds) == 1


def hand_deck(tmp_path):
    text = (CASES / "mux2_1_s_point.sp").read_text()
    text = text.replace("{combined}", str(kit.pdk_path() / "libs.tech" / "combined"))
    text = text.replace("{cell}", str(FIXTURES / f"{MUX}.spice"))
    deck = tmp_path / "hand.sp"
    deck.write_text(text)
    output = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300).stdout
    return {name: float(value) for name, value in re.findall(r"^(delay_\w+|slew_\w+)\s*=\s*(\S+)", output, re.M)}


def test_one_point_against_a_hand_built_deck(tmp_path):
    hand = hand_deck(tmp_path)
    assert set(hand) == {"delay_rise", "delay_fall", "slew_rise", "slew_fall"}
    found = pathcells.characterise(MUX, "tt", FIXTURES / f"{MUX}.spice", tmp_path / "work", [60 * PS], [10 * FF],
                                   only={"S_nA0_A1"})
    point = found.results["S_nA0_A1"][(60 * PS, 10 * FF)]
    for edge in ("rise", "fall"):
        assert point[edge].output == edge
        assert point[edge].delay == pytest.approx(hand[f"delay_{edge}"], rel=0.01, abs=0)
        assert point[edge].transition == pytest.approx(hand[f"slew_{edge}"], rel=0.01, abs=0)


# The tightest setting we tried. At reltol 1e-5, or at 20 times as many steps, neither point below moves by more
# than 0.01 ps.
CONVERGED = "klu method=gear reltol=1e-6 chgtol=1e-18 trtol=0.15 abstol=1e-15"
CONVERGED_STEPS = 1000
SOLVER_MISS = ("signoff/pending plan:pathcells:solver_tolerance: inv_1 cell_fall at tt, 2 ns and 2 fF, is 0.743 ps "
               "at the characteriser's tolerances and 0.903 ps converged")


# where raising abstol to 1e-9 moves each cell's cell_fall most at tt, over the whole grid
@pytest.mark.parametrize("cell, state, slew, load", [
    pytest.param("sky130_fd_sc_hd__inv_1", "A", 2000 * PS, 2 * FF,
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=SOLVER_MISS)),
    (MUX, "S_A0_nA1", 1250 * PS, 650 * FF),
])
def test_cell_fall_against_a_converged_run(tmp_path, monkeypatch, cell, state, slew, load):
    header = pathcells.header_file(kit.corner("tt"), tmp_path)
    netlist = FIXTURES / f"{cell}.spice"
    found = pathcells.characterise(cell, "tt", netlist, tmp_path / "work", [slew], [load], only={state},
                                   header=header)
    monkeypatch.setattr(pathcells, "OPTIONS", CONVERGED)
    monkeypatch.setattr(pathcells, "STEPS_PER_WINDOW", CONVERGED_STEPS)
    converged = pathcells.characterise(cell, "tt", netlist, tmp_path / "converged", [slew], [load], only={state},
                                       header=header)

    # the same deck but for its options and the transients' largest step
    decks = [(folder / f"{cell}_tt.0.sp").read_text().splitlines() for folder in (tmp_path / "work",
                                                                                    tmp_path / "converged")]
    assert len(decks[0]) == len(decks[1])
    changed = [(first, second) for first, second in zip(*decks) if first != second]
    assert [first.split()[0] for first, _ in changed] == [".option", "tran", "tran"]
    assert changed[0][1] == f".option {CONVERGED}"

    figures = [[entry for entry in result.results[state][(slew, load)].values() if entry.output == "fall"]
               for result in (found, converged)]
    assert [len(entries) for entries in figures] == [1, 1]
    assert figures[0][0].delay == pytest.approx(figures[1][0].delay, rel=0.01, abs=0)


# interpolation

SLEWS = [10 * PS, 60 * PS, 250 * PS]
LOADS = [1 * FF, 5 * FF, 20 * FF]
# every corner of every cell different
VALUES = [[11.0, 13.0, 19.0], [17.0, 23.0, 37.0], [29.0, 41.0, 71.0]]


@pytest.mark.parametrize("slew, load, expected", [
    (35 * PS, 3 * FF, (11.0 + 13.0 + 17.0 + 23.0) / 4),
    (155 * PS, 12.5 * FF, (23.0 + 37.0 + 41.0 + 71.0) / 4),
    (60 * PS, 12.5 * FF, (23.0 + 37.0) / 2),
    (250 * PS, 20 * FF, 71.0),
    (10 * PS, 1 * FF, 11.0),
    (202.5 * PS, 20 * FF, 37.0 + (71.0 - 37.0) * 0.75),
    (155 * PS, 17 * FF, None),
])
def test_interpolation_off_the_grid_and_in_the_last_interval(slew, load, expected):
    if expected is None:
        across, down = (155 - 60) / 190, (17 - 5) / 15
        near = 23.0 + (37.0 - 23.0) * down
        far = 41.0 + (71.0 - 41.0) * down
        expected = near + (far - near) * across
    assert pathcell_library.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected, rel=1e-12, abs=0)


def test_interpolation_carries_on_past_the_ends():
    assert pathcell_library.interpolate(SLEWS, LOADS, VALUES, 250 * PS, 35 * FF) == pytest.approx(101.0, rel=1e-12, abs=0)
    assert pathcell_library.interpolate(SLEWS, LOADS, VALUES, 0.0, 1 * FF) == pytest.approx(11.0 - 6.0 / 50 * 10, rel=1e-12,
                                                                                    abs=0)


def test_interpolation_needs_two_points():
    with pytest.raises(pathcells.PathcellError):
        pathcell_library.interpolate([60 * PS], LOADS, [VALUES[0]], 60 * PS, 2 * FF)


def grid_of(function, slews, loads):
    results = {"A": {}}
    for slew in slews:
        for load in loads:
            value = function(slew, load)
            results["A"][(slew, load)] = {edge: pathcells.Figures(edge, value, value, 0, 0) for edge in ("rise", "fall")}
    return pathcells.Characterised(BUF, "tt", tuple(slews), tuple(loads), results, [0, 0], [0.0])


def test_grid_misses_find_a_bend_between_points():
    slews, loads = [10 * PS, 100 * PS, 1000 * PS], [1 * FF, 10 * FF]
    fine_slews = sorted(set(slews) | set(pathcell_library.midpoints(slews)))
    fine_loads = sorted(set(loads) | set(pathcell_library.midpoints(loads)))

    def bent(slew, load):
        # linear in load and in slew but for a 40 ps bump at 550 ps
        return 100 * PS + 0.1 * slew + 1e3 * load + (40 * PS if math.isclose(slew, 550 * PS) else 0.0)

    misses = pathcell_library.grid_misses(grid_of(bent, fine_slews, fine_loads), slews, loads)
    worst = misses[0]
    assert math.isclose(worst[4], 550 * PS)
    # 40 ps against 5% of the simulated delay
    assert worst[0] == pytest.approx(40 * PS / (0.05 * bent(550 * PS, worst[5])), rel=1e-9, abs=0)
    assert all(entry[0] < 1e-9 for entry in misses if not math.isclose(entry[4], 550 * PS))


# Liberty

def small_characterised(cell=BUF):
    slews, loads = (10 * PS, 60 * PS), (1 * FF, 5 * FF)
    results = {}
    for number, entry in enumerate(pathcells.states(cell)):
        results[entry.name] = {}
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                delay = (100 + 10 * number + row * 3 + column) * PS
                results[entry.name][(slew, load)] = {
                    edge: pathcells.Figures(pathcells.flip(edge) if entry.sense == "negative_unate" else edge,
                                            delay + (50 * PS if edge == "fall" else 0), 20 * PS + row * PS,
                                            (2 + column) * 1e-15, 5.4e-15 if edge == "rise" else 5.76e-15)
                    for edge in ("rise", "fall")}
    leakage = [50e-12 + 1e-12 * index for index in range(len(pathcells.vectors(cell)))]
    return pathcells.Characterised(cell, "tt", slews, loads, results, leakage, [1.0])


def parsed(text):
    from liberty.parser import parse_liberty
    return parse_liberty(text)


def test_liberty_of_a_buffer_by_hand():
    text = pathcell_library.library_text(kit.corner("tt"), [small_characterised()], "the test", {BUF: 15.0144})
    assert text.splitlines()[0] == "/* Generated by the test */"
    library = parsed(text)
    header = liberty.read_thresholds(liberty.liberty_path(kit.corner("tt")))
    for key, value in header.items():
        assert float(library[key]) == value
    assert str(library["time_unit"]).strip('"') == "1ns"
    cell = library.get_groups("cell")[0]
    assert float(cell["area"]) == 15.0144
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    # 5.4 fC and 5.76 fC over 1.8 V at the lightest load, in pF
    assert float(pins["A"]["rise_capacitance"]) == pytest.approx(0.003, rel=1e-6, abs=0)
    assert float(pins["A"]["fall_capacitance"]) == pytest.approx(0.0032, rel=1e-6, abs=0)
    assert float(pins["X"]["max_capacitance"]) == pytest.approx(0.005, rel=1e-9, abs=0)
    timing = pins["X"].get_groups("timing")[0]
    assert timing.get("when") is None
    rise = timing.get_group("cell_rise").get_array("values")
    # rows over the slew index, columns over the load index, in ns
    assert rise[1][0] == pytest.approx(0.103, rel=1e-9, abs=0)
    assert rise[0][1] == pytest.approx(0.101, rel=1e-9, abs=0)
    assert timing.get_group("cell_fall").get_array("values")[0][0] == pytest.approx(0.150, rel=1e-9, abs=0)
    power = pins["X"].get_groups("internal_power")[0]
    # 3 fJ in pF V2
    assert power.get_group("rise_power").get_array("values")[0][1] == pytest.approx(0.003, rel=1e-9, abs=0)
    # 50 and 51 pW in nW, and their mean
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.0505, rel=1e-9, abs=0)
    whens = [str(group["when"]).strip('"') for group in cell.get_groups("leakage_power")]
    assert whens == ["!A", "A"]


def test_liberty_of_the_mux_gives_each_side_state_its_when():
    library = parsed(pathcell_library.library_text(kit.corner("tt"), [small_characterised(MUX)], "the test",
                                            {MUX: 11.2608}))
    pin = [pin for pin in library.get_groups("cell")[0].get_groups("pin") if pin.args[0] == "X"][0]
    groups = [(str(group["related_pin"]).strip('"'), str(group["timing_sense"]), str(group.get("when")).strip('"'))
              for group in pin.get_groups("timing")]
    assert ("S", "positive_unate", "!A0&A1") in groups
    assert ("S", "negative_unate", "A0&!A1") in groups
    # each stand-in state is 10 ps from the next, far past a quarter of the bound, so every pin is split
    assert len(groups) == 6


def test_a_cell_missing_from_the_lef_is_an_error():
    with pytest.raises(pathcells.PathcellError, match="no macro"):
        pathcell_library.library_text(kit.corner("tt"), [small_characterised()], "the test", {})


def test_lef_areas(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO one\n  CLASS CORE ;\n  SIZE 0.46 BY 2.72 ;\nEND one\nMACRO two\n  SIZE 1.38 BY 2.72 ;\nEND two\n")
    areas = pathcells.lef_areas(path)
    assert areas["one"] == pytest.approx(0.46 * 2.72, rel=1e-12, abs=0)
    assert areas["two"] == pytest.approx(1.38 * 2.72, rel=1e-12, abs=0)
    path.write_text("MACRO one\n  SIZE 0.46 2.72 ;\nEND one\n")
    with pytest.raises(pathcells.PathcellError, match="cannot read the size of one"):
        pathcells.lef_areas(path)
    with pytest.raises(pathcells.PathcellError, match="LEF missing"):
        pathcells.lef_areas(tmp_path / "none.lef")


def test_kit_lef_area_of_buf_8():
    # SIZE 5.520 BY 2.720 in the kit's LEF
    assert pathcells.lef_areas()[BUF] == pytest.approx(5.52 * 2.72, rel=1e-12, abs=0)


# side states in OpenSTA

def test_opensta_takes_the_group_of_the_tied_side_inputs(tmp_path):
    arrivals = {(group.when, edge, to): value for group, edge, to, value in
                sides.side_check(CASES / "sides.lib", tmp_path)}
    # the value at 60 ps and 2 fF of each group's own table
    assert arrivals == {("!A0&A1", "rise", "rise"): 0.104, ("!A0&A1", "fall", "fall"): 0.204,
                        ("A0&!A1", "rise", "fall"): 0.404, ("A0&!A1", "fall", "rise"): 0.304}


def test_swapped_whens_are_caught(tmp_path):
    # each S group then names the state in which its sense goes against the function, and OpenSTA drops it
    text = (CASES / "sides.lib").read_text()
    text = text.replace('when : "!A0&A1";', 'when : "swap";').replace('when : "A0&!A1";', 'when : "!A0&A1";')
    path = tmp_path / "swapped.lib"
    path.write_text(text.replace('when : "swap";', 'when : "A0&!A1";'))
    with pytest.raises(pathcells.PathcellError, match="with A0&!A1: OpenSTA has no arc, the group has one"):
        sides.side_check(path, tmp_path / "work")


def test_a_when_that_leaves_out_a_side_input_is_refused(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text((CASES / "sides.lib").read_text().replace('when : "A0&!A1";', 'when : "A0";'))
    with pytest.raises(pathcells.PathcellError, match="leaves out a side input"):
        sides.side_check(path, tmp_path / "work")


# the netlists signoff simulated

def test_the_characterised_netlists_must_be_signoffs(tmp_path):
    ours, theirs = tmp_path / "ours", tmp_path / "theirs"
    ours.mkdir()
    theirs.mkdir()
    text = (FIXTURES / f"{MUX}.spice").read_text()
    (ours / f"{MUX}.spice").write_text(text)
    with pytest.raises(pathcells.PathcellError, match="netlist missing"):
        pathcell_library.same_netlists(ours, theirs, [MUX])
    (theirs / f"{MUX}.spice").write_text(text.replace("Cw0 A0 A1 2.668e-16", "Cw0 A0 A1 2.669e-16"))
    with pytest.raises(pathcells.PathcellError, match="differs from"):
        pathcell_library.same_netlists(ours, theirs, [MUX])
    (theirs / f"{MUX}.spice").write_text(text)
    assert pathcell_library.same_netlists(ours, theirs, [MUX])


def test_the_jobs_with_most_runs_start_first(monkeypatch):
    corners = ["tt", "ss", "ff"]
    counts = {(cell, corner): pathcells.run_count(cell, corner) for cell in pathcells.CELLS for corner in corners}
    inv = pathcells.spec("sky130_fd_sc_hd__inv_1")
    assert counts[("sky130_fd_sc_hd__inv_1", "tt")] == len(inv.slews) * len(inv.loads) * 2
    # a21oi_2 has five side states and its index is longest at ss
    assert counts[(AOI, "ss")] == 5 * 28 * 36 * 2 and counts[(AOI, "tt")] == 5 * 24 * 36 * 2
    order = pathcells.job_order(list(pathcells.CELLS), corners)
    assert [counts[job] for job in order] == sorted(counts.values(), reverse=True)
    assert order[:3] == [(AOI, "ss"), (AOI, "tt"), (AOI, "ff")]
    assert order[-1] == ("sky130_fd_sc_hd__dlygate4sd3_1", "ff")
    # unequal counts in both orders, of cells and of corners
    two = [BUF, MUX]
    assert pathcells.job_order(two, ["tt"]) == pathcells.job_order(two[::-1], ["tt"]) == [(MUX, "tt"), (BUF, "tt")]
    assert pathcells.job_order([MUX], ["tt", "ss"]) == pathcells.job_order([MUX], ["ss", "tt"]) == [(MUX, "ss"), (MUX, "tt")]
    # equal counts keep the order of cells, then corners
    monkeypatch.setattr(pathcells, "run_count", lambda cell, corner: 1)
    assert pathcells.job_order(two, ["ss", "tt"]) == [(BUF, "ss"), (BUF, "tt"), (MUX, "ss"), (MUX, "tt")]


# slew indexes per corner

def test_each_corner_takes_the_index_up_to_its_first_point_past_the_top():
    index = pathcells.picoseconds(10, 1000, 3000, 6000)
    cell_spec = pathcells.CellSpec("A", "X", 1e3, index, pathcells.femtofarads(1, 10),
                                   {"tt": 2999 * PS, "ss": 3000 * PS, "ff": 3001 * PS, "hot": 6000.5 * PS})
    # just below a point, on it and just past it
    assert cell_spec.slews_at("tt") == index[:3]
    assert cell_spec.slews_at("ss") == index[:3]
    assert cell_spec.slews_at("ff") == index
    with pytest.raises(pathcells.PathcellError, match="ends at 6000 ps, below the 6000.5 ps top at hot"):
        cell_spec.slews_at("hot")
    with pytest.raises(pathcells.PathcellError, match="no slew top at corner 'nocorner'"):
        cell_spec.slews_at("nocorner")
    # without tops every corner takes the whole index
    assert pathcells.CellSpec("A", "X", 1e3, index, pathcells.femtofarads(1, 10)).slews_at("nocorner") == index


def test_the_line_loads_stop_past_each_corners_top():
    tops = {"tt": 7000, "ss": 10500, "ff": 6000}
    for cell in (MUX, AOI):
        for corner, top in tops.items():
            slews = pathcells.spec(cell).slews_at(corner)
            assert slews[-1] == pytest.approx(top * PS, rel=1e-12) and slews[-2] < pathcells.LINE_LOAD_TOPS[corner]
            assert slews == pathcells.spec(cell).slews[:len(slews)]
    for cell in set(pathcells.CELLS) - {MUX, AOI}:
        assert all(pathcells.spec(cell).slews_at(corner) == pathcells.spec(cell).slews for corner in tops)


def test_a_corner_without_a_top_is_refused_when_the_jobs_are_ordered():
    with pytest.raises(pathcells.PathcellError, match="no slew top at corner"):
        pathcells.job_order([MUX], ["tt", "nocorner"])
