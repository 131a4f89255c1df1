Model sets
==========

The sky130A kit ships its SPICE models twice, as the combined set in
``libs.tech/combined`` and as the older ngspice set in ``libs.tech/ngspice``. Both define
``sky130_fd_pr__res_generic_m4`` and ``sky130_fd_pr__res_generic_m5``, but with different
corner values, so a line can come out up to about 10% apart between them. We use the
combined set everywhere, because the transistor models in our timing bench and the
sign-off header are taken from it too. Mixing the sets would put the wires and the cells
at different corners.

Both sets draw the metal resistor as an ngspice ``r`` card, and its DC resistance is

.. math::

   R = \frac{r_{sh}\, l}{w - 2\, dw} \left(1 + tc_1 \Delta T + tc_2 \Delta T^2\right)

with :math:`\Delta T` the temperature less the card's reference temperature. w and l are
in µm because the kit sets ``.option scale=1.0u``. Note that the scale is not applied to
dw, which the cards give in metres. ``kits.cards.resistor_card`` reads rsh, dw, tc1, tc2 and the
reference temperature of a layer at a corner from either set and gives dw in µm.

Where the numbers come from
---------------------------

Our ss corner takes the high resistor corner and ff the low one. The older set's own
``ss`` and ``ff`` library sections pair those transistors with typical resistors, so we
compare against its resistor files directly.

.. list-table::
   :header-rows: 1

   * - Item
     - Combined set
     - ngspice set
   * - Corner file (tt, ss, ff)
     - ``continuous/parameters_res_nom.spice``, ``_high``, ``_low``
     - ``r+c/res_typical__cap_typical.spice``, ``res_high__cap_high``, ``res_low__cap_low``
   * - Model card
     - ``continuous/models_resistors.spice``
     - ``sky130_fd_pr__model__r+c.model.spice``
   * - rsh
     - ``sw_sky130_fd_pr__res_generic_m4_rs`` (corner file), a base value plus ``corner_factor`` times a step
     - ``rm4`` (corner file)
   * - dw
     - ``-sw_m4_dw/2 - m4_dw/2``, with ``sw_m4_dw`` from the corner file and ``m4_dw`` from the card file
     - ``-tol_m4/2 - m4_dw/2``, with ``tol_m4`` from the corner file and ``m4_dw`` from the card file
   * - tc1, tc2
     - ``tc1sky130_fd_pr__res_generic_m4``, ``tc2sky130_fd_pr__res_generic_m4``
     - ``tc1rm4``, ``tc2rm4``, given to the card as ``tc1r`` and ``tc2r``
   * - Reference temperature
     - ``tref = 30``, which ngspice 45 ignores with a warning, so the default tnom of 27 °C applies
     - ``tnom = 30.0``, which ngspice applies

met5 uses the same names with ``m5``. The combined set's ``rescap`` files still carry
``rm4``, ``tol_m4`` and their met5 twins with the older set's values, but no card in the
combined set reads them. Our decks set ``corner_factor`` to 1 and switch Monte Carlo off.

Values
------

dw is given per edge, so the electrical width is w − 2 dw. A negative dw makes the line
wider than drawn.

.. list-table:: Sheet resistance and width offset
   :header-rows: 1

   * - Layer
     - Corner
     - Combined rsh (Ω/□)
     - Combined dw (µm)
     - ngspice rsh (Ω/□)
     - ngspice dw (µm)
   * - met4
     - tt
     - 0.046
     - 0.0125
     - 0.047
     - 0.0125
   * - met4
     - ss
     - 0.053
     - 0.045
     - 0.0533
     - 0.03525
   * - met4
     - ff
     - 0.039
     - -0.02
     - 0.0407
     - -0.01025
   * - met5
     - tt
     - 0.0275
     - 0.045
     - 0.0285
     - 0.045
   * - met5
     - ss
     - 0.032
     - 0.13
     - 0.03361
     - 0.1045
   * - met5
     - ff
     - 0.022
     - -0.04
     - 0.02339
     - -0.0145

The temperature coefficients are the same in both sets and at every corner. The reference
temperature is the one ngspice 45 applies.

.. list-table:: Temperature terms
   :header-rows: 1

   * - Set
     - Layer
     - tc1 (1/K)
     - tc2 (1/K²)
     - Reference (°C)
   * - combined
     - met4
     - 3.424e-3
     - -7.739e-7
     - 27
   * - combined
     - met5
     - 3.5e-3
     - -7.5e-7
     - 27
   * - ngspice
     - met4
     - 3.424e-3
     - -7.739e-7
     - 30
   * - ngspice
     - met5
     - 3.5e-3
     - -7.5e-7
     - 30

Measured difference
-------------------

We ran one DC operating point per set and corner on a met4 line of 0.30 x 800 µm and a
met5 line of 1.60 x 800 µm, at the corner's temperature (25, 100 and −40 °C). The runs are
made by ``tests/test_model_sets.py``, which also holds every figure to the formula above
within 0.1%. The last column is the combined set against the ngspice set,
R(combined) / R(ngspice) − 1.

.. list-table:: Measured DC resistance
   :header-rows: 1

   * - Layer
     - Corner
     - Combined (Ω)
     - ngspice (Ω)
     - Combined against ngspice
   * - met4
     - tt
     - 132.90
     - 134.38
     - -1.1%
   * - met4
     - ss
     - 251.54
     - 229.62
     - +9.5%
   * - met4
     - ff
     - 70.39
     - 76.86
     - -8.4%
   * - met5
     - tt
     - 14.47
     - 14.83
     - -2.5%
   * - met5
     - ss
     - 23.91
     - 23.99
     - -0.4%
   * - met5
     - ff
     - 7.98
     - 8.63
     - -7.5%

Most of the met4 difference comes from the width offset, which weighs heavily on a
0.30 µm line. At ss the combined set's lower rsh and its lower reference temperature nearly
cancel, and at ff its lower rsh adds to the width term. On the 1.60 µm met5 line the width
offset matters less, and the ff difference comes mostly from rsh. Wider lines of either
layer see less of the width term, so a minimum-width met4 line is about the worst case.
