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
* sweep follows it continuously. Both loops start near -180 deg: each closes around the positive
* path, whose gain is above one at low frequency, so each return ratio must stay above one there
* and the kick below shows the closed loops settle. A loop that never falls through 0 dB prints its
* margin as nan, which fails the row as unmeasured instead of stopping the deck.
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
  let gain_1k_db = tdb[0]
  let phase_1k_deg = tph[0]
  set crossover = none
  if gain_1k_db > 0 and vecmin(tdb) < 0
    meas ac ugf when tdb = 0
    meas ac phase_at_ugf find tph at = ugf
    let pm_deg = 180 + phase_at_ugf
    let ugf_mhz = ugf / 1e6
    echo "# loop $loop: return ratio $&gain_1k_db dB at $&phase_1k_deg deg at 1 kHz, crossover $&ugf_mhz MHz"
    echo "pm_deg = $&pm_deg"
    set crossover = "$&ugf"
  else
    echo "# loop $loop: return ratio $&gain_1k_db dB at $&phase_1k_deg deg at 1 kHz, and it never falls through 0 dB"
    echo "pm_deg = nan"
  end
  echo "cm_gain_1k_db = $&gain_1k_db"
  if $loop = 1
    set ugf_1 = $crossover
  else
    set ugf_2 = $crossover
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
* Each kicked run is written beside the same static hold without the kick, for
* benches/loop_cm_post.py. Files of an earlier run are removed first, so that a deck that stops
* early leaves nothing for the post to read. The guides are off and the pins become 1 MOhm and
* 1 kH, because the flux of 1 GH stalls the time step and 1 mOhm turns the rounding of the start
* levels into large currents. They still hold the operating point and are open above 100 kHz.
shell rm -f kick_o1.raw kick_o1.txt kick_y.raw kick_y.txt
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
  let kicked = (v({$node}p) + v({$node}n)) / 2
  let rest = {$rest_plot}.rest
  write kick_{$node}.raw rest kicked
  echo "crossover_hz = $ugf" > kick_{$node}.txt
end
rusage time
.endc
.end
