* folded-cascode slice for the sizing writer
.subckt fold vdd vss inp inn o1p o1n vbp vbn vcmfb1 ibias
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=100 nf=6 ad=29 as=29 pd=203.5 ps=203.5 $ size:tail
XMinp foldn inp tail tail sky130_fd_pr__pfet_01v8 L=1 W=80 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3 $ size:pair wells tied to the common source
XMinn foldp inn tail tail sky130_fd_pr__pfet_01v8 L=1 W=80 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3   $ size:pair
XMsn foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=30 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 $ size:sink*0.75 fixed share
XMcn foldn vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=4 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ size:sink*0.25 CMFB share
XMcas o1n vbnc foldn vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 $ size:ncasc
XMbias vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ size:sink@10u replica of the sink density
XMeq o1p phi1 o1n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equaliser, sized by hand
XMdum tail vdd tail vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* XMold foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=30 $ size:sink
XCc o1p mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ size:cc
XRc mid voutp vss sky130_fd_pr__res_high_po W=1.41 L=2 $ size:rc nulling resistor near 1/gm2
Cwire o1p vss 50f
.ends fold
