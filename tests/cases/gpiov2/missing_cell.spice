* SPDX-License-Identifier: Apache-2.0
* gpiov2 top whose input path is not defined
.SUBCKT sky130_fd_io__top_gpiov2 PAD IN VCCHIB VDDIO_Q VSSD
Xipath_q0 PAD IN VCCHIB VDDIO_Q VSSD sky130_fd_io__gpiov2_ipath
.ENDS sky130_fd_io__top_gpiov2
