Design review
=============

Each row is a case in which the plan, as first written, gave a wrong or unusable answer, with the fix and the test or run that now covers it. Rows 1 to 11 came from the first review of the plan, rows 12 to 15 from a second reading of the plan and its specification, rows 20 to 29 from using the project as a new user would, with bad inputs and independent hand values, and from a clean-clone CI run on 2 cores, rows 30 and 31 from comparing the models with an independent extraction of the line as drawn, rows 32 to 34 from the second review of the plan's later parts (extracted cells, the CI budget and the whole held-out run), row 35 from the benchmark of the bench's sessions, rows 36 to 44 from using the release at 0db3ed5 as a new user would, with bad inputs, and from planting one small bug at a time in a copy and running the unit tests, row 45 from comparing the capacitance with a second extractor, row 46 from the second review's finding on the series-resistance fault, rows 47 and 48 from timing the long set, rows 49 and 50 from the second review's findings on the path cells (side states, and the extracted cells through signoff's reference check), rows 51 and 52 from building the path-cell library and its clean-clone CI run, row 53 from mapping a design on it, row 54 from the clean-clone CI runs of this release, rows 55 and 56 from the second review's findings on the OpenSTA benches (where its arrivals are compared, and the delay calculator), rows 57 to 59 and 61 from timing the benches' paths in OpenSTA, row 60 from the second review's finding on the paths into the pad's OUT, rows 62 to 64 from characterising and judging the pad's own Liberty, rows 65 and 66 from the CI budget of this release, rows 67 to 73 from the fourth review of main at 385484b, which used every command as a new user would, planted small changes in copies and timed a designer's own lines, rows 74 and 75 from rebuilding the code around packages and a kit description, rows 76 to 82 from the repairs of the path-cell and pad indexes and from measuring why the ss and ff libraries miss the kit's tables, and rows 83 to 86 from building met3. "Not built yet" means the part has a row in signoff/pending.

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
     - Four copies per bench in the whole held-out run (the CI sample runs two, row 29), with the lumped-C error and the wire share printed beside the gate. The long-line rows and their fault are not built yet.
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
   * - 20
     - A coefficient file of another class is emitted: models/met4_tt.json copied over met5_tt.json gave a met5 subcircuit with met4 values and exit code 0.
     - high
     - Emission checks the file's own layer and corner against the query, for the command and for the bench, and stops with a one-line error.
     - tests/test_emit.py (test_coefficient_file_of_another_class, both layers and corners swapped)
   * - 21
     - A width below the layer's minimum (met4 0.20 µm, met5 1.0 µm) got a model with only the range note, although no such line can be drawn.
     - high
     - A width below rule met4.1 or met5.1, read from the kit's Magic technology file, is refused with the rule and the minimum. The mm fault is still caught on timing, because it changes the width after the query is checked.
     - tests/test_emit.py (test_width_rule at 0.30 and 0.29 µm on met4, 1.60 and 1.59 µm on met5); the width_in_mm fault
   * - 22
     - ``--length nan`` or ``inf``, ``run --jobs -3`` and a coefficient file with an empty training box ended in a Python traceback, and ``run --jobs 0`` used every core of the machine.
     - medium
     - Lengths and widths must be positive finite numbers, the training box must hold two increasing positive numbers per axis, and a worker count below 1 is refused, each with a one-line error. The default count is the cores the process may run on, not the machine's count.
     - tests/test_emit.py, tests/test_jobs.py (a count under taskset -c 0 is 1)
   * - 23
     - The chained-model test checked the piece count only, so pieces evaluated at the whole length (R and C doubled on a 1000 µm line) passed every test.
     - medium
     - The test holds the chain's total R and C to the single-piece forms, to one evaluation at the whole length and to a hand value from the kit's rsh and Magic's capacitance terms. The mutation is kept as a patch that a test applies to a copy.
     - tests/test_emit.py (test_chained_model_keeps_the_totals, test_chain_evaluated_at_the_whole_length_is_caught)
   * - 24
     - The README's model command (``python3 -m ciwirefit model``) failed on a fresh clone after set-up, because the system Python has no scipy, and the README did not say how to use a model.
     - medium
     - The README names ``.venv/bin/ciwirefit`` and gives the ports, units, training boxes, corners, range notes, why the models are RC only, how long lines are built and what of them is proved, and that SPEF is not written yet, with one example deck.
     - tests/test_readme.py (the command and deck as written, in a shell without .venv on PATH, against an Elmore hand value)
   * - 25
     - ``tools/main`` and ``tools/check`` overwrote the committed reports/report.md, and its stage table could come from another run than the one it reported.
     - medium
     - The report goes to build/report.md, and only ``ciwirefit report --output`` writes a committed one. Every step of tools/main and tools/check and every build stage adds its wall time to build/run.tsv, and the report gives that whole run and names the build folder it read.
     - tests/test_report.py; .ci/run fails if the run changed the clone
   * - 26
     - The kit holds two model sets whose metal-resistor corners differ by up to 10%, and the docs did not say which one the wires use.
     - low
     - doc/model_sets.rst gives both sets' sheet resistances, width offsets and temperature terms at each corner, with the measured difference, and says the combined set is used, as by the transistor models and the sign-off header.
     - tests/test_model_sets.py (the note's tables against the kit, and one ngspice run per set and corner against the hand formula)
   * - 27
     - With an empty HOME the set-up wrote $HOME/.rustup/settings.toml. Every pip session, ensurepip's too, runs ``rustc --version`` for its user agent, and the rustup proxy writes its settings there. No package called rustup, and nothing was compiled, but liberty-parser 0.0.29 was built from its source distribution.
     - low
     - pip runs with RUSTUP_HOME inside the clone, installs wheels only at pinned versions (tools/requirements.txt), and liberty-parser, which has no wheel after 0.0.4, alone is packed from its pure-Python source.
     - .ci/run fails if the run wrote into HOME
   * - 28
     - On a clean clone of ee2010b, CI failed at the compare step. The rebuilt Rs coefficients differed from the committed ones by up to 66% (the width offset h of met4 at ss) along nearly flat directions of the form, while the element values agreed within 1.1e-10.
     - high
     - The compare step checks the element values of the built and committed models on the dense grid of the training box at the same relative 1e-6, with the pins, forms and training box equal.
     - tests/test_emit.py (test_compare_takes_element_values_not_coefficients, on the two builds; a 1e-5 change in one coefficient still fails)
   * - 29
     - CI on a clean clone of fadd8de, alone on 2 cores of this host, took 80 min (signoff's spec group 4094 s). Of 7868 bench-corner seconds, the seven pad-driver benches took 4102, the three cell-into-OUT benches 1966, the block-against-pad bench 950 and the 18 sc_hd benches 870. Half the transistors of the pad benches were the lumped and no-wire copies, which no gated row reads.
     - high
     - The CI sample runs the dense and model copies only, and the whole held-out run (``-D heldout=all``) runs all four. On that run's build, ``ciwirefit time`` for gpiov2 into mux2_1 A0 at tt took 36 s with two copies and 102 s with four, one after the other on one idle core. Its gated figures moved by at most 2.7e-4 of the bound, because ngspice shares one time step among the copies. The rows, bounds and faults are unchanged.
     - tests/test_timing.py (the two-copy deck, and the same gated figures from results with and without the other two copies); measured CI minutes in the closing note
   * - 30
     - The held-out rows compared each model with the de-embedded line (test structure less open), which the model is fitted to, so they could not see what open de-embedding takes from the line: 4 W f of the drawn line's capacitance (the fringe of the two pad edges the line covers and of the line's own two ends). In the second review's probe, against an extraction of the line drawn alone in its own 64-section ladder, buf_8 into mux2_1 A0 at tt, the model missed met5 150 × 15 µm by 1.34 times the bound (rise slew, −2.98 ps, capacitance 9% low) and met4 150 × 15 µm by 1.14, while the rows read 0.00.
     - high
     - Every line also gets a bare structure (the line alone, drawn and extracted at the corner's style), whose dense net bare.spice is the reference of the held-out and DC rows. The model gains an end correction, (bare less de-embedded) / 2 fitted per layer and corner to a + bW, emitted as one shunt capacitor at each end. The de-embedded line stays the Y-fit's input.
     - held-out and DC rows against bare.spice in signoff/ciwirefit.toml; fault end_correction_dropped (on the buf_8 into mux2_1 A0 rise slew row, which holds met5 150 × 15 µm); tests/test_emit.py and tests/test_draw_extract.py (the correction against 4 W f from the kit's technology file)
   * - 31
     - A chain with the end correction at its two outer ends only still lacks 2 W f at each joint, because each piece comes from forms fitted to de-embedded lines, whose ends lack the covered pad edge's W f. By hand from Magic's met5 terms at tt (6.32 aF/µm², 38.85 aF/µm), on met5 2400 × 10 µm (three pieces) that is 1.55 fF of 338 fF, and on 803 × 10 µm 0.78 fF of 114 fF.
     - low
     - Each joint of a chain gets one capacitor of the end correction's value (Cjoint), the pad-edge fringe of the two piece ends that meet there, so a chain of n pieces holds n de-embedded pieces and (n + 1) end corrections, the capacitance of the line as drawn. Cend stays at the two outer ends only. The long-line benches that will time chains against their own bare nets are not built yet.
     - tests/test_emit.py (a 1000 µm and a 2400 µm chain against the hand sum of the line as drawn; two Cend and two Cjoint in the three-piece chain)
   * - 32
     - The benches simulated the sc_hd cells from the kit's schematic netlists, which carry no diffusion areas and no wiring capacitance, so every path ran faster than the cells do. From the CI run of 5438ce3 to a signoff run of the same commit on the extracted netlists, the dense path delays of the CI sample rose by 5.4 to 23.7% behind buf_8 and clkbuf_4 and by 8.7 to 45.9% behind dlygate4sd3_1; a library characterised on the schematic netlists would miss the kit's tables, which come from extracted layouts.
     - high
     - ``parasitics = "c"`` for the sc_hd cells in signoff/ciwirefit.toml, so every bench simulates the netlists that signoff extracts from the kit's layouts; the pad stays its build copy. The model's worst error moved from 0.0228 to 0.0223 of the bound (ss) on that change. The path-cell library is characterised on the same netlists (row 50).
     - signoff run of signoff/ciwirefit.toml (no bench is noted as simulated from a schematic netlist); doc/flow.rst (Cell netlists), from tools/compare_runs.py, which tests/test_compare_runs.py covers
   * - 33
     - The held-out benches took 72 core-minutes of a 45-minute CI run on 2 cores, which left too little of the 60 minutes for the path-cell library, OpenSTA, the pad's Liberty and the long lines.
     - high
     - One bench per driver that times every load pin (4 benches where there were 28); first windows made from the settling of the extracted cells, since second runs of lines that had not settled took 6.0 of 25.8 ngspice core-minutes with the windows of the schematic cells; only the dense and model copies in CI (row 29). Rows, bounds and faults are unchanged: the rows now read a load pin's figure from its driver's bench. In the CI run of d68b14c the held-out benches took 19.2 core-minutes on the extracted cells; the faults took 389 s where they took 60, since a fault reruns its driver's whole bench.
     - measured CI minutes per step in the closing note; doc/flow.rst (Sessions) for the benchmark; tests/test_signoff_tables.py (every driver and load pin keeps its four rows)
   * - 34
     - The whole held-out run would time out: the pad-driver bench at ss took 370 s on the 8-line sample, about 1,665 s on the 36-line set, against a 15-minute bench limit.
     - medium
     - signoff/ciwirefit.toml includes signoff/heldout.$heldout.toml, so ``-D heldout=all`` brings that set's benches, whose limits tools/signoff_tables.py makes from the set's lines, load pins and copies (283 minutes for the pad driver on the whole set, 32 on the CI sample). signoff reads a bench's minutes as a number, so a variable cannot set it. Each ngspice session's hang guard grows the same way.
     - tests/test_signoff_tables.py (limits against the set sizes, a stale file found); the whole held-out run behind reports/heldout_all.md
   * - 35
     - The plan put every load pin of a driver into one ngspice session per corner to read the kit's models once, but reading them takes about 0.9 s a session on this host, and ngspice's time per transistor grows with the circuit: every pin of buf_8 in one session per layer took 1.51 times as long as a session per pin (median of 3 pairs on one pinned core, peak 769 MiB against 344).
     - medium
     - A session per load pin and layer, one after the other inside the driver's bench. The bench still builds a session of several pins where asked.
     - doc/flow.rst (Sessions); tests/test_timing.py (two load pins in one session against each pin alone, each pin's worst in both orders)
   * - 36
     - Bad names ended in tracebacks: ``ciwirefit time --driver sky130_fd_sc_hd__inv_1`` in a KeyError at the driver table, ``time --layers met3`` in a KeyError in the CI sample, and ``ciwirefit fit`` or ``run --from deembed`` on a folder with no build in one worker traceback per line (20 for deembed).
     - medium
     - ``time`` takes only the bench's drivers and the known layers, and the bench refuses others too. A run checks the files that its first stage reads before it starts any job and names the first missing one. A worker whose stage raises one of the project's errors reports that one line, and a traceback is kept only for other exceptions.
     - tests/test_cli.py (each name and stage ends in one line and a non-zero exit; the inputs check one file short)
   * - 37
     - ``ciwirefit model --corner ../x`` went into a file path and ended in "``models/met5_../x.json`` is missing", and ``TT`` or ``xx`` were refused only because no file had that name. ``report --corners xx`` said "fit.json: file missing" and ``compare --corners xx`` advised a rebuild.
     - medium
     - Every corner argument, and every coefficient lookup, is checked against the corner table that signoff reads, and the error names the known corners.
     - tests/test_cli.py (model, time, report, compare and run; emit.coefficients from the API)
   * - 38
     - ``--length 1e9`` gave exit 0 with 1,250,000 chained pieces (117 MB), no word on standard error, and a '+' in the subcircuit name. Chains were emitted with no warning although none had been timed against its own dense net, and 0.0001, 1 or 1e-300 µm ended in "Cox = -3.9e-17 F is not positive".
     - medium
     - A chain of more than 41 pieces (32.8 mm, inside the 33 mm side of a scanner's exposure field) is refused. A line past the longest one timed against its own dense net (4000 µm since the long set was timed, 800 µm before) gets a ``* range:`` note and a warning. A length that is 0 on the grid is refused as such, and a form that is not positive is refused with the query and the box the forms were fitted over.
     - tests/test_query.py (41 pieces and one grid step more, 800 and 800.005 µm, 0.0001, 0.002, 1e-300, 0.005 and 1 µm)
   * - 39
     - 1234.567 and 1234.568 µm both gave ``met5_l1234p57_w2_tt`` with different elements, so a deck holding both lines ran the second with the first one's model after one "redefinition ignored" warning. 0.29999999999999993 µm (0.7 − 0.4) was refused as "width 0.3 um is below the met4 minimum of 0.3 um".
     - medium
     - Lengths and widths are put on the kit's manufacturing grid (0.005 µm, read from the technology LEF) before they are checked, named and evaluated, names carry the grid value in full, and a moved value is printed. A name of a value off the grid, and a drawing off it, are refused.
     - tests/test_query.py (the two lengths, the float noise, a refusal showing both values, a distinct name for each of 4,124 grid values up to 2 mm); tests/test_draw_extract.py
   * - 40
     - A coefficient file with Rs times 1000, one digit changed or the end correction halved was read and emitted with exit 0, and only ``compare`` against a fresh build could see it.
     - medium
     - The build writes a SHA-256 digest of each file's content into it, every read checks it, and each subcircuit names its file and digest in its second line. A file without a digest is refused. The committed models were rebuilt with ``ciwirefit run --install`` to carry theirs.
     - tests/test_query.py (the three edits refused by read and by the command; a reindented file still reads)
   * - 41
     - Four mutants passed the unit tests: slew thresholds swapped in timing.levels (the test took its expected levels from timing.levels), Cend halved in the subcircuit text only, a signed difference in ``compare``, and the fall trigger computed as for the rise, which only the kit's 50% thresholds hid. pytest.approx adds an absolute 1e-12 unless told otherwise, which is larger than every capacitance here, so several capacitance checks could not fail.
     - high
     - Expected levels are the kit header's values written by hand, and a slew that is not positive fails the bench. The printed Cend and Cjoint are held to 2 W f from the kit's technology file, compare is tested in both directions, and the trigger times are checked with unequal input thresholds. Every relative approx in the tests now sets abs=0. Each mutant is a patch in tests/cases/mutations/ that tests/mutants.py applies to a copy with no fuzz.
     - tests/test_mutants.py, tests/test_emit.py, tests/test_timing.py
   * - 42
     - build/report.md said "No held-out line misses its bound in this run." when signoff had not run on the build, and its stage table left out the build step, because the report was written inside it.
     - medium
     - Without a signoff report the report says that nothing was timed, and a corner with no timing rows is named. tools/main runs the report as a step of its own after the build.
     - tests/test_report.py (both cases; tools/main run in a copy with a stand-in build)
   * - 43
     - The held-out table's share of the bound gave only the delay's. In the CI run of 0db3ed5 it read 0.001 for gpiov2 into mux2_1 A0 rise at tt, while that row's slew was 0.022, the worst of the run.
     - medium
     - One column for the delay's share and one for the slew's, each the worst over the path's lines.
     - tests/test_report.py (slew above delay and the other way round, rows in both orders)
   * - 44
     - The README's Tools section left out OpenSTA, which tools/setup.sh requires, and tests/test_jobs.py pinned itself to core 0 whatever cores the run was given.
     - low
     - The README names ``sta``, and a test holds every tool of setup.sh's check to the Tools section. The taskset test takes a core from its own affinity.
     - tests/test_readme.py, tests/test_jobs.py
   * - 45
     - The dense reference and the model both take their capacitance from Magic's ngspice() style, so the timing rows check the model's resistance and ladder but not Magic's capacitance. A second extractor (OpenRCX with the kit's calibrated rules) reads 6% (met5, 1.6 µm) and 14.5% (met4, 0.3 µm) above Magic at its rules' own widths, but its rules hold one width per layer and keep the minimum-width values on wider lines.
     - low
     - None in this release. The method prescribes Magic, and no second extractor on this machine follows the width. The difference at the minimum widths is recorded here.
     - none; no run of this project compares the two extractors
   * - 46
     - Dropping the series resistance from the model, which leaves the same circuit as a lumped capacitance, was caught on lines up to 800 µm only on met4 0.5 × 2400 µm behind buf_8 into mux2_1 A0 on the fall edge, by 1.25 times the bound in delay and 1.58 in slew at ss and by 0.997 (a pass) in delay at tt. clkbuf_4 and dlygate4sd3_1 never caught it, and half the resistance was caught by no timing row.
     - medium
     - 4000 µm lines join the long set, ``series_resistance_dropped`` points at the long-line fall delay row of buf_8 into mux2_1 A0 (met4 0.5 × 2400 and 4000 µm), and the DC rows cover every long line. Half the resistance stays with the DC rows (``half_series_resistance``).
     - fault series_resistance_dropped, caught at 1.41 to 2.32 times the bound, and the long DC rows, in the signoff run of doc/flow.rst (section Long lines)
   * - 47
     - With the held-out first windows, 14 of the 56 sessions of a long bench and corner ran a second time, every one on a 4000 µm line, and the dlygate4sd3_1 bench at ss overran its limit on the whole long set.
     - low
     - The long lines get first windows of their own per driver and corner, 1.45 times the latest settling over the whole long set, and limits from the minutes of a long run.
     - tests/test_timing.py (a long line whose first window is too short grows, every driver's long window is longer at every corner, growth just inside and just past three quarters settled); the whole-set run of doc/flow.rst (section Long lines)
   * - 48
     - The CI sample runs the dense and model copies only, so the report could not show, on the lines where it matters, that a lumped capacitance misses and the two-Π does not.
     - medium
     - The long CI sample runs all four copies (6.8 bench minutes for the nine long benches against 33.9 for the 12 held-out ones), and the report gives per line, corner and path the model's and the lumped capacitance's error and the wire share, with a reading of where the lumped capacitance fails.
     - tests/test_report.py (the long-line section, worst lumped miss and model in both orders, a model just past the bound, copies not run, a garbled row); tests/test_timing.py (the copies of each set)
   * - 49
     - One timing group for an arc whose delay depends on a side input must hold the slowest state, and OpenSTA then times the bench's state late. On the kit's schematic cells at tt (60 ps, 2 fF), mux2_1 S to X rising took 94.4 ps with A0 = 0 and A1 = 1 but 145.4 ps with A0 = 1 and A1 = 0, and with one non-unate S table holding the slower state the arrival at X came out 32% late; a21oi_2 B1 about 14% late.
     - high
     - Every allowed side state of a pin gets a group with its full ``when``, unless all the pin's states lie within a quarter of the bound of each other, when one group holds the slowest. On the extracted cells every pin with more than one state is split: mux2_1 S (a positive-unate and a negative-unate group), A0 and A1 (with the other data input at 1 their fall is 14.7% slower at tt, 60 ps and 1 fF), and a21oi_2 B1 (three groups). At tt (60 ps, 3 fF) the sides step reads mux2_1 S to X rising as 142.5 ps with A0 = 0 and A1 = 1 and 218.8 ps with A0 = 1 and A1 = 0, and a21oi_2 B1 to Y rising as 66.1 ps with A1 = A2 = 0 and 98.5 ps with A1 = 1.
     - tests/test_pathcells.py (OpenSTA picks each group of a hand-written library with the side inputs tied, and catches two groups whose ``when`` are swapped; the slowest state in both orders; the quarter-bound rule just inside and just past); the sides step of tools/check on the built libraries (doc/pathcells.rst)
   * - 50
     - A path-cell library characterised on the kit's schematic netlists fails signoff's reference check, since those cells run 17 to 50% faster than the kit's tables (made from extracted layouts), and the paths it times would not be the ones the benches simulate.
     - high
     - The characteriser runs on the netlists that ``signoff extract`` writes with ``parasitics = "c"``, the ones that signoff simulates in both configurations, and the netlists step holds them byte for byte to those of the sign-off run. The tt library's median error against the kit's tables is 6.9% (at most 10), dlygate4sd3_1 furthest at 9.45%.
     - signoff's reference check in signoff/pathcells.toml; the netlists step of tools/check; tests/test_pathcells.py (one point against a hand-built deck of the extracted mux2_1)
   * - 51
     - At ss and ff the path-cell library misses signoff's reference bar, although every arc passes against signoff's fresh runs: 13.5% and 14.4% at the median (13.3% and 11.8% before inv_1 and nand2_1 joined). ngspice with the combined models puts the cells away from the kit's ss and ff tables (buf_8 at 60 ps and 10 fF rises in 121.8 ps at ss against the kit's 155.1 ps).
     - medium
     - The ss and ff libraries are built and checked in OpenSTA but left out of signoff/pathcells.toml, and each stands on signoff/pending with its median. No bound is widened and no corner is marked unlike the kit's.
     - signoff run of all three libraries (doc/pathcells.rst); rows pathcells:liberty:ss/present and pathcells:liberty:ff/present
   * - 52
     - On a clean clone of efc69fa with an empty HOME, .ci/run failed after tools/check had passed: signoff's liberty check reads every path-cell library with Yosys, which keeps its history in ``~/.local/state/yosys``.
     - low
     - tools/setup.sh points XDG_STATE_HOME into the clone's build folder, as it does the caches.
     - .ci/run fails if the run wrote into HOME
   * - 53
     - Yosys could not map a design on the path-cell library. ABC stopped on an internal assertion with an inverter added to the five path cells, and failed with a two-input NAND and no inverter, in a trial on copies of the tt library; an assertion says nothing of the missing cell.
     - medium
     - inv_1 and nand2_1 join the library, characterised and judged as the path cells are. The mapping step checks each library for an inverter and a two-input gate first and names what is missing, maps tests/cases/mapping/cmp4.v, proves the result equal to its source and times it in OpenSTA with no warning.
     - tests/test_mapping.py (a library without inv_1 or without nand2_1 fails with the name of what is missing, one mux with its data inputs swapped fails the proof, a cell left unmapped, an OpenSTA warning, garbled arrivals); the mapping step of tools/check
   * - 54
     - The long lines, the path cells and the mapping brought CI on 2 cores to 53.1 minutes on a clean clone of 9a78e84 with the machine otherwise idle (tests 427 s on one of the two cores, signoff 2176 s of which the faults 630 s), and to 69 minutes in a run of 85d8dc0 beside other work on the machine, too close to the 60 that CI allows.
     - medium
     - tools/check runs the pad's whole-netlist tests, about half the suite's time, beside the rest on the second core, and half_series_resistance points at the long met4 DC row, whose bench signoff reruns for it in less time than the held-out buf_8 bench. No bench, line, corner or bound was taken out.
     - the CI run of the commit that made this change (closing note of this release)
   * - 55
     - A separate OpenSTA bench per corner has no ngspice arrivals to compare with: signoff runs each bench in its own emptied folder, in parallel, and a row's figure is what one bench prints, so such a bench could not run or would simulate every path again.
     - medium
     - Each bench times its own paths in OpenSTA after its ngspice session and prints each path's whole-path error, so both sides of a row come from one corner and run. The report's session per corner serves the report only, and fails unless each bench's arrival equals its own.
     - the whole-path rows of signoff/ciwirefit.toml (``heldout_buf_8_mux2_1_A0_sta_rise`` and the like); tests/test_sta.py (the corner's session gives each bench's arrival back, and a bench arrival 0.01 ps off fails it)
   * - 56
     - dmp_ceff_two_pole gives no wire delay: OpenSTA 3.1.0 put the arrival at mux2_1 A0 equal to buf_8's output on met4 0.5 × 2400 µm, 21 ps (8%) short, on the dense and the two-Π SPEF alike.
     - medium
     - dmp_ceff_elmore is gated and arnoldi is reported beside it; ``ciwirefit.sta`` refuses any other calculator by name. The defect is known upstream and fixed after OpenSTA 3.1.0.
     - tests/test_sta.py (dmp_ceff_two_pole is refused); the calculator columns of the report's section Whole paths in OpenSTA
   * - 57
     - No gated path read a delay table inside its last cell: the bench ramp of 60 ps is a point of every slew index, so the driver's arc was read on the grid in slew, and the load outputs are open, so the load's arc was read below the first load point. An error in the last interval of a table would not show.
     - medium
     - The long bench behind dlygate4sd3_1 ends a21oi_2's output on 0.45 pF, inside the last interval of its load index, in the deck and in the SDC alike, and the long CI sample gains met4 0.5 × 3200 µm, which gives a21oi_2 A1 a slew in the last interval of its slew index at tt. Each bench counts the paths that OpenSTA read in a last cell off the grid in both axes, on a cell whose four corners differ.
     - the row ``long_sta_last_cell`` (at least one at each corner); tests/test_sta.py (buf_8 read at 2.9 ns and about 0.5 pF against a hand interpolation of its table; the last-cell test just inside and past each limit)
   * - 58
     - The report's session was to time every path with the path-cell Liberty and with the kit's in one OpenSTA session, one library to each of its corners: OpenSTA warned (Warning 1111) for every mux2_1 and a21oi_2 arc, because the two libraries hold different timing groups for them.
     - low
     - The report times each corner in one session per Liberty, each on both SPEF files with both calculators. A SPEF read again replaces the nets of the one before, which a trial showed to give the arrivals of a fresh session to the last digit.
     - the report step of tools/check; tests/test_sta.py (the corner's session)
   * - 59
     - OpenSTA 3.1.0's JSON path report prints four significant digits, so an arrival of 3 ns came out to the nearest picosecond and a hand comparison could not be tight.
     - low
     - scripts/time_paths.tcl prints each point's arrival and slew from the path's own properties, to a millionth of a picosecond.
     - tests/test_sta.py (the path parser on a good report and on garbled, missing and failing ones)
   * - 60
     - Paths into gpiov2 OUT have no load output: the pad's Liberty holds no OUT to PAD arc, and the OUT-side block of the benches has no PAD, so their whole-path rows would have no figure and fail as checks that cannot run.
     - medium
     - A path into OUT ends at the OUT pin, in OpenSTA (the path's end is that pin, with no output port) and in ngspice (the arrival at the pin), and the report and the rows' wording say so.
     - the whole-path rows into OUT (``heldout_buf_8_gpiov2_OUT_sta_rise`` and the like); tests/test_sta.py (a path into OUT ends there, its wire adding the hand Elmore delay of one ohm into 50 fF and OUT's own capacitance)
   * - 61
     - The SPEF writer refused a net whose ends are joined by shorts ("the line has no resistance"), so the series_resistance_dropped fault made every long buf_8 bench stop before its figures, and a crash is no catch.
     - high
     - The writer carries such a net as it is: its capacitors on one node and a 0 ohm resistor to the load pin, which OpenSTA times as the lumped capacitance it is. The timing rows then judge the fault.
     - tests/test_spef.py (a model with no series resistance is written as its capacitance); tests/test_sta.py (OpenSTA times it as a lumped net); the series_resistance_dropped fault
   * - 62
     - Judged on the whole pad, the pad's Liberty took signoff 178 s (logic) and 474 s (arcs) at tt alone, about half an hour for three corners, which CI on 2 cores cannot spare.
     - medium
     - signoff judges the pad as its two reduced blocks (build/gpiov2/gpiov2_cell.spice), which the gpiov2_blocks rows hold to the whole pad; its three corners took 71 s on 2 cores in the CI run of 680d4a0. PAD's capacitance, which needs the output stage, stays the whole pad's, and on the blocks signoff's charge holds the input path alone (233 to 256 fF against 604 to 620 fF), so capacitance is listed under ``differs`` with that reason and held by hand integrals in tests/test_padlib.py instead.
     - signoff run signoff/gpiov2.toml in tools/check; tests/test_padlib.py (PAD and OUT against a hand integral of their runs)
   * - 63
     - A PAD slew of 10 ps stopped ngspice at ss and ff on the input block (timestep too small on VDDIO_Q at the ramp's start).
     - low
     - The pad's slew index starts at 30 ps, still below the bench's 60 ps.
     - the padlib step of tools/check at three corners
   * - 64
     - report_dcalc prints the pad's PAD to IN arc twice, once more with no input slew, as PAD is bidirectional, and a reader that took every block found two brackets for one lookup.
     - low
     - The reader keeps only the lookups at the path's own slew at the arc's input pin.
     - tests/test_sta.py (the pad drives a path to the load output, its IN arrival against a hand interpolation of its table)
   * - 65
     - The whole-path rows, the 3200 µm line, the pad's Liberty and its sign-off were estimated, from the steps of the CI run of a0be00e (51.0 minutes) and the runs of this release's working tree, to bring CI on 2 cores to about 60 minutes.
     - medium
     - The comparison of the pad's blocks with the whole pad reads both at 5 ps steps, which halves its whole-pad sessions (doc/gpiov2.rst), and the pad's characterisation runs each corner's arc and capacitances as two jobs. No bench, line, row or bound was taken out.
     - the CI run of 680d4a0 (49.2 minutes, the block comparison at 5 ps) and the CI run of 3464c44 (29.3 minutes)

   * - 66
     - The CI run of c6469cc on a clean clone took 60.1 minutes on 2 cores, past the 60 that CI allows, on a tree that differs from that of 680d4a0 (49.2 minutes) only in the pad's characterisation, which ran faster: every other step ran 9 to 78% slower on that host (signoff 2432 s against 1904), so a run near 50 minutes leaves no room for a slow host. The pad's OUT sessions took half or more of each sc_hd driver's held-out bench, and the three planted faults on buf_8's mux2_1 A0 rows ran them again at every corner.
     - medium
     - Each driver's paths are one signoff bench per load cell, mux2_1's, a21oi_2's and the pad's OUT (``ciwirefit time --part``), so a row runs only its load cell's pins, each session saves only the nodes that it measures, and the path cells' characterisation starts the cells with most runs first. The rows, figures, bound and lines are those of before, and every figure of the buf_8 benches came out equal to the last digit (doc/flow.rst, section Sessions).
     - tests/test_signoff_tables.py (three benches a driver, every load pin in one part, each row's figure read from its pin's bench); tests/test_timing.py (a part with no pin fails, the save line names every node read); tests/test_pathcells.py (the job order); the CI run of 3464c44 (29.3 minutes, faults 158 s, every timing, DC, pad and fault figure as in the CI run of 680d4a0)
   * - 67
     - ``ciwirefit spef`` accepted names that OpenSTA or Yosys read as other things: two instances of one name (OpenSTA 3.1.0 read the met5 700 × 2 µm tt wire as 45.67 of its 63.39 fF, with warnings 1647 and 1652), an instance named as the net or as the port that carries it (the inner nodes ``line:k`` read as pins of that instance, 14.12 fF), a design named as one of its cells (Yosys refuses the Verilog) and Verilog keywords (OpenSTA stops with error 171).
     - medium
     - The SPEF writer refuses each of these with one line naming the names and the cause, and the read-back Verilog picks port names clear of the user's. Names that differ only in case, and a design named as an instance or the net, are accepted, because OpenSTA and Yosys keep them apart. The writer cannot see names in the user's own Verilog.
     - tests/test_spef.py (each refusal through the writer and the command line; accepted sets, one step past each refusal and one of our own, read back in OpenSTA with no warning and the whole capacitance)
   * - 68
     - Tracebacks where a user needs one line: the path-cell build on a missing or truncated netlist folder printed seven worker tracebacks (106 lines), because under ``python3 -m`` the module's error classes belonged to ``__main__``; so did the grid command on an unknown cell, the sides step on a Liberty with a garbled index, an output that cannot be written (a folder, a path under a file, /dev/full) for the path-cell and pad builds, mapping, the report, ``model``, ``spef`` and the pad's netlist command, and ``model --length 1e308`` printed a 309-digit length.
     - medium
     - The ``__main__`` blocks run the package's own module. A build stops at its first failed session, kills the tools of the running ones and names the cell, corner, cause and ngspice log in one line. Outputs go through one writer that turns a failed write into one line with the path and the cause, and the report refuses an output that is not a regular file before it draws its pictures. Lengths and widths of 1e12 µm or more are printed with an exponent.
     - tests/test_errors.py (each case exits non-zero with one line naming the input and the cause, and no traceback); tests/test_jobs.py (the first failure alone is named, the running jobs' children are killed)
   * - 69
     - Three planted changes passed every unit test: the dense SPEF's resistance taken at 25 °C instead of the corner's temperature (−20.3% at ss and +29.5% at ff on met4 0.5 × 700 µm), the pad's IN max_capacitance written from the first load of its index, and the path-cell characterisation's abstol raised from 1e-12 to 1e-9.
     - medium
     - The first two are now caught, each kept as a patch that a test applies to a copy. The pad's writer also refuses a slew or load index that does not increase as written, which would have made max_capacitance a middle load. The third is not caught: at its largest move, inv_1 cell_fall at tt (2 ns, 2 fF), the characteriser gives 0.743 ps, a converged run of the same deck 0.903 ps and abstol 1e-9 0.900 ps, so the planted change moves the point onto the converged value and no comparison with a converged run can catch it. That point stands as a listed miss (``plan:pathcells:solver_tolerance``). The whole tt library at the characteriser's reltol of 1e-3 lies within 0.45% of one built at 1e-5, and the points more than 1% apart are delays under 5 ps, at most 0.34 ps apart, so the tolerance stays.
     - tests/test_spef.py (dense resistance at ss and ff against a hand value from the kit's met4 card and against ngspice); tests/test_padlib.py (max_capacitance is the index's last load, an index that does not increase fails); tests/test_mutants.py (both patches caught); tests/test_pathcells.py (one mux2_1 point within 1% of a converged run, the inv_1 point a strict xfail); builds of the tt library at reltol 1e-3 and 1e-5 on 2026-12-21 (tree of 9f1dec4, 1.76 and 6.40 ngspice core-minutes)
   * - 70
     - Run by hand with an empty HOME, ``ciwirefit report`` wrote matplotlib's font cache and settings into HOME, and ``python3 -m ciwirefit.mapping`` wrote Yosys's history into ``~/.local/state``, because only tools/main and tools/check set the cache folders.
     - low
     - The report sets matplotlib's settings folder and mapping runs Yosys with its state folder, both inside build/, whoever starts them.
     - tests/test_errors.py (the report's pictures and the mapping step with an empty HOME and no cache variables leave HOME empty)
   * - 71
     - A designer's own lines took four source edits to time, any set but all ran only two copies, the report spoke of "the 20 held-out met4 lines" whatever the set, and the coverage row ``long_sta_last_cell`` failed a user's set at ff although no path missed.
     - medium
     - A line list read from a file (``--lines``) for the build, the bench, tools/main and the table writer, which can limit the set to some drivers and corners. A listed set runs all four copies and carries no last-cell row. The report names the set and its counts from the benches' command lines, and gives each listed line's place on the training grid.
     - tests/test_geometry.py (each refused list, the set names, the grid check); tests/test_signoff_tables.py; tests/test_report.py; tests/test_timing.py; tests/test_emit.py (2300 and 2300.005 µm in one deck define no name twice); the signoff run of the listed set met4_pair (met4 350 × 1.2 and 1700 × 0.5 µm, buf_8, tt) on the tree of 0cb4a3e, SIGNOFF PASS
   * - 72
     - With a set of fewer drivers or no short lines, the held-out rows in the limits file and the faults in signoff/ciwirefit.toml would name benches and rows that the set does not have, so its run would fail on checks that cannot run, and ``open_added`` would rebuild three corners for nothing.
     - medium
     - Every timing row stands in its set's own file beside its benches, and the faults move unchanged to signoff/ciwirefit.faults.toml, which only the ci and all sets include. The ci and all sets keep their 217 and 349 rows, 19 and 25 benches and 6 faults, compared key by key through signoff's own reading of the configuration before and after.
     - tests/test_signoff_tables.py (rows in each set's file, every fault points at a row of both built-in sets); ``tools/signoff_tables.py --check`` in CI
   * - 73
     - Only the all set's held-out lines were checked against the training grid. 14 of the 24 long lines of the all set, and met5 10 × 2400 µm of the CI sample, are chains of 800 µm training lines, so they test the chaining and not the forms.
     - low
     - Every line of every set is checked against the grid, the built-in held-out sets must lie off it, and the report names a chain whose pieces are training lines. The sets are unchanged, because met4 0.5 µm and the 803 and 1000 µm lines still test the forms through a chain.
     - tests/test_geometry.py (every built-in set off the grid, the CI sample's one chain of training lines, the grid place in each axis)
   * - 74
     - Six modules (timing, sta, spef, mapping, pathcells, padlib) imported each other in a circle, because what they shared lived in whichever came first, and every kit fact (cell names, the driver and load tables, the resistor cards, the Liberty and model file names, the corner includes) was typed for sky130 in the code, so a second kit would have to be threaded through all of them. A model query read the kit and coefficient files on every call, 10.4 ms each.
     - medium
     - The code is rebuilt in packages that import only downward (run, kits, line, cells, sta, bench and the top), with no module over 600 lines and the commands under their old names. The kit description (ciwirefit/kits/sky130.toml) holds the names and where each fact is read in the kit, and its reader refuses an unknown key, a missing file, a path outside the kit and an unknown kit. A model of a layer and corner is read once per process with its digest check, so a query in a loaded process takes 0.35 ms (tools/benchmark.py on the tree of c7b4f37).
     - tests/test_layout.py; tests/test_kit_description.py; the CI runs of 95f136a (before) and 18f9cde (after) on clean clones, whose three sign-off reports (ciwirefit, pathcells, gpiov2) agree in every figure and item text, faults included
   * - 75
     - The plan put the one runner of external tools in the sta package, which the line and cells packages may not import, though both run Magic and ngspice, so the import test would fail or the runner would be copied (finding 27 of the fourth review of the plan).
     - medium
     - The bottom package, run, holds the jobs, the run folders and the tool runner with its time-outs and one-line errors, which every package above may import.
     - tests/test_layout.py (every module's imports against the package table)
   * - 76
     - The long lines gave mux2_1 and a21oi_2 pins slews up to 5.90 ns in the CI sample and 9.78 ns in the whole long set, past the 3 ns top of those cells' slew index, so OpenSTA read their delays off the table's edge, and the benches' open load outputs were read below the 1 fF first load point (mux2_1 on met4 0.5 × 4000 µm at ss 539.2 ps against 533.7 ps at 0 fF).
     - medium
     - The slew index of those two cells runs to 10.5 ns with the points that the grid command asked for, their loads start at 0 fF, and ``plan:pathcells:slew_index`` came off signoff/pending. The covers step also reads where OpenSTA looked up every path-cell and pad arc of every bench path and fails on a lookup outside its corner's index.
     - tests/test_covers.py; tests/test_pathcells.py (an open output and a 10.5 ns ramp against the closed form); the grid runs at tt, ss and ff (Path-cell library, section Tables); the covers step of every CI run
   * - 77
     - OpenSTA handed the drivers up to 675 fF and the pad's IN 672 fF on met5 10 × 4000 µm at ss, past the 650 fF top of their load indexes (whole long set only).
     - low
     - buf_8, clkbuf_4, dlygate4sd3_1 and the pad's IN get a 750 fF point, and ``python3 -m ciwirefit.padlib grid`` holds the pad's midpoints to the path cells' three quarters of the bound.
     - tests/test_sta.py (buf_8 in its last cell at 2.9 ns and 0.7 pF against a hand interpolation); tests/test_padlib.py; tests/test_covers.py
   * - 78
     - Once the slew index runs past every slew of the whole long set, no path of the CI sample reaches the last slew interval (the sample tops at 5.90 ns), so ``long_sta_last_cell``, which counted paths looked up inside the last interval of both axes, would read 0 at every corner and fail.
     - low
     - The row counts the gated paths that OpenSTA looks up off the grid in both axes inside the last load interval (10 at each corner). The last slew interval, which no gated path reaches, is held by a unit test that reads a21oi_2 A1 in the tt library's last cell against a hand interpolation. This narrows what the row counts, because the index that the long set needs leaves the sample below its last slew interval.
     - tests/test_sta.py (``last_cell`` cases; a21oi_2 A1 at 6.42 and 6.32 ns and 0.45 pF against a hand interpolation to 1e-4); the row in every CI run
   * - 79
     - A 10.5 ns slew index at every corner made 16636 transients a corner and 11.1 ngspice core-minutes for the five path cells, past the 10 that the specification allows, though the slowest edges of the long set at tt and ff are 6.00 and 4.78 ns.
     - medium
     - Each corner's library takes those cells' slew index up to its first point at or past a top of its own, 7% past the corner's slowest edge in ngspice and OpenSTA (6.42, 10.47 and 5.12 ns at tt, ss and ff, so the index ends at 7, 10.5 and 6 ns), and every midpoint of each corner's own grid stays within three quarters of the bound (worst 0.746, mux2_1 at ff).
     - tests/test_pathcells.py (a top just below, on and past a point); tests/test_covers.py (a slew inside tt's index fails at ff); the build of the tree of 27dac61 on 2 cores (303 s, 10.00 core-minutes for seven cells, 9.69 for the five path cells)
   * - 80
     - OpenSTA is early on every long narrow line, up to −6.31% at ss (buf_8, met4 0.5 × 4000 µm into mux2_1 A0, fall), and no one knew which part of the path carries it.
     - low
     - None needed, since it stays within the 10% bound. Split at the same nodes, the driver is 331.9 ps in ngspice against 334.1 ps in OpenSTA, the wire 120.0 against 110.3 ps and the load 592.1 against 533.7 ps. The load cell carries it because its tables come from straight ramps, while the line's edge has a long tail: the line's own edge gives 592.2 ps through mux2_1, a straight ramp of the same 20 to 80% slew 524.9 ps, and OpenSTA reads its table right (534.0 against 533.7 ps).
     - the split of five long paths on the benches of the spec run of the tree of 27dac61 (Flow, section Whole paths in OpenSTA)
   * - 81
     - At ff ngspice stops with a timestep too small at the start of PAD's rise into 700 fF, the midpoint of the pad's last load interval, at 30 and 45 ps, so ``python3 -m ciwirefit.padlib grid`` fails at ff.
     - low
     - None yet. The build's own points pass at every corner, the other 204 midpoints at ff lie within 0.599 of the bound, and the miss stands on signoff/pending as ``plan:padlib:grid_ff``.
     - tests/test_padlib.py (a strict xfail of that point)
   * - 82
     - The ss and ff path-cell libraries miss signoff's median against the kit's tables (13.0% and 13.7% with the new indexes, at most 10) with no cause given.
     - medium
     - None within the project. The kit's ss and ff tables follow the spread of the kit's older ngspice model set, wider than the combined set's that signoff and we simulate with: buf_8 slows from tt to ss by 1.67 and 1.62 (rise, fall) at the median of the kit's points, 1.75 and 1.66 with the older set and 1.42 and 1.37 with the combined one, whose ss nfet_01v8 and pfet_01v8_hvt keep 58% and 64% of their tt on-current against 48% and 53%. Both cells miss at all eight of the kit's ss corners, so neither temperature nor supply is the cause. The libraries stay left out, no bound moves, and tt_100C_1v80 (8.0%) is the next corner to characterise.
     - ``python3 -m ciwirefit.kitcorners spread``, ``current`` and ``libraries`` (Path-cell library, section The kit's ss and ff tables); tests/test_kitcorners.py
   * - 83
     - met3, the most capacitive layer we model and the one on which a lumped capacitance fails first (0.5 × 2400 µm behind buf_8, fall delay at tt: 1.02 of the bound, against met4's 0.96), had no kit entry, sets, models, benches or rows.
     - medium
     - met3 stands in the kit description with every fact read from the kit (70/20, label 70/5, allm3, rule met3.1, sky130_fd_pr__res_generic_m3), takes met4's sets on its own minimum width, gets its coefficient files from ``ciwirefit run --layers met3 --corners tt ss ff --install``, and the CI sample times 0.5 × 700, 15 × 150 and 0.5 × 2400 µm at every corner with DC and whole-path rows.
     - tests/test_kit_description.py; tests/test_kit.py; tests/test_geometry.py; tests/test_signoff_tables.py; tests/test_report.py; the CI run of cd1e35a (spec 221 of 221, met3's worst whole-path error −4.80% at ss)
   * - 84
     - doc/flow.rst gave the long-line benches 8 minutes on the CI sample, 280 on the whole long set and 448 behind the pad, while the committed set files held 20, 336 and 538.
     - low
     - The section Bench time limits gives the limits that tools/signoff_tables.py writes for today's sets.
     - tests/test_signoff_tables.py (the limits follow each set's size); no test reads the doc
   * - 85
     - With met3 in the sets, the ``open_added`` fault's build still remade only met4 and met5, so its copy would have timed met3 on unpatched models.
     - low
     - The fault's build names met3, met4 and met5.
     - the faults step of the CI run of cd1e35a (6 of 6 caught)
   * - 86
     - The report's long-line section named only the set's single worst lumped miss, and its whole-path section gave no layer, so neither could show where a lumped capacitance fails on met3 beside met4.
     - low
     - One sentence per layer on where a lumped capacitance misses, and a table of the gated whole-path error per layer and corner.
     - tests/test_report.py (the per-layer sentence just past the bound, and the per-layer worst with rows in both orders)
