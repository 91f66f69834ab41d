* Fully differential flip-around track-and-hold
.subckt th_top vdd vss ibias phi1 phi2 vinp vinn voutp voutn
Xbias vdd vss ibias vbp vbpc vbn vbnc vcmi vcmo vo1ref vbp2ref vbn1ref th_bias
Xsam vdd vss phi1 phi2 vinp vinn vcmi sump sumn voutp voutn phi1e phi1eb phi2g phi2gb th_sampler

* The plate sampling vinp closes the loop through the inverting input.
Xota vdd vss sumn sump voutp voutn vbp vbpc vbn vbnc vcmo vo1ref vbp2ref vbn1ref phi1e phi1eb phi2g phi2gb th_ota
.ends th_top
