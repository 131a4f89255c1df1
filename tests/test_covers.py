import pytest

from ciwirefit.cells import covers, padlib, pathcells

BUF = "sky130_fd_sc_hd__buf_8"
MUX = "sky130_fd_sc_hd__mux2_1"
PAD = "sky130_fd_io__top_gpiov2"
PS = 1e-12
STA_COLUMNS = "line,edge,driver,load,pin,d_slew_interval,d_load_interval,l_slew_interval,l_load_interval"


def bench_csv(folder, rows, name="long_buf_8", corner="ss", lookups=None):
    """A bench's CSV of dense slews and its OpenSTA rows; by default every path is read on the grid or inside it."""
    target = folder / name / corner / f"{name}.csv"
    target.parent.mkdir(parents=True, exist_ok=True)
    lines = ["line,edge,load,pin,dense_slew_ps"] + [",".join(row) for row in rows]
    target.write_text("\n".join(lines) + "\n")
    if lookups is None:
        lookups = [lookup_row(line=line, edge=edge, load=load, pin=pin) for line, edge, load, pin, _ in rows]
    lines = [STA_COLUMNS] + [",".join(row) for row in lookups]
    target.with_suffix(".sta.txt").write_text("\n".join(lines) + "\n")


def lookup_row(d_slew="on 0.06", d_load="0.02-0.03", l_slew="1-1.25", l_load="on 0", driver=BUF, load=MUX, pin="A0",
               line="met4_l4000_w0p5", edge="fall"):
    return (line, edge, driver, load, pin, d_slew, d_load, l_slew, l_load)


def check(folder, listed=False):
    lookups, ends = covers.bench_lookups(folder)
    covers.covered(covers.bench_slews(folder), lookups, ends, listed)


def top_ps(corner):
    return max(pathcells.spec(MUX).slews_at(corner)) / PS


# slews at the load pins

def test_a_slew_just_past_the_index_fails(tmp_path):
    top = top_ps("ss")
    bench_csv(tmp_path, [("met4_l4000_w0p5", "rise", MUX, "A0", f"{top - 0.1}"),
                         ("met5_l4000_w10", "rise", PAD, "OUT", f"{2 * top}")],
              lookups=[lookup_row(), lookup_row(load=PAD, pin="OUT", l_slew="no arc", l_load="no arc")])
    assert len(covers.bench_slews(tmp_path)) == 1
    check(tmp_path)
    # with nothing outside, a row on the pending list is stale
    with pytest.raises(pathcells.PathcellError, match="must come off signoff/pending"):
        check(tmp_path, listed=True)

    # the largest outside slew is named, whichever order the rows come in
    for rows in ([("met4_l2400_w0p5", "rise", MUX, "A0", f"{top + 0.1}"), ("met4_l4000_w0p5", "rise", MUX, "S", f"{top + 5}")],
                 [("met4_l4000_w0p5", "rise", MUX, "S", f"{top + 5}"), ("met4_l2400_w0p5", "rise", MUX, "A0", f"{top + 0.1}")]):
        bench_csv(tmp_path, rows)
        with pytest.raises(pathcells.PathcellError, match=f"2 load-pin slews .* the largest {top + 5:.1f} ps at "
                                                          f"{MUX} S \\(met4_l4000_w0p5 rise at ss\\)"):
            check(tmp_path)


def test_slews_outside_are_a_listed_miss_while_the_row_stands(tmp_path, capsys):
    bench_csv(tmp_path, [("met4_l4000_w0p5", "rise", MUX, "A0", f"{top_ps('ss') + 0.1}")])
    check(tmp_path, listed=True)
    assert f"listed miss ({covers.SLEW_INDEX_ROW} on signoff/pending): 1 load-pin slews" in capsys.readouterr().out


def test_a_slew_below_the_index_fails(tmp_path):
    bench_csv(tmp_path, [("met5_l150_w2", "fall", MUX, "A1", f"{min(pathcells.spec(MUX).slews) / PS - 0.1}")])
    with pytest.raises(pathcells.PathcellError, match="1 load-pin slews lie outside"):
        check(tmp_path)


def test_a_slew_inside_the_tt_index_fails_past_the_ff_top(tmp_path):
    # 6.5 ns lies inside tt's index of mux2_1 (to 7 ns) and past ff's (to 6 ns)
    assert top_ps("ff") < 6500 < top_ps("tt")
    rows = [("met5_l4000_w10", "rise", MUX, "S", "6500")]
    bench_csv(tmp_path, rows, corner="tt")
    check(tmp_path)
    bench_csv(tmp_path, rows, corner="ff")
    with pytest.raises(pathcells.PathcellError, match="the largest 6500.0 ps at .* at ff\\), index 10 to 6000 ps"):
        check(tmp_path)


def test_bench_slews_missing_or_garbled(tmp_path):
    with pytest.raises(pathcells.PathcellError, match="no bench results"):
        covers.bench_slews(tmp_path)
    with pytest.raises(pathcells.PathcellError, match="no bench results"):
        covers.bench_lookups(tmp_path)
    bench_csv(tmp_path, [("met5_l4000_w10", "rise", PAD, "OUT", "100")])
    with pytest.raises(pathcells.PathcellError, match="times a path-cell load pin"):
        covers.bench_slews(tmp_path)
    bench_csv(tmp_path, [("met4_l2400_w0p5", "rise", MUX, "A0", "")])
    with pytest.raises(pathcells.PathcellError, match="line 2: no dense slew"):
        covers.bench_slews(tmp_path)


# OpenSTA's lookups

ROWS = [("met4_l4000_w0p5", "fall", MUX, "A0", "100")]


def test_an_opensta_lookup_past_a_slew_index_fails_or_is_listed(tmp_path, capsys):
    top = top_ps("ss")
    rows = [("met4_l4000_w0p5", "fall", MUX, "A0", f"{top - 0.1}")]
    # ngspice's slew lies inside, OpenSTA's lookup of the load arc above the top
    bench_csv(tmp_path, rows, lookups=[lookup_row(l_slew=f"above {top / 1000:g}")])
    with pytest.raises(pathcells.PathcellError, match=f"1 OpenSTA lookups lie outside their cell's slew index, "
                                                      f"the first {MUX} as load above 10.5"):
        check(tmp_path)
    check(tmp_path, listed=True)
    assert "listed miss" in capsys.readouterr().out
    # the driver's arc below the first slew point
    bench_csv(tmp_path, rows, lookups=[lookup_row(d_slew="below 0.01")])
    with pytest.raises(pathcells.PathcellError, match=f"the first {BUF} as driver below 0.01"):
        check(tmp_path)
    # the last interval and a grid point are inside
    bench_csv(tmp_path, rows, lookups=[lookup_row(d_slew="2.75-3 (last)", l_slew=f"on {top / 1000:g}")])
    check(tmp_path)


def test_an_opensta_lookup_outside_a_load_index_always_fails(tmp_path):
    for lookups in ([lookup_row(l_load="below 0")], [lookup_row(d_load="below 0.001")],
                    [lookup_row(d_load="above 0.75")]):
        bench_csv(tmp_path, ROWS, lookups=lookups)
        for listed in (False, True):
            with pytest.raises(pathcells.PathcellError, match="1 OpenSTA lookups lie outside their cell's load index"):
                check(tmp_path, listed)


def test_a_lookup_on_another_corners_index_fails(tmp_path):
    # tt's library of mux2_1 ends its slews at 7 ns and ff's at 6 ns
    rows = [("met5_l4000_w10", "rise", MUX, "S", "5500")]
    lookups = [lookup_row(l_slew="6-7 (last)", pin="S", line="met5_l4000_w10", edge="rise")]
    bench_csv(tmp_path, rows, corner="tt", lookups=lookups)
    check(tmp_path)
    bench_csv(tmp_path, rows, corner="ff", lookups=lookups)
    with pytest.raises(pathcells.PathcellError, match="read 6-7 \\(last\\) in slew, which is not on the slew index "
                                                      "of the ff library \\(0.01, .*, 5, 6\\)"):
        check(tmp_path)
    # ff's own last interval, and a slew above it
    bench_csv(tmp_path, rows, corner="ff", lookups=[lookup_row(l_slew="5-6 (last)")])
    check(tmp_path)
    bench_csv(tmp_path, rows, corner="ff", lookups=[lookup_row(l_slew="above 6")])
    with pytest.raises(pathcells.PathcellError, match="1 OpenSTA lookups lie outside their cell's slew index"):
        check(tmp_path)
    # the drivers' last load interval before the 750 fF point, and places that are not on the index
    for place in ("0.32-0.65 (last)", "0.01-0.03", "on 0.7", "above 0.65", "below 0.01"):
        bench_csv(tmp_path / "drivers", ROWS, lookups=[lookup_row(d_load=place)])
        with pytest.raises(pathcells.PathcellError, match="not on the load index of the ss library"):
            check(tmp_path / "drivers")
    bench_csv(tmp_path / "drivers", ROWS, lookups=[lookup_row(d_load="0.32-0.65")])
    check(tmp_path / "drivers")


def test_the_pads_arc_as_a_driver_and_its_out_pin(tmp_path, capsys):
    pad_slew = f"on {padlib.SLEWS[1] / 1e-9:g}"
    top_load = padlib.LOADS[-1] / 1e-12
    bench_csv(tmp_path, ROWS, lookups=[lookup_row(driver=PAD, d_slew=pad_slew, d_load=f"on {top_load:g}"),
                                       lookup_row(load=PAD, pin="OUT", l_slew="no arc", l_load="no arc")])
    check(tmp_path)
    out = capsys.readouterr().out
    assert f"{PAD} at ss: 2 OpenSTA lookups, 0 outside its index" in out
    assert "1 paths end at the pad's OUT pin, which has no arc" in out
    # the pad's IN load past its index fails, and so does its slew, even while the slew index row stands
    for place, what in (("d_load", "load"), ("d_slew", "slew")):
        last = top_load if what == "load" else padlib.SLEWS[-1] / 1e-9
        bench_csv(tmp_path, ROWS, lookups=[lookup_row(driver=PAD, **{"d_slew": pad_slew, "d_load": "on 0.04",
                                                                    place: f"above {last:g}"})])
        for listed in (False, True):
            with pytest.raises(pathcells.PathcellError, match=f"lie outside their cell's {what} index, the first "
                                                              f"{PAD} as driver above"):
                check(tmp_path, listed)
    # a path into OUT must read no arc there, and every other load must read one
    bench_csv(tmp_path, ROWS, lookups=[lookup_row(load=PAD, pin="OUT", l_slew="on 0.06", l_load="no arc")])
    with pytest.raises(pathcells.PathcellError, match="line 2: a path into the pad ends at its pin"):
        covers.bench_lookups(tmp_path)
    bench_csv(tmp_path, ROWS, lookups=[lookup_row(l_slew="no arc", l_load="no arc")])
    with pytest.raises(pathcells.PathcellError, match="line 2: cannot read the load arc's slew lookup from 'no arc'"):
        covers.bench_lookups(tmp_path)


def test_opensta_rows_missing_or_garbled(tmp_path):
    bench_csv(tmp_path, ROWS)
    (tmp_path / "long_buf_8" / "ss" / "long_buf_8.sta.txt").unlink()
    with pytest.raises(pathcells.PathcellError, match="has no OpenSTA rows"):
        covers.bench_lookups(tmp_path)
    for garbled in (lookup_row(l_slew="near 1"), lookup_row(d_load=""), lookup_row(l_load="on zero"),
                    lookup_row(d_slew="0.06")):
        bench_csv(tmp_path, ROWS, lookups=[garbled])
        with pytest.raises(pathcells.PathcellError, match="line 2: cannot read the"):
            covers.bench_lookups(tmp_path)
    bench_csv(tmp_path, ROWS, lookups=[lookup_row(driver="sky130_fd_sc_hd__nor2_1")])
    with pytest.raises(pathcells.PathcellError, match="line 2: the driver 'sky130_fd_sc_hd__nor2_1' is no path cell"):
        covers.bench_lookups(tmp_path)
    bench_csv(tmp_path, ROWS, lookups=[])
    with pytest.raises(pathcells.PathcellError, match="times an arc in OpenSTA"):
        covers.bench_lookups(tmp_path)
