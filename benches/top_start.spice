* Start of the clocked transient benches at the corner's own bias levels
* A first .op gives the refresh levels of both common-mode loops and vcmi at this corner, and the
* run then starts with o1, vcmfb1, vcmfb2 and the outputs at the refresh levels and the summing
* plates at vcmi, so the loops begin within a few mV of their steady state. A summing plate far
* from vcmi would dump its charge on vcmi at the first track, and vcmi recovers from that with
* about 2 uA.
.param ic_o1=0.76 ic_vcmfb1=0.8 ic_vcmfb2=0.56 ic_out={vdd/2} ic_sum=0.39
.ic v(xdut.xota.o1p)={ic_o1} v(xdut.xota.o1n)={ic_o1} v(xdut.xota.vcmfb1)={ic_vcmfb1}
+ v(xdut.xota.vcmfb2)={ic_vcmfb2} v(voutp)={ic_out} v(voutn)={ic_out}
+ v(xdut.sump)={ic_sum} v(xdut.sumn)={ic_sum}

.control
save v(xdut.vo1ref) v(xdut.vbn1ref) v(xdut.vbp2ref) v(xdut.vcmo) v(xdut.vcmi)
op
alterparam ic_o1 = $&v(xdut.vo1ref)
alterparam ic_vcmfb1 = $&v(xdut.vbn1ref)
alterparam ic_vcmfb2 = $&v(xdut.vbp2ref)
alterparam ic_out = $&v(xdut.vcmo)
alterparam ic_sum = $&v(xdut.vcmi)
reset
.endc
