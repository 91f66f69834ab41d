* PMOS-input folded-cascode first stage
.subckt th_fc_stage vdd vss inp inn o1p o1n vbp vbpc vbn vbnc vcmfb1 vo1ref phi1e phi1eb

* TAIL AND INPUT PAIR
* The pair is regular pfet_01v8 for its 5.86 mV um mismatch slope, so its wells sit on the
* common source to keep the threshold near 1.0 V and the tail out of triode.
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=231.6 nf=24 ad=67.16 as=67.16 pd=477.1 ps=477.1 $ size:tail/24  gm/ID 8, long for output resistance and match to the bias diode
XMinp foldp inp tail tail sky130_fd_pr__pfet_01v8 L=0.61 W=148.18 nf=8 ad=42.97 as=42.97 pd=301 ps=301 $ size:pair  gm/ID 13.3 (V_eff 0.15 V), WL near 90 um2 for offset
XMinn foldn inn tail tail sky130_fd_pr__pfet_01v8 L=0.61 W=148.18 nf=8 ad=42.97 as=42.97 pd=301 ps=301 $ size:pair  matched to XMinp

* FOLD SINKS
* An eighth of each sink current takes its gate from loop 1 of the common-mode feedback.
XMsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=82.92 nf=12 ad=24.05 as=24.05 pd=172.8 ps=172.8 $ size:sink*0.69/12  V_dsat near 0.25 V so it stays saturated under o1, WL near 280 um2 for offset
* Each common-mode share is four separate 2.13 um devices, so that its replica in th_bias is
* one of them in the same model bin.
XMsinkcp1 foldp vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1 ad=0.6177 as=0.6177 pd=4.84 ps=4.84 $ an eighth of the sink current at L 2, so its mismatch adds 0.27 mV at the input, while its gate stays small beside the 50 fF sense capacitors
XMsinkcp2 foldp vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
XMsinkcp3 foldp vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
XMsinkcp4 foldp vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
XMsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=82.92 nf=12 ad=24.05 as=24.05 pd=172.8 ps=172.8 $ size:sink*0.69/12  matched to XMsinkp
XMsinkcn1 foldn vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1 ad=0.6177 as=0.6177 pd=4.84 ps=4.84 $ matched to XMsinkcp
XMsinkcn2 foldn vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
XMsinkcn3 foldn vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
XMsinkcn4 foldn vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.13 nf=1 ad=0.6177 as=0.6177 pd=4.84 ps=4.84

* CASCODES
XMncp o1p vbnc foldp vss sky130_fd_pr__nfet_01v8 L=0.5 W=28.97 nf=2 ad=8.401 as=8.401 pd=59.1 ps=59.1 $ size:ncasc  gm/ID 14, low V_dsat under o1
XMncn o1n vbnc foldn vss sky130_fd_pr__nfet_01v8 L=0.5 W=28.97 nf=2 ad=8.401 as=8.401 pd=59.1 ps=59.1 $ size:ncasc  matched to XMncp
XMpcp o1p vbpc loadp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=84.54 nf=6 ad=24.52 as=24.52 pd=172.6 ps=172.6 $ size:pcasc  gm/ID 12
XMpcn o1n vbpc loadn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=84.54 nf=6 ad=24.52 as=24.52 pd=172.6 ps=172.6 $ size:pcasc  matched to XMpcp

* LOADS
XMldp loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=231.99 nf=12 ad=67.28 as=67.28 pd=470.9 ps=470.9 $ size:pload  gm/ID 8 at the pair current, so the fold slews alike both ways; L 4 for offset
XMldn loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=231.99 nf=12 ad=67.28 as=67.28 pd=470.9 ps=470.9 $ size:pload  matched to XMldp

* O1 RESET
* In track both o1 nodes are held at vo1ref, so every hold starts with the drivers at their bias.
* Shorting o1p to o1n alone leaves o1's common mode free, and after start-up at ss_cold it can stay
* low in track, so that each hold starts with the outputs high and the tail starved by the common
* mode that the sampling capacitors carry to the pair.
XMrsn1 o1p phi1e vo1ref vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a few kOhm is ample against the 1 MOhm stage output
XMrsn2 o1n phi1e vo1ref vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMrsn1
XMrsp1 o1p phi1eb vo1ref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ complement for o1 near mid-supply
XMrsp2 o1n phi1eb vo1ref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMrsp1
.ends th_fc_stage
