portage-hold model_slew: first-stage output current through a slew and its recovery, for the model
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/th_bias.spice
.include $ROOT/spice/th_fc_stage.spice
.param vdd=1.8

* The input holds the summing-node swing of a 1.0 V step (beta times the step) for the length
* of its slew, then returns to zero in 0.2 ns. The bench reads the o1 current that the stage
* still delivers after the return.
.param vid_slew=0.62 t_slew=18n

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbpc vbn vbnc vcmi vcmo vo1ref vbp2ref vbn1ref th_bias

* INPUT
* The pair sits at the summing-plate level vcmi, as in hold.
Ecm cm 0 vcmi 0 1
Vid id 0 PWL(0 0 2n 0 2.2n {vid_slew} {2.2n+t_slew} {vid_slew} {2.4n+t_slew} 0)
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5

* FIRST STAGE
* Both o1 nodes are held at vo1ref, the level the output drivers keep them at, and vcmfb1 sits at
* vbn1ref, the level that the common-mode loop settles to. Reset switches are open as in hold.
Xfc vdd 0 inp inn o1p o1n vbp vbpc vbn vbnc vcmfb1 vo1ref phi1e phi1eb th_fc_stage
Eo1 o1ref 0 vo1ref 0 1
Vo1p o1p o1ref 0
Vo1n o1n o1ref 0
Vcm1 vcmfb1 vbn1ref 0
Vphi1e phi1e 0 0
Vphi1eb phi1eb 0 {vdd}

.control
save v(id) i(vo1p) i(vo1n)
tran 10p 60n 0 10p
write model_slew.raw v(id) i(vo1p) i(vo1n)
rusage time
.endc
.end
