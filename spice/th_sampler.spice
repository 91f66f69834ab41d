* Bottom-plate sampler with flip-around switches and phase conditioning
.subckt th_sampler vdd vss phi1 phi2 vinp vinn vcmi sump sumn voutp voutn phi1e phi1eb phi2g phi2gb

* SAMPLING CAPACITORS
* c1 is the metal-3 bottom plate, so it sits on the driven input plate and its substrate
* capacitance stays off the summing nodes.
XCp1 sump topp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ 0.5 pF unit, two per side make the 1 pF for kT/C
XCp2 sump topp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ second 0.5 pF unit, kept separate for the gain-of-two range
XCn1 sumn topn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ matched to XCp1
XCn2 sumn topn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ matched to XCp2

* INPUT SWITCHES
Xinp vinp topp phi1d phi1db vdd vss th_sampler_boot
Xinn vinn topn phi1d phi1db vdd vss th_sampler_boot

* SUMMING-NODE SWITCHES
Xsump sump vcmi phi1e vss th_sampler_sum
Xsumn sumn vcmi phi1e vss th_sampler_sum
Xsumeq sump sumn phi1e vss th_sampler_sum

* FLIP AND OUTPUT RESET SWITCHES
Xflipp topp voutp phi2g phi2gb vdd vss th_sampler_flip
Xflipn topn voutn phi2g phi2gb vdd vss th_sampler_flip
Xreset voutp voutn phi1e phi1eb vdd vss th_sampler_reset

* EARLY PHASE
XMn1n phi1b phi1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage, keeps the load on the phi1 pin small
XMn1p phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for even edges
XMen phi1e phi1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives about 100 fF of switch gates and wire in under 0.2 ns
XMep phi1e phi1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ twice the nfet for even edges
XMebn phi1eb phi1e vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the pfet halves, about 120 fF
XMebp phi1eb phi1e vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ twice the nfet for even edges

* LATE PHASE
* Two long-channel inverters put the falling edge of phi1d 0.5 ns (ff_hot) to 0.9 ns (ss) after
* that of phi1e, so the input switches open only after the summing plates float.
XMd1n dly1 phi1e vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
XMd1p dly1 phi1e vdd vdd sky130_fd_pr__pfet_01v8 L=0.7 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for even edges
XMd2n dly2 dly1 vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
XMd2p dly2 dly1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.7 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for even edges
XMdbn phi1db dly2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge, drives two bootstraps and the gate below
XMdbp phi1db dly2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for even edges
XMdn phi1d phi1db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the small start-up devices of two bootstraps
XMdp phi1d phi1db vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for even edges

* GATED HOLD PHASE
* phi2g = phi2 and not phi1d, so the flip switches never close while an input switch conducts.
XMg1n phi2gi phi2 gmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter nfet
XMg2n gmid phi1db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter nfet
XMg1p phi2gi phi2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of two parallel pull-ups
XMg2p phi2gi phi1db vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of two parallel pull-ups
XMgn phi2g phi2gi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32 $ doubled with the flip nfets, keeps their edge
XMgp phi2g phi2gi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64 $ twice the nfet for even edges
XMgbn phi2gb phi2g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ doubled with the flip pfets, keeps their edge
XMgbp phi2gb phi2g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ twice the nfet for even edges

* WIRE LOADS
* Each conditioned phase also clocks eight CMFB switches and the o1 reset switches in the OTA.
Cw_phi1e phi1e vss 50f $ wire
Cw_phi1eb phi1eb vss 50f $ wire
Cw_phi2g phi2g vss 50f $ wire
Cw_phi2gb phi2gb vss 50f $ wire
Cw_topp topp vss 10f $ wire
Cw_topn topn vss 10f $ wire
Cw_sump sump vss 10f $ wire
Cw_sumn sumn vss 10f $ wire
.ends th_sampler

* BOOTSTRAPPED INPUT SWITCH
* While on, the gate sits about 0.94 VDD above the input, so the on-resistance barely moves with
* the signal. The boosted nodes (boot, gate) reach the input plus VDD. Gate-source, gate-drain and
* drain-source voltages stay within VDD apart from edge overshoots of about 0.1 V, and 0.22 V on
* XMcas at turn-off at ss_cold.
.subckt th_sampler_boot in out on onb vdd vss
XMsw in gate out vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ about 100 Ohm keeps the spread over the input range near 10 Ohm
XCboot boot base sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ 500 fF against about 30 fF on the gate, so boot dips only about 0.2 V below VDD at the edges
XMbase base gate in vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the capacitor base onto the input within a few hundred ps
XMbgnd base onb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so at turn-off the base takes boot and gate down quickly and XMcas sees less of the boost
XMchg vdd gate boot boot sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges the capacitor in the off phase, well on the boosted node
XMtop boot pass gate boot sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moves the boost onto the gate in about 0.3 ns
XMpoff pass on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XMtop off while the capacitor recharges
XMpon pass on base vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts XMtop when the phase rises
XMpkeep pass gate base vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps XMtop fully on at high inputs, where XMpon fades
XMcas gate vdd cas vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode keeps the boosted gate voltage off XMoff, lvt and wide to keep cas up at turn-off
XMoff cas onb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the gate when the phase falls

* BASE HOLD AT TURN-ON
* XMbhold keeps the base grounded after onb falls, until cas shows that the gate has taken its
* charge. A floating base would be pulled below ground by the charge that boot hands to the gate,
* and pass with it, which puts more than VDD on XMpon and XMpoff. Once hold falls, XMcup lifts cas
* to VDD for the rest of the phase, so XMcas holds the input minus about 0.1 V instead of the boost.
XMbhold base hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhup hold on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, to keep the coupled overshoot of hold low
XMhdn hold cas vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, because cas rises only to about 0.85 V at ss_cold before XMcup takes over
XMcup cas hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends th_sampler_boot

* SUMMING-NODE SWITCH
.subckt th_sampler_sum a b on vss
XMn a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 250 Ohm at vcmi, small enough charge to leave the summing nodes within a few mV
.ends th_sampler_sum

* FLIP SWITCH
.subckt th_sampler_flip a b on onb vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ carries the low half of the output range; four times the reset switch, because its channel and junctions on the output lower the hold noise
XMp a onb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=16 ad=27.84 as=27.84 pd=201.28 ps=201.28 $ carries the high half, doubled with the nfet
.ends th_sampler_flip

* OUTPUT RESET SWITCH
.subckt th_sampler_reset a b on onb vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ low half of the output range
XMp a onb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ high half
.ends th_sampler_reset
