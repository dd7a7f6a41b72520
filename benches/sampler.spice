.subckt sampler vdd vss in hold clk clkb
XMN in clk hold vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP in clkb hold vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH hold vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
.ends sampler
