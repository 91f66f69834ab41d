* PMOS-input folded-cascode first stage
.subckt th_fc_stage vdd vss inp inn o1p o1n vbp vbpc vbn vbnc vcmfb1 phi1e phi1eb

* TAIL AND INPUT PAIR
* The pair is regular pfet_01v8 for its 5.86 mV um mismatch slope, so its wells sit on the
* common source to keep the threshold near 1.0 V and the tail out of triode.
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=225 nf=12 ad=65.25 as=65.25 pd=456.96 ps=456.96 $ size:tail  gm/ID 8, long for output resistance and match to the bias diode
XMinp foldp inp tail tail sky130_fd_pr__pfet_01v8 L=0.6 W=148 nf=8 ad=42.92 as=42.92 pd=300.64 ps=300.64 $ size:pair  gm/ID 13.3 (V_eff 0.15 V), WL near 90 um2 for offset
XMinn foldn inn tail tail sky130_fd_pr__pfet_01v8 L=0.6 W=148 nf=8 ad=42.92 as=42.92 pd=300.64 ps=300.64 $ size:pair  matched to XMinp

* FOLD SINKS
* A quarter of each sink takes its gate from loop 1 of the common-mode feedback.
XMsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=62.25 nf=4 ad=18.05 as=18.05 pd=126.82 ps=126.82 $ size:sink*0.75  V_dsat near 0.25 V so it stays saturated under o1, WL above 300 um2 with its partner
XMsinkcp foldp vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=4 W=20.75 nf=2 ad=6.018 as=6.018 pd=42.66 ps=42.66 $ size:sink*0.25  common-mode share, same density as the main sink
XMsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=62.25 nf=4 ad=18.05 as=18.05 pd=126.82 ps=126.82 $ size:sink*0.75  matched to XMsinkp
XMsinkcn foldn vcmfb1 vss vss sky130_fd_pr__nfet_01v8 L=4 W=20.75 nf=2 ad=6.018 as=6.018 pd=42.66 ps=42.66 $ size:sink*0.25  matched to XMsinkcp

* CASCODES
XMncp o1p vbnc foldp vss sky130_fd_pr__nfet_01v8 L=0.5 W=12.03 nf=2 ad=3.489 as=3.489 pd=25.22 ps=25.22 $ size:ncasc  gm/ID 14, low V_dsat under o1
XMncn o1n vbnc foldn vss sky130_fd_pr__nfet_01v8 L=0.5 W=12.03 nf=2 ad=3.489 as=3.489 pd=25.22 ps=25.22 $ size:ncasc  matched to XMncp
XMpcp o1p vbpc loadp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=34.88 nf=2 ad=10.12 as=10.12 pd=70.92 ps=70.92 $ size:pcasc  gm/ID 12
XMpcn o1n vbpc loadn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=34.88 nf=2 ad=10.12 as=10.12 pd=70.92 ps=70.92 $ size:pcasc  matched to XMpcp

* LOADS
XMldp loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=46.88 nf=4 ad=13.6 as=13.6 pd=96.08 ps=96.08 $ size:pload  gm/ID 8, gm near 0.25 gm1 keeps its offset share small
XMldn loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=46.88 nf=4 ad=13.6 as=13.6 pd=96.08 ps=96.08 $ size:pload  matched to XMldp

* O1 EQUALISER
* Shorting o1p to o1n in track keeps the open first stage from storing A1 times its offset on
* the Miller capacitors before the hold starts.
XMeqn o1p phi1e o1n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm is ample against the 1 MOhm stage output
XMeqp o1p phi1eb o1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement for o1 near mid-supply

* WIRE LOADS
Cw_tail tail vss 20f $ wire
Cw_foldp foldp vss 10f $ wire
Cw_foldn foldn vss 10f $ wire
Cw_o1p o1p vss 10f $ wire
Cw_o1n o1n vss 10f $ wire
.ends th_fc_stage
