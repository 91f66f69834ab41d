portage-hold offset: held differential output at zero input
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
* Three periods, the last hold a full 49 ns of phi2.
Vphi1 phi1 0 PWL(0 0 0.2n {vdd} 49n {vdd} 49.2n 0 100n 0 100.2n {vdd} 149n {vdd} 149.2n 0
+ 200n 0 200.2n {vdd} 249n {vdd} 249.2n 0)
Vphi2 phi2 0 PWL(0 0 50n 0 50.2n {vdd} 99n {vdd} 99.2n 0 150n 0 150.2n {vdd} 199n {vdd} 199.2n 0
+ 250n 0 250.2n {vdd} 299n {vdd} 299.2n 0)

* INPUT
Vsrcp srcp 0 {vdd/2}
Vsrcn srcn 0 {vdd/2}
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* DEVICE UNDER TEST
Xdut vdd 0 ibias phi1 phi2 vinp vinn voutp voutn th_top
XCloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* START AT THE BIAS POINT
.ic v(xdut.xota.o1p)=0.76 v(xdut.xota.o1n)=0.76 v(xdut.xota.vcmfb1)=0.80 v(xdut.xota.vcmfb2)=0.56
+ v(voutp)={vdd/2} v(voutn)={vdd/2}

.control
save v(voutp) v(voutn) v(xdut.xota.o1p) v(xdut.xota.o1n)
tran 20p 300n

* HELD OUTPUT AND FIRST-STAGE BALANCE
let vout_diff = v(voutp) - v(voutn)
let o1_diff = v(xdut.xota.o1p) - v(xdut.xota.o1n)
meas tran vout_held avg vout_diff from=297n to=299n
meas tran o1_end_track find o1_diff at=249n
let vos_mv = vout_held*1e3
let o1_diff_mv = o1_end_track*1e3
echo "vos_mv = $&vos_mv"
echo "o1_diff_mv = $&o1_diff_mv"
rusage time
.endc
.end
