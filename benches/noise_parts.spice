portage-hold noise_parts: hold-mode output noise by device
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

.include $ROOT/benches/noise_analysis.spice

.control
* PARTS
* The noise sources are uncorrelated, so their squares add. A device that is missing from these
* lists ends up in the rest printed below.
setplot $hold_plot
set p = msky130_fd_pr__pfet_01v8
set n = msky130_fd_pr__nfet_01v8
set pl = msky130_fd_pr__pfet_01v8_lvt
set nl = msky130_fd_pr__nfet_01v8_lvt
let first_sq = 0
foreach device xmtail.$p xminp.$p xminn.$p xmsinkp.$n xmsinkn.$n xmsinkcp1.$n xmsinkcp2.$n xmsinkcp3.$n
+ xmsinkcp4.$n xmsinkcn1.$n xmsinkcn2.$n xmsinkcn3.$n xmsinkcn4.$n xmncp.$n xmncn.$n xmpcp.$p xmpcn.$p
+ xmldp.$p xmldn.$p xmrsn1.$nl xmrsn2.$nl xmrsp1.$pl xmrsp2.$pl
  let first_sq = first_sq + onoise_total.m.xfc.{$device}^2
end
foreach resistor xrdegp.rbody xrdegp.rhead xrdegn.rbody xrdegn.rhead
  let first_sq = first_sq + onoise_total_r.xfc.{$resistor}^2
end
let output_sq = 0
foreach device xmdrp.$n xmdrn.$n xmsrp.$p xmsrn.$p
  let output_sq = output_sq + onoise_total.m.xout.{$device}^2
end
foreach resistor xrcp.rbody xrcp.rhead xrcn.rbody xrcn.rhead
  let output_sq = output_sq + onoise_total_r.xout.{$resistor}^2
end
let flip_sq = 0
foreach device xflipp.xmn.$nl xflipp.xmp.$pl xflipn.xmn.$nl xflipn.xmp.$pl
  let flip_sq = flip_sq + onoise_total.m.xsam.{$device}^2
end
let vn_first_uv = 1e6 * sqrt(first_sq)
let vn_output_uv = 1e6 * sqrt(output_sq)
let vn_flip_uv = 1e6 * sqrt(flip_sq)
let vn_rest_uv = 1e6 * sqrt($hold_sq - first_sq - output_sq - flip_sq)
let vn_sampled_uv = 1e6 * sqrt($sampled_sq)
let vn_uv = 1e6 * sqrt($sampled_sq + $hold_sq)
echo "# hold: flip switches $&vn_flip_uv uV, CMFB, bias and other switches $&vn_rest_uv uV"
echo "vn_sampled_uv = $&vn_sampled_uv"
echo "vn_first_uv = $&vn_first_uv"
echo "vn_output_uv = $&vn_output_uv"
echo "vn_uv = $&vn_uv"
rusage time
.endc
.end
