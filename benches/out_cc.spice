portage-hold out_cc: Miller capacitance per side of the output stage, with the outputs held
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/th_out_stage.spice
.param vdd=1.8

* SUPPLY AND INPUTS
* o1 sits at its operating level and vcmfb2 near its settled value. Both o1 move together, so
* each output source takes its own side's current through Cc.
Vdd vdd 0 {vdd}
Vo1p o1p 0 DC 0.76 AC 1
Vo1n o1n 0 DC 0.76 AC 1
Vcmfb2 vcmfb2 0 0.56

* HELD OUTPUTS
Voutp voutp 0 {vdd/2}
Voutn voutn 0 {vdd/2}

* DEVICE UNDER TEST
Xout vdd 0 o1p o1n voutp voutn vcmfb2 th_out_stage

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let ccp = 1e12 * abs(imag(i(voutp))) / w
let ccn = 1e12 * abs(imag(i(voutn))) / w
let gm2p = 1000 * abs(real(i(voutp)))
echo "cc_pf = $&ccp"
echo "cc_pf = $&ccn"
echo "# gm2 $&gm2p mS on the p side"
.endc
.end
