portage-hold loop_cm: common-mode loop gains in hold by Tian probes at vcmfb1 and vcmfb2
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

* TIAN PROBES
* Each sits between a switched-capacitor network (n1, n2) and the gates that it drives.
Vprb1 vcmfb1 n1 DC 0 AC 0
Iprb1 0 n1 DC 0 AC 0
Vprb2 vcmfb2 n2 DC 0 AC 0
Iprb2 0 n2 DC 0 AC 0

* POSITIVE PATH
* In hold the output common mode reaches the pair's gates through the sampling capacitors, and a
* rising gate common mode starves the tail, lowers o1 and raises the output again. A common-mode
* probe at the outputs measures that path with both loops held by 1 F at their gates, which the
* 1 TOhm keeps out of every other analysis.
Vcmp yp outp DC 0 AC 0
Vcmn yn outn DC 0 AC 0
Icmp 0 outp DC 0 AC 0
Icmn 0 outn DC 0 AC 0
Rhold1 vcmfb1 hold1 1T
Chold1 hold1 0 1
Rhold2 vcmfb2 hold2 1T
Chold2 hold2 0 1

* KICK
* A common-mode charge of 4 fC per side into o1 and then into the outputs, in static hold.
.param kick1=0 kick2=0
Ikick1p 0 o1p DC 0 PULSE(0 {kick1} 100n 0.2n 0.2n 2n 10)
Ikick1n 0 o1n DC 0 PULSE(0 {kick1} 100n 0.2n 0.2n 2n 10)
Ikick2p 0 yp DC 0 PULSE(0 {kick2} 100n 0.2n 0.2n 2n 10)
Ikick2n 0 yn DC 0 PULSE(0 {kick2} 100n 0.2n 0.2n 2n 10)

.control
* LOOP RETURN RATIOS
* A return ratio's phase is a lag, so its value at 1 kHz is taken in (-360, 0] and the rest of the
* sweep follows it continuously. Loop 1 starts near -180 deg: it closes around the positive path,
* whose gain is above one at low frequency, so the kick below shows the closed loops settle.
save vcmfb1 n1 vprb1#branch vcmfb2 n2 vprb2#branch
foreach loop 1 2
  alter vprb{$loop} ac = 1
  ac dec 40 1k 10g
  let tv = -v(n{$loop}) / v(vcmfb{$loop})
  set voltage_plot = $curplot
  alter vprb{$loop} ac = 0
  alter iprb{$loop} ac = 1
  ac dec 40 1k 10g
  let iy = -vprb{$loop}#branch
  let ti = (1 - iy) / iy
  let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  alter iprb{$loop} ac = 0
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  if tph[0] > 0
    let tph = tph - 360
  end
  meas ac ugf when tdb = 0
  meas ac phase_at_ugf find tph at = ugf
  let pm_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf / 1e6
  let gain_1k_db = tdb[0]
  let phase_1k_deg = tph[0]
  echo "# loop $loop: return ratio $&gain_1k_db dB at $&phase_1k_deg deg at 1 kHz, crossover $&ugf_mhz MHz"
  echo "pm_deg = $&pm_deg"
  if $loop = 1
    set ugf_1 = "$&ugf"
  else
    set ugf_2 = "$&ugf"
  end
end

* POSITIVE PATH GAIN
save outp outn yp yn vcmp#branch vcmn#branch
alter rhold1 resistance = 1m
alter rhold2 resistance = 1m
alter vcmp ac = 0.5
alter vcmn ac = 0.5
ac dec 10 1k 100meg
let tv = -(v(outp) + v(outn)) / (v(yp) + v(yn))
set voltage_plot = $curplot
alter vcmp ac = 0
alter vcmn ac = 0
alter icmp ac = 0.5
alter icmn ac = 0.5
ac dec 10 1k 100meg
let iy = -vcmp#branch - vcmn#branch
let ti = (1 - iy) / iy
let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let pdb = db(t)
meas ac unity when pdb = 0
let pos_gain_1k = -real(t[0])
let unity_khz = unity / 1e3
echo "# positive path, both loops held: return ratio $&pos_gain_1k below zero at 1 kHz, |T| = 1 at $&unity_khz kHz"
echo "pos_gain_1k = $&pos_gain_1k"

* KICK IN STATIC HOLD
* The kicked common mode, less the same static hold without the kick, must come back without
* ringing and at the pace of the loops. Its tail from 20% to 2% of the peak gives the decay time
* constant, printed against 1 / (2 pi f_c) of the loop kicked, and the excursion past the rest
* level is printed as a share of the peak (8.8% is the ringing of a two-pole loop with 60 deg of
* margin). The guides are off and the pins become 1 MOhm and 1 kH, because the flux of 1 GH stalls
* the time step and 1 mOhm turns the rounding of the start levels into large currents. They still
* hold the operating point and are open above 100 kHz.
alterparam clocks = 0
alterparam rpin = 1meg
alterparam rguide = 1T
alterparam lguide = 1p
alterparam lpin = 1k
foreach loop 1 2
  if $loop = 1
    set node = o1
    set ugf = $ugf_1
  else
    set node = y
    set ugf = $ugf_2
  end
  alterparam kick1 = 0
  alterparam kick2 = 0
  reset
  save v({$node}p) v({$node}n)
  tran 0.5n 1.1u
  linearize v({$node}p) v({$node}n)
  let rest = (v({$node}p) + v({$node}n)) / 2
  set rest_plot = $curplot
  alterparam kick{$loop} = 2u
  reset
  tran 0.5n 1.1u
  linearize v({$node}p) v({$node}n)
  let excursion = (v({$node}p) + v({$node}n)) / 2 - {$rest_plot}.rest
  let peak = vecmax(excursion)
  let peak_time = vecmax(time * (excursion eq peak))
  let after = time gt peak_time
  let t20 = vecmax(time * after * (excursion gt 0.2 * peak))
  let t2 = vecmax(time * after * (excursion gt 0.02 * peak))
  let tau = (t2 - t20) / ln(10)
  let kick_tau_ratio = tau * 2 * pi * $ugf
  let kick_ring_pct = -100 * vecmin(excursion * after) / peak
  let tau_ns = 1e9 * tau
  let peak_mv = 1000 * peak
  echo "# kick into $node: peak $&peak_mv mV, decay $&tau_ns ns, $&kick_ring_pct % past the rest level"
  echo "kick_tau_ratio = $&kick_tau_ratio"
  echo "kick_ring_pct = $&kick_ring_pct"
end
rusage time
.endc
.end
