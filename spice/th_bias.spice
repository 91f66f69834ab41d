* Bias distribution from the 10 uA reference
.subckt th_bias vdd vss ibias vbp vbpc vbn vbnc vcmi vcmo vo1ref vbp2ref vbn1ref

* REFERENCE AND NMOS SINK BIAS
XMrefn ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=5.36 nf=2 ad=1.554 as=1.554 pd=11.88 ps=11.88 $ size:sink@10u  reference diode at the fold-sink density
XMbn2a vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=5.36 nf=2 ad=1.554 as=1.554 pd=11.88 ps=11.88 $ size:sink@10u  feeds the PMOS diode

* START-UP
* The vbp branch carries 10 uA, which would take over 1 us to pull the 20 pF of gates on vbp down
* from vdd. While vbn is low, XMsuk pulls vbp down instead, and the load replica (XMrld, XMrpc) then
* charges the 6 pF on vbn at many times its bias current. Once vbn is up, XMsun holds sup at vss and
* XMsup draws a few nA.
XMsup sup vbn vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, so it draws only a few nA with vbn up
XMsun sup vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers XMsup once vbn passes the nfet threshold
XMsuk vbp sup vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp far below its level within 0.1 us of the supply ramp

* PMOS SOURCE BIAS
XMbpda vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.32 nf=2 ad=2.993 as=2.993 pd=21.8 ps=21.8 $ size:tail@10u  diode at the tail and load density

* NMOS CASCODE BIAS
* The bottom device runs in triode at the cascode gate voltage, which puts the fold nodes about
* 0.1 V above the sink saturation voltage and tracks the nfet threshold. XRbnc lifts the stack,
* and the fold nodes with it, by 7 mV. The drivers at gm/ID 15 hold o1 low at ss_hot and ff_hot,
* and the NMOS cascodes there keep about 55 mV, as the sinks do at ss_cold.
XMbp4a nb4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.32 nf=2 ad=2.993 as=2.993 pd=21.8 ps=21.8 $ size:tail@10u  two reference units in series, about 5 uA into the cascode bias stack
XMbp4b vbnc vbp nb4 vdd sky130_fd_pr__pfet_01v8 L=2 W=10.32 nf=2 ad=2.993 as=2.993 pd=21.8 ps=21.8 $ size:tail@10u
XMbnc vbnc vbnc nbcx vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.29 nf=2 ad=0.3741 as=0.3741 pd=3.74 ps=3.74 $ size:ncasc@5u  cascode replica at the cascode density
XMbnt nbcx vbnc dbnc vss sky130_fd_pr__nfet_01v8 L=8.6 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode device, W/L set for the fold level of the 10 uA stack at tt
XRbnc dbnc vss vss sky130_fd_pr__res_high_po W=0.69 L=2 $ 1.5 kOhm, 7 mV at the 4.65 uA of the series feed

* PMOS CASCODE BIAS
XMbn5 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=5.36 nf=2 ad=1.554 as=1.554 pd=11.88 ps=11.88 $ size:sink@10u  10 uA out of the cascode bias stack, gate on the undegenerated reference because it runs in triode at ss_cold
XMbpc vbpc vbpc pbcx vdd sky130_fd_pr__pfet_01v8 L=0.5 W=7.53 nf=2 ad=2.184 as=2.184 pd=16.22 ps=16.22 $ size:pcasc@10u  cascode replica at the cascode density
XMbpt pbcx vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triode device, W/L set for 0.35 V across the loads at tt

* INPUT COMMON MODE
* A tail replica pushed into triode by its sink plus a poly drop sets the replica pair's source one
* tail saturation voltage and a margin below vdd, so vcmi follows the pair threshold.
XMcmt cmta vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.32 nf=2 ad=2.993 as=2.993 pd=21.8 ps=21.8 $ size:tail@10u  tail replica
XRcm cmta cmtb vss sky130_fd_pr__res_high_po W=1.41 L=195 $ about 45 kOhm, leaves the tail 0.24 V above V_dsat at tt and 0.13 V at 1.62 V with low R, so its output conductance, which sets the positive common-mode path of hold, stays low
XMcmp vcmi vcmi cmtb cmtb sky130_fd_pr__pfet_01v8 L=0.58 W=12.59 nf=2 ad=3.651 as=3.651 pd=26.34 ps=26.34 $ size:pair@10u  pair replica with its well on its source
XMcmn vcmi ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=4.28 nf=2 ad=1.241 as=1.241 pd=9.72 ps=9.72 $ size:sink@8u  draws 20% less than the saturated replica tail, which settles in triode near 0.13 V; gate on the reference like XMbn5

* OUTPUT COMMON MODE
XRcmo1 vdd vcmo vss sky130_fd_pr__res_high_po W=0.69 L=190 $ 90 kOhm, 10 uA in the divider; at 3.75 uA the refresh kicks under mismatch left the output common mode drifting at ss_cold
XRcmo2 vcmo vss vss sky130_fd_pr__res_high_po W=0.69 L=190 $ matched to XRcmo1

* FOLD SINK BIAS AND LOOP 1 REFRESH LEVEL
* An eighth of a first-stage half, as whole fingers of each current-setting device, with the same
* gate levels and its cascodes placing every drain where the stage has it. Its fold node drives vbn
* through XMrnc, so the main sinks carry what the pair and the load bring in, less the shares. The
* share units take vbn1ref, the V_GS of five units carrying one 10 uA reference unit, so each
* carries 2 uA at every corner and loop 1 keeps its gain. A sink bias from a diode of its own left
* the shares the small difference of the stage currents, 0.5 uA a unit at ff and -40 C against
* 2 uA at 85 C. The kit scales each corner's threshold shift with a device's total width, so the
* replica is an eighth and not a single finger, which would add several mV at ss and ff.
XMrtl rtail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16.08 nf=1 ad=4.663 as=4.663 pd=32.74 ps=32.74 $ size:tail/16x1  a sixteenth of the tail, an eighth of one side
XMrpr rfold vcmi rtail rtail sky130_fd_pr__pfet_01v8 L=0.58 W=19.61 nf=1 ad=5.687 as=5.687 pd=39.8 ps=39.8 $ size:pair/8x1  sets the tail replica's V_SD
XMrld rload vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=32.2 nf=2 ad=9.338 as=9.338 pd=65.56 ps=65.56 $ size:pload/16x2
XMrpc vbn vbpc rload vdd sky130_fd_pr__pfet_01v8 L=0.5 W=11.74 nf=1 ad=3.405 as=3.405 pd=24.06 ps=24.06 $ size:pcasc/8x1
XMrnc vbn vbnc rfold vss sky130_fd_pr__nfet_01v8 L=0.5 W=8.04 nf=1 ad=2.332 as=2.332 pd=16.66 ps=16.66 $ size:ncasc/4x1  holds rfold at the fold level; a quarter, at half the stage's density, because an eighth (3.65 um) falls in another model bin and only the fold level depends on it
XMrsk rfold vbn rdeg vss sky130_fd_pr__nfet_01v8 L=4 W=14.02 nf=2 ad=4.066 as=4.066 pd=29.2 ps=29.2 $ size:sink*0.84/16x2
XMrsh rfold vbn1ref vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.065 nf=1 ad=0.3089 as=0.3089 pd=2.71 ps=2.71 $ one of the eight units of a common-mode share
XRrdeg rdeg vss vss sky130_fd_pr__res_high_po W=2 L=30.69 $ size:rdeg*8  an eighth-width XRdegp, eight times its resistance with the heads counted
XMbp6 vbn1ref vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.32 nf=2 ad=2.993 as=2.993 pd=21.8 ps=21.8 $ size:tail@10u  one reference unit into the share diode
XMshd1 vbn1ref vbn1ref vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.065 nf=1 ad=0.3089 as=0.3089 pd=2.71 ps=2.71 $ share units as a diode, five for 2 uA each
XMshd2 vbn1ref vbn1ref vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.065 nf=1 ad=0.3089 as=0.3089 pd=2.71 ps=2.71
XMshd3 vbn1ref vbn1ref vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.065 nf=1 ad=0.3089 as=0.3089 pd=2.71 ps=2.71
XMshd4 vbn1ref vbn1ref vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.065 nf=1 ad=0.3089 as=0.3089 pd=2.71 ps=2.71
XMshd5 vbn1ref vbn1ref vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.065 nf=1 ad=0.3089 as=0.3089 pd=2.71 ps=2.71

* LOOP 2 REFRESH LEVELS
* vo1ref is the V_GS of one driver finger at its share of the stage current. vbp2ref is the V_SG of
* one source finger carrying the current of a second driver finger at vo1ref, so the sources match
* the drivers that loop 1 sets. ngspice picks a model bin by a device's total width and evaluates it
* at the finger width, so every replica here is a single finger above 7 um, in the wide bin of the
* stage's fingers, at the stage's current density. The second driver finger is cascoded to the fold level,
* which keeps it saturated where vbp2ref is low (ss_cold). The source replica is as narrow as the
* bin allows and the second driver finger 9% wider than the first, which offsets the replica's
* higher V_SD and its feed's lower V_DS and centres the output common mode over the corners.
XMbp5 vo1ref vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=41.07 nf=4 ad=11.91 as=11.91 pd=84.46 ps=84.46 $ size:feed*0.2379  one driver replica's share of a side, 0.98/(4 x 1.03) of I2
XMo1r vo1ref vo1ref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=13.22 nf=1 ad=3.834 as=3.834 pd=27.02 ps=27.02 $ size:drv*0.98/4x1  one driver finger at 0.98 of the stage's, the least that keeps XMp2r above 7 um
XMo2r o2c vo1ref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=14.44 nf=1 ad=4.188 as=4.188 pd=29.46 ps=29.46 $ size:drv*1.07/4x1  a second driver finger, 9% wider than XMo1r, so the source replica runs denser and the output common mode sits near VDD/2 over the corners
XMo2c vbp2ref vbnc o2c vss sky130_fd_pr__nfet_01v8 L=0.5 W=11.21 nf=2 ad=3.251 as=3.251 pd=23.58 ps=23.58 $ size:ocasc*0.2597
XMp2r vbp2ref vbp2ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=7.14 nf=1 ad=2.071 as=2.071 pd=14.86 ps=14.86 $ size:psrc*0.856/4x1  one source finger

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
