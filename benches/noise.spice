portage-hold noise: sampled charge in track and output noise in hold, root sum of squares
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
let vn_sampled_uv = 1e6 * sqrt($sampled_sq)
let vn_hold_uv = 1e6 * sqrt($hold_sq)
let vn_uv = 1e6 * sqrt($sampled_sq + $hold_sq)
echo "vn_sampled_uv = $&vn_sampled_uv"
echo "vn_hold_uv = $&vn_hold_uv"
echo "vn_uv = $&vn_uv"
let vn_sampled_phys_uv = 1e6 * sqrt($sampled_phys_sq)
let vn_phys_uv = 1e6 * sqrt($sampled_phys_sq + $hold_sq)
echo "# sampling capacitance $cs_ff fF a side, Cs/(Cs + Cp) $beta_cap"
echo "cp_ff = $cp_ff"
echo "vn_sampled_phys_uv = $&vn_sampled_phys_uv"
echo "vn_phys_uv = $&vn_phys_uv"

* HOLD DENSITY FOR THE DATASHEET
* .noise leaves its spectrum in the plot made just before its integrated one, hold_plot.
setplot $hold_plot
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_hold.txt onoise_spectrum
rusage time
.endc
.end
