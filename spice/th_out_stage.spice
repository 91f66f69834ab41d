* Class-A common-source output stage with Miller compensation
.subckt th_out_stage vdd vss o1p o1n voutp voutn vcmfb2

* DRIVERS
XMdrp voutp o1p vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=27.6 nf=10 ad=8.004 as=8.004 pd=61 ps=61 $ size:drv/10  gm2 near 2 mS at gm/ID 12 for the second pole
XMdrn voutn o1n vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=27.6 nf=10 ad=8.004 as=8.004 pd=61 ps=61 $ size:drv/10  matched to XMdrp

* CURRENT SOURCES
XMsrp voutp vcmfb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32.5 nf=10 ad=9.425 as=9.425 pd=70.8 ps=70.8 $ size:psrc/10  gm/ID 7 keeps gm_p/gm2 near 0.6 for noise
XMsrn voutn vcmfb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32.5 nf=10 ad=9.425 as=9.425 pd=70.8 ps=70.8 $ size:psrc/10  matched to XMsrp

* MILLER COMPENSATION
* The bottom plate (c1) faces the low-impedance output to keep its substrate capacitance off o1.
* Each side's 3 pF is four equal units, so both sides can share one common-centroid array.
XRcp o1p zp vss sky130_fd_pr__res_high_po W=1.41 L=2.07 $ size:rc  (1 + C2/Cc)/gm2, its zero cancels the second pole
XCcp1 zp voutp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4  3 pF per side for first-stage noise
XCcp2 zp voutp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
XCcp3 zp voutp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
XCcp4 zp voutp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
XRcn o1n zn vss sky130_fd_pr__res_high_po W=1.41 L=2.07 $ size:rc  matched to XRcp
XCcn1 zn voutn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4  matched to XCcp1
XCcn2 zn voutn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
XCcn3 zn voutn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
XCcn4 zn voutn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 $ size:cc/4
.ends th_out_stage
