* Class-A common-source output stage with Miller compensation
.subckt th_out_stage vdd vss o1p o1n voutp voutn vcmfb2

* DRIVERS
XMdrp voutp o1p vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=55.6 nf=4 ad=16.12 as=16.12 pd=113.5 ps=113.5 $ size:drv*1.03/4  gm/ID 15, gm2 for the second pole at the least current, fingers above 7 um in the wide model bin like its replica
XMdrn voutn o1n vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=55.6 nf=4 ad=16.12 as=16.12 pd=113.5 ps=113.5 $ size:drv*1.03/4  matched to XMdrp

* CURRENT SOURCES
XMsrp voutp vcmfb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=33.36 nf=4 ad=9.674 as=9.674 pd=69.04 ps=69.04 $ size:psrc/4  gm/ID 7 keeps gm_p/gm2 near 0.6 for noise
XMsrn voutn vcmfb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=33.36 nf=4 ad=9.674 as=9.674 pd=69.04 ps=69.04 $ size:psrc/4  matched to XMsrp

* OUTPUT LOAD
* 0.5 pF on each output lowers the output-stage noise, which goes as kT/C of the output node, by
* about a fifth. The top plate is on vss, so the bottom plate's substrate capacitance adds to the load.
XCoutp vss voutp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 $ 0.5 pF, costs about 4 deg of margin at ff_hot and 8 ns of settling at ss_hot
XCoutn vss voutn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 $ matched to XCoutp

* MILLER COMPENSATION
* The bottom plate (c1) faces the low-impedance output to keep its substrate capacitance off o1.
* Each side's 3 pF is four equal units, so both sides can share one common-centroid array.
XRcp o1p zp vss sky130_fd_pr__res_high_po W=1.41 L=1.61 $ size:rc  1.1 (1 + C2/Cc)/gm2, its zero just below the second pole
XCcp1 zp voutp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4  3 pF per side for first-stage noise
XCcp2 zp voutp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
XCcp3 zp voutp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
XCcp4 zp voutp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
XRcn o1n zn vss sky130_fd_pr__res_high_po W=1.41 L=1.61 $ size:rc  matched to XRcp
XCcn1 zn voutn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4  matched to XCcp1
XCcn2 zn voutn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
XCcn3 zn voutn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
XCcn4 zn voutn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
.ends th_out_stage
