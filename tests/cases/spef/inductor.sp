* two-Pi with a series inductance
.subckt inductor p1 p2 sub
Cox1 p1 sub 1.0e-14
Rs1 p1 s1_0 5.0
Ls1 s1_0 mid 2.0e-12
Coxm mid sub 2.0e-14
Rs2 mid s2_0 5.0
Ls2 s2_0 p2 2.0e-12
Cox2 p2 sub 1.0e-14
.ends inductor
