portage-hold sfdr_record: a coherent near-Nyquist record of 64 held samples through the transistors
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/th_bias.spice
.include $ROOT/spice/th_fc_stage.spice
.include $ROOT/spice/th_out_stage.spice
.include $ROOT/spice/th_cmfb.spice
.include $ROOT/spice/th_sampler.spice
.include $ROOT/spice/th_ota.spice
.include $ROOT/spice/th_top.spice
.param vdd=1.8

* ACCURACY
* Spurs near -100 dBFS sit at 10 uV on the held output, so the tolerances are far below the
* defaults. The post script prints the reltol it finds here.
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

* RECORD
* Bin 31 of 64 at 10 MS/s, 0.999 V differential as in the model. The run holds 72 samples, and
* the post script counts the last 64, so eight periods of warm-up come first.
.param tone={31 * 10e6 / 64} amplitude=0.999

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* PHASES
* Track from 50 to 99 ns and hold from 100 to 149 ns of every 100 ns period, as in the step bench.
Vphi1 phi1 0 PULSE(0 {vdd} 50n 0.2n 0.2n 48.8n 100n)
Vphi2 phi2 0 PULSE({vdd} 0 49n 0.2n 0.2n 50.8n 100n)

* INPUT
Vsrcp srcp 0 SIN({vdd/2} {amplitude/2} {tone})
Vsrcn srcn 0 SIN({vdd/2} {-amplitude/2} {tone})
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* DEVICE UNDER TEST
Xdut vdd 0 ibias phi1 phi2 vinp vinn voutp voutn th_top
XCloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

.include $ROOT/benches/top_start.spice

.control
save v(phi2) v(voutp) v(voutn) v(srcp) v(srcn) v(vdd)
tran 20p 7252n 0 50p
write sfdr_record.raw v(phi2) v(voutp) v(voutn) v(srcp) v(srcn) v(vdd)
rusage time
.endc
.end
