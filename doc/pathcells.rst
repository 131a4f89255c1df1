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
lines for the kit (``ngbehavior=hsa``), so both read the same figure from the same edge. At a
grid point signoff's runs agree with the tables to about 0.01 ps.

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
one whose two S groups carry each other's ``when``. At tt (60 ps, 3 fF) it read:

.. list-table::
   :header-rows: 1

   * - Arc
     - Side inputs
     - Delay (ps)
   * - mux2_1 S rising to X rising
     - A0 = 0, A1 = 1
     - 142.5
   * - mux2_1 S falling to X rising
     - A0 = 1, A1 = 0
     - 218.8
   * - mux2_1 S falling to X falling
     - A0 = 0, A1 = 1
     - 327.1
   * - mux2_1 S rising to X falling
     - A0 = 1, A1 = 0
     - 324.3
   * - a21oi_2 B1 falling to Y rising
     - A1 = 0, A2 = 0
     - 66.1
   * - a21oi_2 B1 falling to Y rising
     - A1 = 0, A2 = 1
     - 76.9
   * - a21oi_2 B1 falling to Y rising
     - A1 = 1, A2 = 0
     - 98.5
   * - a21oi_2 B1 rising to Y falling
     - each of the three
     - 32.4, 32.7 and 33.0

Tables
------

The slews run from 10 ps, past the bench ramp, to 3 ns, above the slew that every held-out line
gives at its load pin (at most 2.60 ns, dlygate4sd3_1 through met4 15 × 700 µm into a21oi_2 A2 at
ss, in the CI run of efc69fa). The loads run from 1 fF, below the smallest input pin, to 650 fF,
above met5 10 × 4000 µm with its load.

The long lines give more. In the whole long-set run of doc/flow.rst (section Long lines) the
slowest edge at a path-cell load pin was 9.78 ns (dlygate4sd3_1 through met5 10 × 4000 µm into
a21oi_2 A2 at ss), and in the CI sample 12 of the 1332 slews at mux2_1 and a21oi_2 pins lie
past 3 ns, up to 5.90 ns (the covers step on the signoff run of the working tree that added
met4 0.5 × 3200 µm to the sample; before it, 10 of 1296, up to 5.91 ns). We carried the index of those two cells to 10 ns with points at 4,
5.5, 7.5 and 10 ns, and the grid command found midpoints there that missed by up to 3.93
(mux2_1) and 5.30 (a21oi_2) times the bound at ff, all of them rise delays under slow inputs, so
the index needs more points than the characterisation budget holds today. It stays at 3 ns and
the gap stands on signoff/pending as ``plan:pathcells:slew_index``. The covers step of
tools/check (``python3 -m ciwirefit.pathcells covers``) reads the dense slew at every path-cell
load pin from the benches of the sign-off run. It fails on a slew outside its cell's index
unless that row stands, when it prints the slews outside as a listed miss, and it fails if the
row stands with nothing outside.

OpenSTA reads a table bilinearly between its points, and signoff checks one point halfway
between grid points of each arc and edge. ``python3 -m ciwirefit.pathcells grid`` simulates every
midpoint of every cell's grid, in either axis and in both, and prints the worst interpolation
misses as a share of the bound (5% or 2 ps). A midpoint that misses by more than three quarters
of the bound asks for a point there. The points below were grown that way, and in the grid runs
of this grid at tt, ss and ff the worst midpoint missed by 0.742 of the bound (clkbuf_4's rise
delay at ff, 1125 ps and 5.5 fF). For inv_1 and nand2_1 the grid runs of their final indexes found
at most 0.548 (inv_1) and 0.690 (nand2_1) of the bound, both at ff.

.. list-table::
   :header-rows: 1

   * - Cell
     - Slews (ps)
     - Loads (fF)
   * - buf_8
     - 10, 60, 120, 180, 250, 375, 500, 750, 1000, 1500, 2000, 2500, 2750, 3000
     - 1, 10, 20, 30, 60, 110, 160, 320, 650
   * - clkbuf_4
     - 10, 60, 120, 250, 375, 750, 1500, 2500, 3000
     - 1, 10, 30, 60, 120, 240, 650
   * - dlygate4sd3_1
     - 10, 60, 375, 750, 1500, 2500, 3000
     - 1, 3, 7.5, 80, 650
   * - mux2_1
     - 10, 60, 180, 375, 500, 750, 1250, 2000, 2500, 2750, 3000
     - 1, 3, 5, 10, 20, 80, 160, 650
   * - a21oi_2
     - 10, 30, 60, 120, 180, 250, 375, 500, 750, 1000, 1250, 1500, 1750, 2000, 2250, 2500, 3000
     - 1, 3, 5, 7.5, 10, 15, 20, 25, 30, 40, 60, 80, 120, 240, 320, 650
   * - inv_1
     - 10, 30, 60, 120, 180, 250, 375, 500, 750, 1000, 1250, 1500, 1750, 2000, 2250, 2500, 2750, 3000
     - 1, 2, 3, 4, 5, 7.5, 10, 12.5, 15, 20, 30, 40, 80, 160
   * - nand2_1
     - 10, 30, 60, 120, 180, 250, 375, 500, 750, 1000, 1250, 1500, 1750, 2000, 2250, 2500, 2750, 3000
     - 1, 2, 3, 5, 7.5, 10, 15, 20, 40, 80, 160

Under a slow input the delay of a fast cell shrinks towards zero, where the bound is 2 ps, so the
slow end of a fast cell's index needs points closer together than its fast end.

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
     - 6.9
     - dlygate4sd3_1, 9.45%
     - signed off
   * - ss
     - 13.5
     - dlygate4sd3_1, 33.2%
     - left out
   * - ff
     - 14.4
     - inv_1, 25.2%
     - left out

All three rows come from one signoff run of a configuration that named the three libraries of
the seven cells (the path cells, inv_1 and nand2_1, section Mapping), built together on 4 cores;
its arcs all passed at every corner (536 items). With the five path cells alone the medians were
6.2, 13.3 and 11.8%. build/report.md gives each cell's median and its worst arc
against signoff's fresh runs, read from signoff's report.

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

In the CI run of 85d8dc0 on a clean clone (2 cores, other runs on the machine's other cores) the
five path cells took 8.84 ngspice core-minutes for the three corners (2.93, 2.90 and 3.01 at tt,
ss and ff), within the 10 that the specification allows, and the characterisation step 318 s
wall. inv_1 and nand2_1 add about 0.9 core-minutes over the three corners (0.31, 0.27 and 0.31
in a build of all seven cells on 4 cores, which took 9.58 in all). Each library's summary prints
its own figure. The library's sign-off, ``signoff run signoff/pathcells.toml``, took 17.4 s wall
on 2 cores for the five cells, far inside its 17 core-minutes, because signoff simulates one
point of each arc and edge rather than the whole table.
