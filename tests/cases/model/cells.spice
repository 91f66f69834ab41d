* The cells of bench model
* th_fc_stage, extracted by Magic
.subckt th_fc_stage vdd vss inp inn o1p o1n vbp vbpc vbn vbnc vcmfb1 vo1ref phi1e phi1eb
.ends
* th_bias
.subckt th_bias vdd vss ibias vbp vbpc vbn vbnc vcmi vcmo vo1ref vbp2ref vbn1ref
.ends
