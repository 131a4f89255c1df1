* ciwirefit on-current of nfet_01v8 and pfet_01v8_hvt at $corner, $model_set model set
$includes

* nfet, gate and drain at the supply
Vnd nd 0 $vdd
Vng ng 0 $vdd
Xn nd ng 0 0 sky130_fd_pr__nfet_01v8 w=$nfet_w l=$nfet_l

* pfet, gate and drain at ground
Vps ps 0 $vdd
Vpd pd 0 0
Xp pd 0 ps ps sky130_fd_pr__pfet_01v8_hvt w=$pfet_w l=$pfet_l

.control
set noaskquit
op
let nfet_id = -i(vnd)
let pfet_id = i(vpd)
print nfet_id pfet_id
quit
.endc
.end
