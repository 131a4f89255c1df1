* two-Pi with substrate loss behind each Cox
.subckt substrate p1 p2 sub
Cox1 p1 b1 1.0e-14
Csub1 b1 sub 5.0e-15
Rsub1 b1 sub 40.0
Rs1 p1 mid 5.0
Coxm mid bm 2.0e-14
Csubm bm sub 1.0e-14
Rsubm bm sub 20.0
Rs2 mid p2 5.0
Cox2 p2 b2 1.0e-14
Csub2 b2 sub 5.0e-15
Rsub2 b2 sub 40.0
.ends substrate
