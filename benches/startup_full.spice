portage-hold startup_full: supply ramp from zero with full-scale inputs, summing-plate excursion
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/th_bias.spice
.include $ROOT/spice/th_fc_stage.spice
.include $ROOT/spice/th_out_stage.spice
.include $ROOT/spice/th_cmfb.spice
.include $ROOT/spice/th_sampler.spice
.include $ROOT/spice/th_ota.spice
.include $ROOT/spice/th_top.spice
.param vdd=1.8

* SUPPLY AND REFERENCE
* The reference comes up with the supply, as a mirror fed from vdd would.
Vdd vdd 0 PWL(0 0 100n {vdd})
Ibias vdd ibias PWL(0 0 100n 10u)

* PHASES
* The first period follows the ramp, and the second repeats to the end.
Vphi1 phi1 0 PWL(0 0 0.2n {vdd*0.002} 49n {vdd*0.49} 49.2n 0 100n 0 100.2n {vdd} 149n {vdd} 149.2n 0
+ 200n 0) r=100n
Vphi2 phi2 0 PWL(0 0 50n 0 50.2n {vdd*0.502} 99n {vdd*0.99} 99.2n 0 100n 0 150n 0 150.2n {vdd} 199n {vdd}
+ 199.2n 0 200n 0) r=100n

* INPUT
* Each side sits 0.5 V from VDD/2, so the flipped input plates land near the rails in the first
* holds. The sources ramp with the supply.
Vsrcp srcp 0 PWL(0 0 100n {vdd/2+0.5})
Vsrcn srcn 0 PWL(0 0 100n {vdd/2-0.5})
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* DEVICE UNDER TEST
Xdut vdd 0 ibias phi1 phi2 vinp vinn voutp voutn th_top
XCloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

.control
save v(vdd) v(voutp) v(voutn) v(xdut.sump) v(xdut.sumn)
tran 0.1n 3.2u 0 0.1n uic
write startup_full.raw v(vdd) v(voutp) v(voutn) v(xdut.sump) v(xdut.sumn)

* COMMON MODE AT THE END OF EVERY HOLD
* The waveforms are put on the 0.1 ns grid of the tran, so each sample is one index.
linearize v(vdd) v(voutp) v(voutn)
let step = time[1] - time[0]
let cm_error = abs((v(voutp) + v(voutn))/2 - v(vdd)/2)
let periods = 32
let settle = -1
let k = periods - 1
while k >= 0
  let index = floor((k*100n + 99n)/step + 0.5)
  if cm_error[index] > 20m
    break
  end
  let settle = time[index]
  let k = k - 1
end

* SETTLING TIME
* benches/startup_full_post.py reads the summing plates from startup_full.raw.
if settle > 0
  let t_settle_us = settle*1e6
  echo "t_settle_us = $&t_settle_us"
else
  let last_error_mv = cm_error[floor((periods*100n - 1n)/step + 0.5)]*1e3
  echo "# output common mode $&last_error_mv mV from vdd/2 at the last hold, never settled"
end
rusage time
.endc
.end
