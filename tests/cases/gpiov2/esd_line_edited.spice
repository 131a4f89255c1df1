* SPDX-License-Identifier: Apache-2.0
* gpiov2 top whose ESD device line differs from the one the change table names
.SUBCKT sky130_fd_io__top_gpiov2 PAD IN VDDIO_Q VSSD
Xggnfet1_q0 VSSD IN VSSD VDDIO_Q VSSD VDDIO_Q
+ sky130_fd_io__signal_5_sym_hv_local_5term
.ENDS sky130_fd_io__top_gpiov2

.SUBCKT sky130_fd_io__signal_5_sym_hv_local_5term GATE IN NBODY NWELLRING VGND net16
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.40 l=0.60 mult=1
+ sa=0.0 sb=0.0 sd=0.0 topography=normal area=0.048 perim=0.94
.ENDS sky130_fd_io__signal_5_sym_hv_local_5term
