* two-Pi whose series resistors are zero
.subckt shorted_ends p1 p2 sub
Cox1 p1 sub 1.0e-14
Rs1 p1 mid 0
Coxm mid sub 2.0e-14
Rs2 mid p2 0
Cox2 p2 sub 1.0e-14
.ends shorted_ends
