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
* The run starts in hold, and the third full hold ends at 349 ns.
Vphi1 phi1 0 PULSE(0 {vdd} 50n 0.2n 0.2n 48.8n 100n)
Vphi2 phi2 0 PULSE({vdd} 0 49n 0.2n 0.2n 50.8n 100n)

* INPUT
Vsrcp srcp 0 {vdd/2}
Vsrcn srcn 0 {vdd/2}
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* DEVICE UNDER TEST
Xdut vdd 0 ibias phi1 phi2 vinp vinn voutp voutn th_top
XCloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

.include $ROOT/benches/top_start.spice

.control
save v(voutp) v(voutn) v(xdut.xota.o1p) v(xdut.xota.o1n)
tran 20p 350n 0 50p

* HELD OUTPUT AND FIRST-STAGE BALANCE
let vout_diff = v(voutp) - v(voutn)
let o1_diff = v(xdut.xota.o1p) - v(xdut.xota.o1n)
meas tran vout_held avg vout_diff from=347n to=349n
meas tran o1_end_track find o1_diff at=298n
let vos_mv = vout_held*1e3
let o1_diff_mv = o1_end_track*1e3
echo "vos_mv = $&vos_mv"
echo "o1_diff_mv = $&o1_diff_mv"
rusage time
.endc
.end
