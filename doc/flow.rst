Flow
====

A line is a straight strip of met3, met4 or met5 between two 60 µm landing pads on the same layer. Its open is the same two pads with nothing between them, and its bare line is the strip drawn alone, with both ends free, as a designer's wire between two cells is drawn. Every stage reads what the one before wrote in the line's run folder, ``build/<corner>/<layer>/<line>/``, so a stage can be rerun alone. The opens live beside the lines in ``<layer>_l<length>_open/``, shared by every width of that length.

.. list-table::
   :header-rows: 1

   * - Stage
     - Writes
     - Notes
   * - draw
     - ``test.gds``, ``open.gds``, ``bare.gds``
     - KLayout's Python module. The layer's minimum width comes from the rule in the kit's Magic technology file.
   * - extract
     - ``extract/test.json``, ``extract/bare.json`` (``open.json`` beside the opens)
     - Magic with the corner's style (``ngspice()`` at tt). Capacitance to substrate only.
   * - densify
     - ``open.spice``, ``test.spice``, ``line.spice``, ``bare.spice``, ``caps.json``
     - 64 sections of the kit's metal resistor for every 800 µm of the line or part of it, with the line capacitance ``C(test) − C(open)`` in ``line.spice`` (the Y-fit's input) and the bare line's capacitance in ``bare.spice`` (the timing and DC reference).
   * - measure
     - ``ac/*.raw``, ``*.s2p``, ``*.npz``
     - One AC run per structure with both excitations, 201 points from 50 MHz to 25 GHz.
   * - deembed
     - ``y_line.npz``
     - ``Y(test) − Y(open)``.
   * - fit
     - ``fit.json``, ``pins.json``
     - See fitting.rst.
   * - scale
     - ``build/models/<layer>_<corner>.json``
     - The forms and the end correction (fitting.rst). ``--install`` copies it to models/.

``ciwirefit run`` does all of them on the training grid and draws, extracts and densifies the held-out lines and the long lines (section Long lines), which never reach measure, fit or scale. A long line is timed only, so only its bare line is drawn and extracted, and densify writes its ``bare.spice`` and ``caps.json`` alone. ``--heldout`` picks the CI sample of both sets (``ci``, the default), the whole of both (``all``) or neither (``none``), and ``--lines`` takes a list of one's own instead (section Listed lines). Each stage is a flat list of jobs on a process pool with one core per job. The pool takes as many workers as the cores the process may run on (taskset narrows them), and ``--jobs`` or ``CIWIREFIT_JOBS`` sets another count. Every stage, and every step of tools/main and tools/check, adds its wall time to ``build/run.tsv``. ``ciwirefit report`` writes ``build/report.md``, whose stage table covers that whole run, and only ``--output`` writes a committed report.

The AC decks include only the corner's resistor parameters and models, with the kit's ``.option scale`` copied from its global model file, because the resistor models need nothing else. w and l are written in µm without a unit for that reason.

Lines longer than 800 µm are modelled as ``ceil(l / 800)`` equal pieces in series, so a 803 µm line is two pieces of 401.5 µm and every piece lies inside the training range. A query outside the training box is flagged on standard error and in a comment at the top of the subcircuit but never refused for range alone. A width below the layer's minimum (rules met3.1, met4.1 and met5.1, read from the kit's Magic technology file) is refused, because no such line can be drawn, and so is a length or width that is not a positive finite number. The coefficient file must name the layer and corner that were asked for. A negative element is an error naming the element and the query.

Held-out timing
---------------

The bench is a signoff command (``ciwirefit time --driver``), one per driver, which signoff runs once per corner. It reads the sign-off header and cell netlist and times every load pin of the table below: one ngspice session per load pin and layer holds the path up to four times behind one ideal input ramp of 100 ps (0 to 100%), and the bench prints each pin's figures under its own name (``mux2_1_A0_delay_rise_of_bound``), so every row reads one pin of one driver. The whole held-out set (``-D heldout=all``, the run behind reports/heldout_all.md) runs all four copies. The CI sample runs only the dense and model copies, which the gated rows read, because the other two doubled the transistor count of the pad benches and took CI past 60 minutes on 2 cores (design review row 29); the bench then prints the other two as not run, never as a number.

.. list-table::
   :header-rows: 1

   * - Copy
     - Wire
   * - dense
     - ``bare.spice`` of the line: the kit-resistor sections with the bare line's capacitance
   * - model
     - the two-Π that ``ciwirefit model`` emits for the line
   * - lumped
     - the line's total capacitance, no resistance
   * - nowire
     - the load pin on the driver output

The lines are stepped with ``alter``, since the topology does not change. Delay runs from the driver input to the load pin and slew is taken at the load pin, both with the thresholds of the corner's kit Liberty header. The side inputs of the load hold the pin under test sensitised, which the bench checks against the cell's Liberty function before it simulates. The gpiov2 pad takes part through its two reduced blocks (doc/gpiov2.rst): as a driver the input block, with a ramp from 0 to VDDIO on PAD, and as a load the blocks that OUT reaches. Each driver has a first window per corner, 1.45 times the latest settling of a dense copy into any load pin on the CI sample with the extracted cells, read from a signoff run of the CI sample on the working tree before 335432c, whose bench held a driver's six sc_hd load pins in one session per layer and the pad's OUT in another (from 0.65 ns for buf_8 at ff to 5.95 ns for dlygate4sd3_1 at ss), and a line whose dense copy has not settled by three quarters of its window is run again with four times the window, at most twice more. With the windows made for the schematic cells, such second runs took 6.0 of the 25.8 ngspice core-minutes of a signoff run of the CI sample on the extracted cells (commit 5438ce3 with ``parasitics = "c"``). A dense copy that never crosses is an error. A model copy that has not crossed by the stop time is a miss whose error is at least the stop time less the dense arrival.

The gated figure of each layer and edge is the worst model error as a share of its bound, 5% or 2 ps, whichever is larger, so a row passes at 1.0 or less. Where the lumped and no-wire copies run, the bench prints beside it the lumped-capacitance error and the wire share (the dense delay less the no-wire delay, as a share of the dense delay). The same session also puts 1 mA into a DC copy of each net, so the model's DC resistance (2 Rs) and total capacitance (4 Cox and the two end corrections) are compared with the bare line's dense net on the CI-sample and minimum-width lines. Those two rows catch a series resistance that is half its true value, which the timing rows on lines up to 800 µm would not.

Long lines
----------

A line longer than 800 µm is emitted as a chain of ``ceil(l / 800)`` equal pieces, so no piece leaves the training box (Fitting and scaling, section End correction). The long set proves those chains against each line's own dense net. It is where the two-Π earns its keep, because on a long narrow line the wire's resistance moves the delay by more than the bound and a lumped capacitance no longer passes.

.. list-table::
   :header-rows: 1

   * - Set
     - Lines
   * - long set
     - 803, 1000, 1600, 2400, 3200 and 4000 µm, met3 and met4 0.5 and 3 µm, met5 3 and 10 µm (36 lines; 3200 µm joined with the OpenSTA rows, section Whole paths in OpenSTA, and met3 later)
   * - CI sample
     - met3 0.5 × 2400 µm, met4 0.5 × 1600, 2400, 3200 and 4000 µm, met5 10 × 2400 µm

Many long lines are chains of training lines, because 1600 µm and longer is a whole number of 800 µm pieces. That holds for 18 of the 36 (every met5 line from 1600 µm up and every met3 and met4 3 µm line from 1600 µm up) and for met5 10 × 2400 µm in the CI sample, so those lines test the chaining and not the forms. The forms are tested through a chain by the met3 and met4 0.5 µm lines, whose width is off the grid, and by the 803 and 1000 µm lines, whose pieces are off it in length. The report names such chains in its long-line section.

A long line is drawn alone, as the bare line of a held-out line is, and extracted whole by Magic at the corner's style. Densify cuts it into 64 kit-resistor sections for every 800 µm or part of it (128 up to 1600 µm, 192 at 2400 µm and 320 at 4000 µm), so each section is no longer than a training line's. It has no test or open structure and no AC run, and it never reaches measure, de-embed, fit or scale. That section count is enough: tests/test_timing.py doubles the sections of the six 4000 µm lines to 640 behind buf_8 into mux2_1 A0 at tt, on the kit's schematic cells, and holds every dense delay to 0.1 ps. In a run of that test's sessions on the tree of 525b73d, printing each move, the largest was 0.0001 ps on met4 and met5, the last digit that ngspice prints, and the slews moved no more. The met3 lines joined the test later.

The long-line benches (``ciwirefit time --long``, one per driver and load cell, named ``long_buf_8_mux2_1``, ``long_buf_8_a21oi_2`` and, on the whole long set only, ``long_buf_8_out``, section Sessions) are the held-out benches run over the long set, with the same copies, bound, DC copies and printout. The CI sample is timed behind buf_8, clkbuf_4 and dlygate4sd3_1 into mux2_1 A0 and a21oi_2 A1 with all four copies, unlike the held-out CI sample, so that the report sets the lumped capacitance and the wire share beside the gate on the lines where they part (section Long lines of build/report.md). That costs little: in the signoff run below, counted from each bench folder's creation to its log's last write, the nine long benches (three drivers at three corners) took 6.8 minutes and the 12 held-out ones 33.9. The whole long set (``-D heldout=all``) is timed behind every driver, the pad too, into every load pin with all four copies. The two sets time different drivers and pins, so ``tools/signoff_tables.py`` writes every timing row into each set's own file beside its benches. The long-line rows are four a driver and load pin (``long_buf_8_mux2_1_A0_delay_fall`` and so on), and the DC rows ``long_dc_met4_resistance`` and the like, which hold each long line's chain (2 Rs a piece, and 4 Cox a piece with Cend and Cjoint) to its dense net within 5%.

Each edge is a transient of its own that starts from its DC operating point, so no edge can carry the tail of the one before. The window has to hold the dense copy's last slew threshold with a quarter to spare, as for the held-out lines, and a line that needs more runs again with four times the window. The long lines have their own first windows, 1.45 times the latest settling of a dense copy over the whole long set and every load pin, rounded up to 50 ps. Those settlings come from the whole-set run below, where the slowest line was met5 10 × 4000 µm into gpiov2 OUT on every driver and corner. With the first windows of the CI sample, which that run used, 14 of the 56 sessions of a bench and corner had to run again, all of them on 4000 µm lines.

.. list-table::
   :header-rows: 1

   * - first window (ns)
     - tt
     - ss
     - ff
   * - buf_8
     - 1.75
     - 2.7
     - 1.45
   * - clkbuf_4
     - 3.2
     - 5.05
     - 2.6
   * - dlygate4sd3_1
     - 12.2
     - 19.0
     - 9.65
   * - gpiov2
     - 2.4
     - 3.35
     - 1.65

The whole long set was timed with ``signoff sim`` of the four long benches and ``-D heldout=all`` on the tree after 086bdea, four benches at once on four cores, with the CI sample's first windows (3.35 h wall, 659 ngspice core-minutes). Its dlygate4sd3_1 bench at ss ran past the 68 minutes it then had, and was run again alone with today's first windows (4065 s, no second run), which set the long limits below. Over the 20 lines that the set then held (3200 µm joined later), 7 load pins, 4 drivers, 3 corners and both edges (3360 paths), no model copy missed a crossing, and the worst model error was 0.0144 of the bound (met4 0.5 × 1600 µm, gpiov2 into mux2_1 A0, rise slew at ss). On the met5 lines it stayed at 0.0015 or less. The long DC rows read at most 0.48% in resistance (met4 0.5 × 2400 µm at ss) and 0.05% in capacitance.

Only the narrow met4 lines need the two-Π. A lumped capacitance reached 2.97 times the bound there (met4 0.5 × 4000 µm, buf_8 into gpiov2 OUT, fall slew at ss), 0.99 behind clkbuf_4 and 0.41 behind dlygate4sd3_1, whose slower stages make the wire a smaller share, and at most 0.40 on any other line. Behind buf_8 into mux2_1 A0, from the same run:

.. list-table::
   :header-rows: 1

   * - line
     - corner
     - edge
     - lumped C, delay (of bound)
     - lumped C, slew (of bound)
     - wire share (%)
     - two-Π, worst (of bound)
   * - met4 0.5 × 2400 µm
     - tt
     - fall
     - 0.94
     - 1.17
     - 49.5
     - 0.0066
   * - met4 0.5 × 2400 µm
     - ss
     - fall
     - 1.17
     - 1.48
     - 54.6
     - 0.0108
   * - met4 0.5 × 2400 µm
     - ff
     - fall
     - 0.67
     - 0.76
     - 44.3
     - 0.0045
   * - met4 0.5 × 4000 µm
     - tt
     - fall
     - 1.91
     - 2.33
     - 61.5
     - 0.0049
   * - met4 0.5 × 4000 µm
     - ss
     - fall
     - 2.31
     - 2.83
     - 66.8
     - 0.0130
   * - met4 0.5 × 4000 µm
     - ff
     - fall
     - 1.41
     - 1.59
     - 55.6
     - 0.0037
   * - met4 0.5 × 4000 µm
     - tt
     - rise
     - 1.44
     - 1.23
     - 81.0
     - 0.0041
   * - met4 0.5 × 4000 µm
     - ss
     - rise
     - 1.73
     - 1.47
     - 83.0
     - 0.0063

The wire share counts the wire's load on the driver as well as its own delay, so it is large even where the lumped capacitance passes. The rise edges of the 2400 µm line and the ff rise of the 4000 µm line pass with a lumped capacitance (at most 0.97).

Two planted faults guard the chains, each caught on a long-line timing value, never on a simulator error. ``single_800_model`` emits a line of two pieces as its first piece alone, so met4 0.5 × 1600 µm gets one 800 µm model, and the rise delay row of buf_8 into mux2_1 A0 fails at 6.12 to 6.40 times the bound over the three corners. ``series_resistance_dropped`` writes every series resistance of the model, in each piece, as a short, so the model keeps its capacitance alone in two halves, and the fall delay row of buf_8 into mux2_1 A0, which holds met4 0.5 × 2400 and 4000 µm, fails at 1.41 to 2.32 times the bound. Both figures come from ``signoff run signoff/ciwirefit.toml`` on the working tree that became the commit of this section, on 4 cores (SIGNOFF PASS, spec 148 of 148 in 916 s, faults 6 of 6 in 517 s). The resistance at half its value stays a matter for the DC rows, which catch it at 50% (``half_series_resistance``). That fault points at the long met4 DC row, because signoff runs a fault's bench again at every corner and the long buf_8 bench is the cheaper of the two that print DC rows.

Whole paths in OpenSTA
----------------------

Each bench ends by timing its own paths in OpenSTA, so that the ngspice and OpenSTA sides of a row are the same corner, run and lines (design review row 55). The ngspice session measures, beside the delay and slew at the load pin, the time at which the load's output crosses its output threshold (50%, from the corner's kit Liberty header) on the edge that the cell's function gives with the side inputs tied: mux2_1 passes the edge on, a21oi_2 inverts it. A line whose dense copy's load output has not crossed by the end of its window runs again with a longer one, as for the pin. ``ciwirefit.sta.paths`` then writes one design of all the bench's paths, each with its own input port ``i<key>``, driver ``d<key>``, net ``w<key>``, load ``l<key>`` with its side inputs tied to the bench's constants, and output port ``o<key>``; one SPEF with a net for each path, written from the model that the bench simulated (``ciwirefit spef``'s writer); and one SDC with the input transition of the bench ramp in the library's slew terms (60 ps between 20 and 80%) and each output's load as the deck has it. ``scripts/time_paths.tcl`` reads them with our Liberty of the corner (``build/lib/<corner>/pathcells_<corner>.lib`` and the pad's ``gpiov2_<corner>.lib``), times every path and input edge with dmp_ceff_elmore, and prints each point's arrival and slew with full precision (OpenSTA 3.1.0's JSON path report gives four digits, 1 ps at 3 ns), and report_dcalc of the driver's and the load's arc. A warning or error, a driver pin that report_parasitic_annotation lists, a path that OpenSTA does not find with the expected output edge, or a missing library fails the bench.

The row figure is the whole-path arrival, driver input to load output, of OpenSTA on the model's SPEF against ngspice on the bare line's dense net, as a share of the latter; each driver, load pin and input edge has a row (``heldout_buf_8_mux2_1_A0_sta_rise``) that holds its worst line within 10%. The pad's paths are timed with its own Liberty (doc/gpiov2.rst, section The pad's own Liberty): the pad-driver bench's paths start at the pad's PAD port with the bench's PAD ramp in the same slew terms, and a path into gpiov2 OUT ends at the OUT pin, in OpenSTA and in ngspice alike, because that Liberty has no arc from OUT (design review row 60). The ss and ff path-cell libraries time these paths though they stand on signoff/pending against the kit's tables, because the figure holds our library to our own ngspice runs, which signoff's arcs check passes at every corner.

The bench's load outputs are open, and the bench ramp of 60 ps is a point of every slew index, so the driver's arc is read on the grid in slew and the load's arc on its first load point, 0 fF (doc/pathcells.rst, section Tables). The long bench behind dlygate4sd3_1 therefore ends a21oi_2's output on 0.45 pF (``ciwirefit.bench.deck.LONG_OUTPUT_LOADS``), inside the last interval of its load index (0.32 to 0.65 pF), in the deck and in the SDC alike (behind buf_8 and clkbuf_4 that load put the output's crossing past the first window on every line and ran each session twice, in a trial run), so that OpenSTA reads those paths off the grid in both axes (design review row 57). Each bench prints how many of its paths OpenSTA read in a table's last cell, off the grid in both axes, inside the last interval of the load index, on a cell whose four corners differ in every timing group of the arc, and the row ``long_sta_last_cell`` asks for at least one from long_dlygate4sd3_1_a21oi_2 at each corner. The slew may lie in any interval, because the slew index of mux2_1 and a21oi_2 runs past every slew of the whole long set at each corner, and no bench reaches its last interval. tests/test_sta.py holds a lookup there, inside the last slew and load interval of a21oi_2 A1 at tt, to a hand interpolation.

In the CI run of 680d4a0 (2 cores, ``signoff run signoff/ciwirefit.toml`` SIGNOFF PASS, spec 217 of 217 in 1292 s, faults 6 of 6 in 611 s), 508 paths and edges were timed at each corner, 160 of them the pad's (the pad driving every sc_hd load pin, and every driver into OUT). The figures below come from ``signoff run signoff/ciwirefit.toml --only spec`` (217 of 217 rows passed, 293 s on 4 cores) on the working tree that gave each corner's library its own slew index and the 0 fF load point of doc/pathcells.rst (section Tables), and the pad its 750 fF point. Its 1524 OpenSTA rows give the same arrivals, to the last digit, as a run of the same benches on libraries that carried the ss slew index at every corner, because the tt and ff tables only lost the slews past their tops and no bench reads there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst held-out path (%)
     - Worst long path (%)
   * - tt
     - −3.39 (buf_8, met4 0.5 × 700 µm into mux2_1 A0, rise)
     - −4.47 (buf_8, met4 0.5 × 4000 µm into mux2_1 A0, fall)
   * - ss
     - −4.10 (as at tt)
     - −6.31 (as at tt)
   * - ff
     - −2.57 (buf_8, met5 2 × 700 µm into mux2_1 A0, rise)
     - −3.45 (dlygate4sd3_1, met4 0.5 × 1600 µm into a21oi_2 A1 with its 0.45 pF, rise)

The pad's paths stayed within 1.64%. The last-cell row counted 10 paths at each corner. Before the 0 fF point OpenSTA read mux2_1's open output by extrapolating its table below 1 fF, which at ss put the load cell 5.5 ps later than the table's own 0 fF value (539.2 against 533.7 ps on the path above) and the worst long path at −5.78%.

OpenSTA is early on every long narrow line, and the load cell carries it. We split the worst paths at the driver's output pin and at the load pin. OpenSTA's arrivals there come from the bench's own path report, and ngspice's from copies of the bench decks that measure the driver's output as well, run with signoff's start-up lines so that they give the bench's arrivals to the last digit. All rows below come from the benches of the run above.

.. list-table::
   :header-rows: 1

   * - Path
     - Corner, edge
     - Driver (ps), ngspice / OpenSTA
     - Wire (ps)
     - Load (ps)
     - Whole path
   * - buf_8, met4 0.5 × 4000 µm, mux2_1 A0
     - ss, fall
     - 331.9 / 334.1
     - 120.0 / 110.3
     - 592.1 / 533.7
     - −65.9 ps (−6.31%)
   * - buf_8, met4 0.5 × 4000 µm, mux2_1 A0
     - tt, fall
     - 220.9 / 221.6
     - 61.2 / 56.6
     - 312.8 / 290.0
     - −26.6 ps (−4.47%)
   * - buf_8, met4 0.5 × 4000 µm, mux2_1 A0
     - ff, fall
     - 170.6 / 170.7
     - 30.9 / 28.9
     - 192.1 / 182.3
     - −11.8 ps (−2.99%)
   * - dlygate4sd3_1, met4 0.5 × 1600 µm, a21oi_2 A1
     - ss, rise
     - 2055.1 / 2057.9
     - 19.7 / 19.8
     - 3161.6 / 2903.2
     - −255.4 ps (−4.88%)
   * - dlygate4sd3_1, met4 0.5 × 1600 µm, a21oi_2 A1
     - ff, rise
     - 1138.4 / 1140.2
     - 5.3 / 5.3
     - 1237.4 / 1153.4
     - −82.1 ps (−3.45%)

The driver's delay lies within 2.8 ps of ngspice's on every one of these paths, so dmp_ceff_elmore's effective capacitance serves the resistive line, and OpenSTA's wire delay is at most 9.7 ps short. The load's delay is 5 to 10% short, and OpenSTA reads its table right: mux2_1 alone, its A0 driven by a straight ramp of OpenSTA's slew at the pin (380.5 ps at ss), gives 534.0 ps against the table's 533.7 ps. The table was made with straight ramps, though, and the edge at the end of a line is not one. Replayed into mux2_1 alone, the edge that ngspice gives at the pin reproduces the bench's 592.2 ps, while a straight ramp with the same 20 to 80% slew (360.7 ps) gives 524.9 ps. The line's edge has a long tail, reaching 10% of the supply 350 ps after its 50% point against the ramp's 240 ps, and mux2_1 is still switching 590 ps after that point, so it sees mostly the tail. OpenSTA's larger slew at the pin gives back 9.1 ps of the 67 ps. dlygate4sd3_1's own rounded edge does the same to a21oi_2 with its 0.45 pF: at ff the replayed edge gives 1237.4 ps and a ramp of the same slew 1153.4 ps, and that edge reaches 90% of the supply 953 ps after its 50% point against the ramp's 724 ps. At tt the same pairs read 312.8 against 284.2 ps (mux2_1) and 1862.9 against 1719.4 ps (a21oi_2).

The report (section Whole paths in OpenSTA of build/report.md) times every path of every bench of a corner again in one OpenSTA session per Liberty: on the model's SPEF and the dense net's, each with dmp_ceff_elmore and arnoldi, once with our libraries and once with the kit's sky130_fd_sc_hd and gpiov2 Liberty of the corner, read from the kit. OpenSTA warns once on the kit's gpiov2 file (default_fanout_load is 0.0), and that session lets that one warning pass, matched in full. The two libraries cannot share one session: their mux2_1 and a21oi_2 hold different timing groups, and OpenSTA warns when a session's corners link cells whose arcs differ (design review row 58). The report's step fails unless each bench's own arrival equals the session's and the first path timed alone equals it too. dmp_ceff_two_pole is refused, because OpenSTA 3.1.0 gives these nets no wire delay with it (design review row 56). For each arc it counts the lookups by the interval of the slew and load index that they fell in.

met3
----

met3 is built as met4 is, on the same training grid, held-out set and long set, with widths from its own minimum (rule met3.1, 0.30 µm). The combined model set gives its resistor the card of met4, but met3 lies nearer the substrate and carries more capacitance: in the tt build, the bare met3 400 × 0.3 µm line extracts to 34.3 fF against 30.4 fF on met4, with 66.5 Ω on both. The CI sample adds met3 0.5 × 700 µm and 15 × 150 µm to the held-out lines and met3 0.5 × 2400 µm to the long ones, at every corner.

The figures below come from ``signoff run signoff/ciwirefit.toml --only spec`` of the CI sample on the tree of 16254f8, on 2 cores (spec 221 of 221 in 689 s). On the met3 held-out lines the two-Π's worst error was 0.0164, 0.0266 and 0.0109 of the bound at tt, ss and ff, each on 0.5 × 700 µm behind the pad (rise slew), against 0.0162, 0.0223 and 0.0114 on met4. On the long line the chained model stayed within 0.0129 of the bound (clkbuf_4 into mux2_1 A0, rise slew at ss). The DC rows read at most 0.49% in resistance (0.5 µm wide at ss, 0.48% on met4) and 0.07% in capacitance. Every met4 and met5 figure of the benches, whole paths and DC rows equalled the one of the same run on the tree of 51e2c5a to the last digit.

A lumped capacitance fails on met3 before met4. Behind buf_8 on the fall edge, the lumped copy of met3 0.5 × 2400 µm misses the bound where met4's line of the same size keeps its delay inside it at tt:

.. list-table::
   :header-rows: 1

   * - line
     - corner
     - lumped C, delay (of bound)
     - lumped C, slew (of bound)
     - wire share (%)
     - two-Π, worst (of bound)
   * - met3 0.5 × 2400 µm
     - tt
     - 1.02
     - 1.24
     - 51.2
     - 0.0068
   * - met4 0.5 × 2400 µm
     - tt
     - 0.96
     - 1.21
     - 48.5
     - 0.0064
   * - met3 0.5 × 2400 µm
     - ss
     - 1.26
     - 1.55
     - 56.6
     - 0.0100
   * - met4 0.5 × 2400 µm
     - ss
     - 1.19
     - 1.53
     - 53.8
     - 0.0107
   * - met3 0.5 × 2400 µm
     - ff
     - 0.73
     - 0.82
     - 45.6
     - 0.0047
   * - met4 0.5 × 2400 µm
     - ff
     - 0.69
     - 0.80
     - 43.3
     - 0.0044

The rows are the paths into a21oi_2 A1. Into mux2_1 A0 every lumped figure is 0.02 to 0.04 lower, so there the met3 delay at tt passes at 0.999. The rise edges pass with a lumped capacitance on both layers (at most 0.99, at ss).

In OpenSTA, on the libraries with the per-corner slew indexes of section Whole paths in OpenSTA, the CI run of cd1e35a gave met3's worst whole-path errors as −3.66%, −4.80% and −2.74% at tt, ss and ff: behind dlygate4sd3_1 into a21oi_2 A1 (rise, with its 0.45 pF) at tt and ff, and behind buf_8 into mux2_1 A0 (fall) at ss, all on met3 0.5 × 2400 µm, inside the run's worst of −4.47%, −6.31% and −3.45%, which stay on met4 0.5 × 4000 and 1600 µm. The same met3 line gives the largest met3 load-pin slews, 2.29, 3.67 and 1.80 ns at tt, ss and ff in the spec run of 16254f8, inside each corner's slew index, and the covers step of the CI run of cd1e35a found no slew or OpenSTA lookup outside its corner's index.

met3's whole held-out and long sets (20 and 12 lines) were timed once at tt, ss and ff as the listed set tests/cases/lines/met3_all.txt, which holds exactly those lines, on the tree of cd1e35a (``signoff run signoff/ciwirefit.toml -D heldout=met3_all``, every driver and load pin, all four copies, spec 344 of 344 in 2307 s on 4 cores, SIGNOFF PASS). A listed set runs the benches that ``-D heldout=all`` runs for those lines, without the planted faults and the last-cell row, and it holds a third of the lines of the whole set of three layers. The two-Π's worst error was 0.016, 0.027 and 0.011 of the bound on the held-out lines at tt, ss and ff, and 0.011, 0.018 and 0.007 on the long lines, all behind the pad (met3 0.5 × 1600 µm into a21oi_2 on the long ones). A lumped capacitance missed on 187 of the 2016 long paths and edges, on the 0.5 µm lines from 2400 µm up, by up to 2.98 times the bound (met3 0.5 × 4000 µm, buf_8 into gpiov2 OUT, fall, at ss). OpenSTA's worst whole-path error was −4.54%, −6.34% and −3.47% at tt, ss and ff (buf_8 on met3 0.5 × 4000 µm into mux2_1 A0, fall, at tt and ss, and dlygate4sd3_1 on met3 3 × 1000 µm into a21oi_2 A1, rise, at ff). The largest met3 load-pin slews were 5.08, 8.41 and 3.94 ns (met3 3 × 4000 µm into a21oi_2 A2), inside each corner's slew index, and the covers step found no slew or lookup outside one. reports/heldout_met3_all.md is that run's report.

On two cores of a shared 8-core host, met3 added about 3 minutes to the steps that were run. Its build at three corners took 37 s, the spec step above 689 s against 561 s on the tree of 51e2c5a with the same builds (met3's sessions took 231 of its 1133 ngspice core-seconds), the unit tests gained about 6 s and the report 4 s. The faults were not run. The benches they run again hold 51 core-seconds of met3 sessions, and the ``open_added`` build spends 8 s more on met3's fits, so they should add under a minute.

Cell netlists
-------------

Every sky130_fd_sc_hd cell in the benches is the kit's layout extracted with capacitance, the netlist that signoff writes for ``parasitics = "c"`` in signoff/ciwirefit.toml, because the kit's schematic netlists carry no diffusion areas and no wiring capacitance and so run faster than the cells do. The gpiov2 pad stays its build copy (doc/gpiov2.rst), since signoff extracts no layout of it. ``tools/compare_runs.py`` pairs every path, line and edge of two held-out runs; from the CI run of 5438ce3 on a clean clone (schematic cells) to a signoff run of the same commit with ``parasitics = "c"`` added and nothing else changed, the dense path's delay and slew moved as follows, over the CI sample, all load pins and both edges, at tt, ss and ff together:

.. list-table::
   :header-rows: 1

   * - driver
     - dense delay change (%)
     - dense slew change (%)
   * - buf_8
     - +5.6 to +18.7
     - +2.2 to +27.8
   * - clkbuf_4
     - +5.4 to +23.7
     - +1.2 to +28.1
   * - dlygate4sd3_1
     - +8.7 to +45.9
     - +0.6 to +33.8
   * - gpiov2 (only the loads are extracted)
     - +0.0 to +0.3
     - +0.0 to +6.6

The fall delays moved most (buf_8 into mux2_1 A0 at tt: +11.3 to +16.1% fall, +6.4 to +16.3% rise). The model's worst error stayed where it was, because the wire sees the same driver and load in both copies: 0.0162, 0.0223 and 0.0114 of the bound at tt, ss and ff on the extracted cells against 0.0162, 0.0228 and 0.0115 on the schematic ones. The kit's sc_hd tables were made from extracted layouts, so the path-cell library (doc/pathcells.rst) is characterised on these netlists too.

Sessions
--------

The plan put every load pin of a driver into one ngspice session per corner, so that the kit's models would be read once. Measured on this host, setting up a session takes about 0.9 s (the buf_8 into mux2_1 A0 deck of the CI sample with no analysis, on one idle core), while ngspice's time and memory per transistor grow with the size of the circuit: the deck holding all seven load pins of buf_8 at tt took 57 to 63 s on one idle core against about 29 s for seven one-pin decks (six times the 2.5 s of the mux2_1 A0 deck and the 14.4 s of the OUT deck), and peaked at 783 MB. So the bench gives each load pin and layer a session of its own, and one bench per driver runs them one after the other. Whole-process figures of the CI sample's bench at tt, A and B run in turn on one pinned core of an 8-core host while nothing else ran on it, the ratio taken pair by pair (median of 3 pairs, of 2 for the pad); the old benches are the seven per-pin benches of commit 5438ce3, on the same builds and extracted netlists:

.. list-table::
   :header-rows: 1

   * - A
     - B
     - A wall (s)
     - B wall (s)
     - A / B wall
     - A / B peak memory (MiB)
   * - this bench, buf_8
     - the seven old benches, buf_8
     - 63.3
     - 65.4
     - 0.84
     - 344 / 342
   * - every load pin in one session per layer, buf_8
     - this bench, buf_8
     - 90.5
     - 59.8
     - 1.51
     - 769 / 344
   * - this bench, gpiov2
     - the seven old benches, gpiov2
     - 177.0
     - 195.5
     - 0.91
     - 535 / 532

The gain over the old benches is the Python start-up and kit reading of six processes; the larger gain is in the windows above, which spare the second runs. In the CI run of d68b14c on a clean clone (2 cores, empty HOME), the held-out benches took 19.2 core-minutes with no second run, against 19.4 in the CI run of 5438ce3, which had 28 benches on the schematic cells; the four faults took 389 s against 60 s, because each fault now reruns the whole bench of its driver, every load pin at every corner. tests/test_timing.py still holds two load pins in one session against each pin alone, so the bench can group pins again where a host loads models slowly.

Each driver's paths are now one bench of signoff per load cell, chosen by ``ciwirefit time --part``: into mux2_1's three pins (``heldout_buf_8_mux2_1``, with the DC copies where the driver has them), into a21oi_2's three (``heldout_buf_8_a21oi_2``) and into the pad's OUT (``heldout_buf_8_out``). In the CI run of c6469cc (2 cores, empty HOME, 60.1 minutes, past the 60 that CI allows), the OUT sessions, whose two copies each hold the pad's output block, took 53 to 78 s of the 106 to 144 s of the buf_8 bench at each corner, and 75 to 145 s of the clkbuf_4 and dlygate4sd3_1 benches, and the three planted faults on ``heldout_buf_8_mux2_1_A0`` rows ran them again at every corner, though no such row reads them; the three long faults, on the long buf_8 bench's mux2_1 A0 and DC rows, ran its a21oi_2 A1 sessions likewise. A row now runs only the bench of its load cell. In the CI run of 3464c44 on a clean clone (2 cores, empty HOME, 29.3 minutes on a host that ran the unchanged steps 1.8 to 3.0 times as fast as in the CI run of 82de4fc), the six faults took 158 s and the spec rows 1002 s, and every timing, DC, pad and fault figure came out as in the CI run of 680d4a0. Each part keeps the time limit of the driver's whole bench (section Bench time limits), the rows, figures and bound are those of before, and the long CI sample, which times no OUT, has the mux2_1 and a21oi_2 benches only.

Each session also names in a ``save`` line the nodes that its measures and DC lines read, so ngspice no longer stores every node of the dense nets and the pad's blocks at every time point. That gains little: buf_8 into OUT at tt, one session of the CI run of c6469cc run alone with and without the line, A and B in turn on one pinned core (farm-bench, 5 pairs), took 12.4 s against 12.8 s, a median ratio of 0.968, and 300 MiB against 344 at peak. The time points are the same: in a signoff run of buf_8's benches on the build of that CI run, with the save line and split then in two, the sc_hd pins' (``heldout_buf_8``) and OUT's, every figure of ``heldout_buf_8.csv``, ``heldout_buf_8.dc.txt``, ``heldout_buf_8.sta.txt`` and the OUT rows at tt, ss and ff equalled the CI run's to the last digit (the path keys of the OpenSTA design are numbered within each bench, so they differ).

Bench time limits
-----------------

signoff/ciwirefit.toml includes the benches and rows of the set that its ``heldout`` variable names, signoff/heldout.ci.toml or signoff/heldout.all.toml, so ``-D heldout=all`` brings limits made for that set. ``tools/signoff_tables.py`` writes both files from the driver and load tables: a bench's limit is LIMIT_FACTOR (4) times the set's lines, load pins and copies times the minutes of one such run at the slowest corner (0.07 for the pad driver and 0.015 for the sc_hd drivers: in that same signoff run, at ss with five benches running at once, a session of six load pins behind the pad took 200 s for 48 runs and one behind buf_8 35.5 s), and at least 5 minutes. For the pad driver that is 40 minutes on the CI sample and 440 on the whole set, which runs 11.2 times the work (5.6 times the lines and twice the copies), and for an sc_hd driver 9 and 95. Each ngspice session also has a hang guard of 600 s plus 50 s a line, load pin and copy. In the whole held-out run behind reports/heldout_all.md (``signoff run signoff/ciwirefit.toml -D heldout=all`` on the build of 335432c, 8 cores, SIGNOFF PASS, spec 3908 s and faults 1231 s), which held the 36 met4 and met5 lines and limits of 283 and 61 minutes, the longest bench, the pad driver at ss, took 48.5 minutes, and the longest sc_hd one, dlygate4sd3_1 at ss, 22.6; the worst model error over the 36 lines was 0.0159, 0.0222 and 0.0113 of the bound at tt, ss and ff.

The long-line benches follow the same rule with their own minutes of a run, 0.2 for the pad driver and 0.125 for the sc_hd drivers, from the whole-set run of section Long lines at ss (560 runs a bench: 5719.7 s behind the pad and 3893.4 s behind clkbuf_4, and 4052.9 s behind dlygate4sd3_1 run again with today's first windows), rounded up. That gives 24 minutes to an sc_hd driver on the CI sample and 504 on the whole long set, and 807 to the pad driver, which only the whole set runs. Their sessions have the same hang guard. Where a driver's paths are split into one bench per load cell (section Sessions), each keeps the whole bench's limit, since each part does less than the whole. The longest long-line session measured, six lines into gpiov2 OUT behind dlygate4sd3_1 at ss with today's first windows, took 808 s of its 1800.

Listed lines
------------

A designer can time lines of their own against their own dense nets with the same benches. The list is a text file with one line a row (``met4 350 1.2``, layer, length and width in µm) and ``#`` comments, and the set takes the file's stem as its name. ``linesets.read_lines`` puts each length and width on the kit's grid as ``ciwirefit model`` does and refuses, with the file and row number, a row of the wrong field count, an unknown layer, a number that is not positive or that the grid makes 0, a width below the layer's minimum, a length past 41 pieces and a line that another row gives on the grid. An empty list, a name that is not plain (letters, digits and ``_``) and the names ci, all, none and minimum are refused too.

``ciwirefit run --lines FILE`` builds the training grid of the list's layers (or of ``--layers``, which must hold them) and draws, extracts and densifies the listed lines as the built-in sets' are built. A line up to 800 µm gets its test, open and bare structures and a line past it only its bare line. A listed line that is a training line is built once, on the grid. ``tools/signoff_tables.py --lines FILE`` writes signoff/heldout.NAME.toml with the benches of the kinds that the list has. Their commands read the same file (``ciwirefit time --driver ... --lines FILE --part mux2_1``), so the benches time exactly the lines that the rows were written for. ``--drivers`` keeps some drivers, so a question about buf_8 does not pay for the pad's benches, and ``--corners`` limits every row to the corners that were built, with that reason written in the row. Every listed line runs all four copies into every load pin. The DC rows come from the first chosen driver's mux2_1 benches, buf_8 where it is chosen.

The time limits follow the rule of section Bench time limits over the listed lines. A line of more than five pieces (past 4000 µm, the long set's longest) counts as its pieces over five runs, because its dense net grows with it, and its sessions' hang guards grow in the same proportion (``ciwirefit.bench.deck.run_weight``). For example, an 8000 µm line of ten pieces counts as two runs.

A listed set carries no ``long_sta_last_cell`` row, because only the built-in sets are chosen to reach a table's last cell, and no planted fault, because the faults (signoff/ciwirefit.faults.toml, which the built-in sets' files include) name rows and builds of the built-in sets. The report learns the set from the bench command lines that signoff keeps beside each run's log (``command.log.cmd``), fails if two benches name different sets, and for a listed set gives each line's place on the training grid. A training line was fitted, so it is timed but not held out. A chain's pieces are checked too: met5 1600 × 1.6 µm is two 800 µm training lines at the met5 minimum width, so it tests the chaining and not the forms.

On the tree of 0cb4a3e, on one core, ``tools/main --lines tests/cases/lines/met4_pair.txt --corners tt`` (met4 350 × 1.2 and 1700 × 0.5 µm) took 45 s, the table writer with ``--drivers sky130_fd_sc_hd__buf_8 --corners tt`` wrote six benches and 88 rows, and ``signoff run signoff/ciwirefit.toml -D heldout=met4_pair`` gave SIGNOFF PASS, spec 92 of 92 in 294 s (the six benches at tt and gpiov2_blocks at three corners). The worst model error was 0.0046 of the bound (the 1700 µm line into mux2_1 A0, rise slew), and the lumped capacitance reached 0.82 of it on that line.

A chain's pieces may lie off the 0.005 µm grid (2300 µm is three pieces of 766.667 µm), but the piece subcircuit is named after the whole line on the grid and its corner (``met4_l2300_w0p5_tt_piece`` against ``met4_l2300p005_w0p5_tt_piece``), so two lines whose pieces differ never share a name. A bench session defines its model once and sets each line's elements with ``alter``. tests/test_emit.py reads the subcircuits of both lines' models in one deck, and tests/test_timing.py reads one session's deck of the two.
