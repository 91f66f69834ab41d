portage-hold dcgain: OTA differential gain at 10 Hz in the hold configuration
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
* A source in series with each OTA input drives it from inside the closed hold loop.
Vdrvp inp sumn DC 0 AC 0.5
Vdrvn sump inn DC 0 AC 0.5

.control
let gate_cm = (v(inp) + v(inn)) / 2
let tail_vsd_v = v(vdd) - v(xfc.tail)
echo "pair_gate_cm_v = $&gate_cm"
echo "tail_vsd_v = $&tail_vsd_v"

* GAIN
save inp inn yp yn
ac dec 10 10 1k
let gain = (v(yp) - v(yn)) / (v(inp) - v(inn))
let gain_db = db(gain[0])
let gain_1k_db = db(gain[length(gain) - 1])
echo "gain_db = $&gain_db"
echo "# gain at 1 kHz $&gain_1k_db dB, for the loop gain of loop_dm over beta"
rusage time
.endc
.end
