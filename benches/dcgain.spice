portage-hold dcgain: OTA differential gain at 10 Hz in the hold configuration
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
* The OTA blocks are placed one by one, as in th_ota, so that a source in series with each
* input drives the OTA from inside the closed hold loop.
Xbias vdd 0 ibias vbp vbpc vbn vbnc vcmi vcmo vo1ref vbp2ref vbn1ref th_bias
Xsam vdd 0 phi1 phi2 vinp vinn vcmi sump sumn yp yn phi1e phi1eb phi2g phi2gb th_sampler
Xfc vdd 0 inp inn o1p o1n vbp vbpc vbn vbnc vcmfb1 phi1e phi1eb th_fc_stage
Xout vdd 0 o1p o1n yp yn vcmfb2 th_out_stage
Xcm vdd 0 o1p o1n yp yn vcmo vbp2ref vo1ref vbn1ref vcmfb1 vcmfb2 phi1e phi1eb phi2g phi2gb th_cmfb
XCloadp yp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn yn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* INPUT DRIVE
Vdrvp inp sumn DC 0 AC 0.5
Vdrvn sump inn DC 0 AC 0.5

* PINS
* Each capacitor that holds a DC state gets its end-of-transient voltage through 1 GOhm,
* which keeps every DC loop closed at the clocked operating point.
Vpinsp yp pinsp DC 0
Rpinsp pinsp sump 1G
Vpinsn yn pinsn DC 0
Rpinsn pinsn sumn 1G
Vpin1p o1p pin1p DC 0
Rpin1p pin1p vcmfb1 1G
Vpin1n o1n pin1n DC 0
Rpin1n pin1n vcmfb1 1G
Vpin2p yp pin2p DC 0
Rpin2p pin2p vcmfb2 1G
Vpin2n yn pin2n DC 0
Rpin2n pin2n vcmfb2 1G

* The hold loop through the sampling capacitors has a second, latched DC solution with the
* tail cut off, so the operating point starts from the nominal levels.
.nodeset v(o1p)=0.76 v(o1n)=0.76 v(vcmfb1)=0.80 v(vcmfb2)=0.56 v(yp)={vdd/2} v(yn)={vdd/2}
+ v(sump)=0.39 v(sumn)=0.39
.ic v(o1p)=0.76 v(o1n)=0.76 v(vcmfb1)=0.80 v(vcmfb2)=0.56 v(yp)={vdd/2} v(yn)={vdd/2}

.control
save yp yn sump sumn o1p o1n vcmfb1 vcmfb2
tran 100p 290n
let last = length(time) - 1
let pinsp = v(yp)[last] - v(sump)[last]
let pinsn = v(yn)[last] - v(sumn)[last]
let pin1p = v(o1p)[last] - v(vcmfb1)[last]
let pin1n = v(o1n)[last] - v(vcmfb1)[last]
let pin2p = v(yp)[last] - v(vcmfb2)[last]
let pin2n = v(yn)[last] - v(vcmfb2)[last]
alter vpinsp dc = $&pinsp
alter vpinsn dc = $&pinsn
alter vpin1p dc = $&pin1p
alter vpin1n dc = $&pin1n
alter vpin2p dc = $&pin2p
alter vpin2n dc = $&pin2n

* OPERATING POINT
* Saturation margins of the first stage on one side; the other side is its mirror image.
save all
op
let gate_cm = (v(inp) + v(inn)) / 2
let tail_vsd = v(vdd) - v(xfc.tail)
let tail_margin_mv = 1000 * (@m.xfc.xmtail.msky130_fd_pr__pfet_01v8[vds] - @m.xfc.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let m_pair = @m.xfc.xminp.msky130_fd_pr__pfet_01v8[vds] - @m.xfc.xminp.msky130_fd_pr__pfet_01v8[vdsat]
let m_sink = @m.xfc.xmsinkp.msky130_fd_pr__nfet_01v8[vds] - @m.xfc.xmsinkp.msky130_fd_pr__nfet_01v8[vdsat]
let m_share = @m.xfc.xmsinkcp.msky130_fd_pr__nfet_01v8[vds] - @m.xfc.xmsinkcp.msky130_fd_pr__nfet_01v8[vdsat]
let m_ncasc = @m.xfc.xmncp.msky130_fd_pr__nfet_01v8[vds] - @m.xfc.xmncp.msky130_fd_pr__nfet_01v8[vdsat]
let m_pcasc = @m.xfc.xmpcp.msky130_fd_pr__pfet_01v8[vds] - @m.xfc.xmpcp.msky130_fd_pr__pfet_01v8[vdsat]
let m_load = @m.xfc.xmldp.msky130_fd_pr__pfet_01v8[vds] - @m.xfc.xmldp.msky130_fd_pr__pfet_01v8[vdsat]
let margins = vector(6)
let margins[0] = m_pair
let margins[1] = m_sink
let margins[2] = m_share
let margins[3] = m_ncasc
let margins[4] = m_pcasc
let margins[5] = m_load
let min_sat_margin_mv = 1000 * minimum(margins)
echo "# V_DS - V_dsat (V): pair $&m_pair sink $&m_sink share $&m_share ncasc $&m_ncasc pcasc $&m_pcasc load $&m_load"
echo "pair_gate_cm_v = $&gate_cm"
echo "tail_vsd_v = $&tail_vsd"
echo "tail_margin_mv = $&tail_margin_mv"
echo "min_sat_margin_mv = $&min_sat_margin_mv"

* GAIN
save inp inn yp yn
ac dec 10 10 1k
let gain = (v(yp) - v(yn)) / (v(inp) - v(inn))
let gain_db = db(gain[0])
let gain_1k_db = db(gain[length(gain) - 1])
echo "gain_db = $&gain_db"
echo "# gain at 1 kHz $&gain_1k_db dB, for the loop gain of loop_dm over beta"
rusage time
.endc
.end
