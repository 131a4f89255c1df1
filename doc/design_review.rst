Design review
=============

Each row is a case in which the plan, as first written, gave a wrong or unusable answer, with the fix and the test or run that now covers it. Rows 1 to 11 came from the first review of the plan, rows 12 to 15 from a second reading of the plan and its specification. "Not built yet" means the part has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The pads end up in the wrong net: spreading C(test) − C(open) and subtracting the open again gives met5 400 × 5 µm a negative shunt, and a test net that keeps its pads adds about 70 ps to a buf_8 stage.
     - high
     - Densify writes open.spice, test.spice and line.spice from one pair of extractions, and timing reads line.spice.
     - tests/test_measure.py (Y(test) − Y(open) = Y(line) to 1e-9, shunt part against the exact RC line), tests/test_draw_extract.py (line C against a hand sum)
   * - 2
     - The timing gate cannot tell the two-Π from a lumped capacitance on lines up to 800 µm.
     - high
     - Four copies per bench, with the lumped-C error and the wire share printed beside the gate. The long-line rows and their fault are not built yet.
     - heldout bench in signoff/ciwirefit.toml; tests/test_timing.py (each copy against its own deck)
   * - 3
     - Per-line pins flip across the grid and the Ls form goes negative between grid points.
     - high
     - Pins are decided once per layer and corner from the Jacobian of every training line.
     - tests/test_fit.py (an RC grid holding an ωRC = 2.75 line reports no inductance)
   * - 4
     - Unweighted forms are 280% off at the wide end and negative elsewhere, and the mm fault would fail on a simulator error.
     - high
     - Forms fitted on relative error, resistance coefficients held non-negative, positivity on a dense grid, negative elements refused.
     - tests/test_scale.py; tests/test_emit.py (the width-in-mm model stays positive); the width_in_mm fault in signoff
   * - 5
     - A held-out miss on the pending list keeps CI green, because signoff then reports OPEN.
     - high
     - No accuracy row may stand on the list, and ``ciwirefit pending`` fails CI if one does.
     - tests/test_pending.py; tools/check
   * - 6
     - Wire decks get nominal resistance at ss and ff, 0.5u-style widths, and the wrong reference temperature.
     - medium
     - One function builds corner includes from the corner table, and w and l are written in µm without a unit.
     - tests/test_kit.py (16.9 Ω at tt, 25.5 Ω with res high, hand formula to 0.1%)
   * - 7
     - The mm fault runs for hours because the stop time follows the slowest copy, and 72 gpiov2 copies need 37 GB.
     - high
     - The window follows the dense copy, and a model copy that has not crossed is a miss. The gpiov2 benches simulate the input-path block (138 devices) or the blocks that OUT reaches (154 devices), each compared with the whole pad at every corner and edge.
     - tests/test_timing.py (a model with 1000 times the resistance misses); the width_in_mm fault; rows gpiov2_in_block_delay_* and gpiov2_out_block_charge_*
   * - 8
     - Held-out timing runs four times and breaks the CI limit.
     - high
     - Timing runs only inside the signoff bench, one session per path steps the lines with alter, CI runs the eight-line sample.
     - measured CI time in the closing note of each issue
   * - 9
     - AC runs that load the whole model library cost 30 to 56 core-minutes.
     - medium
     - AC decks include only the resistor files.
     - stage times in reports/report.md
   * - 10
     - The path-cell library and its sign-off were not budgeted.
     - high
     - Not built yet.
     - not built yet
   * - 11
     - OpenSTA run once per path takes 30 core-minutes a pass.
     - medium
     - Not built yet. One session per corner is the plan.
     - not built yet
   * - 12
     - A model with half the true series resistance passes every timing gate on lines up to 800 µm, because the wire's resistance moves those delays by far less than 5%.
     - high
     - The bench also compares each model's DC resistance and total capacitance with its dense net, within 5%, on the CI-sample and minimum-width lines. The long lines will join when they are built.
     - rows dc_met5_resistance and dc_met5_capacitance; the half_series_resistance fault
   * - 13
     - A bound may be doubled after a miss, so a model that misses ships with a wider bound and the no-resistance fault is no longer caught.
     - high
     - Every class keeps 5% or 2 ps, given once in the limits file. There is no wider bound and no way to set one.
     - signoff/ciwirefit.limits.toml
   * - 14
     - Planted faults rerun the 45-minute held-out bench, so CI cannot end within 60 minutes, and the long-line bench has no budget.
     - medium
     - Today each fault reruns one bench of one driver, load and corner. As benches are added, faults point at a single small row. The long-line bench is not built yet.
     - measured CI time in the closing note
   * - 15
     - A line of 803 µm has no defined split, and an 800 + 3 µm split gives a negative Cox.
     - medium
     - A line over 800 µm is split into ``ceil(l / 800)`` equal pieces. The 803 and 1000 µm lines join the long set when it is built.
     - tests/test_emit.py (piece counts and lengths)
   * - 16
     - The paper's resistance form cannot follow the kit's width bias. Its best fit was 21.8% off in Rs on met4 0.30 × 800 µm at ss, so the DC rows would fail and the model would carry the error into timing.
     - high
     - The Rs form gains :math:`l/W^2` and :math:`l/W^3` terms and a width offset :math:`h \ge 0` in the :math:`l/W` term, all positive for any width. This changes the Scale stage, as fitting.rst says.
     - rows dc_met4_resistance and dc_met5_resistance at every corner; tests/test_scale.py
   * - 17
     - A layer and corner whose held-out lines miss would still be written and emitted.
     - high
     - A withdrawn class has a row ``plan:withdrawn:<layer>_<corner>`` in signoff/pending with its measured error. ``ciwirefit model`` refuses it, and the bench measures its lines but keeps them out of the gated figures.
     - tests/test_withdrawn.py
   * - 18
     - The kit's gpiov2 netlist stops ngspice, because two gate-grounded ESD nfets in the input path (w = 5.4 µm) lie below the only model bin (17.495 µm and up).
     - high
     - The build copy draws them as the regular nfet_g5v0d10v5 of the same size, and doc/gpiov2.rst gives the effect of leaving them out instead (at most 1.3 ps of IN delay).
     - tests/test_gpiov2.py (the unchanged netlist fails, the build differs from the kit only in the change table)
   * - 19
     - With the cells' 2 ns window rule grown to 6 ns and 2 ps steps, one pad-driver bench took 8.5 minutes per corner on one core, so the seven pad-driver benches alone would take three core-hours.
     - high
     - Every driver's first window follows the corner and the measured settling of the CI sample (1.2 to 2.2 ns for the pad), the pad and dlygate4sd3_1 paths are stepped at 5 ps, and a copy counts as settled at three quarters of the window. gpiov2 into mux2_1 A0 took 69 s at tt and 82 s at ss when run alone on an idle core during this change, and the seven pad-driver benches took 486, 1233 and 388 s at tt, ss and ff in the 2-core CI run of the same commit.
     - measured CI time in the closing note

