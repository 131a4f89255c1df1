* sky130_fd_sc_hd__mux2_1 S to X with A0 = 0 and A1 = 1 at tt: S ramps 0 to 1.8 V in 100 ps (60 ps between 20 and 80%) and back, 10 fF on X
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
* the cards of section tt of the kit's combined sky130.lib.spice
.include {combined}/continuous/parameters_fet_tt.spice
.include {combined}/continuous/parameters_res_nom.spice
.include {combined}/continuous/parameters_cap_nom.spice
.include {combined}/continuous/models_global.spice
.include {combined}/continuous/models_fet.spice
.include {combined}/continuous/models_bjt.spice
.include {combined}/continuous/models_diodes.spice
.include {combined}/continuous/models_resistors.spice
.include {combined}/continuous/models_capacitors.spice
.include {combined}/corners/tt.spice
.include {combined}/corners/tt/specialized_cells.spice
.include {combined}/rescap/res_typical__cap_typical.spice
.include {combined}/rescap/res_typical__cap_typical__lin.spice
.temp 25
.include {cell}
.option klu method=gear reltol=1e-4
Vdd vdd 0 1.8
Vs s 0 pwl(0 0 1n 0 1.1n 1.8 4n 1.8 4.1n 0 8n 0)
* ports A0 A1 S VGND VNB VPB VPWR X
Xmux 0 vdd s 0 0 vdd vdd x sky130_fd_sc_hd__mux2_1
Cload x 0 10f
.tran 5p 8n
.meas tran delay_rise trig v(s) val=0.9 rise=1 targ v(x) val=0.9 rise=1
.meas tran slew_rise trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
.meas tran delay_fall trig v(s) val=0.9 fall=1 targ v(x) val=0.9 fall=1
.meas tran slew_fall trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
.end
