.subckt test p1 p2 sub
Cpad1 p1 sub 32.1f
R1 p1 p2 sky130_fd_pr__res_generic_m5 w=5 l=
Cpad2 p2 sub 32.1f
.ends test
