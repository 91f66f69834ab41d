portage-hold step: one +1.0 V and one -1.0 V sample, holds stretched to 150 ns
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/th_bias.spice
.include $ROOT/spice/th_fc_stage.spice
.include $ROOT/spice/th_out_stage.spice
.include $ROOT/spice/th_cmfb.spice
.include $ROOT/spice/th_sampler.spice
.include $ROOT/spice/th_ota.spice
.include $ROOT/spice/th_top.spice
.param vdd=1.8

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* PHASES
* Two warm-up periods, then the +1.0 V track and a 150 ns hold, the -1.0 V track and a 150 ns hold.
Vphi1 phi1 0 PWL(0 0 0.2n {vdd} 49n {vdd} 49.2n 0 100n 0 100.2n {vdd} 149n {vdd} 149.2n 0
+ 200n 0 200.2n {vdd} 249n {vdd} 249.2n 0 401n 0 401.2n {vdd} 450n {vdd} 450.2n 0)
Vphi2 phi2 0 PWL(0 0 50n 0 50.2n {vdd} 99n {vdd} 99.2n 0 150n 0 150.2n {vdd} 199n {vdd} 199.2n 0
+ 250n 0 250.2n {vdd} 400n {vdd} 400.2n 0 451n 0 451.2n {vdd} 601n {vdd} 601.2n 0)

* INPUT
* The differential input changes only while the input switches are open.
Vsrcp srcp 0 PWL(0 {vdd/2} 60n {vdd/2} 61n {vdd/2-0.25} 160n {vdd/2-0.25} 161n {vdd/2+0.5}
+ 300n {vdd/2+0.5} 301n {vdd/2-0.5})
Vsrcn srcn 0 PWL(0 {vdd/2} 60n {vdd/2} 61n {vdd/2+0.25} 160n {vdd/2+0.25} 161n {vdd/2-0.5}
+ 300n {vdd/2-0.5} 301n {vdd/2+0.5})
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* DEVICE UNDER TEST
Xdut vdd 0 ibias phi1 phi2 vinp vinn voutp voutn th_top
XCloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* START AT THE BIAS POINT
* o1 starts one refresh difference (vo1ref - vbn1ref) from vcmfb1, as loop 1 holds it, because a
* wrong charge on its sense capacitors takes many periods to refresh away.
.ic v(xdut.xota.o1p)=0.76 v(xdut.xota.o1n)=0.76 v(xdut.xota.vcmfb1)=0.80 v(xdut.xota.vcmfb2)=0.56
+ v(voutp)={vdd/2} v(voutn)={vdd/2}

.control
save v(phi2) v(voutp) v(voutn) v(srcp) v(srcn)
tran 20p 603n
write step.raw v(phi2) v(voutp) v(voutn) v(srcp) v(srcn)
rusage time
.endc
.end
