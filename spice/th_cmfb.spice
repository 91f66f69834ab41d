* Switched-capacitor common-mode feedback, one loop per stage
.subckt th_cmfb vdd vss o1p o1n voutp voutn vcmo vbp2ref vo1ref vbn1ref vcmfb1 vcmfb2 phi1e phi1eb phi2g phi2gb

* LOOP 2 SENSE
* vcmfb2 drives the output current sources, so a rising output common mode lowers their current.
XCs2p voutp vcmfb2 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 100 fF, a divider of about 0.3 against the source gates
XCs2n voutn vcmfb2 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ matched to XCs2p

* LOOP 2 REFRESH
XCr2p r2pt r2pb sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 $ 200 fF, twice the sense capacitor, so the loops settle within a few periods after start-up
XCr2n r2nt r2nb sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 $ matched to XCr2p
Xs2a r2pt vcmo phi1e phi1eb vdd vss th_cmfb_switch
Xs2b r2pb vbp2ref phi1e phi1eb vdd vss th_cmfb_switch
Xs2c r2nt vcmo phi1e phi1eb vdd vss th_cmfb_switch
Xs2d r2nb vbp2ref phi1e phi1eb vdd vss th_cmfb_switch
Xs2e r2pt voutp phi2g phi2gb vdd vss th_cmfb_switch
Xs2f r2pb vcmfb2 phi2g phi2gb vdd vss th_cmfb_switch
Xs2g r2nt voutn phi2g phi2gb vdd vss th_cmfb_switch
Xs2h r2nb vcmfb2 phi2g phi2gb vdd vss th_cmfb_switch

* LOOP 1 SENSE
* vcmfb1 drives an eighth of the fold sinks, so a rising o1 common mode pulls o1 down.
XCs1p o1p vcmfb1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF, kept small because it loads o1 and the second pole
XCs1n o1n vcmfb1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ matched to XCs1p

* LOOP 1 REFRESH
XCr1p r1pt r1pb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 100 fF, twice the sense capacitor
XCr1n r1nt r1nb sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ matched to XCr1p
Xs1a r1pt vo1ref phi1e phi1eb vdd vss th_cmfb_switch
Xs1b r1pb vbn1ref phi1e phi1eb vdd vss th_cmfb_switch
Xs1c r1nt vo1ref phi1e phi1eb vdd vss th_cmfb_switch
Xs1d r1nb vbn1ref phi1e phi1eb vdd vss th_cmfb_switch
Xs1e r1pt o1p phi2g phi2gb vdd vss th_cmfb_switch
Xs1f r1pb vcmfb1 phi2g phi2gb vdd vss th_cmfb_switch
Xs1g r1nt o1n phi2g phi2gb vdd vss th_cmfb_switch
Xs1h r1nb vcmfb1 phi2g phi2gb vdd vss th_cmfb_switch

* WIRE LOADS
Cw_vcmfb1 vcmfb1 vss 10f $ wire
Cw_vcmfb2 vcmfb2 vss 10f $ wire
.ends th_cmfb

* REFRESH SWITCH
.subckt th_cmfb_switch a b on onb vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest lvt gate, the refresh caps see no settling need beyond 49 ns
XMp a onb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts near the 0.9 V output common mode
.ends th_cmfb_switch
