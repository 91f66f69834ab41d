portage-hold startup_sum: summing-plate excursion during start-up, a copy of the startup bench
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
Vsrcp srcp 0 PWL(0 0 100n {vdd/2})
Vsrcn srcn 0 PWL(0 0 100n {vdd/2})
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* DEVICE UNDER TEST
Xdut vdd 0 ibias phi1 phi2 vinp vinn voutp voutn th_top
XCloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

.control
save v(vdd) v(voutp) v(voutn) v(xdut.sump) v(xdut.sumn)
tran 0.1n 3.2u 0 0.1n uic

* COMMON MODE AT THE END OF EVERY HOLD
* The waveforms are put on the 0.1 ns grid of the tran, so each sample is one index.
linearize v(vdd) v(voutp) v(voutn) v(xdut.sump) v(xdut.sumn)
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
if settle > 0
  let t_settle_us = settle*1e6
  echo "t_settle_us = $&t_settle_us"
else
  let last_error_mv = cm_error[floor((periods*100n - 1n)/step + 0.5)]*1e3
  echo "# output common mode $&last_error_mv mV from vdd/2 at the last hold, never settled"
end
let low = min(v(xdut.sump), v(xdut.sumn))
let sum_min_v = vecmin(low)
let below = (low lt -0.1)
let below_ns = 1e9 * step * mean(below) * length(below)
let late = time ge 2.2u
let sum_late_min_v = vecmin(low * late)
let early = time lt 1.5u
let sum_early_min_v = vecmin(low * early)
let late_below_ns = 1e9 * step * mean(below * late) * length(below)
echo "sum_late_min_v = $&sum_late_min_v"
echo "sum_early_min_v = $&sum_early_min_v"
echo "sum_late_below_ns = $&late_below_ns"
meas tran t_min_us when low = $&sum_min_v
echo "sum_min_v = $&sum_min_v"
echo "sum_below_ns = $&below_ns"
rusage time
.endc
.end
