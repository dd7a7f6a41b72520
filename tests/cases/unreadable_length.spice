* res_xhigh_po whose length is an expression
.subckt ccii vdd vss y x xs zp zn bn bp cn cp
X0 sbr vss vss sky130_fd_pr__res_xhigh_po_0p35 l={lbody} w=0.35
.ends ccii
