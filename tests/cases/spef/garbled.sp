* two-Pi with an unreadable value
.subckt garbled p1 p2 sub
Cox1 p1 sub 1.0e-14
Rs1 p1 mid 5.0ohmx
Coxm mid sub 2.0e-14
Rs2 mid p2 5.0
Cox2 p2 sub 1.0e-14
.ends garbled
