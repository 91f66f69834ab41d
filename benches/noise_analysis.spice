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

* SUMMING-NODE CAPACITANCE
* A differential test current into the summing nodes reads their capacitance at the track
* operating point, where vcmi and the equalizing switch are virtual grounds.
Icsump 0 sump DC 0 AC 0
Icsumn sumn 0 DC 0 AC 0
Btemp kelvin 0 V = temper + 273.15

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
set kelvin = $&v(kelvin)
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

* PHYSICAL SAMPLED CHARGE
* The kit's lvt switches read low in .noise, so the sampled charge is also taken as the
* equipartition figure 2kT(Cs + Cp)/Cs^2 of the summing nodes. At 10 MHz the switch and source
* resistances are far below the reactance, and the reading is within 0.02% of that at 1 MHz.
alter vsrcp ac = 0
alter @icsump[acmag] = 1
alter @icsumn[acmag] = 1
ac lin 1 10meg 10meg
let sum_ff = 1e15 * imag(2 / (v(sump) - v(sumn))) / (2 * pi * 10e6)
let cs_p = @c.xsam.xcp1.c1[capacitance] + @c.xsam.xcp2.c1[capacitance]
let cs_n = @c.xsam.xcn1.c1[capacitance] + @c.xsam.xcn2.c1[capacitance]
let cs_ff = 1e15 * (cs_p + cs_n) / 2
let cp_ff = sum_ff - cs_ff
let sampled_phys_sq = 2 * boltz * $kelvin * sum_ff * 1e-15 / (cs_ff * 1e-15)^2
set sampled_phys_sq = $&sampled_phys_sq
set cp_ff = $&cp_ff
set cs_ff = $&cs_ff
let beta_cap = cs_ff / sum_ff
set beta_cap = $&beta_cap
.endc
