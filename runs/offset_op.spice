portage-hold offset_op: fold currents and gm at the end of a hold, zero input, a copy of the offset bench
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
save @m.xdut.xota.xfc.xminp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xfc.xminp.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xota.xfc.xmldp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xfc.xmldp.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xota.xfc.xmsinkp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xfc.xmsinkp.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xota.xfc.xmsinkcp1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xfc.xmsinkcp1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xota.xfc.xmtail.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xfc.xmtail.msky130_fd_pr__pfet_01v8[gm] v(xdut.xota.xfc.degp)
tran 20p 350n 0 50p

* FOLD AT THE END OF THE THIRD HOLD
meas tran pair_id find @m.xdut.xota.xfc.xminp.msky130_fd_pr__pfet_01v8[id] at=348n
meas tran pair_gm find @m.xdut.xota.xfc.xminp.msky130_fd_pr__pfet_01v8[gm] at=348n
meas tran load_id find @m.xdut.xota.xfc.xmldp.msky130_fd_pr__pfet_01v8[id] at=348n
meas tran load_gm find @m.xdut.xota.xfc.xmldp.msky130_fd_pr__pfet_01v8[gm] at=348n
meas tran sink_id find @m.xdut.xota.xfc.xmsinkp.msky130_fd_pr__nfet_01v8[id] at=348n
meas tran sink_gm find @m.xdut.xota.xfc.xmsinkp.msky130_fd_pr__nfet_01v8[gm] at=348n
meas tran share_id find @m.xdut.xota.xfc.xmsinkcp1.msky130_fd_pr__nfet_01v8[id] at=348n
meas tran share_gm find @m.xdut.xota.xfc.xmsinkcp1.msky130_fd_pr__nfet_01v8[gm] at=348n
meas tran tail_id find @m.xdut.xota.xfc.xmtail.msky130_fd_pr__pfet_01v8[id] at=348n
meas tran tail_gm find @m.xdut.xota.xfc.xmtail.msky130_fd_pr__pfet_01v8[gm] at=348n
meas tran degp_v find v(xdut.xota.xfc.degp) at=348n
rusage time
.endc
.end
