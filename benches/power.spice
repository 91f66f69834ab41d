portage-hold power: supply current at 10 MS/s with full-scale samples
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
* The run starts in hold.
Vphi1 phi1 0 PULSE(0 {vdd} 50n 0.2n 0.2n 48.8n 100n)
Vphi2 phi2 0 PULSE({vdd} 0 49n 0.2n 0.2n 50.8n 100n)

* INPUT
* Samples alternate between +1.0 V and -1.0 V differential, and the input moves at 10 ns into
* each period, while the input switches are open.
Vsrcp srcp 0 PULSE({vdd/2+0.5} {vdd/2-0.5} 10n 1n 1n 99n 200n)
Vsrcn srcn 0 PULSE({vdd/2-0.5} {vdd/2+0.5} 10n 1n 1n 99n 200n)
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* DEVICE UNDER TEST
Xdut vdd 0 ibias phi1 phi2 vinp vinn voutp voutn th_top
XCloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* BIAS ALONE
* A second th_bias on its own supply and reference gives the bias current by itself, since th_top
* has no pin for it. Its outputs are open, as the ones inside th_top draw no DC current.
Vddbias vddbias 0 {vdd}
Ibiasalone vddbias ibiasalone 10u
Xbiasalone vddbias 0 ibiasalone bvbp bvbpc bvbn bvbnc bvcmi bvcmo bvo1ref bvbp2ref bvbn1ref th_bias

.include $ROOT/benches/top_start.spice

.control
save v(vdd) i(vdd) i(vddbias)
tran 20p 600n 0 50p

* FIVE PERIODS AFTER ONE WARM-UP
let supply_current = -i(vdd)
meas tran idd_avg avg supply_current from=100n to=600n
meas tran vdd_avg avg v(vdd) from=100n to=600n
let idd_ua = idd_avg*1e6
let p_mw = idd_avg*vdd_avg*1e3
echo "idd_ua = $&idd_ua"
echo "p_mw = $&p_mw"

* BIAS CURRENT, REFERENCE INCLUDED
let bias_current = -i(vddbias)
meas tran bias_avg avg bias_current from=100n to=600n
let bias_ua = bias_avg*1e6
echo "bias_ua = $&bias_ua"
rusage time
.endc
.end
