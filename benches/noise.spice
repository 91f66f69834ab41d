portage-hold noise: sampled charge in track and output noise in hold, root sum of squares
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
* Three clocked periods reach the steady state. The DC values hold the circuit in hold for the
* first .noise and are then altered to track.
Vphi1 phi1 0 DC 0 PWL(0 {vdd} 49n {vdd} 49.2n 0 100n 0 100.2n {vdd} 149n {vdd} 149.2n 0
+ 200n 0 200.2n {vdd} 249n {vdd} 249.2n 0)
Vphi2 phi2 0 DC {vdd} PWL(0 0 50n 0 50.2n {vdd} 99n {vdd} 99.2n 0 150n 0 150.2n {vdd} 199n {vdd}
+ 199.2n 0 250n 0 250.2n {vdd})

* INPUT
Vsrcp srcp 0 {vdd/2} AC 1
Vsrcn srcn 0 {vdd/2}
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* DEVICE UNDER TEST
* The OTA blocks are placed one by one, as in th_ota, with a 0 V probe between each summing
* node and the pair gate it drives.
Xbias vdd 0 ibias vbp vbpc vbn vbnc vcmi vcmo vo1ref vbp2ref vbn1ref th_bias
Xsam vdd 0 phi1 phi2 vinp vinn vcmi sump sumn voutp voutn phi1e phi1eb phi2g phi2gb th_sampler
Xfc vdd 0 gaten gatep o1p o1n vbp vbpc vbn vbnc vcmfb1 phi1e phi1eb th_fc_stage
Xout vdd 0 o1p o1n voutp voutn vcmfb2 th_out_stage
Xcm vdd 0 o1p o1n voutp voutn vcmo vbp2ref vo1ref vbn1ref vcmfb1 vcmfb2 phi1e phi1eb phi2g phi2gb th_cmfb
XCloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
Vgatep sump gatep 0
Vgaten sumn gaten 0

* PINS
* Each capacitor that holds a DC state gets its voltage at the end of the phase under test
* through 1 GOhm, which keeps every DC loop closed at the clocked operating point. The sampling
* capacitors and the bootstrap capacitors of the input switches are pinned across their own
* plates inside th_sampler. The pins are noiseless, because their thermal noise, integrated
* from 1 kHz, would add about 30 uV that the clocked circuit never has.
Vpinsp xsam.topp pinsp DC 0
Rpinsp pinsp sump 1G noisy=0
Vpinsn xsam.topn pinsn DC 0
Rpinsn pinsn sumn 1G noisy=0
Vpinbp xsam.xinp.boot pinbp DC 0
Rpinbp pinbp xsam.xinp.base 1G noisy=0
Vpinbn xsam.xinn.boot pinbn DC 0
Rpinbn pinbn xsam.xinn.base 1G noisy=0
Vpin1p o1p pin1p DC 0
Rpin1p pin1p vcmfb1 1G noisy=0
Vpin1n o1n pin1n DC 0
Rpin1n pin1n vcmfb1 1G noisy=0
Vpin2p voutp pin2p DC 0
Rpin2p pin2p vcmfb2 1G noisy=0
Vpin2n voutn pin2n DC 0
Rpin2n pin2n vcmfb2 1G noisy=0

* SAMPLED CHARGE
* When phi1e opens the summing switches, each summing node keeps the charge on its sampling
* capacitor plate and on the pair gate, and the flip turns that charge, over Cs, into the held
* output. The gate probe current is integrated on 1 pF (the nominal Cs), so v(chgp) is the gate
* charge over Cs and v(heldp, heldn) is the held value of a sample taken now. The summing
* switches and wire inside th_sampler add about 14 fF that the readout leaves out, under 1% of
* the figure.
Fchgp 0 chgp Vgatep 1
Cchgp chgp 0 1p
Rchgp chgp 0 1G noisy=0
Fchgn 0 chgn Vgaten 1
Cchgn chgn 0 1p
Rchgn chgn 0 1G noisy=0
Ecsp csp 0 xsam.topp sump 1
Ecsn csn 0 xsam.topn sumn 1
Eheldp heldp csp 0 chgp 1
Eheldn heldn csn 0 chgn 1

* The hold loop through the sampling capacitors has a second, latched DC solution with the
* tail cut off, so the operating point starts from the nominal levels.
.nodeset v(o1p)=0.76 v(o1n)=0.76 v(vcmfb1)=0.80 v(vcmfb2)=0.56 v(voutp)={vdd/2} v(voutn)={vdd/2}
+ v(sump)=0.39 v(sumn)=0.39
.ic v(o1p)=0.76 v(o1n)=0.76 v(vcmfb1)=0.80 v(vcmfb2)=0.56 v(voutp)={vdd/2} v(voutn)={vdd/2}

.control
* WARM-UP
save voutp voutn sump sumn o1p o1n vcmfb1 vcmfb2 vdd v(xsam.topp) v(xsam.topn)
+ v(xsam.xinp.boot) v(xsam.xinp.base) v(xsam.xinn.boot) v(xsam.xinn.base)
tran 100p 298n
let dsp = v(xsam.topp) - v(sump)
let dsn = v(xsam.topn) - v(sumn)
let dbp = v(xsam.xinp.boot) - v(xsam.xinp.base)
let dbn = v(xsam.xinn.boot) - v(xsam.xinn.base)
let d1p = v(o1p) - v(vcmfb1)
let d1n = v(o1n) - v(vcmfb1)
let d2p = v(voutp) - v(vcmfb2)
let d2n = v(voutn) - v(vcmfb2)

* Hold ends at the last point, track 1 ns before phi1 falls at 249 ns.
let hold_end = length(time) - 1
let track_end = floor(length(time) * (1 - mean(time gt 248n))) - 1
let vdd_value = v(vdd)[hold_end]

* HOLD
foreach pin sp sn bp bn 1p 1n 2p 2n
  let value = d{$pin}[hold_end]
  alter vpin{$pin} dc = $&value
end
save all
op
let tail_vsd = v(vdd) - v(xfc.tail)
echo "# hold op: summing nodes $&v(sump) $&v(sumn) V, o1 $&v(o1p) $&v(o1n) V, tail V_SD $&tail_vsd V"
noise v(voutp, voutn) vsrcp dec 20 1k 10g 1
let hold_sq = onoise_total^2

* Parts by device. The noise sources are uncorrelated, so their squares add. A device that is
* missing from these lists ends up in the rest printed below.
set p = msky130_fd_pr__pfet_01v8
set n = msky130_fd_pr__nfet_01v8
set pl = msky130_fd_pr__pfet_01v8_lvt
set nl = msky130_fd_pr__nfet_01v8_lvt
let first_sq = 0
foreach dev xmtail.$p xminp.$p xminn.$p xmsinkp.$n xmsinkn.$n xmsinkcp.$n xmsinkcn.$n
+ xmncp.$n xmncn.$n xmpcp.$p xmpcn.$p xmldp.$p xmldn.$p xmeqn.$nl xmeqp.$pl
  let first_sq = first_sq + onoise_total.m.xfc.$dev^2
end
let output_sq = 0
foreach dev xmdrp.$n xmdrn.$n xmsrp.$p xmsrn.$p
  let output_sq = output_sq + onoise_total.m.xout.$dev^2
end
foreach res xrcp.rbody xrcp.rhead xrcn.rbody xrcn.rhead
  let output_sq = output_sq + onoise_total_r.xout.$res^2
end
let flip_sq = 0
foreach dev xflipp.xmn.$nl xflipp.xmp.$pl xflipn.xmn.$nl xflipn.xmp.$pl
  let flip_sq = flip_sq + onoise_total.m.xsam.$dev^2
end
let rest_sq = hold_sq - first_sq - output_sq - flip_sq
set hold_sq = $&hold_sq
set first_sq = $&first_sq
set output_sq = $&output_sq
set flip_sq = $&flip_sq
set rest_sq = $&rest_sq

* TRACK
* The boosted switch gates leak a few nA at DC, which would pull them 0.6 V down through a
* 1 GOhm pin, so the bootstrap pins drop to 1 MOhm once the warm-up is over.
setplot tran1
alter rpinbp resistance = 1meg
alter rpinbn resistance = 1meg
alter vphi1 dc = $&vdd_value
alter vphi2 dc = 0
foreach pin sp sn bp bn 1p 1n 2p 2n
  let value = d{$pin}[track_end]
  alter vpin{$pin} dc = $&value
end
op
echo "# track op: summing nodes $&v(sump) $&v(sumn) V, switch gates $&v(xsam.xinp.gate) $&v(xsam.xinn.gate) V"

* The kT/C of the small plate and switch nodes reaches beyond 100 GHz, so the band runs to
* 1 THz. Ten times wider adds less than 0.2%.
noise v(heldp, heldn) vsrcp dec 20 1k 1t
let sampled_sq = onoise_total^2
set sampled_sq = $&sampled_sq
noise v(csp, csn) vsrcp dec 20 1k 1t
let across_cs_sq = onoise_total^2
set across_cs_sq = $&across_cs_sq

* RESULTS
let vn_sampled_uv = 1e6 * sqrt($sampled_sq)
let vn_first_uv = 1e6 * sqrt($first_sq)
let vn_output_uv = 1e6 * sqrt($output_sq)
let vn_hold_uv = 1e6 * sqrt($hold_sq)
let vn_flip_uv = 1e6 * sqrt($flip_sq)
let vn_rest_uv = 1e6 * sqrt($rest_sq)
let vn_across_cs_uv = 1e6 * sqrt($across_cs_sq)
let vn_uv = 1e6 * sqrt($sampled_sq + $hold_sq)
echo "# across the sampling capacitors alone $&vn_across_cs_uv uV"
echo "# hold $&vn_hold_uv uV, of which flip switches $&vn_flip_uv uV and CMFB, bias and other switches $&vn_rest_uv uV"
echo "vn_sampled_uv = $&vn_sampled_uv"
echo "vn_first_uv = $&vn_first_uv"
echo "vn_output_uv = $&vn_output_uv"
echo "vn_uv = $&vn_uv"
rusage time
.endc
.end
