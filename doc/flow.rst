Flow
====

A line is a straight strip of met4 or met5 between two 60 µm landing pads on the same layer. Its open is the same two pads with nothing between them, and its bare line is the strip drawn alone, with both ends free, as a designer's wire between two cells is drawn. Every stage reads what the one before wrote in the line's run folder, ``build/<corner>/<layer>/<line>/``, so a stage can be rerun alone. The opens live beside the lines in ``<layer>_l<length>_open/``, shared by every width of that length.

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
     - 64 sections of the kit's metal resistor, with the line capacitance ``C(test) − C(open)`` in ``line.spice`` (the Y-fit's input) and the bare line's capacitance in ``bare.spice`` (the timing and DC reference).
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

``ciwirefit run`` does all of them on the training grid and draws, extracts and densifies the held-out lines, which never reach measure, fit or scale. Each stage is a flat list of jobs on a process pool with one core per job. The pool takes as many workers as the cores the process may run on (taskset narrows them), and ``--jobs`` or ``CIWIREFIT_JOBS`` sets another count. Every stage, and every step of tools/main and tools/check, adds its wall time to ``build/run.tsv``. ``ciwirefit report`` writes ``build/report.md``, whose stage table covers that whole run, and only ``--output`` writes a committed report.

The AC decks include only the corner's resistor parameters and models, with the kit's ``.option scale`` copied from its global model file, because the resistor models need nothing else. w and l are written in µm without a unit for that reason.

Lines longer than 800 µm are modelled as ``ceil(l / 800)`` equal pieces in series, so a 803 µm line is two pieces of 401.5 µm and every piece lies inside the training range. A query outside the training box is flagged on standard error and in a comment at the top of the subcircuit but never refused for range alone. A width below the layer's minimum (rules met4.1 and met5.1, read from the kit's Magic technology file) is refused, because no such line can be drawn, and so is a length or width that is not a positive finite number. The coefficient file must name the layer and corner that were asked for. A negative element is an error naming the element and the query.

Held-out timing
---------------

The bench is a signoff command (``ciwirefit time``). It reads the sign-off header and cell netlist, and one ngspice session holds the path up to four times behind one ideal input ramp of 100 ps (0 to 100%). The whole held-out set (``-D heldout=all``, the run behind reports/heldout_all.md) runs all four copies. The CI sample runs only the dense and model copies, which the gated rows read, because the other two doubled the transistor count of the pad benches and took CI past 60 minutes on 2 cores (design review row 29).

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

The lines are stepped with ``alter``, since the topology does not change. Delay runs from the driver input to the load pin and slew is taken at the load pin, both with the thresholds of the corner's kit Liberty header. The side inputs of the load hold the pin under test sensitised, which the bench checks against the cell's Liberty function before it simulates. The gpiov2 pad takes part through its two reduced blocks (doc/gpiov2.rst): as a driver the input block, with a ramp from 0 to VDDIO on PAD, and as a load the blocks that OUT reaches. Each driver has a first window per corner, about 1.5 times the latest settling of a dense copy on the CI sample (from 0.6 ns for buf_8 at ff to 5.4 ns for dlygate4sd3_1 at ss), and a line whose dense copy has not settled by three quarters of its window is run again with four times the window, at most twice more. A dense copy that never crosses is an error. A model copy that has not crossed by the stop time is a miss whose error is at least the stop time less the dense arrival.

The gated figure of each layer and edge is the worst model error as a share of its bound, 5% or 2 ps, whichever is larger, so a row passes at 1.0 or less. Where the lumped and no-wire copies run, the bench prints beside it the lumped-capacitance error and the wire share (the dense delay less the no-wire delay, as a share of the dense delay). The same session also puts 1 mA into a DC copy of each net, so the model's DC resistance (2 Rs) and total capacitance (4 Cox and the two end corrections) are compared with the bare line's dense net on the CI-sample and minimum-width lines. Those two rows catch a series resistance that is half its true value, which the timing rows on lines up to 800 µm would not.
