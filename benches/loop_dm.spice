portage-hold loop_dm: differential loop gain in hold by a Tian probe at the OTA outputs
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

* TIAN PROBE
* The n side is turned round, so both sides are driven in antiphase.
Vprbp yp outp DC 0 AC 0.5
Vprbn outn yn DC 0 AC 0.5
Iprbp 0 outp DC 0 AC 0
Iprbn outn 0 DC 0 AC 0

.control
* VOLTAGE, THEN CURRENT INJECTION
save outp outn yp yn vprbp#branch vprbn#branch
ac dec 40 1k 10g
let tv = -(v(outp) - v(outn)) / (v(yp) - v(yn))
set voltage_plot = $curplot
alter vprbp ac = 0
alter vprbn ac = 0
alter iprbp ac = 0.5
alter iprbn ac = 0.5
ac dec 40 1k 10g
let iy = -vprbp#branch - vprbn#branch
let ti = (1 - iy) / iy
let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)

* MARGIN
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf when tdb = 0
meas ac phase_at_ugf find tph at = ugf
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
let loop_gain_1k_db = tdb[0]
let phase_1k = tph[0]
echo "# loop gain $&loop_gain_1k_db dB at $&phase_1k deg at 1 kHz"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"

* CURVE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata loop_dm.txt tdb tph
rusage time
.endc
.end
