* two-Pi with a resistor from its middle node to sub
.subckt to_sub p1 p2 sub
Cox1 p1 sub 1.0e-14
Rs1 p1 mid 5.0
Coxm mid sub 2.0e-14
Rleak mid sub 1.0e6
Rs2 mid p2 5.0
Cox2 p2 sub 1.0e-14
.ends to_sub
