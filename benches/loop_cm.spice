portage-hold loop_cm: common-mode loop gains in hold by Tian probes at vcmfb1 and vcmfb2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/th_bias.spice
.include $ROOT/spice/th_fc_stage.spice
.include $ROOT/spice/th_out_stage.spice
.include $ROOT/spice/th_cmfb.spice
.include $ROOT/spice/th_sampler.spice
.param vdd=1.8

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* PHASES
* Three clocked periods reach the steady state; the DC values hold the circuit in hold for .ac.
Vphi1 phi1 0 DC 0 PWL(0 {vdd} 49n {vdd} 49.2n 0 100n 0 100.2n {vdd} 149n {vdd} 149.2n 0
+ 200n 0 200.2n {vdd} 249n {vdd} 249.2n 0)
Vphi2 phi2 0 DC {vdd} PWL(0 0 50n 0 50.2n {vdd} 99n {vdd} 99.2n 0 150n 0 150.2n {vdd} 199n {vdd}
+ 199.2n 0 250n 0 250.2n {vdd})

* INPUT
Vsrcp srcp 0 {vdd/2}
Vsrcn srcn 0 {vdd/2}
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* DEVICE UNDER TEST
* The OTA blocks are placed one by one, as in th_ota, so that each probe can sit between its
* switched-capacitor network (n1, n2) and the gates that it drives (vcmfb1, vcmfb2).
Xbias vdd 0 ibias vbp vbpc vbn vbnc vcmi vcmo vo1ref vbp2ref vbn1ref th_bias
Xsam vdd 0 phi1 phi2 vinp vinn vcmi sump sumn yp yn phi1e phi1eb phi2g phi2gb th_sampler
Xfc vdd 0 sumn sump o1p o1n vbp vbpc vbn vbnc vcmfb1 phi1e phi1eb th_fc_stage
Xout vdd 0 o1p o1n yp yn vcmfb2 th_out_stage
Xcm vdd 0 o1p o1n yp yn vcmo vbp2ref vo1ref vbn1ref n1 n2 phi1e phi1eb phi2g phi2gb th_cmfb
XCloadp yp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn yn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* TIAN PROBES
Vprb1 vcmfb1 n1 DC 0 AC 0
Iprb1 0 n1 DC 0 AC 0
Vprb2 vcmfb2 n2 DC 0 AC 0
Iprb2 0 n2 DC 0 AC 0

* PINS
* Each capacitor that holds a DC state gets its end-of-transient voltage through 1 GOhm,
* which keeps every DC loop closed at the clocked operating point.
Vpinsp yp pinsp DC 0
Rpinsp pinsp sump 1G
Vpinsn yn pinsn DC 0
Rpinsn pinsn sumn 1G
Vpin1p o1p pin1p DC 0
Rpin1p pin1p n1 1G
Vpin1n o1n pin1n DC 0
Rpin1n pin1n n1 1G
Vpin2p yp pin2p DC 0
Rpin2p pin2p n2 1G
Vpin2n yn pin2n DC 0
Rpin2n pin2n n2 1G

* The hold loop through the sampling capacitors has a second, latched DC solution with the
* tail cut off, so the operating point starts from the nominal levels.
.nodeset v(o1p)=0.76 v(o1n)=0.76 v(vcmfb1)=0.80 v(vcmfb2)=0.56 v(yp)={vdd/2} v(yn)={vdd/2}
+ v(sump)=0.39 v(sumn)=0.39
.ic v(o1p)=0.76 v(o1n)=0.76 v(vcmfb1)=0.80 v(vcmfb2)=0.56 v(yp)={vdd/2} v(yn)={vdd/2}

.control
save yp yn sump sumn o1p o1n n1 n2
tran 100p 290n
let last = length(time) - 1
let pinsp = v(yp)[last] - v(sump)[last]
let pinsn = v(yn)[last] - v(sumn)[last]
let pin1p = v(o1p)[last] - v(n1)[last]
let pin1n = v(o1n)[last] - v(n1)[last]
let pin2p = v(yp)[last] - v(n2)[last]
let pin2n = v(yn)[last] - v(n2)[last]
alter vpinsp dc = $&pinsp
alter vpinsn dc = $&pinsn
alter vpin1p dc = $&pin1p
alter vpin1n dc = $&pin1n
alter vpin2p dc = $&pin2p
alter vpin2n dc = $&pin2n

* LOOP 1, voltage then current injection
* Loop 1 closes around the positive common-mode path of hold (output, sampling capacitors, pair,
* o1), so its return ratio starts near -180 degrees; its phase is taken modulo 360 degrees.
save vcmfb1 n1 vprb1#branch
alter vprb1 ac = 1
ac dec 40 1k 10g
let tv = -v(n1) / v(vcmfb1)
alter vprb1 ac = 0
alter iprb1 ac = 1
ac dec 40 1k 10g
let iy = -vprb1#branch
let ti = (1 - iy) / iy
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf when tdb = 0
meas ac phase_at_ugf find tph at = ugf
let pm_deg = 180 + phase_at_ugf - 360 * floor((phase_at_ugf + 360) / 360)
let ugf_mhz = ugf / 1e6
let loop_gain_1k_db = tdb[0]
let phase_1k = tph[0]
echo "# loop 1 (vcmfb1): ugf $&ugf_mhz MHz, return ratio $&loop_gain_1k_db dB at $&phase_1k deg at 1 kHz"
echo "pm_deg = $&pm_deg"
alter iprb1 ac = 0

* LOOP 2, voltage then current injection
save vcmfb2 n2 vprb2#branch
alter vprb2 ac = 1
ac dec 40 1k 10g
let tv = -v(n2) / v(vcmfb2)
alter vprb2 ac = 0
alter iprb2 ac = 1
ac dec 40 1k 10g
let iy = -vprb2#branch
let ti = (1 - iy) / iy
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf when tdb = 0
meas ac phase_at_ugf find tph at = ugf
let pm_deg = 180 + phase_at_ugf - 360 * floor((phase_at_ugf + 360) / 360)
let ugf_mhz = ugf / 1e6
let loop_gain_1k_db = tdb[0]
let phase_1k = tph[0]
echo "# loop 2 (vcmfb2): ugf $&ugf_mhz MHz, return ratio $&loop_gain_1k_db dB at $&phase_1k deg at 1 kHz"
echo "pm_deg = $&pm_deg"
rusage time
.endc
.end
