portage-hold model_hold: OTA gain against output level and hold-mode noise density, for the model
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/th_bias.spice
.include $ROOT/spice/th_fc_stage.spice
.include $ROOT/spice/th_out_stage.spice
.include $ROOT/spice/th_cmfb.spice
.include $ROOT/spice/th_sampler.spice
.param vdd=1.8
.include $ROOT/benches/hold_fixture.spice

* JOINS
Vj1 n1 vcmfb1 0
Vj2 n2 vcmfb2 0
Vjp outp yp 0
Vjn outn yn 0

* INPUT DRIVE
Vdrvp inp sumn DC 0 AC 0.5
Vdrvn sump inn DC 0 AC 0.5

.control
* GAIN AT REST
save inp inn yp yn
ac dec 2 10 1k
let gain = (v(yp) - v(yn)) / (v(inp) - v(inn))
let gain_db = db(gain[0])
let gain_1k_db = db(gain[length(gain) - 1])
echo "gain_db = $&gain_db"
echo "gain_1k_db = $&gain_1k_db"

* HOLD NOISE DENSITY
alter vdrvp ac = 0
alter vdrvn ac = 0
alter vsrcp ac = 1
noise v(yp, yn) vsrcp dec 20 1k 10g 1
let vn_hold_uv = 1e6 * onoise_total
echo "vn_hold_uv = $&vn_hold_uv"
setplot previous
wrdata hold_noise.txt onoise_spectrum
alter vsrcp ac = 0
alter vdrvp ac = 0.5
alter vdrvn ac = 0.5

* GAIN CURVE
* The sampling-capacitor pins move apart in steps of 0.1 V, so the static hold holds the output at
* each level, and every .op starts from the one before. The run climbs to +1.0 V first and reads
* the curve on its way down to -1.0 V. On each common-mode sense pair only the n-side pin stays,
* set to the charge that the pair shares at that level, so the differential is free and the
* common mode is kept. The o1 guides stay at 1 kOhm, because the static hold latches through its
* common mode without them. Each level takes two .op runs, the second with the guides at the o1
* that the first gave, so that the guides carry almost no current.
foreach pin sp sn 1n 2n
  let value = tran1.d{$pin}[tran1.hold_end]
  set pin_{$pin}0 = $&value
end
let value = tran1.so1p[tran1.hold_end] - tran1.so1n[tran1.hold_end]
set o1_rest = $&value
let value = (tran1.d1p[tran1.hold_end] + tran1.d1n[tran1.hold_end]) / 2
set cm1_rest = $&value
let value = (tran1.d2p[tran1.hold_end] + tran1.d2n[tran1.hold_end]) / 2
set cm2_rest = $&value
set o1_shift = 0
set nodes = ( sump sumn o1p o1n vcmfb1 vcmfb2 yp yn tail foldp foldn loadp loadn zp zn topp topn )
set paths = ( sump sumn o1p o1n vcmfb1 vcmfb2 yp yn xfc.tail xfc.foldp xfc.foldn xfc.loadp xfc.loadn xout.zp xout.zn xsam.topp xsam.topn )
set climb = ( 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 )
set descent = ( 1.0 0.9 0.8 0.7 0.6 0.5 0.4 0.3 0.2 0.1 0 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6 -0.7 -0.8 -0.9 -1.0 )
set read = 0
foreach level $climb $descent
  if $level = 1.0
    set read = 1
  end
  let value = $pin_sp0 + ($level) / 2
  alterparam pin_sp = $&value
  let value = $pin_sn0 - ($level) / 2
  alterparam pin_sn = $&value
  let value = $pin_2n0 - ($level) / 2
  alterparam pin_2n = $&value
  let value = $pin_1n0 - ($o1_shift) / 2
  alterparam pin_1n = $&value
  foreach pass 1 2
    reset
    alter rpin1p = 1e12
    alter rpin2p = 1e12
    save all
    op
    let k = 1
    while k le $#nodes
      set node = $nodes[$&k]
      set path = $paths[$&k]
      let value = v($path)
      alterparam ns_{$node} = $&value
      let k = k + 1
    end
  end
  set level_plot = $curplot
  let value = v(o1p) - v(o1n) - $o1_rest
  set o1_shift = $&value
  let cm1_mv = 1000 * ((v(o1p) + v(o1n)) / 2 - v(n1) - $cm1_rest)
  let cm2_mv = 1000 * ((v(yp) + v(yn)) / 2 - v(n2) - $cm2_rest)
  let output = v(yp) - v(yn)
  let guide_na = 1e9 * max(abs(lgd1p#branch), abs(lgd1n#branch))
  if $read = 1
    save inp inn yp yn
    ac lin 1 10 10
    let magnitude = abs((v(yp) - v(yn)) / (v(inp) - v(inn)))
    let output = {$level_plot}.output
    let cm1_mv = {$level_plot}.cm1_mv
    let cm2_mv = {$level_plot}.cm2_mv
    let guide_na = {$level_plot}.guide_na
    echo "# gain_curve set=$level v=$&output a=$&magnitude cm1_mv=$&cm1_mv cm2_mv=$&cm2_mv guide_na=$&guide_na"
  end
end
rusage time
.endc
.end
