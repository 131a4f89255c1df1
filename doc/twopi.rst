Two-Pi line model
=================

A line is modelled as two identical Pi sections in cascade. Each section has a series
block :math:`Y_1` between its ends and a shunt block :math:`Y_2` from each end to the
substrate, which is ground in every deck. Where the two sections meet, their shunt blocks
are in parallel, so the middle node carries :math:`2 Y_2`.

=========== ==================================================== ==========================
Block       Elements                                             Impedance
=========== ==================================================== ==========================
:math:`Y_1` Ls, Rs and Lsk in parallel with Rsk, all in series   :math:`R_s + j\omega L_s + \frac{j\omega L_{sk} R_{sk}}{R_{sk} + j\omega L_{sk}}`
:math:`Y_2` Cox in series with Csub in parallel with Rsub        :math:`\frac{1}{j\omega C_{ox}} + \frac{R_{sub}}{1 + j\omega C_{sub} R_{sub}}`
=========== ==================================================== ==========================

The paper ("Equivalent Circuit Model of On-Wafer CMOS Interconnects for RFICs", section
III.B) prints the Y-parameters of this circuit as equations 7 to 10, but they came through
garbled in our copy, so we derive them here.

Y-parameters
------------

Call the port voltages :math:`V_1`, :math:`V_2` and the middle node :math:`V_m`, and let
the port currents :math:`I_1`, :math:`I_2` flow into the line. The nodal equations are

.. math::

   I_1 &= Y_2 V_1 + Y_1 (V_1 - V_m) \\
   0   &= Y_1 (V_m - V_1) + Y_1 (V_m - V_2) + 2 Y_2 V_m \\
   I_2 &= Y_2 V_2 + Y_1 (V_2 - V_m)

The middle equation gives

.. math::

   V_m = \frac{Y_1 (V_1 + V_2)}{2 (Y_1 + Y_2)}

and putting it into the first equation gives

.. math::

   I_1 = \left( Y_1 + Y_2 - \frac{Y_1^2}{2 (Y_1 + Y_2)} \right) V_1
         - \frac{Y_1^2}{2 (Y_1 + Y_2)} V_2

so that

.. math::

   Y_{12} = Y_{21} = -\frac{Y_1^2}{2 (Y_1 + Y_2)}, \qquad
   Y_{11} = Y_{22} = Y_1 + Y_2 + Y_{12}

The circuit is symmetric and reciprocal, so two numbers describe it at each frequency.
As a quick check, with :math:`Y_2 = 0` the line is two series blocks in a row and
:math:`Y_{11} = -Y_{12} = Y_1 / 2`, as it must be.

Back-solution
-------------

The fit works on the blocks, so we solve the two equations above for :math:`Y_1` and
:math:`Y_2`. The second one says :math:`Y_1 + Y_2 = Y_{11} - Y_{12}`. Putting that into
the first gives :math:`Y_1^2 = -2 Y_{12} (Y_{11} - Y_{12})`, hence

.. math::

   Y_1 = \sqrt{2 Y_{12} (Y_{12} - Y_{11})}, \qquad Y_2 = Y_{11} - Y_{12} - Y_1

Of the two roots we take the one with a positive real part, because a passive series
block has :math:`\mathrm{Re}(1/Y_1) > 0` and hence :math:`\mathrm{Re}(Y_1) > 0`. A
measured Y from ngspice is not exactly symmetric, so ``twopi.back_solve`` averages
:math:`Y_{11}` with :math:`Y_{22}` and :math:`Y_{12}` with :math:`Y_{21}` first.

Note that :math:`Y_2` is the difference of two nearly equal numbers at low frequency on
a low-resistance line. With Rs of a few ohms and 50 fF of Cox at 50 MHz, :math:`Y_2` is
below 1e-4 of :math:`Y_1`, which still leaves many digits in double precision.

Check against ngspice
---------------------

``tests/test_twopi.py`` draws element values from a fixed-seed generator, writes the
deck of ``twopi.subckt``, sweeps it in ngspice exactly as a test structure is swept, and
compares both ways. ``y_matrix`` of the drawn values must match the Y from ngspice, and
``back_solve`` of the ngspice Y must return the blocks of the drawn values, each to a
relative error of 1e-8 over the sweep. We run it once with every element present and
once with only Rs and Cox, which is the pinned set that RC-only references give.
