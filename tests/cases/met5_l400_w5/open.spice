.subckt open p1 p2 sub
Cpad1 p1 sub 32.1f
Cpad2 p2 sub 32.1f
.ends open
