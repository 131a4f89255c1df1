* two-Pi whose second section does not reach p2
.subckt open p1 p2 sub
Cox1 p1 sub 1.0e-14
Rs1 p1 mid 5.0
Coxm mid sub 2.0e-14
Rs2 mid m2 5.0
Cox2 p2 sub 1.0e-14
.ends open
