* SPDX-License-Identifier: Apache-2.0
.SUBCKT sky130_fd_io__top_gpiov2 PAD IN
*.PININFO PAD:B IN:O
+ w=1 l=1
R1 PAD IN 1k
.ENDS sky130_fd_io__top_gpiov2
