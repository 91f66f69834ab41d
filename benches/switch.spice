portage-hold switch: on-resistance of the sampler switches, the phase gap, and the input switch device voltages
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
Vstair stairbase 0 PWL(0 0.31
+ 6.0n 0.31 6.1n 0.36 8.0n 0.36 8.1n 0.41 10.0n 0.41 10.1n 0.46 12.0n 0.46 12.1n 0.51
+ 14.0n 0.51 14.1n 0.56 16.0n 0.56 16.1n 0.61 18.0n 0.61 18.1n 0.66 20.0n 0.66 20.1n 0.71
+ 22.0n 0.71 22.1n 0.76 24.0n 0.76 24.1n 0.81 26.0n 0.81 26.1n 0.86 28.0n 0.86 28.1n 0.91
+ 30.0n 0.91 30.1n 0.96 32.0n 0.96 32.1n 1.01 34.0n 1.01 34.1n 1.06 36.0n 1.06 36.1n 1.11
+ 38.0n 1.11 38.1n 1.16 40.0n 1.16 40.1n 1.21 42.0n 1.21 42.1n 1.26 44.0n 1.26 44.1n 1.31)
* stair_shift moves the whole stair, for the model's R(v) about another VDD/2.
.param stair_shift=0
Vshift stair stairbase DC {stair_shift}
Xinput stair inputout on onb vdd 0 th_sampler_boot
Iinput inputout 0 20u

* WHOLE SAMPLER FOR THE PHASE GAP AND THE DEVICE VOLTAGES
* Two clock periods with each input switch at one end of the input range. The second period
* already repeats the later ones to within 1 mV.
Vphi1 phi1 0 PULSE(0 {vdd} 0 0.2n 0.2n 48.8n 100n)
Vphi2 phi2 0 PULSE(0 {vdd} 50n 0.2n 0.2n 48.8n 100n)
Vsrcp srcp 0 1.31
Vsrcn srcn 0 0.31
Rinp srcp vinp 100
Rinn srcn vinn 100
Xsam vdd 0 phi1 phi2 vinp vinn vcmi sump sumn voutp voutn phi1e phi1eb phi2g phi2gb th_sampler
Cloadp voutp 0 1p
Cloadn voutn 0 1p

.control
save v(vdd) v(ch) v(flipout) v(resetout) v(vcmi) v(sumin) v(sumout) v(stair) v(inputout) v(phi1e)
+ v(xsam.phi1d) v(xsam.phi1db) v(vinp) v(vinn) v(xsam.topp) v(xsam.topn)
+ v(xsam.xinp.gate) v(xsam.xinp.boot) v(xsam.xinp.base) v(xsam.xinp.pass) v(xsam.xinp.cas) v(xsam.xinp.hold)
+ v(xsam.xinn.gate) v(xsam.xinn.boot) v(xsam.xinn.base) v(xsam.xinn.pass) v(xsam.xinn.cas) v(xsam.xinn.hold)

* TRANSMISSION GATE SWEEP
dc Vch 0.31 1.31 0.01
let r_flip = (v(ch) - v(flipout))/20u
let r_reset = (v(ch) - v(resetout))/20u
let r_sum = (v(sumin) - v(sumout))/20u

* BOOTSTRAPPED SWITCH AND PHASES
* Values are read from a 10 ps grid, so no measure line adds figures to the output.
tran 10p 200n

* INPUT SWITCH DEVICE VOLTAGES
* Maxima over the second period, edges included, on the simulator's own time points. As in the
* kit's operating ranges, the source of each device is the terminal nearer its bulk potential at
* that instant (the lower one of an nfet, the higher one of a pfet), so vsb is the reverse bias of
* the source junction and vdb that of the drain junction. Polarity is 1 for an nfet, -1 for a pfet.
set boot_devices = ( XMsw XMbase XMbgnd XMchg XMtop XMpoff XMpon XMpkeep XMcas XMoff XMbhold XMhup XMhdn XMcup )
set boot_types = ( 1 1 1 -1 -1 -1 1 1 1 1 1 -1 1 -1 )
set boot_drains = ( in base base vdd boot pass pass pass gate cas base hold hold cas )
set boot_gates = ( gate gate onb gate pass on on gate vdd onb hold on cas hold )
set boot_sources = ( out in vss boot gate vdd base base cas vss vss vdd vss vdd )
set boot_bulks = ( vss vss vss boot boot vdd vss vss vss vss vss vdd vss vdd )
define upper(a, b) ((a) + (b) + abs((a) - (b)))/2
let window = (time ge 100e-9) * (time le 200e-9)
let outside = 10*(window - 1)
let node_vdd = v(vdd)
let node_vss = 0*time
let node_on = v(xsam.phi1d)
let node_onb = v(xsam.phi1db)
let device_count = $#boot_devices
let worst = vector(6) - 10
let worst_n_forward = -10
let worst_p_forward = -10
let k = 1
while k le device_count
  let device_max = vector(6) - 10
  foreach side p n
    let node_in = v(vin{$side})
    let node_out = v(xsam.top{$side})
    foreach node gate boot base pass cas hold
      let node_{$node} = v(xsam.xin{$side}.{$node})
    end
    set drain = $boot_drains[$&k]
    set gate = $boot_gates[$&k]
    set source = $boot_sources[$&k]
    set bulk = $boot_bulks[$&k]
    let vd = node_{$drain}
    let vg = node_{$gate}
    let vs = node_{$source}
    let vb = node_{$bulk}
    let polarity = $boot_types[$&k]
    let middle = (vd + vs)/2
    let half_vds = abs(vd - vs)/2
    let near = middle - polarity*half_vds
    let far = middle + polarity*half_vds
    let reverse_near = polarity*(near - vb)
    let reverse_far = polarity*(far - vb)
    let values = vector(6)
    let values[0] = vecmax(abs(vg - near)*window)
    let values[1] = vecmax(abs(vg - far)*window)
    let values[2] = vecmax(2*half_vds*window)
    let values[3] = vecmax(abs(vg - vb)*window)
    let values[4] = vecmax(reverse_near*window + outside)
    let values[5] = vecmax(reverse_far*window + outside)
    let device_max = upper(device_max, values)
    let forward = vecmax(-reverse_near*window + outside)
    if polarity gt 0
      let worst_n_forward = upper(worst_n_forward, forward)
    else
      let worst_p_forward = upper(worst_p_forward, forward)
    end
  end
  let worst = upper(worst, device_max)
  let vgs = device_max[0]
  let vgd = device_max[1]
  let vds = device_max[2]
  let vgb = device_max[3]
  let vsb = device_max[4]
  let vdb = device_max[5]
  echo "# $boot_devices[$&k] vgs=$&vgs vgd=$&vgd vds=$&vds vgb=$&vgb vsb=$&vsb vdb=$&vdb"
  let k = k + 1
end
let boot_vgs_max_v = worst[0]
let boot_vgd_max_v = worst[1]
let boot_vds_max_v = worst[2]
let boot_vgb_max_v = worst[3]
let boot_vsb_max_v = worst[4]
let boot_vdb_max_v = worst[5]
let boot_vmax_v = vecmax(worst[0,2])
let boot_nfet_forward_v = worst_n_forward
let boot_pfet_forward_v = worst_p_forward
let over_vdd = boot_vmax_v - v(vdd)[0]
let cap_max = vecmax(upper(abs(v(xsam.xinp.boot) - v(xsam.xinp.base)), abs(v(xsam.xinn.boot) - v(xsam.xinn.base)))*window)
echo "# largest V_GS, V_GD or V_DS above VDD: $&over_vdd V; boot capacitor at most $&cap_max V"

* Forward bias of the source junctions is printed for the kit's V_BS limits of +0.3 V (nfet) and
* -0.1 V (pfet).
echo "boot_vgs_max_v = $&boot_vgs_max_v"
echo "boot_vgd_max_v = $&boot_vgd_max_v"
echo "boot_vds_max_v = $&boot_vds_max_v"
echo "boot_vgb_max_v = $&boot_vgb_max_v"
echo "boot_vsb_max_v = $&boot_vsb_max_v"
echo "boot_vdb_max_v = $&boot_vdb_max_v"
echo "boot_nfet_forward_v = $&boot_nfet_forward_v"
echo "boot_pfet_forward_v = $&boot_pfet_forward_v"
echo "boot_vmax_v = $&boot_vmax_v"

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

* FALLING EDGES BETWEEN 40 AND 60 NS
* The last grid point above half supply is found by counting, then the crossing is interpolated.
let half = v(vdd)[0]/2
let start = floor(40e-9/dt + 0.5)
let late = (time ge time[start]) * (time lt 60e-9)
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
