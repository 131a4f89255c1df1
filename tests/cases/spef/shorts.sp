* two-Pi with zero Ls and Lsk beside Rsk, and a zero Rsub beside Csub
.subckt shorts p1 p2 sub
Cox1 p1 b1 1.0e-14
Csub1 b1 sub 5.0e-15
Rsub1 b1 sub 0
Rs1 p1 s1_0 5.0
Ls1 s1_0 s1_1 0
Lsk1 s1_1 mid 0
Rsk1 s1_1 mid 3.0
Coxm mid sub 2.0e-14
Rs2 mid s2_0 5.0
Ls2 s2_0 p2 0
Cox2 p2 sub 1.0e-14
.ends shorts
