portage-hold fc_gm: first-stage differential transconductance with o1 held at its level
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/th_bias.spice
.include $ROOT/spice/th_fc_stage.spice
.param vdd=1.8

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbpc vbn vbnc vcmi vcmo vo1ref vbp2ref vbn1ref th_bias

* INPUTS AND HELD OUTPUTS
* The inputs sit on vcmi (0.39 V at tt), which follows the pair threshold over the corners. The
* o1 reset is off, as in hold, and each o1 source takes its side's short-circuit current.
Vinp inp vcmi DC 0 AC 0.5
Vinn inn vcmi DC 0 AC 0.5 180
Vo1p o1p 0 0.76
Vo1n o1n 0 0.76
Vcmfb1 vcmfb1 0 0.8
Vphi1e phi1e 0 0
Vphi1eb phi1eb 0 {vdd}

* DEVICE UNDER TEST
Xfc vdd 0 inp inn o1p o1n vbp vbpc vbn vbnc vcmfb1 vo1ref phi1e phi1eb th_fc_stage

.control
op
let supply_ua = -1e6 * i(vdd)
echo "# vcmi $&v(vcmi) V, supply $&supply_ua uA"
ac lin 1 1k 1k
let gm = abs(i(vo1n) - i(vo1p))
let gm1_ms = 1000 * gm
echo "gm1_ms = $&gm1_ms"
.endc
.end
