* nulling resistor off the table width
XRc mid voutp vss sky130_fd_pr__res_high_po W=2 L=2 $ size:rc
