* Hold-mode fixture of the small-signal benches
* The OTA blocks are placed one by one so that a bench can open a loop at the OTA inputs (sumn to
* inp, sump to inn), at its outputs (outp to yp, outn to yn) or between each common-mode network
* and the gates it drives (n1 to vcmfb1, n2 to vcmfb2). Every bench joins each pair, with a probe
* or a 0 V source.

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* PHASES
* The clocks start in hold, so each refresh capacitor starts across its sense capacitor, and the
* run stops 1 ns before the end of a hold. The DC values hold the circuit static for the analyses
* that follow, and clocks = 0 holds it static in a later transient.
.param phi1_dc=0 phi2_dc={vdd} clocks=1
Vphi1 phi1 0 DC {phi1_dc} PULSE(0 {vdd*clocks} 50n 0.2n 0.2n 48.8n 100n)
Vphi2 phi2 0 DC {phi2_dc} PULSE({vdd} {vdd*(1-clocks)} 49n 0.2n 0.2n 50.8n 100n)

* INPUT
Vsrcp srcp 0 {vdd/2} AC 0
Vsrcn srcn 0 {vdd/2}
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* BLOCKS
Xbias vdd 0 ibias vbp vbpc vbn vbnc vcmi vcmo vo1ref vbp2ref vbn1ref th_bias
Xsam vdd 0 phi1 phi2 vinp vinn vcmi sump sumn yp yn phi1e phi1eb phi2g phi2gb th_sampler
Xfc vdd 0 inp inn o1p o1n vbp vbpc vbn vbnc vcmfb1 vo1ref phi1e phi1eb th_fc_stage
Xout vdd 0 o1p o1n outp outn vcmfb2 th_out_stage
Xcm vdd 0 o1p o1n yp yn vcmo vbp2ref vo1ref vbn1ref n1 n2 phi1e phi1eb phi2g phi2gb th_cmfb
XCloadp yp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn yn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* PINS
* Each capacitor that holds a DC state gets a source across it through an inductor. While the
* clocks run a pin is 1 TOhm and 1 pH, which leaves the circuit alone. Afterwards its source takes
* the capacitor's voltage at the end of the run, the resistor drops to 1 mOhm and the inductor
* grows to 1 GH, so every DC loop stays closed at the clocked state and the pins are open above a
* few hertz.
.param rpin=1T lpin=1p
.param pin_sp=0 pin_sn=0 pin_1p=0 pin_1n=0 pin_2p=0 pin_2n=0 pin_bp=0 pin_bn=0
Vpinsp xsam.topp pinsp1 DC {pin_sp}
Rpinsp pinsp1 pinsp2 {rpin} noisy=0
Lpinsp pinsp2 sump {lpin}
Vpinsn xsam.topn pinsn1 DC {pin_sn}
Rpinsn pinsn1 pinsn2 {rpin} noisy=0
Lpinsn pinsn2 sumn {lpin}
Vpin1p o1p pin1p1 DC {pin_1p}
Rpin1p pin1p1 pin1p2 {rpin} noisy=0
Lpin1p pin1p2 n1 {lpin}
Vpin1n o1n pin1n1 DC {pin_1n}
Rpin1n pin1n1 pin1n2 {rpin} noisy=0
Lpin1n pin1n2 n1 {lpin}
Vpin2p yp pin2p1 DC {pin_2p}
Rpin2p pin2p1 pin2p2 {rpin} noisy=0
Lpin2p pin2p2 n2 {lpin}
Vpin2n yn pin2n1 DC {pin_2n}
Rpin2n pin2n1 pin2n2 {rpin} noisy=0
Lpin2n pin2n2 n2 {lpin}
Vpinbp xsam.xinp.boot pinbp1 DC {pin_bp}
Rpinbp pinbp1 pinbp2 {rpin} noisy=0
Lpinbp pinbp2 xsam.xinp.base {lpin}
Vpinbn xsam.xinn.boot pinbn1 DC {pin_bn}
Rpinbn pinbn1 pinbn2 {rpin} noisy=0
Lpinbn pinbn2 xsam.xinn.base {lpin}

* GUIDES
* o1p and o1n are pulled to their levels at the end of the clocked hold through 1 kOhm and 1 GH
* for the analyses, and are 1 TOhm and 1 pH in any transient. Newton alone falls back to gmin stepping at some corners, which lands on the
* latched hold. At the clocked state the guides carry almost no current, and the check below
* refuses an operating point that they had to force.
.param rguide=1T lguide=1p
Vgd1p gd1p1 0 DC {ns_o1p}
Rgd1p gd1p1 gd1p2 {rguide} noisy=0
Lgd1p gd1p2 o1p {lguide}
Vgd1n gd1n1 0 DC {ns_o1n}
Rgd1n gd1n1 gd1n2 {rguide} noisy=0
Lgd1n gd1n2 o1n {lguide}

* START
* The static hold has a second, latched solution (the common-mode path through the sampling
* capacitors has a gain above one), so .op starts from nodesets taken at the end of the clocked
* hold. The defaults below only seed the first run.
.param ns_sump=0.39 ns_sumn=0.39 ns_o1p=0.76 ns_o1n=0.76 ns_vcmfb1=0.8 ns_vcmfb2=0.56
.param ns_yp={vdd/2} ns_yn={vdd/2} ns_tail=1.45 ns_foldp=0.35 ns_foldn=0.35
.param ns_loadp=1.45 ns_loadn=1.45 ns_zp=0.76 ns_zn=0.76 ns_topp={vdd/2} ns_topn={vdd/2}
.nodeset v(sump)={ns_sump} v(sumn)={ns_sumn} v(inn)={ns_sump} v(inp)={ns_sumn}
+ v(o1p)={ns_o1p} v(o1n)={ns_o1n} v(n1)={ns_vcmfb1} v(vcmfb1)={ns_vcmfb1}
+ v(n2)={ns_vcmfb2} v(vcmfb2)={ns_vcmfb2} v(yp)={ns_yp} v(yn)={ns_yn} v(outp)={ns_yp} v(outn)={ns_yn}
+ v(xfc.tail)={ns_tail} v(xfc.foldp)={ns_foldp} v(xfc.foldn)={ns_foldn}
+ v(xfc.loadp)={ns_loadp} v(xfc.loadn)={ns_loadn} v(xout.zp)={ns_zp} v(xout.zn)={ns_zn}
+ v(xsam.topp)={ns_topp} v(xsam.topn)={ns_topn}
* The common-mode loops start at their refresh levels and the summing plates at vcmi, which a first
* .op gives at this corner. A summing plate far from vcmi would dump its charge on vcmi at the
* first track, and vcmi recovers from that with about 2 uA.
.param ic_o1p=0.76 ic_o1n=0.76 ic_vcmfb1=0.8 ic_vcmfb2=0.56 ic_yp={vdd/2} ic_yn={vdd/2}
.param ic_sump=0.39 ic_sumn=0.39
.ic v(o1p)={ic_o1p} v(o1n)={ic_o1n} v(vcmfb1)={ic_vcmfb1} v(n1)={ic_vcmfb1}
+ v(vcmfb2)={ic_vcmfb2} v(n2)={ic_vcmfb2} v(yp)={ic_yp} v(yn)={ic_yn} v(outp)={ic_yp} v(outn)={ic_yn}
+ v(sump)={ic_sump} v(sumn)={ic_sumn} v(inp)={ic_sumn} v(inn)={ic_sump}

.control
* WARM-UP
save vo1ref vbn1ref vbp2ref vcmo vcmi
op
alterparam ic_sump = $&v(vcmi)
alterparam ic_sumn = $&v(vcmi)
alterparam ic_o1p = $&v(vo1ref)
alterparam ic_o1n = $&v(vo1ref)
alterparam ic_vcmfb1 = $&v(vbn1ref)
alterparam ic_vcmfb2 = $&v(vbp2ref)
alterparam ic_yp = $&v(vcmo)
alterparam ic_yn = $&v(vcmo)
reset
save yp yn sump sumn o1p o1n n1 n2 vcmfb1 vcmfb2 v(xsam.topp) v(xsam.topn)
+ v(xsam.xinp.boot) v(xsam.xinp.base) v(xsam.xinn.boot) v(xsam.xinn.base)
+ v(xfc.tail) v(xfc.foldp) v(xfc.foldn) v(xfc.loadp) v(xfc.loadn) v(xout.zp) v(xout.zn)
+ lpinsp#branch lpinsn#branch lpin1p#branch lpin1n#branch lpin2p#branch lpin2n#branch
+ lpinbp#branch lpinbn#branch
tran 0.1n 1.048u 0 0.1n
let hold_end = length(time) - 1
let hold_before = length(time) * mean(time le (time[hold_end] - 100n)) - 1
let track_end = length(time) * mean(time le (time[hold_end] - 50n)) - 1
let dsp = v(xsam.topp) - v(sump)
let dsn = v(xsam.topn) - v(sumn)
let d1p = v(o1p) - v(n1)
let d1n = v(o1n) - v(n1)
let d2p = v(yp) - v(n2)
let d2n = v(yn) - v(n2)
let dbp = v(xsam.xinp.boot) - v(xsam.xinp.base)
let dbn = v(xsam.xinn.boot) - v(xsam.xinn.base)
let ssump = v(sump)
let ssumn = v(sumn)
let so1p = v(o1p)
let so1n = v(o1n)
let svcmfb1 = v(vcmfb1)
let svcmfb2 = v(vcmfb2)
let syp = v(yp)
let syn = v(yn)
let stail = v(xfc.tail)
let sfoldp = v(xfc.foldp)
let sfoldn = v(xfc.foldn)
let sloadp = v(xfc.loadp)
let sloadn = v(xfc.loadn)
let szp = v(xout.zp)
let szn = v(xout.zn)
let stopp = v(xsam.topp)
let stopn = v(xsam.topn)

* STEADY STATE
* The high-impedance nodes must end this hold where they ended the one before.
let drift = 0
foreach node sump sumn o1p o1n vcmfb1 vcmfb2 yp yn
  let drift = max(drift, abs(v($node)[hold_end] - v($node)[hold_before]))
end
let hold_drift_mv = 1000 * drift
echo "# hold-to-hold drift of the high-impedance nodes $&hold_drift_mv mV"

* HOLD OPERATING POINT
foreach pin sp sn 1p 1n 2p 2n bp bn
  let value = d{$pin}[hold_end]
  alterparam pin_{$pin} = $&value
end
foreach node sump sumn o1p o1n vcmfb1 vcmfb2 yp yn tail foldp foldn loadp loadn zp zn topp topn
  let value = s{$node}[hold_end]
  alterparam ns_{$node} = $&value
end
alterparam rpin = 1m
alterparam lpin = 1G
alterparam rguide = 1k
alterparam lguide = 1G
reset
save all
op
let worst = 0
foreach node sump sumn o1p o1n vcmfb1 vcmfb2 yp yn
  let worst = max(worst, abs(v($node) - tran1.v($node)[tran1.hold_end]))
end
let op_error_mv = 1000 * worst
let pull = 0
foreach pin sp sn 1p 1n 2p 2n bp bn
  let pull = max(pull, abs(lpin{$pin}#branch))
end
let pin_current_na = 1e9 * pull
let guide_current_na = 1e9 * max(abs(lgd1p#branch), abs(lgd1n#branch))
echo "# .op against the end of the clocked hold $&op_error_mv mV, largest pin current $&pin_current_na nA, guide current $&guide_current_na nA"
if tran1.hold_drift_mv > 1 or op_error_mv > 5 or guide_current_na > 1000
  echo "# the operating point is not the clocked one, so no figure is printed"
  quit
end

* A later transient of a bench starts from this operating point.
foreach node o1p o1n vcmfb1 vcmfb2 yp yn sump sumn
  let value = v($node)
  alterparam ic_{$node} = $&value
end
.endc
