KOWSEF conveyor tracking, .dc reference for the staircase

VDD vdd 0 {vdd}
IREF iref 0 0.5u
XBIAS vdd 0 iref bn bp cn cp vref bias

* x joined to xs, R0 on x, both outputs held at vcm
VY y 0 0.9
XCONV vdd 0 y x x zp zn bn bp cn cp ccii
VR0 x r0 0
XR0 r0 vcm 0 sky130_fd_pr__res_xhigh_po_0p35 L=59.8
VCM vcm 0 {vdd/2}
VZP zp vcm 0
VZN zn vcm 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y) v(x) i(vr0) i(vzp) i(vzn)
dc VY 0.2 1.6 0.01
wrdata track.txt v(y) v(x) i(vr0) i(vzp) i(vzn)
.endc
.end
