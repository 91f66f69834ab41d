* Bias distribution from the 10 uA reference
.subckt th_bias vdd vss ibias vbp vbpc vbn vbnc vcmi vcmo vo1ref vbp2ref vbn1ref

* REFERENCE AND NMOS SINK BIAS
XMrefn ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=5.36 nf=2 ad=1.554 as=1.554 pd=11.88 ps=11.88 $ size:sink@10u  diode at the fold-sink density, so vbn copies its V_GS
XMbn1d vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=5.36 nf=2 ad=1.554 as=1.554 pd=11.88 ps=11.88 $ size:sink@10u  vbn diode fed from the PMOS mirror, which keeps kicks off the reference pin
XMbn2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=5.36 nf=2 ad=1.554 as=1.554 pd=11.88 ps=11.88 $ size:sink@10u  feeds the PMOS diode

* PMOS SOURCE BIAS
XMbpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.32 nf=2 ad=2.993 as=2.993 pd=21.8 ps=21.8 $ size:tail@10u  diode at the tail and load density
XMbp3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.32 nf=2 ad=2.993 as=2.993 pd=21.8 ps=21.8 $ size:tail@10u  closes the vbn branch

* NMOS CASCODE BIAS
* The bottom device runs in triode at the cascode gate voltage, which puts the fold nodes about
* 0.1 V above the sink saturation voltage and tracks the nfet threshold.
XMbp4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.32 nf=2 ad=2.993 as=2.993 pd=21.8 ps=21.8 $ size:tail@10u  10 uA into the cascode bias stack
XMbnc vbnc vbnc nbcx vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.58 nf=2 ad=0.7482 as=0.7482 pd=6.32 ps=6.32 $ size:ncasc@10u  cascode replica at the cascode density
XMbnt nbcx vbnc vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode device, W/L set for a 0.35 V fold level at tt

* PMOS CASCODE BIAS
XMbn5 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=5.36 nf=2 ad=1.554 as=1.554 pd=11.88 ps=11.88 $ size:sink@10u  10 uA out of the cascode bias stack
XMbpc vbpc vbpc pbcx vdd sky130_fd_pr__pfet_01v8 L=0.5 W=7.53 nf=2 ad=2.184 as=2.184 pd=16.22 ps=16.22 $ size:pcasc@10u  cascode replica at the cascode density
XMbpt pbcx vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triode device, W/L set for 0.35 V across the loads at tt

* INPUT COMMON MODE
* A tail replica pushed into triode by its sink plus a poly drop sets the replica pair's source one
* tail saturation voltage and a margin below vdd, so vcmi follows the pair threshold.
XMcmt cmta vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.32 nf=2 ad=2.993 as=2.993 pd=21.8 ps=21.8 $ size:tail@10u  tail replica
XRcm cmta cmtb vss sky130_fd_pr__res_high_po W=1.41 L=130 $ about 30 kOhm, leaves the tail 0.12 V above V_dsat at tt, where its low output conductance keeps the hold common-mode path weak
XMcmp vcmi vcmi cmtb cmtb sky130_fd_pr__pfet_01v8 L=0.61 W=13.21 nf=2 ad=3.831 as=3.831 pd=27.58 ps=27.58 $ size:pair@10u  pair replica with its well on its source
XMcmn vcmi vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=4.28 nf=2 ad=1.241 as=1.241 pd=9.72 ps=9.72 $ size:sink@8u  draws 20% less than the saturated replica tail, which settles in triode near 0.13 V

* OUTPUT COMMON MODE
XRcmo1 vdd vcmo vss sky130_fd_pr__res_high_po W=0.69 L=190 $ 90 kOhm, 10 uA in the divider
XRcmo2 vcmo vss vss sky130_fd_pr__res_high_po W=0.69 L=190 $ matched to XRcmo1

* CMFB REFRESH LEVELS
XMbp5 vo1ref vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.32 nf=2 ad=2.993 as=2.993 pd=21.8 ps=21.8 $ size:tail@10u  feeds the driver replica
XMo1r vo1ref vo1ref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.26 nf=2 ad=0.6554 as=0.6554 pd=5.68 ps=5.68 $ size:drv@13.4u  driver replica; its narrow fingers and lower V_DS need the width of 13.4 uA to set o1 for the design current at a 0.9 V drain
XMbn6 vbp2ref vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=5.36 nf=2 ad=1.554 as=1.554 pd=11.88 ps=11.88 $ size:sink@10u  10 uA out of the source replica
XMp2r vbp2ref vbp2ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.03 nf=2 ad=0.2987 as=0.2987 pd=3.22 ps=3.22 $ size:psrc@5.15u  current-source replica; a diode at V_SD 1.2 V with narrow fingers, so the width of 5.15 uA matches the source at 0.9 V
XMbp6 vbn1ref vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.32 nf=2 ad=2.993 as=2.993 pd=21.8 ps=21.8 $ size:tail@10u  feeds the sink replica
XMn1r vbn1ref vbn1ref vss vss sky130_fd_pr__nfet_01v8 L=4 W=5.36 nf=2 ad=1.554 as=1.554 pd=11.88 ps=11.88 $ size:sink@10u  own sink replica keeps switch kicks off vbn

* DECOUPLING
XCdbp vdd vbp sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 $ 1 pF on every reference
XCdbpc vdd vbpc sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCdbn vbn vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCdbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCdcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ 2 pF, the summing switches dump their charge on vcmi
XCdcmo vcmo vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCdo1r vo1ref vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCdp2r vdd vbp2ref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCdn1r vbn1ref vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
.ends th_bias
