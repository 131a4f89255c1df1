gpiov2 pad
==========

The user's pad ring ties ``sky130_fd_io__top_gpiov2`` to the core, so the timing bench uses
the pad twice: as a driver, where a ramp on PAD comes through the input buffer to IN, and as
a load, where the core drives the pad's OUT pin. The kit's netlist of the pad holds 1258
devices (transistors and resistors, with no wiring parasitics), which is far too much to
place in every bench. Since PAD and the mode pins are ideal sources in the bench, only two
small parts of the pad ever see a signal. We cut those out as blocks with their static
controls at DC and compare each block with the whole pad at every corner and edge.

Everything here lives in ``ciwirefit/gpiov2.py``. The build copy of the netlist and the
blocks are written into ``build/gpiov2/`` by

::

   python -m ciwirefit.gpiov2 build

which reads the kit's ``libs.ref/sky130_fd_io/spice/sky130_fd_io.spice`` at run time. The
build folder is never committed and nothing in it is edited by hand.

======================================== ===========================================================
File                                     Contents
======================================== ===========================================================
``sky130_fd_io__top_gpiov2.spice``       the pad and the 94 subcircuits below it, kit lines copied as
                                         they are, apart from the one change below
``gpiov2_in_block.spice``                the input-path block, a wrapper around the kit subcircuit
``gpiov2_out_block.spice``               the OUT block, a wrapper around two kit subcircuits
======================================== ===========================================================

The ESD device in the input path
--------------------------------

The kit netlist does not run in ngspice as shipped. Behind the 250 Ω PAD resistor, the input
buffer's node ``in_h`` is clamped by two gate-grounded ESD nfets, ``Xggnfet1_q0`` (``in_h`` to
VSSD) and ``Xggnfet6_q0`` (VDDIO_Q to ``in_h``) under ``Xipath_q0/XI120``. Both are instance
``XI1`` of ``sky130_fd_io__signal_5_sym_hv_local_5term``, a ``sky130_fd_pr__esd_nfet_g5v0d10v5``
with w = 5.4 µm and l = 0.6 µm. The kit model of that device has one bin, w from 17.495 to
105 µm, so the first run of the unchanged netlist with the tt header stops with

::

   could not find a valid modelname

on ``m.xpad.xipath_q0.xi120.xggnfet6_q0.xi1``. These two are the only ESD nfets in the pad's
hierarchy.

We draw the device as the regular ``sky130_fd_pr__nfet_g5v0d10v5`` of the same w and l,
whose bins cover it. Its gate is at VSSD, so in normal operation it is off and all a timing
run sees of it is its load on ``in_h``. Note that the kit line gives no drain area or
perimeter (ad, as, pd and ps stay 0 in the model subcircuit), so there is no junction
capacitance in either version. The regular nfet keeps the overlap capacitance to the grounded
gate and the off-state leakage of the same geometry. The other choice a timing engineer could
defend is to leave the device out, which drops that load. Neither version models snapback in
an ESD event, which a timing run never reaches.

We measured both with ``python -m ciwirefit.gpiov2 esd tt ss ff``: the whole pad in driver
mode, a 100 ps ramp on PAD, 20 fF on IN, 2 ps maximum step, delay from PAD's 50% crossing to
IN's 50% crossing.

====== ====== ================== ============== ============
Corner Edge   Regular nfet (ps)  Removed (ps)   Difference
====== ====== ================== ============== ============
tt     rise   798.16             797.26         −0.90 ps (−0.11%)
tt     fall   912.77             911.48         −1.29 ps (−0.14%)
ss     rise   1098.36            1097.17        −1.18 ps (−0.11%)
ss     fall   1271.10            1270.01        −1.10 ps (−0.09%)
ff     rise   491.45             490.84         −0.61 ps (−0.12%)
ff     fall   596.38             595.51         −0.88 ps (−0.15%)
====== ====== ================== ============== ============

Removing the device makes IN at most 1.3 ps earlier, less than a thirtieth of the bench's
bound on these delays (5%, which is 25 to 64 ps here). The choice does not move any timing
figure, and we keep the version that keeps the load.

Every change from the kit netlist is a row of ``CHANGES`` in the module, with the instance,
its subcircuit, the kit line, the build line and the reason. There is no change other than
the one above. ``tests/test_gpiov2.py`` compares every line of the build copy with the kit's
and fails on any difference that is not in that table.

Operating point
---------------

The pad runs at the corner's core supply and its VDDIO, which are the levels of the kit's
gpiov2 Liberty for the same corner (``sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib``
and its ss and ff siblings). Those libraries put VDDA and VSWITCH at VDDIO too, and
``check_supplies`` reads their ``voltage_map`` before every run and fails on any difference.

=========================== ============== ============== ==============
Supply                      tt             ss             ff
=========================== ============== ============== ==============
VCCD, VCCHIB (vdd)          1.80 V         1.60 V         1.95 V
VDDIO, VDDIO_Q (vddio)      3.30 V         3.00 V         5.50 V
VDDA, VSWITCH               vddio          vddio          vddio
VSSD, VSSIO, VSSIO_Q, VSSA  0              0              0
=========================== ============== ============== ==============

The mode pins are held by ideal sources at the levels below. Pins whose name ends in _H
swing to VDDIO, the others to the core supply. As a driver the pad is an input-only pin
(DM = 001) with its CMOS input buffer on. As a load it is a strong push-pull output
(DM = 110) with the input buffer off.

================================== ==================== ====================
Pin                                Driver               Load
================================== ==================== ====================
DM[2], DM[1], DM[0]                0, 0, vdd            vdd, vdd, 0
OE_N                               vdd                  0
INP_DIS                            0                    vdd
IB_MODE_SEL, VTRIP_SEL             0                    0
ENABLE_H, HLD_H_N                  vddio                vddio
ENABLE_VDDA_H, ENABLE_VSWITCH_H    vddio                vddio
ENABLE_INP_H                       0                    0
ENABLE_VDDIO                       vdd                  vdd
HLD_OVR, SLOW                      0                    0
ANALOG_EN, ANALOG_SEL, ANALOG_POL  0                    0
AMUXBUS_A, AMUXBUS_B               0                    0
PAD                                ramp, 0 to vddio     read
OUT                                0                    ramp, 0 to vdd
IN                                 read, 20 fF          open
IN_H, TIE_HI_ESD, TIE_LO_ESD       open                 open
PAD_A_NOESD_H, PAD_A_ESD_0_H/1_H   open                 open
================================== ==================== ====================

``check_mode(mode, corner)`` runs the whole pad with the stimulus held low, high and low
again for 10 ns each (50 ps maximum step) and fails unless the read pin is below 10% of its
rail while the stimulus is low and above 90% while it is high. The hold is long because PAD
follows OUT only about 2.5 ns later at ss. ``python -m ciwirefit.gpiov2 check`` runs both
modes at the three corners, each session in about 45 s.

============ ===================================== =====================================
Corner       Driver: IN low, high, low (V)          Load: PAD low, high, low (V)
============ ===================================== =====================================
tt           0.000, 1.800, 0.000                   0.000, 3.300, 0.000
ss           0.000, 1.600, 0.000                   0.000, 3.000, 0.001
ff           0.000, 1.950, 0.000                   0.000, 5.499, 0.000
============ ===================================== =====================================

With OE_N high in the load table, PAD floats at 0.95 V whatever OUT does, and with INP_DIS
high in the driver table IN stays at 0 V. Both make ``check_mode`` fail, and the tests keep
those two cases.

Reduced blocks
--------------

IN is driven by the input path alone, and with PAD an ideal source nothing else in the pad
can reach it. OUT goes to the gates of four transistors: the input inverter of the output
data level shifter and the first inverter of the amux decoder. The blocks hold exactly
those subcircuits.

================== =================== ================================================= =======
Block              Ports               Kit subcircuit (instance in the pad)              Devices
================== =================== ================================================= =======
gpiov2_in_block    PAD IN + supplies   ``sky130_fd_io__gpiov2_ipath``                     138
                                       (``Xipath_q0``)
gpiov2_out_block   OUT + supplies      ``sky130_fd_io__gpio_dat_ls``                      20 + 134
                                       (``Xopath_q0/Xopath_q0/Xdatoe_q0/Xdat_ls_q0``),
                                       ``sky130_fd_io__gpiov2_amux_decoder``
                                       (``Xamux_q0/XBBM_logic/Xamux_lv_decoder_q0``)
================== =================== ================================================= =======

The supply ports follow the pad's own order: VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO
VSSIO_Q VSWITCH. A block file holds only its wrapper subcircuit, so a deck includes the pad
hierarchy first and then any blocks it needs, for example

::

   .include build/gpiov2/sky130_fd_io__top_gpiov2.spice
   .include build/gpiov2/gpiov2_in_block.spice
   Xgpio pad in vccd vccd vddio vddio vddio 0 0 0 0 vddio gpiov2_in_block

Inside a block, every control input of a kit subcircuit is tied to the supply port its net
sits at in the block's mode. These are the level-shifted controls from
``sky130_fd_io__gpiov2_ctl`` (``dm_h_n<2:0>``, ``inp_dis_h_n``, ``ib_mode_sel_h``,
``vtrip_sel_h_n`` and their partners), the amux switch-driver nets and the analog mode pins.
Because the ties go to supply ports rather than DC sources, one block file serves every
corner. Building a block fails if a device on IN (or OUT) lies outside it, if a kit input is
neither tied nor an output, or if a tie on a signal or supply port differs from the pad's own
net. The comparison run prints the whole pad's operating point and fails if a tied net is
more than 10 mV from its supply. Outputs of the kit subcircuits are left unconnected inside
the block, which unloads the two level-shifter outputs that drive the output latch in the
pad.

Comparison with the whole pad
-----------------------------

``python -m ciwirefit.gpiov2 compare tt ss ff`` runs, at each corner, the whole pad and each
block behind the same stimulus: a 100 ps ramp up, 3 ns high, a 100 ps ramp down and 3 ns low,
with the corner's sign-off model header and a 2 ps maximum step. For the driver it takes the
delay from PAD's 50% crossing to IN's 50% crossing with 20 fF on IN, after checking that IN
has settled on each plateau. For the load it takes the charge that the OUT source delivers
over each edge, which over a full swing is the pin's effective capacitance times vdd. The
limit is a tenth of the bench's bound, so the delay must agree within 0.5% or 0.2 ps,
whichever is larger, and the charge within 0.5%.

====== ========== ====== ============ ============ ============ ===========
Corner Figure     Edge   Whole pad    Block        Difference   Limit
====== ========== ====== ============ ============ ============ ===========
tt     IN delay   rise   798.156 ps   798.157 ps   +0.001 ps    3.99 ps
tt     IN delay   fall   912.774 ps   912.775 ps   +0.001 ps    4.56 ps
tt     OUT charge rise   20.1826 fC   20.1825 fC   −0.0001 fC   0.101 fC
tt     OUT charge fall   20.1666 fC   20.1666 fC   0            0.101 fC
ss     IN delay   rise   1098.355 ps  1098.363 ps  +0.008 ps    5.49 ps
ss     IN delay   fall   1271.101 ps  1271.102 ps  +0.001 ps    6.36 ps
ss     OUT charge rise   17.4135 fC   17.4134 fC   −0.0001 fC   0.087 fC
ss     OUT charge fall   17.3943 fC   17.3943 fC   0            0.087 fC
ff     IN delay   rise   491.449 ps   491.452 ps   +0.002 ps    2.46 ps
ff     IN delay   fall   596.384 ps   596.384 ps   0            2.98 ps
ff     OUT charge rise   22.3936 fC   22.3937 fC   +0.0001 fC   0.112 fC
ff     OUT charge fall   22.3691 fC   22.3691 fC   0            0.112 fC
====== ========== ====== ============ ============ ============ ===========

Each session's wall time, in seconds:

====== =================== =============== ================= ================
Corner Whole pad, driver   gpiov2_in_block Whole pad, load   gpiov2_out_block
====== =================== =============== ================= ================
tt     106.8               5.4             93.9              4.6
ss     107.9               4.5             107.3             5.3
ff     119.7               5.5             114.1             5.7
====== =================== =============== ================= ================

The blocks reproduce the pad to a few femtoseconds, which is the print resolution of
ngspice's measures, and to a few parts per million of charge. The only differences are the
glitches that the signal couples onto the control nets of the whole pad and, for OUT, the
unloaded level-shifter outputs, and neither shows. The OUT charge is an effective 11 fF at
every corner. Note that the kit's Liberty gives 37 fF for OUT and about 1.16 ns from PAD to
IN at its smallest slew and 20 fF at tt, against our 11 fF and 0.80 ns, and that the kit
netlist holds no wiring capacitance.

The run times were taken on an otherwise idle machine, one ngspice process on one thread. A
whole-pad session spends about 35 s expanding the model subcircuits of its 1258 devices
before it simulates anything, and about 25 ms per time point after that, so a block is
about twenty times cheaper.

The table above was made at a 2 ps maximum step. Since the pad's own Liberty and the OpenSTA
runs joined CI, the comparison (``compare`` and the sign-off bench alike) reads both sides at
5 ps steps, which halves the whole pad's sessions. At ss in driver mode, on the working tree
of that change, the whole pad's IN delay read 1098.409 and 1271.160 ps at 5 ps against
1098.355 and 1271.101 ps at 2 ps, and the block stayed within 0.001 ps of the pad at either
step; the pad's session took 70 s against 136 s, both beside a signoff run on six other cores.

The pad's own Liberty
---------------------

OpenSTA times the pad's paths with a small Liberty of our own, one per corner, written by
``python3 -m ciwirefit.padlib build`` into ``build/lib/<corner>/gpiov2_<corner>.lib`` (the tt one is
committed as ``models/gpiov2_tt.lib``, which signoff holds to the build). It names only the
pins that the paths use, PAD, IN and OUT, with the supplies as pg_pins at the corner's levels
(the voltage_map of the kit's gpiov2 Liberty); every mode pin stays at its level of the driver
column above and is signoff's bias.

* PAD to IN, positive unate, on the input block: one ngspice session per corner steps PAD's
  slew (30, 60, 250 and 1000 ps between 20 and 80% of VDDIO; the bench's PAD ramp is 60 ps in
  those terms) and IN's load (1, 10, 40, 160, 650 and 750 fF) with ``alter``, with the thresholds
  and units of the path cells' library. A PAD slew of 10 ps stopped ngspice at ss and ff (timestep
  too small on VDDIO_Q at the ramp's start), so the index starts at 30 ps. IN's
  max_capacitance is the last and largest load (750 fF), and the writer refuses a slew or load
  index whose written values do not increase.
* OUT's capacitance is the charge into the OUT block over a 100 ps swing to VCCD, divided by
  the swing, per edge.
* PAD's capacitance is the charge into the whole pad over a 100 ps swing to VDDIO in driver
  mode, with the output driver off (OE_N high), divided by the swing, per edge, as a
  bidirectional pin's capacitance is given; PAD is an inout pin. The same run checks that IN
  follows PAD low, high and low, so a mode that leaves IN undriven fails the build by name.

IN's loads run past the largest load that OpenSTA hands IN on any path of the whole long set,
672 fF on met5 10 × 4000 µm into a21oi_2 A2 at ss (567 and 504 fF at tt and ff), in a run of
OpenSTA alone with these libraries over every path of that set. The least is 12.1 fF, on
met4 0.5 × 150 µm at ff in the same kind of run over the whole held-out set. The covers step of
tools/check reads where each bench's OpenSTA rows looked the pad's arc up, as it does for the path
cells' drivers (Path-cell library, section Tables), and fails on a lookup outside either index.
A path into OUT looks nothing up, because OUT has no arc, so the step only counts those paths
and fails if their rows name a lookup.

``python3 -m ciwirefit.padlib grid`` simulates every midpoint of the pad's grid, in either axis
and in both, in one session per slew, and holds it to the path cells' rule of at most three
quarters of the bound (Path-cell library, section Tables). It found at most 0.600 of the bound
at tt and 0.723 at ss, both on PAD's fall transition at 25 fF, in 97 s of ngspice per corner. At
ff ngspice stops with a timestep too small at the start of PAD's rise into 700 fF, the midpoint
of the last load interval, at 30 and at 45 ps, so the command fails there. signoff/pending lists
it as ``plan:padlib:grid_ff``, and tests/test_padlib.py holds the 30 ps point as a strict xfail. A
run of the same sessions without those two points found every other midpoint at ff within 0.599
of the bound, 700 fF at 60 ps and slower among them. In one session of the whole fine grid at ff
ngspice also stopped at 1000 ps into 750 fF, a point of the library that passes in the build and
in a session of its own slew, which is why the command runs one session per slew.

Each corner runs its arc and its capacitances as two jobs. On 2 cores of the shared host
(``taskset -c 2,3``, with other work on the machine's other cores), the three libraries took
0.69, 0.69 and 0.78 ngspice core-minutes at tt, ss and ff and 76 s of wall time, against 83.3
and 65.4 s for the pad's step in the CI runs of 95f136a and 18f9cde. That build gave the same
figures as the CI run of 680d4a0, because each transient starts from its own DC state and the
new load point changes no other point:

====== ================= ================= ================== ==================
Corner PAD (fF, rise)    OUT (fF, rise)    PAD to IN, rise    PAD to IN, fall
====== ================= ================= ================== ==================
tt     615.2             11.23             813.4 ps           935.6 ps
ss     610.5             10.92             1120.5 ps          1301.7 ps
ff     623.4             11.49             500.7 ps           610.6 ps
====== ================= ================= ================== ==================

The delays are read at 60 ps on PAD and 40 fF on IN. The kit's gpiov2 Liberty gives PAD
1117 fF at tt; it was made by another flow from the pad's layout, whose wiring our netlist
does not hold.

``signoff/gpiov2.toml`` judges the libraries as signoff/pathcells.toml judges the path cells,
with the same corner table, on the pad as its two reduced blocks
(``build/gpiov2/gpiov2_cell.spice``: a subcircuit with the pad's name and every port of the pad,
which holds the input block on PAD and IN and the OUT block on OUT). The whole pad costs too
much there: a trial of signoff's logic and arcs checks on the whole pad at tt alone took 178 s
and 474 s, on the tt library of a first, denser grid (five slews from 10 ps and seven loads):
all ten items passed, PAD at 610.9 fF against 606.1 to 615.5 fF in signoff's own runs. On the blocks, PAD's charge holds only the input
path (233 to 256 fF), so the configuration lists capacitance under ``differs`` with that
reason: signoff prints it as not compared. PAD and OUT are held instead by
``tests/test_padlib.py``, each against a hand integral of its source's current from the same
run, and OUT by the gpiov2_blocks rows below. In the CI run of 680d4a0 on 2 cores, signoff
gave SIGNOFF PASS in 71 s: liberty 24 of 24, logic 3 of 3, arcs 36 of 36
(delays and slews at a grid point and between points at every corner); the kit ships no
gpiov2 Liberty that signoff's reference check knows, so that check is not applicable. On the
libraries with the 750 fF point it passed the same items in 25 s on 4 cores.

Sign-off
--------

The comparison runs inside signoff as the bench ``gpiov2_blocks`` (``python -m ciwirefit.gpiov2 bench``), with
the sign-off header and netlist of each corner. Its rows ``gpiov2_in_block_delay_rise`` and ``_fall`` and
``gpiov2_out_block_charge_rise`` and ``_fall`` hold each difference as a share of its limit, at most 1, at
every corner, so CI fails if a block stops standing for the pad. The held-out benches reach the pad
through ``build/gpiov2/gpiov2_bench.spice``, the pad hierarchy followed by both blocks, which the sign-off
configuration names as the pad's netlist.

Tests
-----

``tests/test_gpiov2.py`` holds 27 quick tests (under 2 s in all) of the reader, the build
copy, the tables, the blocks and the limits, and three simulations at tt:

================================================= ==========
Test                                              Time
================================================= ==========
the unchanged kit netlist stops ngspice           1.5 s
both modes hold the pad                           97 s
OE_N reversed and INP_DIS high fail check_mode    86 s
================================================= ==========

``tests/test_padlib.py`` holds the pad's Liberty: the sign-off bias against the driver column
of the operating point, the cell netlist's ports and blocks, the library text on made-up
tables (a missing point fails, and a planted bug that writes cell_fall from the rise runs is
caught), one point of the arc against the comparison bench's run of the same block, a mode
with the input buffer disabled that fails the characterisation by name ("IN never crosses"),
and OUT's and PAD's capacitance against a hand trapezoid integral of the source's current
written by the same deck (PAD on the whole pad, about a minute). It also holds the grid
command to made-up runs with a bump at the last load midpoint, which it must find, and fail on
once the bump passes three quarters of the bound. tools/check runs it beside tests/test_gpiov2.py.
