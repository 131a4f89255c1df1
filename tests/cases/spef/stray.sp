* two-Pi with a capacitor on a node that no resistor reaches
.subckt stray p1 p2 sub
Cox1 p1 sub 1.0e-14
Rs1 p1 mid 5.0
Coxm mid sub 2.0e-14
Rs2 mid p2 5.0
Cox2 p2 sub 1.0e-14
Cfloat q sub 1.0e-15
.ends stray
