* Two-stage Miller OTA with one common-mode loop per stage
.subckt th_ota vdd vss inp inn voutp voutn vbp vbpc vbn vbnc vcmo vo1ref vbp2ref vbn1ref phi1e phi1eb phi2g phi2gb
Xfc vdd vss inp inn o1p o1n vbp vbpc vbn vbnc vcmfb1 vo1ref phi1e phi1eb th_fc_stage
Xout vdd vss o1p o1n voutp voutn vcmfb2 th_out_stage
Xcm vdd vss o1p o1n voutp voutn vcmo vbp2ref vo1ref vbn1ref vcmfb1 vcmfb2 phi1e phi1eb phi2g phi2gb th_cmfb
.ends th_ota
