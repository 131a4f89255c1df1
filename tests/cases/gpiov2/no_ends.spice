* SPDX-License-Identifier: Apache-2.0
.SUBCKT sky130_fd_io__top_gpiov2 PAD IN
R1 PAD IN 1k
