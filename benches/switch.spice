portage-hold switch: on-resistance of the sampler switches over the output range, and the phase gap
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/th_bias.spice
.include $ROOT/spice/th_sampler.spice
.param vdd=1.8

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbpc vbn vbnc vcmi vcmo vo1ref vbp2ref vbn1ref th_bias

* TRANSMISSION GATES
* Gates held on at the supply, channel swept in DC with 20 uA drawn through each switch.
Vch ch 0 0.81
Xflip ch flipout vdd 0 vdd 0 th_sampler_flip
Iflip flipout 0 20u
Xreset ch resetout vdd 0 vdd 0 th_sampler_reset
Ireset resetout 0 20u

* SUMMING SWITCH
* A unity buffer copies vcmi, so the test current leaves the bias replica undisturbed.
Esum sumin 0 vcmi 0 1
Xsum sumin sumout vdd 0 th_sampler_sum
Isum sumout 0 20u

* BOOTSTRAPPED INPUT SWITCH
* It has no DC operating point while on, so its channel is stepped by 50 mV every 2 ns within one
* 48 ns on phase and read at the end of each step, when no current flows into the plate nodes.
Von on 0 PWL(0 0 1n 0 1.2n {vdd} 49n {vdd} 49.2n 0)
Vonb onb 0 PWL(0 {vdd} 1n {vdd} 1.2n 0 49n 0 49.2n {vdd})
Vstair stair 0 PWL(0 0.31
+ 6.0n 0.31 6.1n 0.36 8.0n 0.36 8.1n 0.41 10.0n 0.41 10.1n 0.46 12.0n 0.46 12.1n 0.51
+ 14.0n 0.51 14.1n 0.56 16.0n 0.56 16.1n 0.61 18.0n 0.61 18.1n 0.66 20.0n 0.66 20.1n 0.71
+ 22.0n 0.71 22.1n 0.76 24.0n 0.76 24.1n 0.81 26.0n 0.81 26.1n 0.86 28.0n 0.86 28.1n 0.91
+ 30.0n 0.91 30.1n 0.96 32.0n 0.96 32.1n 1.01 34.0n 1.01 34.1n 1.06 36.0n 1.06 36.1n 1.11
+ 38.0n 1.11 38.1n 1.16 40.0n 1.16 40.1n 1.21 42.0n 1.21 42.1n 1.26 44.0n 1.26 44.1n 1.31)
Xinput stair inputout on onb vdd 0 th_sampler_boot
Iinput inputout 0 20u

* WHOLE SAMPLER FOR THE PHASE GAP
Vphi1 phi1 0 PWL(0 0 0.2n {vdd} 49n {vdd} 49.2n 0)
Vphi2 phi2 0 PWL(0 0 50n 0 50.2n {vdd} 99n {vdd} 99.2n 0)
Vin vin 0 {vdd/2}
Rinp vin vinp 100
Rinn vin vinn 100
Xsam vdd 0 phi1 phi2 vinp vinn vcmi sump sumn voutp voutn phi1e phi1eb phi2g phi2gb th_sampler
Cloadp voutp 0 1p
Cloadn voutn 0 1p

.control
save v(vdd) v(ch) v(flipout) v(resetout) v(vcmi) v(sumin) v(sumout) v(stair) v(inputout) v(phi1e) v(xsam.phi1d)

* TRANSMISSION GATE SWEEP
dc Vch 0.31 1.31 0.01
let r_flip = (v(ch) - v(flipout))/20u
let r_reset = (v(ch) - v(resetout))/20u
let r_sum = (v(sumin) - v(sumout))/20u

* BOOTSTRAPPED SWITCH AND PHASES
* Values are read from a 10 ps grid, so no measure line adds figures to the output.
tran 10p 52n
linearize v(vdd) v(stair) v(inputout) v(phi1e) v(xsam.phi1d)
let dt = time[1] - time[0]
let steps = 21
let v_input = vector(steps)
let r_input = vector(steps)
let k = 0
while k < steps
  let index = floor((5.9e-9 + 2e-9*k)/dt + 0.5)
  let v_input[k] = v(stair)[index]
  let r_input[k] = (v(stair)[index] - v(inputout)[index])/20u
  let k = k + 1
end

* FALLING EDGES AFTER 40 NS
* The last grid point above half supply is found by counting, then the crossing is interpolated.
let half = v(vdd)[0]/2
let start = floor(40e-9/dt + 0.5)
let late = time ge time[start]
let index = start + mean(late*(v(phi1e) gt half))*length(time) - 1
let t_phi1e = time[index] + dt*(v(phi1e)[index] - half)/(v(phi1e)[index] - v(phi1e)[index + 1])
let index = start + mean(late*(v(xsam.phi1d) gt half))*length(time) - 1
let t_phi1d = time[index] + dt*(v(xsam.phi1d)[index] - half)/(v(xsam.phi1d)[index] - v(xsam.phi1d)[index + 1])

* RESULTS
let vcmi_dc = dc1.v(vcmi)[0]
echo "# vcmi=$&vcmi_dc"
let k = 0
while k < 11
  let v_row = v_input[2*k]
  let r_input_row = r_input[2*k]
  let r_flip_row = dc1.r_flip[10*k]
  echo "# v=$&v_row r_input=$&r_input_row r_flip=$&r_flip_row"
  let k = k + 1
end
let r_input_max_ohm = vecmax(r_input)
let r_input_dr_ohm = vecmax(r_input) - vecmin(r_input)
let r_flip_max_ohm = vecmax(dc1.r_flip)
let r_reset_max_ohm = vecmax(dc1.r_reset)
let r_sum_max_ohm = vecmax(dc1.r_sum)
let phase_gap_ns = (t_phi1d - t_phi1e)*1e9
echo "r_input_max_ohm = $&r_input_max_ohm"
echo "r_input_dr_ohm = $&r_input_dr_ohm"
echo "r_flip_max_ohm = $&r_flip_max_ohm"
echo "r_reset_max_ohm = $&r_reset_max_ohm"
echo "r_sum_max_ohm = $&r_sum_max_ohm"
echo "phase_gap_ns = $&phase_gap_ns"
rusage time
.endc
.end
