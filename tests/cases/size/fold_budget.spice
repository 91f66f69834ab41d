* Fold devices for the offset budget tests
.subckt fold vdd vss inp inn foldp foldn loadp loadn degp degn vbp vbn vcmfb1 tail
XMinp foldp inp tail tail sky130_fd_pr__pfet_01v8 L=0.61 W=148.18 nf=8 $ pair
XMinn foldn inn tail tail sky130_fd_pr__pfet_01v8 L=0.61 W=148.18 nf=8
XMsinkp foldp vbn degp vss sky130_fd_pr__nfet_01v8 L=4 W=82.92 nf=12
XMsinkcp1 foldp vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1
XMsinkcp2 foldp vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1
XMsinkcp3 foldp vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1
XMsinkcp4 foldp vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1
XRdegp degp vss vss sky130_fd_pr__res_high_po W=8 L=16.28
XMldp loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=231.99 nf=12
.ends fold
