* ciwirefit AC sweep of ${subckt}, driven from each port in turn
${includes}
.include "${netlist}"

* copy A, driven at p1
Xa pa1 pa2 0 ${subckt}
Va sa 0 dc 0 ac 1
Rsa sa pa1 ${z0}
Rla pa2 0 ${z0}

* copy B, driven at p2
Xb pb1 pb2 0 ${subckt}
Vb sb 0 dc 0 ac 1
Rsb sb pb2 ${z0}
Rlb pb1 0 ${z0}

.save v(pa1) v(pa2) v(pb1) v(pb2)
.ac lin ${points} ${start} ${stop}
.end
