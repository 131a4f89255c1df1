Path-cell library
=================

OpenSTA times our paths with a Liberty of our own for the five sky130_fd_sc_hd path cells, and for
inv_1 and nand2_1, which Yosys needs to map a design on it (section Mapping), made
from ngspice runs of the very netlists that the held-out benches simulate. The kit's tables come
from another simulator, and the second review's probe found OpenSTA with them 17 to 44% late on
buf_8 into mux2_1 paths against ngspice (design review row 50), so no table, value or attribute is
taken from the kit's Liberty. Only its header's thresholds, slew derate and units are read, and the areas come
from the kit's LEF. ``ciwirefit.cells.pathcells`` characterises the cells, ``ciwirefit.cells.pathcell_library``
writes one library per corner, and ``signoff run signoff/pathcells.toml`` judges them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Function written in the library
   * - buf_8, clkbuf_4, dlygate4sd3_1
     - A to X
     - ``A``
   * - mux2_1
     - A0, A1 and S to X
     - ``(A0&!S) | (A1&S)``
   * - a21oi_2
     - A1, A2 and B1 to Y
     - ``!((A1&A2) | B1)``
   * - inv_1
     - A to Y
     - ``!A``
   * - nand2_1
     - A and B to Y
     - ``!(A&B)``

tools/check makes the libraries in three steps:

::

   signoff extract signoff/pathcells.toml --to build/lib/extracted
   python3 -m ciwirefit.pathcells build --corners tt ss ff
   python3 -m ciwirefit.pathcells sides --corners tt ss ff

which write ``build/lib/<corner>/pathcells_<corner>.lib``, a summary with each session's
ngspice seconds beside it, and the decks and logs in ``build/lib/<corner>/<cell>/``.
``build --install`` also copies the tt library to ``models/pathcells_tt.lib``, the committed
sample that the ``[[rebuilt]]`` entry of signoff/pathcells.toml holds equal to the one just
built.

The first session that fails ends the build. Sessions not yet started are dropped, the running
ones are stopped along with their ngspice, and one line names the cell and corner, the cause and,
where ngspice ran, the session's log. ``build --cells`` characterises only the cells it names,
which we use to rerun one cell after such a failure, and it is refused together with
``--install`` because the committed sample must hold every cell.

Netlists
--------

signoff/pathcells.toml asks for ``parasitics = "c"``, so signoff simulates the kit's layouts
extracted with capacitance, as signoff/ciwirefit.toml does in the benches. We get the same files
from ``signoff extract`` with that configuration, because it writes the netlist through the same
function that the checks use. Running the characteriser as a signoff command bench would also
hand it that netlist, but a bench runs inside one sign-off run and leaves nothing for the next, so
every run would characterise again, and a library is a build product that signoff should judge
rather than make. After the sign-off run, ``python3 -m ciwirefit.pathcells netlists`` holds every
characterised netlist byte for byte to the one that signoff simulated, and fails otherwise.

Characterisation
----------------

Each cell and corner is one ngspice session on one thread. The session first takes a DC
operating point at every input vector for the leakage, and then runs one transient for each edge
of each table point. In a transient the related pin ramps straight from the DC state before it,
the other inputs hold one side state, and a capacitor of the table's load hangs on the output.
Pins, states, slews and loads are stepped with ``alter``. The ramp runs from 0 to 100% in the
table slew times the slew derate over the span of the slew thresholds (100 ps for 60 ps with the
kit's 20 and 80%), which is also how signoff drives its fresh runs. The session takes signoff's
transient options (``method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``) and signoff's start-up
lines for the kit (``ngbehavior=hsa``), so both read the same figure from the same edge. In
signoff's run on the tt library of section Tables, its runs agreed with the tables within 0.2%
at every grid point it checked but one of the 68, read to the four digits that its report prints.
At a21oi_2's Y rising into 650 fF under a 750 ps B1 edge (with A2 = 1) signoff gave a delay 0.2%
(11 ps) and a slew 0.4% (29 ps) above the table's, about a twelfth of the bound. Our own run of
that point with ten times as many steps per window moves the table 3 and 9 ps the other way, so
the step limit is not the cause.

.. list-table::
   :header-rows: 1

   * - Liberty entry
     - Measured as
   * - ``cell_rise``, ``cell_fall``
     - the output's crossing of its output threshold less the input's crossing of its input
       threshold
   * - ``rise_transition``, ``fall_transition``
     - the time between the output's slew thresholds, over the slew derate
   * - ``rise_power``, ``fall_power``
     - the energy that the supply gave over the window, less the leakage of the new state and, on
       a rising output, the charge that the load took from the supply
   * - ``rise_capacitance``, ``fall_capacitance``
     - the charge that the input source gave over the window, over the supply, at the lightest
       load and the 60 ps slew, the mean over the pin's side states
   * - ``leakage_power``, ``cell_leakage_power``
     - the supply's DC power at each input vector, and their mean
   * - ``area``
     - SIZE of the cell's macro in the kit's LEF

Each transient's window is the ramp and a settling allowance that grows with the load (about
twice what the slowest corner needs). A run whose output passes its last slew threshold after 60%
of its window is run again with four times the allowance, at most twice, and an output that never
crosses a threshold is an error that names the cell, pin, state, slew and load.

Side states
-----------

Where a side input changes an arc's delay, the arc gets one timing group per allowed side state,
each with its full ``when`` (``sdf_cond`` the same). A single table would have to hold the
slowest state, and OpenSTA would then time the bench's faster state late. Only when every state
of a pin lies within a quarter of the bound of the others at every point does the pin keep one
group, which then holds the slowest state. None of today's pins qualifies: with A1 = 1, mux2_1's
A0 falls 14.7% later at tt (60 ps, 1 fF) than with A1 = 0.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Groups
   * - mux2_1
     - A0
     - ``!A1&!S`` and ``A1&!S``, positive unate
   * - mux2_1
     - A1
     - ``!A0&S`` and ``A0&S``, positive unate
   * - mux2_1
     - S
     - ``!A0&A1`` positive unate, ``A0&!A1`` negative unate
   * - a21oi_2
     - A1, A2
     - one group each, negative unate (A1 moves Y only with A2 = 1 and B1 = 0)
   * - a21oi_2
     - B1
     - ``!A1&!A2``, ``!A1&A2`` and ``A1&!A2``, negative unate

The ``sides`` step ties the side inputs of one instance per group to the constants of its
``when`` in a Verilog netlist and runs OpenSTA 3.1.0 on it. Each instance must show the arcs of
its group's sense and no other, each with its group's table value at the grid slew nearest 60 ps
and the second grid load. It fails on a library whose groups OpenSTA does not pick, for example
one whose two S groups carry each other's ``when``. At tt (60 ps, 0.5 fF) it read:

.. list-table::
   :header-rows: 1

   * - Arc
     - Side inputs
     - Delay (ps)
   * - mux2_1 S rising to X rising
     - A0 = 0, A1 = 1
     - 119.0
   * - mux2_1 S falling to X rising
     - A0 = 1, A1 = 0
     - 195.3
   * - mux2_1 S falling to X falling
     - A0 = 0, A1 = 1
     - 300.2
   * - mux2_1 S rising to X falling
     - A0 = 1, A1 = 0
     - 297.2
   * - a21oi_2 B1 falling to Y rising
     - A1 = 0, A2 = 0
     - 52.0
   * - a21oi_2 B1 falling to Y rising
     - A1 = 0, A2 = 1
     - 57.5
   * - a21oi_2 B1 falling to Y rising
     - A1 = 1, A2 = 0
     - 78.4
   * - a21oi_2 B1 rising to Y falling
     - each of the three
     - 24.4, 24.8 and 25.2

Tables
------

Every slew index starts at 10 ps, below the bench ramp. The drivers, inv_1 and nand2_1 only ever
see the bench ramp or a gate's edge, so their slews stop at 3 ns, above the slew that every
held-out line gives at its load pin (at most 2.60 ns, dlygate4sd3_1 through met4 15 × 700 µm into
a21oi_2 A2 at ss, in the CI run of efc69fa). mux2_1 and a21oi_2 are the loads of the lines, and a
long line gives them much slower edges, so their index runs on to 10.5 ns. Each corner's library
takes that index only up to its first point at or past the corner's top (``LINE_LOAD_TOPS`` in
``ciwirefit.cells.pathcells``), which lies 7% past the slowest edge that the whole long set gives
at a mux2_1 or a21oi_2 pin at that corner. That edge comes behind dlygate4sd3_1 through met5
10 × 4000 µm into a21oi_2 A2, rising.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest edge, ngspice (ns)
     - Slowest edge, OpenSTA (ns)
     - Top (ns)
     - Last slew point (ns)
     - Slews of mux2_1 and a21oi_2
   * - tt
     - 6.00
     - 5.98
     - 6.42
     - 7
     - 18 and 24
   * - ss
     - 9.78
     - 9.78
     - 10.47
     - 10.5
     - 22 and 28
   * - ff
     - 4.78
     - 4.78
     - 5.12
     - 6
     - 17 and 23

OpenSTA's figures come from a run of OpenSTA alone, with these libraries on the model's SPEF, over
every path of the whole long set behind every driver into every sc_hd load pin, and it found the
slowest edge on that path at every corner. ngspice found it there at ss in the whole long-set run
of doc/flow.rst (section Long lines). At tt and ff we timed the long set's four 4000 µm lines
(met4 0.5 and 3 µm, met5 3 and 10 µm wide) behind dlygate4sd3_1 as a listed set named
``long_4000`` (section Listed lines of doc/flow.rst, ``signoff run
signoff/ciwirefit.toml -D heldout=long_4000 --only spec``, 50 of 50 rows passed in 208 s on 4
cores), and their dense copies gave the figures above, with 9.78 ns at ss as in the whole run.

The loads of mux2_1 and a21oi_2 start at 0 fF, because the benches leave their outputs open. The
output's node then holds only the cell's own extracted capacitance in ngspice, and in OpenSTA it
is an output port with no pin capacitance, no parasitics and a ``set_load`` of 0, so OpenSTA
looks the load arc up at exactly 0 fF. The one exception is the long bench behind dlygate4sd3_1,
which puts 0.45 pF on a21oi_2's output (doc/flow.rst, section Whole paths in OpenSTA). The other
cells' loads start at 1 fF. A driver always sees a line, and the least effective capacitance that
OpenSTA hands one is 12.1 fF (buf_8 and the pad on met4 0.5 × 150 µm at ff, in the same kind of
run over the whole held-out set), while inv_1 and nand2_1 drive an input pin or the 2.5 fF on the
mapped design's outputs. The drivers' loads run to 750 fF, above the 675 fF that OpenSTA hands
them on met5 10 × 4000 µm at ss (567 and 505 fF at tt and ff), and the other cells' to 650 fF or
less. OpenSTA, Yosys and signoff all read the 0 fF point without a warning, and signoff's fresh
runs at it pass.

The covers step of tools/check (``python3 -m ciwirefit.pathcells covers``) holds every bench of
the sign-off run to the indexes of its corner's libraries. It reads the dense slew at each
path-cell load pin from the bench's CSV, and from the bench's OpenSTA rows where OpenSTA looked up
each arc of a path, the driver's and the load's, in slew and in load. The pad's PAD to IN arc is
read as a driver there too. A path into the pad's OUT ends at that pin and looks nothing up, so
its row must say so. Each lookup must name points of the corner's own index, so a bench that read
another corner's library fails. A slew outside a path cell's slew index, from either source, fails
the step unless ``plan:pathcells:slew_index`` stands on signoff/pending, when it is printed as a
listed miss, and the step fails if that row stands with nothing outside. A lookup outside a load
index, or outside the pad's slew index, always fails. On the benches of the sign-off run in
doc/flow.rst (section Whole paths in OpenSTA), the largest of the 222 slews at a21oi_2 A1 were
3.62, 5.90 and 2.89 ns at tt, ss and ff (met5 10 × 2400 µm, rising), and none of the 5712 lookups
lay outside its index.

OpenSTA reads a table bilinearly between its points, and signoff checks one point halfway
between grid points of each arc and edge. ``python3 -m ciwirefit.pathcells grid`` simulates every
midpoint of every cell's grid at each corner, on that corner's own index, in either axis and in
both, and prints the worst interpolation misses as a share of the bound (5% or 2 ps). A midpoint
that misses by more than three quarters of the bound asks for a point there, and the points below
were grown that way. The table gives each index whole, as the ss library holds it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Slews (ps)
     - Loads (fF)
   * - buf_8
     - 10, 60, 120, 180, 250, 375, 500, 750, 1000, 1500, 2000, 2500, 2750, 3000
     - 1, 10, 20, 30, 60, 110, 160, 320, 650, 750
   * - clkbuf_4
     - 10, 60, 120, 250, 375, 750, 1500, 2500, 3000
     - 1, 10, 30, 60, 120, 240, 650, 750
   * - dlygate4sd3_1
     - 10, 60, 375, 750, 1500, 2500, 3000
     - 1, 3, 7.5, 80, 650, 750
   * - mux2_1
     - 10, 60, 180, 375, 500, 750, 1000, 1250, 2000, 2500, 2750, 3000, 3500, 4000, 4500, 5000, 6000,
       7000, 8000, 9000, 10000, 10500
     - 0, 0.5, 1, 2, 3, 4, 5, 7.5, 10, 12.5, 15, 20, 25, 30, 45, 60, 160, 650
   * - a21oi_2
     - 10, 30, 60, 90, 120, 180, 250, 375, 500, 750, 1000, 1250, 1500, 1750, 2000, 2250, 2500, 3000,
       3500, 4000, 4500, 5000, 6000, 7000, 8000, 9000, 10000, 10500
     - 0, 0.5, 1, 1.5, 2, 3, 4, 5, 6.25, 7.5, 10, 12.5, 15, 17.5, 20, 22.5, 25, 27.5, 30, 35, 40, 45,
       50, 55, 60, 70, 80, 90, 100, 110, 120, 150, 180, 240, 320, 650
   * - inv_1
     - 10, 30, 60, 120, 180, 250, 375, 500, 750, 1000, 1250, 1500, 1750, 2000, 2250, 2500, 2750, 3000
     - 1, 2, 3, 4, 5, 7.5, 10, 12.5, 15, 20, 30, 40, 80, 160
   * - nand2_1
     - 10, 30, 60, 120, 180, 250, 375, 500, 750, 1000, 1250, 1500, 1750, 2000, 2250, 2500, 2750, 3000
     - 1, 2, 3, 5, 7.5, 10, 15, 20, 40, 80, 160

The grid runs of these indexes at tt, ss and ff, each corner on its own index, found the worst
midpoints below as shares of the bound (``python3 -m ciwirefit.pathcells grid`` of all seven
cells, 12.9 minutes wall on 4 cores). No midpoint missed by more than three quarters of the bound.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt
     - ss
     - ff
     - Worst midpoint
   * - buf_8
     - 0.309
     - 0.280
     - 0.716
     - A rising, delay at 2625 ps and 45 fF, ff
   * - clkbuf_4
     - 0.682
     - 0.465
     - 0.742
     - A rising, delay at 1125 ps and 5.5 fF, ff
   * - dlygate4sd3_1
     - 0.396
     - 0.365
     - 0.484
     - A falling, delay at 217.5 ps and 43.75 fF, ff
   * - mux2_1
     - 0.383
     - 0.478
     - 0.746
     - S rising with A0 = 1 and A1 = 0, delay at 6 ns and 110 fF, ff
   * - a21oi_2
     - 0.728
     - 0.674
     - 0.741
     - B1 rising with A1 = 0 and A2 = 1, delay at 5.5 ns and 65 fF, ff
   * - inv_1
     - 0.515
     - 0.497
     - 0.548
     - A rising, delay at 3 ns and 60 fF, ff
   * - nand2_1
     - 0.526
     - 0.519
     - 0.690
     - A rising with B = 1, delay at 2875 ps and 12.5 fF, ff

Under a slow input the delay of a fast cell shrinks towards zero, where the bound is 2 ps, so the
slow end of a fast cell's index needs points closer together than its fast end. For mux2_1 and
a21oi_2 it goes further. Under a slow input their output can cross its threshold before the input
does, so the delay is negative with a light load and positive with a heavy one (mux2_1's A0 rising
to X with A1 = 1 at ff, under a 6 ns input, runs from −339 ps at 0 fF to +175 ps at 60 fF in the
ff library). Along the curve in slew and load where the delay passes zero the bound is its 2 ps
floor, and that curve moves to heavier loads as the input slows (there from about 2 fF at 3 ns to
about 34 fF at 6 ns), so these two cells need points close together in both axes over much of
their slow half. An earlier index with points at 4, 5.5, 7.5 and 10 ns and the loads of a 3 ns
index missed such midpoints by up to 3.93 (mux2_1) and 5.30 (a21oi_2) times the bound at ff.

The characteriser's windows and step limits hold for the slow ramps. In the build of section
Budget no transient at a slew past 3 ns needed a second window (mux2_1 at ss ran 120
transients again and dlygate4sd3_1 4 to 12 at each corner, all at 10 and 60 ps into 20 fF or
less), and with ten times as many steps per window the delays and transitions of mux2_1
and a21oi_2 at 3 ns, at 7 ns (tt) or 6 ns (ff) and at 6 and 10.5 ns (ss), into 0, 4, 45 and
650 fF, moved by at most 0.094 (mux2_1) and 0.123 (a21oi_2) of the bound.

Mapping
-------

The path cells alone cannot carry a mapped design. In a trial on copies of the tt library, ABC
stopped on an internal assertion with an inverter added to the path cells, and failed as well
with a two-input NAND and no inverter, while both together mapped, so the library
holds inv_1, the inverter, and nand2_1, the two-input gate, and nothing more. Both are
characterised as the path cells are, on their extracted netlists, at every corner, and
signoff/pathcells.toml judges them with the rest.

``python3 -m ciwirefit.mapping`` (the mapping step of tools/check) then takes each corner's
library in turn. It first checks that the library has an inverter and a two-input NAND, NOR, AND
or OR, and names what is missing, because ABC's own failure on such a library is an assertion.
Yosys maps tests/cases/mapping/cmp4.v, a 4-bit comparator whose greater or lesser flag selects
the larger word through a mux, with ``scripts/map.ys``, and every cell of the result must be a
cell of the library. ``scripts/prove.ys`` reads the cells' functions from the same Liberty and
proves every output of the mapped netlist equal to the source with Yosys's equivalence commands.
OpenSTA times the mapped netlist with ``scripts/time_mapped.tcl`` and ``scripts/cmp4.sdc`` (the
bench's 60 ps input edge, and 2.5 fF, about an inverter's input, on each output), and any warning fails the
step. The report gives the cells each mapping used and its worst path.

Corners and the kit's tables
----------------------------

signoff compares every delay and slew that lies inside the kit's own tables of that corner with
them, and the median error may be at most 10%. At tt our library passes. At ss and ff it does
not, although every arc passes against signoff's fresh runs, because ngspice with the combined
models puts these cells away from the kit's ss and ff tables: buf_8 at 60 ps and 10 fF rises in
121.8 ps at ss against the kit's 155.1 ps, and a deck of the same extracted buf_8 on the ss
section of the older ngspice model set gives 138.8 ps (doc/model_sets.rst). So the ss and ff libraries are built and checked in OpenSTA, but
signoff/pathcells.toml names no library at those corners, and each stands on signoff/pending
with its median. The next section gives the cause.

.. list-table::
   :header-rows: 1

   * - Corner
     - Median error against the kit (%)
     - Furthest cell
     - Library
   * - tt
     - 6.5
     - dlygate4sd3_1, 9.45%
     - signed off
   * - ss
     - 13.0
     - dlygate4sd3_1, 33.2%
     - left out
   * - ff
     - 13.7
     - inv_1, 25.2%
     - left out

All three rows come from one signoff run (``--only reference,arcs``) of a configuration that
named the three libraries of the seven cells (the path cells, inv_1 and nand2_1, section
Mapping), built with the indexes of section Tables; its arcs all passed at every corner (536
items). With the five path cells alone the medians were 6.1, 12.9 and 12.7%. build/report.md
gives each cell's median and its worst arc against signoff's fresh runs, read from signoff's
report.

The kit's ss and ff tables
--------------------------

The ss and ff libraries miss because the kit's ss and ff tables carry a wider process spread than
the ss and ff sections of the combined model set. They follow the spread of the older ngspice set
instead. We measured this in three steps of ``python3 -m ciwirefit.kitcorners`` on the netlists of
``signoff extract signoff/pathcells.toml``, run on 2026-12-21 at commit 229917f on 2 cores:

::

   python3 -m ciwirefit.kitcorners spread --jobs 2
   python3 -m ciwirefit.kitcorners current --jobs 2
   python3 -m ciwirefit.kitcorners libraries --jobs 2

Each step prints its tables and writes its rows to ``build/kitcorners/<step>.json``. The three took
6.49 ngspice core-minutes (1.62, 1.26 and 3.61) and 5.3 minutes wall.

The spread step characterises the extracted buf_8 at the kit's own table points (7 slews from
10 ps to 5 ns, 7 loads from 0.5 fF to 5 pF) at tt, ss and ff, once with our includes and once
with the tt, ss and ff sections of the older set, and divides each corner's delay by the tt delay
at the same point. The kit's ratios come from its tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95
files, whose conditions are those of our corner table. Nine cell_rise points under the two
slowest slews are left out, because some corner gives a delay of zero or less there.

.. list-table:: buf_8 delay at ss and ff over its delay at tt
   :header-rows: 1

   * - Table
     - Slew (ps)
     - Load (fF)
     - Kit ss/tt
     - Combined ss/tt
     - Older ss/tt
     - Kit ff/tt
     - Combined ff/tt
     - Older ff/tt
   * - cell_rise
     - 10
     - 0.5
     - 1.791
     - 1.525
     - 1.886
     - 0.690
     - 0.728
     - 0.674
   * - cell_rise
     - 223.6
     - 50
     - 1.660
     - 1.419
     - 1.737
     - 0.619
     - 0.734
     - 0.578
   * - cell_rise
     - 1775
     - 1077
     - 1.780
     - 1.496
     - 1.924
     - 0.610
     - 0.781
     - 0.548
   * - cell_rise
     - median
     - 40 points
     - 1.669
     - 1.424
     - 1.746
     - 0.696
     - 0.773
     - 0.674
   * - cell_fall
     - 10
     - 0.5
     - 1.812
     - 1.461
     - 1.903
     - 0.659
     - 0.810
     - 0.636
   * - cell_fall
     - 223.6
     - 50
     - 1.462
     - 1.286
     - 1.481
     - 0.774
     - 0.830
     - 0.764
   * - cell_fall
     - 1775
     - 1077
     - 1.525
     - 1.367
     - 1.554
     - 0.794
     - 0.777
     - 0.787
   * - cell_fall
     - median
     - 49 points
     - 1.616
     - 1.367
     - 1.658
     - 0.754
     - 0.804
     - 0.738

At the median the kit's buf_8 slows by 1.67 (rise) and 1.62 (fall) from tt to ss. The older set
gives 1.75 and 1.66, within 5% of the kit, and the combined set only 1.42 and 1.37, about 15%
less. At ff the combined set stays 11% (rise) and 7% (fall) above the kit's ratio, and the older
set within 4%.

The current step takes one operating point per set and corner of nfet_01v8 (W = 0.65 µm) and
pfet_01v8_hvt (W = 1 µm), both with L = 0.15 µm, with gate and drain at the corner's supply and
at its temperature (``decks/oncurrent.sp``). These are the sizes that the kit's sky130_fd_sc_hd
CDL uses most for each device, and the ones in inv_1 and buf_8.

.. list-table:: On-current
   :header-rows: 1

   * - Set
     - Corner
     - nfet_01v8 (µA)
     - Over tt
     - pfet_01v8_hvt (µA)
     - Over tt
   * - combined
     - tt
     - 296.2
     - 1.000
     - 133.7
     - 1.000
   * - combined
     - ss
     - 172.9
     - 0.584
     - 84.9
     - 0.635
   * - combined
     - ff
     - 457.4
     - 1.544
     - 164.0
     - 1.227
   * - older
     - tt
     - 335.7
     - 1.000
     - 148.3
     - 1.000
   * - older
     - ss
     - 161.8
     - 0.482
     - 78.0
     - 0.526
   * - older
     - ff
     - 520.4
     - 1.550
     - 222.7
     - 1.502

The currents tell the same story. The combined set's ss FETs keep 58% (nfet) and 64% (pfet) of
their tt current where the older set's keep 48% and 53%. Its ff pfet_01v8_hvt gains only 1.23
times its tt current against 1.50 in the older set, while both sets give the ff nfet about 1.55.

Note that the older set does not match the kit's delays either. Over the same points its buf_8
is 18% (rise) and 10% (fall) faster than the kit at tt and 24% and 12% faster at ff, where the
combined set is within 10% and 5% at tt and 4% and 2% at ff. It comes closer only at ss (13% and
7% fast, against 24% and 19%). The kit's tables therefore follow the older set's corner spread on
a typical level that neither set gives, so a change of model set would not bring ss and ff inside
the bound, and signoff simulates with the combined set in any case.

The libraries step looks at every corner that the kit ships. Its sky130_fd_sc_hd folder holds 18
Liberty files for 16 corners, since ff_n40C_1v95 and ss_n40C_1v60 come a second time as
``_ccsnoise`` files. nom_process is 1 in every file, so ``kits.liberty.liberty_corner`` takes the process
from the name of the default operating conditions and holds it to nom_voltage, nom_temperature,
the operating conditions group and the file's name. The wire corner does not matter to the
cells, and it is paired with the process as in our corner table. inv_1 and buf_8 are
characterised at each corner on the points of their committed index that lie within 1% of the
ends of the kit's index, which are the entries that signoff compares. buf_8 keeps its whole
index there, and inv_1 keeps 12 or 18 slews and 13 or 14 loads. signoff then runs
``--only reference`` on a configuration in build/kitcorners/ that names every corner and its
library, once for each cell and once for both. signoff accepted corners that are not in our corner table,
so each median below is signoff's ``kit_median_error_<corner>_extracted_pct`` from
``build/signoff/kitcorners_<cells>/report.json``, and the last column is its verdict on both cells
(bound 10%). The files are named ``sky130_fd_sc_hd__<corner>.lib``.

.. list-table:: Median error against each of the kit's Liberty files
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - inv_1 (%)
     - buf_8 (%)
     - Both (%)
     - Passes
   * - ff_100C_1v65
     - ff
     - 1.65
     - 100
     - 25.2
     - 8.9
     - 12.8
     - no
   * - ff_100C_1v95
     - ff
     - 1.95
     - 100
     - 16.0
     - 8.4
     - 10.9
     - no
   * - ff_n40C_1v56
     - ff
     - 1.56
     - −40
     - 21.5
     - 5.9
     - 9.2
     - yes
   * - ff_n40C_1v65
     - ff
     - 1.65
     - −40
     - 23.0
     - 6.2
     - 10.5
     - no
   * - ff_n40C_1v76
     - ff
     - 1.76
     - −40
     - 24.7
     - 5.4
     - 11.8
     - no
   * - ff_n40C_1v95
     - ff
     - 1.95
     - −40
     - 25.2
     - 6.3
     - 12.3
     - no
   * - ss_100C_1v40
     - ss
     - 1.40
     - 100
     - 21.1
     - 21.4
     - 21.2
     - no
   * - ss_100C_1v60
     - ss
     - 1.60
     - 100
     - 17.9
     - 21.1
     - 18.7
     - no
   * - ss_n40C_1v28
     - ss
     - 1.28
     - −40
     - 25.9
     - 19.6
     - 22.0
     - no
   * - ss_n40C_1v35
     - ss
     - 1.35
     - −40
     - 22.2
     - 20.4
     - 21.4
     - no
   * - ss_n40C_1v40
     - ss
     - 1.40
     - −40
     - 20.5
     - 20.8
     - 20.6
     - no
   * - ss_n40C_1v44
     - ss
     - 1.44
     - −40
     - 19.6
     - 20.8
     - 20.0
     - no
   * - ss_n40C_1v60
     - ss
     - 1.60
     - −40
     - 14.6
     - 21.4
     - 16.8
     - no
   * - ss_n40C_1v76
     - ss
     - 1.76
     - −40
     - 12.3
     - 21.0
     - 16.2
     - no
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
     - 9.4
     - 6.6
     - 8.1
     - yes
   * - tt_100C_1v80
     - tt
     - 1.80
     - 100
     - 9.8
     - 6.5
     - 8.0
     - yes

The miss does not come from the temperature or the supply. Every one of the eight ss corners
misses, at −40 and at 100 °C and from 1.28 to 1.76 V, and buf_8 lies 19.6 to 21.4% off at each
of them. At ff buf_8 stays within 9% everywhere, and inv_1 misses by 16 to 25%. The step also
prints the median of ``(ours - kit) / abs(kit)`` for each table from signoff's reference pairs.
There inv_1's rise delay runs 29 to 42% late at the six ff corners (26% at tt_025C_1v80 already),
which fits the combined set's weaker ff pfet_01v8_hvt.

The corners whose libraries would pass are tt_100C_1v80 (8.0%, each cell within 10%) beside
tt_025C_1v80, so tt_100C_1v80 is the next corner to characterise. ff_n40C_1v56 passes at 9.2% as
well, but only on the mix of the two cells, because inv_1 alone lies 21.5% off. How it fares with
all seven cells is open. The ss and ff libraries stay left out, and no corner is marked unlike the
kit.

Budget
------

The long lines' indexes of mux2_1 and a21oi_2 give the library about three times the transients
it had with indexes that stopped at 3 ns: 14332, 16636 and 13756 at tt, ss and ff against 5520 a
corner. a21oi_2 and mux2_1 hold 88% of them and take 92% of the ngspice time. We built all seven
cells at the three corners with ``taskset -c 2,3`` on a shared 8-core host whose other cores ran
other work. The build took 303 s of wall time and 10.00 ngspice core-minutes (3.22, 3.60 and 3.18 at
tt, ss and ff), and the five path cells alone 9.69 (3.11, 3.50 and 3.08), within the 10 that the
specification allows for the path-cell characterisation at three corners. The whole path-cell
step took 123.5 and 103.1 s in the CI runs of 95f136a and 18f9cde, with the 3 ns indexes. The ss
index at every corner would add the 5184 transients that the tops save at tt and ff. Each
library's summary prints its own figure. The library's sign-off, ``signoff run
signoff/pathcells.toml``, took 5.5 s wall on 4 cores, because signoff simulates one point of each
arc and edge rather than the whole table.
