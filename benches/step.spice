portage-hold step: ten periods to the steady state, then one +1.0 V and one -1.0 V sample in 150 ns holds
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
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* PHASES
* The run starts in hold. Eleven holds at zero input end at 1049 ns, then the +1.0 V sample is
* held from 1100 to 1250 ns and the -1.0 V sample from 1301 to 1451 ns.
Vphi1 phi1 0 PWL(0 0 50n 0 50.2n {vdd} 99n {vdd} 99.2n 0 150n 0 150.2n {vdd} 199n {vdd} 199.2n 0
+ 250n 0 250.2n {vdd} 299n {vdd} 299.2n 0 350n 0 350.2n {vdd} 399n {vdd} 399.2n 0
+ 450n 0 450.2n {vdd} 499n {vdd} 499.2n 0 550n 0 550.2n {vdd} 599n {vdd} 599.2n 0
+ 650n 0 650.2n {vdd} 699n {vdd} 699.2n 0 750n 0 750.2n {vdd} 799n {vdd} 799.2n 0
+ 850n 0 850.2n {vdd} 899n {vdd} 899.2n 0 950n 0 950.2n {vdd} 999n {vdd} 999.2n 0
+ 1050n 0 1050.2n {vdd} 1099n {vdd} 1099.2n 0 1251n 0 1251.2n {vdd} 1300n {vdd} 1300.2n 0)
Vphi2 phi2 0 PWL(0 {vdd} 49n {vdd} 49.2n 0 100n 0 100.2n {vdd} 149n {vdd} 149.2n 0
+ 200n 0 200.2n {vdd} 249n {vdd} 249.2n 0 300n 0 300.2n {vdd} 349n {vdd} 349.2n 0
+ 400n 0 400.2n {vdd} 449n {vdd} 449.2n 0 500n 0 500.2n {vdd} 549n {vdd} 549.2n 0
+ 600n 0 600.2n {vdd} 649n {vdd} 649.2n 0 700n 0 700.2n {vdd} 749n {vdd} 749.2n 0
+ 800n 0 800.2n {vdd} 849n {vdd} 849.2n 0 900n 0 900.2n {vdd} 949n {vdd} 949.2n 0
+ 1000n 0 1000.2n {vdd} 1049n {vdd} 1049.2n 0 1100n 0 1100.2n {vdd} 1250n {vdd} 1250.2n 0
+ 1301n 0 1301.2n {vdd} 1451n {vdd} 1451.2n 0)

* INPUT
* The differential input changes only while the input switches are open.
Vsrcp srcp 0 PWL(0 {vdd/2} 1010n {vdd/2} 1011n {vdd/2+0.5} 1160n {vdd/2+0.5} 1161n {vdd/2-0.5})
Vsrcn srcn 0 PWL(0 {vdd/2} 1010n {vdd/2} 1011n {vdd/2-0.5} 1160n {vdd/2-0.5} 1161n {vdd/2+0.5})
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* DEVICE UNDER TEST
Xdut vdd 0 ibias phi1 phi2 vinp vinn voutp voutn th_top
XCloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

.include $ROOT/benches/top_start.spice

.control
save v(phi2) v(voutp) v(voutn) v(srcp) v(srcn) v(vdd)
tran 20p 1453n 0 50p
write step.raw v(phi2) v(voutp) v(voutn) v(srcp) v(srcn) v(vdd)
rusage time
.endc
.end
