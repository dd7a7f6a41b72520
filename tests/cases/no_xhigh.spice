* Netlist without any res_xhigh_po
.subckt follower vdd vss in out fb bn bp cn cp
X0 out zp vss sky130_fd_pr__res_high_po_0p35 l=132
X1 fao in tn vss sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends follower
