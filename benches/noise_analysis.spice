* Noise of the hold-mode fixture: output noise in hold, sampled charge in track
* The OTA inputs are joined to the summing plates by Vjinp and Vjinn, whose currents the readout
* below integrates.

* SAMPLED CHARGE
* When phi1e opens the summing switches, each summing node keeps the charge on its sampling
* capacitor plate and on the pair gate, and the flip turns that charge, over Cs, into the held
* output. The gate probe current is integrated on 1 pF (the nominal Cs), so v(chgp) is the gate
* charge over Cs and v(heldp, heldn) is the held value of a sample taken now. The summing
* switches and wire inside th_sampler add about 14 fF that the readout leaves out, under 1% of
* the figure.
Fchgp 0 chgp Vjinn 1
Cchgp chgp 0 1p
Rchgp chgp 0 1G noisy=0
Fchgn 0 chgn Vjinp 1
Cchgn chgn 0 1p
Rchgn chgn 0 1G noisy=0
Ecsp csp 0 xsam.topp sump 1
Ecsn csn 0 xsam.topn sumn 1
Eheldp heldp csp 0 chgp 1
Eheldn heldn csn 0 chgn 1

.control
* HOLD
alter vsrcp ac = 1
noise v(yp, yn) vsrcp dec 20 1k 10g 1
set hold_plot = $curplot
let hold_sq = onoise_total^2
set hold_sq = $&hold_sq

* TRACK OPERATING POINT
* The phases are held in track with every pin and nodeset taken 1 ns before phi1 falls.
let vdd_value = op2.v(vdd)
alterparam phi1_dc = $&vdd_value
alterparam phi2_dc = 0
foreach pin sp sn 1p 1n 2p 2n bp bn
  let value = tran1.d{$pin}[tran1.track_end]
  alterparam pin_{$pin} = $&value
end
foreach node sump sumn o1p o1n vcmfb1 vcmfb2 yp yn tail foldp foldn loadp loadn zp zn topp topn
  let value = tran1.s{$node}[tran1.track_end]
  alterparam ns_{$node} = $&value
end
reset
op
let worst = 0
foreach node sump sumn o1p o1n vcmfb1 vcmfb2 yp yn
  let worst = max(worst, abs(v($node) - tran1.v($node)[tran1.track_end]))
end
let track_op_error_mv = 1000 * worst
let track_guide_current_na = 1e9 * max(abs(lgd1p#branch), abs(lgd1n#branch))
echo "# track .op against the end of the clocked track $&track_op_error_mv mV, guide current $&track_guide_current_na nA"
if track_op_error_mv > 5 or track_guide_current_na > 1000
  echo "# the track operating point is not the clocked one, so no figure is printed"
  quit
end

* TRACK
* The kT/C of the small plate and switch nodes reaches beyond 100 GHz, so the band runs to
* 1 THz. Ten times wider adds less than 0.2%.
alter vsrcp ac = 1
noise v(heldp, heldn) vsrcp dec 20 1k 1t
let sampled_sq = onoise_total^2
set sampled_sq = $&sampled_sq
noise v(csp, csn) vsrcp dec 20 1k 1t
let across_cs_sq = onoise_total^2
set across_cs_sq = $&across_cs_sq
let vn_across_cs_uv = 1e6 * sqrt($across_cs_sq)
echo "# across the sampling capacitors alone $&vn_across_cs_uv uV"
.endc
