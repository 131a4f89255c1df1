* two-Pi cut off before its end
.subckt unended p1 p2 sub
Cox1 p1 sub 1.0e-14
Rs1 p1 mid 5.0
Coxm mid sub 2.0e-14
