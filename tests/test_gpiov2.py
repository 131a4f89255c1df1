import copy
from pathlib import Path

import pytest

from ciwirefit.cells import gpiov2, gpiov2_runs
from ciwirefit.kits import kit

CASES = Path(__file__).parent / "cases" / "gpiov2"
TT = kit.corner("tt")
SUPPLY_ORDER = ("VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSSA", "VSSD", "VSSIO", "VSSIO_Q", "VSWITCH")


def raw_subckts(path):
    """Lines of every subcircuit as written, keyed by lower-case name, read without the module's reader."""
    found, current, outside = {}, None, []
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            current = line.split()[1].lower()
            found[current] = []
        if current:
            found[current].append(line)
        else:
            outside.append(line)
        if line.lower().startswith(".ends"):
            current = None
    return found, outside


@pytest.fixture(scope="module")
def paths(tmp_path_factory):
    return gpiov2.build(tmp_path_factory.mktemp("gpiov2"))


# build copy

def test_build_differs_from_kit_only_where_the_change_table_says(paths):
    kit_cells, _ = raw_subckts(gpiov2.kit_netlist())
    built, outside = raw_subckts(paths["pad"])
    assert all(not line.strip() or line.startswith("*") for line in outside)
    assert gpiov2.TOP.lower() in built and len(built) == 95
    differences = []
    for name, lines in built.items():
        assert len(lines) == len(kit_cells[name]), name
        differences += [(name, old.strip(), new.strip()) for old, new in zip(kit_cells[name], lines) if old != new]
    expected = [(change.subcircuit.lower(), change.kit, change.build) for change in gpiov2.CHANGES]
    assert sorted(differences) == sorted(expected)


def test_build_keeps_every_device(paths):
    cells = gpiov2.read_netlist(paths["pad"])
    assert gpiov2.device_count(cells, gpiov2.TOP) == 1258
    # the change reaches the only ESD nfet instances in the hierarchy (two, in the input path)
    assert "sky130_fd_pr__esd_nfet_g5v0d10v5" not in gpiov2.primitives(cells)
    assert "sky130_fd_pr__esd_nfet_g5v0d10v5" in gpiov2.primitives(gpiov2.read_netlist(gpiov2.kit_netlist()))
    assert all(change.reason for change in gpiov2.CHANGES)


def test_removed_variant_takes_the_continuation_line(tmp_path):
    built, _ = raw_subckts(gpiov2.build(tmp_path, gpiov2.REMOVED)["pad"])
    lines = built[gpiov2.ESD_CELL.lower()]
    removed = [line for line in lines if line.startswith("* removed:")]
    assert len(removed) == 2 and removed[1].startswith("* removed: +")
    assert not any(line.startswith("+") and "perim=0.94" in line for line in lines)


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    with pytest.raises(gpiov2.Gpiov2Error, match="missing"):
        gpiov2.read_netlist(tmp_path / "sky130_fd_io.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(gpiov2.Gpiov2Error, match="not found"):
        gpiov2.build(tmp_path / "out")


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(gpiov2.Gpiov2Error, match="sky130_fd_io__gpiov2_ipath .* is not in the gpiov2 netlist"):
        gpiov2.build(tmp_path, source=CASES / "missing_cell.spice")
    cells = gpiov2.read_netlist(gpiov2.kit_netlist())
    with pytest.raises(gpiov2.Gpiov2Error, match="nothere"):
        gpiov2.lookup(cells, "sky130_fd_io__nothere")


def test_edited_kit_line_fails(tmp_path):
    with pytest.raises(gpiov2.Gpiov2Error, match="found it 0 times"):
        gpiov2.build(tmp_path, source=CASES / "esd_line_edited.spice")


@pytest.mark.parametrize("case, message", [("no_ends.spice", "no .ends"),
                                           ("stray_continuation.spice", "nothing to continue")])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(gpiov2.Gpiov2Error, match=message):
        gpiov2.read_netlist(CASES / case)


def test_reader_joins_lines_and_ignores_case():
    cells = gpiov2.read_netlist(gpiov2.kit_netlist())
    top = gpiov2.lookup(cells, gpiov2.TOP.upper())
    assert len(top.ports) == 39 and top.ports[-1] == "VTRIP_SEL"
    statement = gpiov2.lookup(cells, gpiov2.ESD_CELL).instance("xi1")
    assert statement.count == 2 and statement.text.endswith("perim=0.94")
    assert gpiov2.net_of(cells, ("Xipath_q0", "XI120"), "OUT_H") == "xipath_q0.in_h"
    assert gpiov2.net_of(cells, ("Xipath_q0",), "OUT") == "IN"


# operating point

@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_supplies_match_the_kit_liberty(name):
    corner = kit.corner(name)
    mapped = gpiov2.check_supplies(corner)
    assert mapped["VSWITCH"] == corner.vddio and mapped["VCCHIB"] == corner.vdd


def test_supplies_against_case_liberty():
    assert gpiov2.check_supplies(TT, CASES / "tt_supplies.lib")["VDDA"] == 3.3
    with pytest.raises(gpiov2.Gpiov2Error, match="VSWITCH 3.3 V against 1.8 V"):
        gpiov2.check_supplies(TT, CASES / "vswitch_at_vccd.lib")
    with pytest.raises(gpiov2.Gpiov2Error, match="no voltage_map for VSWITCH"):
        gpiov2.check_supplies(TT, CASES / "no_vswitch.lib")
    with pytest.raises(gpiov2.Gpiov2Error, match="no voltage_map"):
        gpiov2.check_supplies(TT, CASES / "no_voltage_map.lib")
    with pytest.raises(gpiov2.Gpiov2Error, match="missing"):
        gpiov2.check_supplies(TT, CASES / "nothere.lib")
    with pytest.raises(gpiov2.Gpiov2Error, match="nokit"):
        gpiov2.check_supplies(kit.Corner("nokit", "nokit", 1.8, 25, "typ", "typ", 3.3))


def test_pin_plan_covers_every_pin(paths):
    ports = gpiov2.lookup(gpiov2.read_netlist(paths["pad"]), gpiov2.TOP).ports
    for mode in gpiov2.MODES:
        plan = gpiov2.pin_plan(mode, TT, ports)
        assert set(plan) == set(ports)
    driver = gpiov2.pin_plan("driver", TT, ports)
    load = gpiov2.pin_plan("load", TT, ports)
    assert driver["PAD"] == "stimulus" and driver["IN"] == "read" and driver["OE_N"] == 1.8
    assert load["OUT"] == "stimulus" and load["PAD"] == "read" and load["OE_N"] == 0.0
    assert driver["ENABLE_H"] == 3.3 and driver["VSWITCH"] == 3.3


def test_pin_plan_rejects_bad_tables(paths):
    ports = gpiov2.lookup(gpiov2.read_netlist(paths["pad"]), gpiov2.TOP).ports
    modes = copy.deepcopy(gpiov2.MODES)
    del modes["driver"]["SLOW"]
    with pytest.raises(gpiov2.Gpiov2Error, match="SLOW has no entry"):
        gpiov2.pin_plan("driver", TT, ports, modes)
    modes = copy.deepcopy(gpiov2.MODES)
    modes["driver"]["PAD"] = "0"
    with pytest.raises(gpiov2.Gpiov2Error, match="PAD has entries table, stimulus"):
        gpiov2.pin_plan("driver", TT, ports, modes)
    modes = copy.deepcopy(gpiov2.MODES)
    modes["load"]["SLOW"] = "vccd"
    with pytest.raises(gpiov2.Gpiov2Error, match="'vccd'"):
        gpiov2.pin_plan("load", TT, ports, modes)
    modes = copy.deepcopy(gpiov2.MODES)
    modes["load"]["ENABLE"] = "0"
    with pytest.raises(gpiov2.Gpiov2Error, match="ENABLE, which the pad does not have"):
        gpiov2.pin_plan("load", TT, ports, modes)
    with pytest.raises(gpiov2.Gpiov2Error, match="unknown gpiov2 mode"):
        gpiov2.pin_plan("bidirectional", TT, ports)


# blocks

def test_blocks_have_stable_names_ports_and_sizes(paths):
    cells = gpiov2.read_netlist(paths["pad"])
    driver, load = gpiov2.BLOCKS["gpiov2_in_block"], gpiov2.BLOCKS["gpiov2_out_block"]
    assert driver.ports == ("PAD", "IN") + SUPPLY_ORDER and load.ports == ("OUT",) + SUPPLY_ORDER
    assert gpiov2.block_devices(cells, driver) == 138
    assert gpiov2.block_devices(cells, load) == 154
    for block in (driver, load):
        text = paths[block.name].read_text()
        assert f".subckt {block.name} {' '.join(block.ports)}\n" in text
        gpiov2.check_coverage(cells, block)


def test_block_without_the_decoder_misses_out(paths):
    cells = gpiov2.read_netlist(paths["pad"])
    load = gpiov2.BLOCKS["gpiov2_out_block"]
    short = gpiov2.Block(load.name, load.mode, load.signals, load.covers, load.parts[:1])
    with pytest.raises(gpiov2.Gpiov2Error, match="OUT also reaches Xamux_q0/XBBM_logic/Xamux_lv_decoder_q0"):
        gpiov2.check_coverage(cells, short)


def test_block_ties_are_checked(paths):
    cells = gpiov2.read_netlist(paths["pad"])
    part = gpiov2.BLOCKS["gpiov2_in_block"].parts[0]

    def block_with(ties):
        return gpiov2.Block("trial", "driver", ("PAD", "IN"), "IN", (gpiov2.Part(part.path, part.cell, ties),))

    untied = {port: net for port, net in part.ties.items() if port != "INP_DIS_H_N"}
    with pytest.raises(gpiov2.Gpiov2Error, match="input INP_DIS_H_N .* neither tied nor an output"):
        gpiov2.control_ties(cells, block_with(untied))
    with pytest.raises(gpiov2.Gpiov2Error, match="on IN in the pad, but the block ties it to PAD"):
        gpiov2.control_ties(cells, block_with(dict(part.ties, OUT="PAD")))
    with pytest.raises(gpiov2.Gpiov2Error, match="must go to a supply"):
        gpiov2.control_ties(cells, block_with(dict(part.ties, INP_DIS_H_N="IN")))


def test_tie_voltages_against_the_pad(paths):
    cells = gpiov2.read_netlist(paths["pad"])
    block = gpiov2.BLOCKS["gpiov2_in_block"]
    values = {"xpad.dm_h_n<2>": 3.3, "xpad.dm_h_n<1>": 3.3, "xpad.dm_h_n<0>": 0.0, "enable_vddio": 1.8,
              "xpad.ib_mode_sel_h": 0.0, "xpad.ib_mode_sel_h_n": 3.3, "xpad.inp_dis_h_n": 3.3,
              "xpad.vtrip_sel_h_n": 3.3}
    assert len(gpiov2.check_ties(cells, block, values, TT)) == 8
    with pytest.raises(gpiov2.Gpiov2Error, match="INP_DIS_H_N .* at 3.289 V, tied to VDDIO_Q"):
        gpiov2.check_ties(cells, block, dict(values, **{"xpad.inp_dis_h_n": 3.3 - 0.011}), TT)
    assert gpiov2.check_ties(cells, block, dict(values, **{"xpad.inp_dis_h_n": 3.3 - 0.009}), TT)
    with pytest.raises(gpiov2.Gpiov2Error, match="no voltage for xpad.dm_h_n<0>"):
        gpiov2.check_ties(cells, block, {key: value for key, value in values.items() if key != "xpad.dm_h_n<0>"}, TT)


# figures

@pytest.mark.parametrize("pad, limit", [(1e-9, 5e-12), (50e-12, 0.25e-12), (30e-12, 0.2e-12)])
def test_delay_limit_is_a_tenth_of_the_bound(pad, limit):
    percent, picoseconds = gpiov2_runs.limits()
    assert (percent, picoseconds) == (0.5, 0.2)
    assert gpiov2_runs.delay_limit(pad, percent, picoseconds) == pytest.approx(limit, rel=1e-9, abs=0)
    assert gpiov2_runs.row(TT, "b", "delay", "rise", pad, pad + 1.001 * limit, limit)["within"] is False
    assert gpiov2_runs.row(TT, "b", "delay", "rise", pad, pad - 1.001 * limit, limit)["within"] is False
    assert gpiov2_runs.row(TT, "b", "delay", "rise", pad, pad + 0.999 * limit, limit)["within"] is True


def test_charge_limit():
    limit = gpiov2_runs.charge_limit(20e-15, 0.5)
    assert limit == pytest.approx(0.1e-15, rel=1e-9, abs=0)
    assert gpiov2_runs.row(TT, "b", "charge", "fall", 20e-15, 20.101e-15, limit)["within"] is False
    assert gpiov2_runs.row(TT, "b", "charge", "fall", 20e-15, 20.099e-15, limit)["within"] is True


def test_delays_need_a_settled_read_pin():
    values = {"read_before": 0.0, "read_high": 1.8, "read_after": 0.01, "stimulus_rise": 0.25e-9,
              "read_rise": 1.05e-9, "stimulus_fall": 3.45e-9, "read_fall": 4.4e-9}
    found = gpiov2_runs.delays("driver", TT, values, "case")
    assert found["rise"] == pytest.approx(0.8e-9, rel=1e-9, abs=0) and found["fall"] == pytest.approx(0.95e-9, rel=1e-9, abs=0)
    with pytest.raises(gpiov2.Gpiov2Error, match="IN did not settle"):
        gpiov2_runs.delays("driver", TT, dict(values, read_high=1.75), "case")
    with pytest.raises(gpiov2.Gpiov2Error, match="IN did not settle"):
        gpiov2_runs.delays("driver", TT, dict(values, read_after=0.04), "case")
    rise_only = {key: value for key, value in values.items() if "fall" not in key and key != "read_after"}
    assert set(gpiov2_runs.delays("driver", TT, rise_only, "case")) == {"rise"}


def test_charges_must_flow_into_the_pin():
    assert gpiov2_runs.charges({"charge_rise": -2e-14, "charge_fall": 2e-14}, "case") == {"rise": 2e-14, "fall": 2e-14}
    with pytest.raises(gpiov2.Gpiov2Error, match="no fall charge"):
        gpiov2_runs.charges({"charge_rise": -2e-14, "charge_fall": -2e-14}, "case")


def test_parse_needs_every_measure():
    output = "read_rise           =  1.048157e-09\ncharge_rise =  -2.01e-14 from=  1.0e-10 to=  3.3e-09\n"
    assert gpiov2_runs.parse(output, ["read_rise", "charge_rise"]) == {"read_rise": 1.048157e-09, "charge_rise": -2.01e-14}
    with pytest.raises(gpiov2.Gpiov2Error, match="no value for read_fall"):
        gpiov2_runs.parse(output + "meas tran read_fall when v(in)=0.9 fall=1 failed!\n", ["read_rise", "read_fall"])


def test_schedule_needs_a_rise_first():
    starts, stop = gpiov2_runs.schedule()
    assert starts["fall"] == pytest.approx(gpiov2_runs.START_S + gpiov2_runs.RAMP_S + gpiov2_runs.HALF_S)
    with pytest.raises(gpiov2.Gpiov2Error, match="edges"):
        gpiov2_runs.schedule(("fall",))


# simulations (about 5 s, 80 s, 80 s and 100 s)

def test_kit_netlist_does_not_run_as_shipped(tmp_path):
    shipped = gpiov2.build(tmp_path, changes=())
    with pytest.raises(gpiov2.Gpiov2Error, match="could not find a valid modelname"):
        gpiov2_runs.run_block(gpiov2.BLOCKS["gpiov2_in_block"], TT, tmp_path, shipped, edges=("rise",))


def test_mode_table_holds_the_pad(paths, tmp_path):
    driver = gpiov2_runs.check_mode("driver", TT, tmp_path, paths=paths)
    assert driver["high"] > 0.98 * TT.vdd and driver["after"] < 0.02 * TT.vdd
    load = gpiov2_runs.check_mode("load", TT, tmp_path, paths=paths)
    assert load["high"] > 0.98 * TT.vddio and load["after"] < 0.02 * TT.vddio


def test_wrong_mode_tables_fail(paths, tmp_path):
    modes = copy.deepcopy(gpiov2.MODES)
    modes["load"]["OE_N"] = "vdd"
    with pytest.raises(gpiov2.Gpiov2Error, match="not in load mode at tt: PAD at .* with OUT high"):
        gpiov2_runs.check_mode("load", TT, tmp_path, modes, paths)
    modes = copy.deepcopy(gpiov2.MODES)
    modes["driver"]["INP_DIS"] = "vdd"
    with pytest.raises(gpiov2.Gpiov2Error, match="not in driver mode at tt: IN at .* with PAD high"):
        gpiov2_runs.check_mode("driver", TT, tmp_path, modes, paths)
