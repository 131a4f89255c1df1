Fitting and scaling
===================

The Fit stage turns the de-embedded Y-parameters of one line into the seven element values
of its two-Pi model. The Scale stage then fits each element again, over all training lines
of a layer and corner, to an empirical form in length and width. Only training lines
reach either stage, and both refuse any other line.

Line fit
--------

``twopi.back_solve`` gives the measured series block :math:`Y_1` and shunt block
:math:`Y_2` at every frequency. :math:`Y_1` depends only on Rs, Ls, Lsk and Rsk, and
:math:`Y_2` only on Cox, Csub and Rsub, so we fit the two blocks separately.

The objective is equation 19 of "Equivalent Circuit Model of On-Wafer CMOS Interconnects
for RFICs" (section IV). The printed equation is garbled, and we read it as the sum of
squared relative errors plus their variance. With the complex relative error at each of
the :math:`n` frequencies

.. math::

   e_k = \frac{Y_\mathrm{model}(f_k) - Y_\mathrm{meas}(f_k)}{Y_\mathrm{meas}(f_k)}

the objective is

.. math::

   F = \sum_k |e_k|^2 + \frac{1}{n} \sum_k |e_k - \bar e|^2

where :math:`\bar e` is the mean of the :math:`e_k`.

Every element is searched as its base-10 logarithm between the bounds below.
scipy's differential evolution runs 50 generations with a fixed seed, one worker and no
polish, and Nelder-Mead then starts from its best point with at most 1500 iterations and
3000 evaluations. The paper does the same with a genetic algorithm and Matlab's
``fminsearch``.

======= ========== ==========
Element Lower      Upper
======= ========== ==========
Rs      1e-3 ohm   1e4 ohm
Ls      1e-17 H    1e-8 H
Lsk     1e-17 H    1e-8 H
Rsk     1e-3 ohm   1e5 ohm
Cox     1e-17 F    1e-11 F
Csub    1e-17 F    1e-11 F
Rsub    1e-3 ohm   1e5 ohm
======= ========== ==========

The bounds are wide enough for met3, met4 and met5 lines from 100 to 2400 µm long and 0.3 to
20 µm wide at every corner. The inductance floor is set so low on purpose. An inductance
that ends on its lower bound must stay below the resolution threshold, even on the wide
short met5 lines that have the smallest Rs. If Rs or Cox ends on a bound, the line lies
outside the search box and the fit stops with an error.

On the synthetic lines of tests/test_fit.py, a fit with every element free takes 0.2 to 0.35 s of one core, and a fit with only Rs and
Cox free takes about 0.07 s, so one line costs well under a second.

Pins
----

Our reference lines are RC nets, but two lumped sections cannot follow a distributed line
exactly. For a line of total resistance :math:`R` and capacitance :math:`C`, the blocks
of the exact line are :math:`1/Y_1 = Z_0 \sinh(\gamma/2)` and
:math:`Y_2 = \tanh(\gamma/4)/Z_0` with :math:`\gamma^2 = j\omega RC`. Expanding both in
:math:`\gamma^2` gives

.. math::

   R_s = \frac{R}{2}, \quad L_s \approx \frac{R^2 C}{48}, \quad
   C_{ox} = \frac{C}{4}, \quad R_{sub} \approx \frac{R}{12}

so the two-Pi sees an apparent inductance and substrate resistance. We call these the
lumping terms and write them for every line, computed from its fitted Rs and Cox. When
they are pinned, they are the cause of the fit residual, which reaches about
:math:`\omega RC/24` in :math:`Y_1` and :math:`\omega RC/48` in :math:`Y_2` at the top
frequency. A uniform RC line with :math:`\omega RC = 2.75` at 25 GHz, for example, keeps
a worst :math:`Y_1` error of 11%.

On a narrow 800 µm met4 line the lumping terms are large enough to fit, and on a wide
100 µm line they are not. Pinning line by line would mix zeros and values in one form,
which then goes negative between the grid points. So we decide the pins once per layer
and corner:

1. Every training line is fitted with all elements free.
2. At the fitted point, we take the Jacobian :math:`J` of the residual vector
   :math:`[\mathrm{Re}\,e, \mathrm{Im}\,e]/\sqrt{n}` against the base-10 logarithms of the
   block's elements. A column of :math:`J` is the rms change in relative admittance error
   caused by one decade of its element.
3. A column whose norm is below :math:`10^{-3}` is unresolved as it stands. For the other
   columns we compute the conditional sensitivity
   :math:`\rho_k = 1/\sqrt{[(J^T J)^{-1}]_{kk}}` among themselves, which is what is left of
   the column after every other element of the block has re-adjusted.
4. An element is resolved on a line if :math:`\rho_k \ge 10^{-3}`. Ls, Lsk and Rsub are
   kept only if they are resolved on every training line. Lsk is kept or pinned together
   with Rsk, and Rsub together with Csub, and such a pair needs both elements resolved.
5. Every line is fitted again with the pins. Rs and Cox are always free.

A pinned Ls, Lsk or Rsub is zero. Lsk = 0 shorts Rsk and Rsub = 0 shorts Csub, so those
two are written as having no effect. All four appear as null in the results.

We set the threshold at 0.1% rms per decade because an element below it moves the
admittance less than the lumping residual does on most lines, and far less than the timing
bound could notice. Weak columns are left out of step 3 for two reasons. A linear model
would let a nearly dead element stand in for a live one by moving many decades, and the
direction of a tiny column taken by finite differences is mostly noise.

Note that :math:`\rho_k` counts only what no other element can mimic. On RC data with a
large Rsk, Ls and Lsk are both plain series inductances. Where the free fit splits the
inductance between them, neither is resolved, even though the Jacobian clearly sees one
inductance direction. To make this visible, we report the singular values of :math:`J`
for each block and line, and how many of them reach the threshold.

Here is how the three uniform RC lines of the unit test come out, with :math:`\omega RC`
of 2.75, 0.05 and 5e-4 at 25 GHz.

====================== ============================ =========== =========== ===========
:math:`\omega RC`       Series singular values       Ls          Rsub        Csub
====================== ============================ =========== =========== ===========
2.75                   2.3, 0.15, 5e-11, 0          0.15        0.076       6.8e-4
0.05                   2.3, 2.8e-3, 5e-11, 8e-12    2.8e-3      1.4e-3      2.2e-7
5e-4                   2.3, 2e-5, 5e-16, 4e-16      1.4e-5      1.4e-5      5e-11
====================== ============================ =========== =========== ===========

The last three columns give :math:`\rho` of each element in the free fit.

Alone, the first line would keep Ls and pin the substrate pair, because Csub is not
resolved there. Over the three lines, the last one pins Ls as well, and Rs and Cox are
the only free elements, as we expect for RC references. A synthetic met4 grid of 20
uniform RC lines gave the same pins. There, 12 lines showed two series directions above
the threshold. Ls was resolved on 6 of them and Lsk on 2, and on the other 4 the free fit
had split the inductance between the two.

Fit results
-----------

Each line's result is written as ``fit.json`` in its run folder, and the pin decision as
``pins.json`` in the folder of its layer and corner.

=================== ==============================================================
Key                 Contents
=================== ==============================================================
``elements``        fitted values in ohm, H and F, null where pinned
``pins``            the pinned elements the line was fitted with
``objective``       :math:`F` of the series and shunt blocks
``error``           :math:`|e_k|` of :math:`Y_1` and :math:`Y_2` at every frequency
``worst_error``     the largest of each
``singular_values`` singular values of :math:`J`, per block
``directions``      how many of them reach the threshold, per block
``resolution``      :math:`\rho_k` of every fitted element
``lumping``         R, C, apparent Ls and Rsub, and :math:`\omega RC` at the top frequency
``free_fit``        the same figures for the fit with every element free
=================== ==============================================================

``pins.json`` holds the threshold, the pinned elements, the shorted ones, the free ones,
and the line with the least resolution for each pinnable element.

Empirical forms
---------------

Each free element is fitted over the training lines of one layer and corner to the forms
below, with the length :math:`l` and width :math:`W` in µm and natural logarithms.

.. list-table::
   :header-rows: 1

   * - Element
     - Form
     - Paper
   * - Ls
     - :math:`a + bl + c\ln W + d(\ln W)^2 + e\,l\ln W`
     - equation 22, whose last term is garbled
   * - Lsk
     - :math:`a + bl + c/W + d/W^2`
     - equation 23
   * - Rs
     - :math:`a + bl + c/W + d/W^2 + e\,l/(W+h) + f\,l/W^2 + g\,l/W^3`
     - equation 25 with width-bias terms, see below
   * - Rsk
     - the same form as Rs
     - equation 25 with width-bias terms
   * - Cox
     - :math:`a + bl + cW + dW^2 + e\,lW`
     - equation 26, read from the garbled print
   * - Csub
     - :math:`a + bl + cW + dW^2 + e\,lW`
     - equation 27, read from the garbled print
   * - Rsub
     - :math:`a\,l^b W^c`
     - equation 28, garbled, our own reading

For Rs we start from the form of equation 25, because equation 24 has no :math:`l/W` term
and cannot follow :math:`R = R_\mathrm{sheet}\,l/W`. The kit's metal resistors have a
width bias, so a line conducts as if it were :math:`W - 2\,dw` wide, and equation 25 cannot
follow that either. On met4 at ss, where :math:`2\,dw = 0.09` µm, its best fit was 21.8%
off on the 0.30 × 800 µm training line, 8% off on met5 at ss and 6% off on met4 at ff
(the build of this change, before the form was extended). So we add :math:`f\,l/W^2` and
:math:`g\,l/W^3`, which follow a positive :math:`dw`, and write the :math:`l/W` term as
:math:`e\,l/(W+h)` with :math:`h \ge 0`, which follows a negative one (the ff corners,
where the line is wider than drawn). :math:`h` is found by a bounded search between 0 and
the narrowest training width (at most 200 steps), with the linear coefficients fitted at
each step. With these terms the worst Rs form error over the training lines is below 0.3%
at every layer and corner (reports/report.md lists them). Every term is positive for any
:math:`W > 0`, so a width given in the wrong unit still gives a model that simulates and
fails on timing. The paper does not say which logarithm equation 22 uses, so we state ours.

The linear forms are fitted with ``scipy.optimize.lsq_linear`` on relative error, with
every row divided by the element's value, because plain least squares lets the narrowest
lines dominate. The coefficients of :math:`1/W`, :math:`1/W^2` and the three :math:`l`
terms in Rs and Rsk are held non-negative, since a narrower line never has less resistance. Rsub is fitted as a straight line in
:math:`\ln l` and :math:`\ln W`. Its form is fitted only when no line pins it, because a
pinned value of zero has no logarithm.

An element that any line pins keeps its pin and has no form. With the pin decision above,
either every line pins it or none does.

Every form is then evaluated on a dense grid over the training box. The grid has 141
lengths evenly spaced from 100 to 800 µm and 101 widths each spaced evenly and
geometrically from the layer minimum to 20 µm, along with the box edges and the training
points. If a form is zero or negative anywhere on the grid, Scale stops with an error
naming the element and the point.

End correction
--------------

The line that the Y-fit sees is the test structure less its open, and that difference lacks
part of the capacitance of the line as drawn. In Magic's extraction a metal shape carries an
area term and a fringe term :math:`f` per µm of its outline (``defaultperimeter`` in the
kit's technology file, 38.85 aF/µm for met5 in style ``ngspice()``). Where the line joins a
pad, the pad loses :math:`Wf` of outline and the line has no end of its own, so subtracting
the full open takes :math:`Wf` too much at each pad edge and never adds the :math:`Wf` of
each line end. The de-embedded line is therefore :math:`4Wf` short of the bare line, the
line drawn alone with both ends free, which is what a designer's wire between two cells
extracts to. The model carries this back as an end correction, one shunt capacitor
``Cend`` from each end to ``sub``, fitted per layer and corner over the training lines to
:math:`C_\mathrm{end} = a + bW` with the target :math:`(C_\mathrm{bare} - C_\mathrm{line})/2`
on relative error, where :math:`C_\mathrm{bare}` comes from a third extraction of every line
(``bare.gds``). A hand calculation at one point: met5 150 × 15 µm at tt has
:math:`4 \times 15 \times 38.85` aF = 2.331 fF, which is 9.4% of its de-embedded 24.71 fF, and
the committed model gives :math:`a + 15b` = 1.166 fF at each end (models/met5_tt.json,
:math:`b` = 77.70 aF/µm, twice :math:`f`). In the CI build of 9b2ec9c (the run behind reports/report.md) the form's worst error
over the 20 training lines is 0.46% on met4 at tt (0.3 µm wide, where the end correction is
22 aF and Magic prints its totals to about 0.1 aF) and at most 0.13% elsewhere. The met3 build
that wrote models/met3_*.json (``ciwirefit run --layers met3 --corners tt ss ff --install``) gave
0.87% at tt and 0.63% at ff, on 0.3 µm lines whose end correction is about 25 aF, and 0.04% at ss.
So no length term is needed: at one width the difference moves with length only in Magic's last
printed digit. The report gives, per line, the de-embedded, bare-line and modelled capacitance
and :math:`4Wf` beside them, and ``tests/test_emit.py`` holds the correction at met5
150 × 15 µm against :math:`4Wf` read from the kit's technology file.

A chained line (over 800 µm) has ``Cend`` only at its two outer ends. Each of its pieces is
evaluated from forms fitted to de-embedded lines, so each piece end lacks the :math:`Wf` of a
covered pad edge. At a joint the line runs on, with no end and no pad, so a joint gets back
the pad-edge fringe of the two piece ends that meet there, :math:`2Wf`, which is the value
of one ``Cend``, as ``Cjoint``. A chain of :math:`n` pieces then holds the capacitance of the
line as drawn, :math:`n` de-embedded pieces plus :math:`(n+1) \cdot 2Wf`, which the unit
tests hold against a hand sum for 1000 and 2400 µm. This split of :math:`4Wf` into equal
pad-edge and line-end halves is Magic's (one fringe coefficient for every edge), and a field
solver would split it otherwise.

Coefficient files
-----------------

The coefficients of a layer and corner are written to ``models/<layer>_<corner>.json``,
for example ``models/met5_tt.json``. The file is generated and committed together with
the command that made it.

======================= ====================================================================
Key                     Contents
======================= ====================================================================
``generated``           a note that the file is generated and must not be edited
``command``             the command that wrote it, e.g. ``ciwirefit scale --layer met5 --corner tt``
``layer``, ``corner``   the layer and corner of the training lines
``units``               µm for length and width, and the natural logarithm
``training_box``        length and width ranges of the training lines, in µm
``training_lines``      the names of the lines
``pins``                pinned elements, shorted elements, and the lines that pin each
``forms``               per free element: form, unit, coefficients, and the worst and rms
                        relative error over the training lines (with the worst line)
``end_correction``      the per-end form :math:`a + bW` in F, its coefficients, and its worst
                        and rms relative error over the training lines (with the worst line)
``digest``              ``sha256:`` and the SHA-256 of the rest of the file, as JSON with sorted
                        keys and no spaces
======================= ====================================================================

Every read checks the digest, so a file edited after the build (Rs times 1000, one digit
changed, the end correction halved) is refused with its path, while a file only reindented
still reads. A file with no digest is refused too, because it cannot be told from a hand edit.

A process keeps each coefficient file it has read as a model object, keyed by the file's path and text. Every
query reads the text again, which costs microseconds, so an edit between two queries is seen, and the text is
parsed and its digest checked only when it is new. tests/test_query.py holds a thousand queries to one parse.

``Model.evaluate`` (``ciwirefit.line.model``) gives the free elements at one length and width. A value that comes out
zero or negative is an error naming the element and the query. It is never clipped. Range
flags for queries outside the training box are raised when the model is emitted.

Emission
--------

``ciwirefit model`` first puts the length and width on the kit's manufacturing grid
(MANUFACTURINGGRID in the sky130_fd_sc_hd technology LEF, 0.005 µm), so that a subcircuit
name stands for exactly one set of elements. Names carry the grid value in full with ``p``
for the point, so 1234.567 µm becomes ``met5_l1234p565_w2_tt`` and 1234.568 µm
``met5_l1234p57_w2_tt``. A value moved by the grid is printed on standard error and in a
``* grid:`` comment. The width rule is checked on the grid value, so 0.29999999999999993 µm
(0.7 − 0.4) is the 0.30 µm minimum of met4, and a refusal prints the value as given beside
its grid value.

The second comment line of every subcircuit names the coefficient file and its digest. A
``* range:`` comment, repeated on standard error, flags a width or piece length outside the
training box and a line longer than the longest one timed against its own dense net (4000 µm,
the longest line of the long set). A length that is 0 on the grid, a chain of more than 41 pieces (32.8 mm, the longest
straight line that fits the 33 mm side of a scanner's exposure field), and a query at which a
form is not positive are refused with a one-line error that names the query and the box the
forms were fitted over.
