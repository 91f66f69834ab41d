portage-hold margins: saturation margins of the first stage at the hold operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/th_bias.spice
.include $ROOT/spice/th_fc_stage.spice
.include $ROOT/spice/th_out_stage.spice
.include $ROOT/spice/th_cmfb.spice
.include $ROOT/spice/th_sampler.spice
.param vdd=1.8
.include $ROOT/benches/hold_fixture.spice

* JOINS
Vjinp sumn inp 0
Vjinn sump inn 0
Vj1 n1 vcmfb1 0
Vj2 n2 vcmfb2 0
Vjp outp yp 0
Vjn outn yn 0

.control
* V_DS - V_dsat of one side; the other is its mirror image.
set p = msky130_fd_pr__pfet_01v8
set n = msky130_fd_pr__nfet_01v8
let tail_margin_mv = 1000 * (@m.xfc.xmtail.{$p}[vds] - @m.xfc.xmtail.{$p}[vdsat])
let margins = vector(6)
let index = 0
foreach device xminp.$p xmsinkp.$n xmsinkcp1.$n xmncp.$n xmpcp.$p xmldp.$p
  let margins[index] = @m.xfc.{$device}[vds] - @m.xfc.{$device}[vdsat]
  let index = index + 1
end
let min_sat_margin_mv = 1000 * minimum(margins)
let m0 = margins[0]
let m1 = margins[1]
let m2 = margins[2]
let m3 = margins[3]
let m4 = margins[4]
let m5 = margins[5]
echo "# V_DS - V_dsat (V): pair $&m0, sink $&m1, share $&m2, NMOS cascode $&m3, PMOS cascode $&m4, load $&m5"
echo "tail_margin_mv = $&tail_margin_mv"
echo "min_sat_margin_mv = $&min_sat_margin_mv"
rusage time
.endc
.end
