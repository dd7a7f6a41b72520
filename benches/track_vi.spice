KOWSEF V-I conveyor tracking

VDD vdd 0 {vdd}
IREF iref 0 0.5u
XBIAS vdd 0 iref bn bp cn cp vref bias

* Y STAIRCASE
* The staircase of the track bench, which is read at the end of each 200 us step.
BY y 0 V = 0.29 + 0.01 * (floor(time / 200u) + min(1, (time - 200u * floor(time / 200u)) / 2u))
VSTEP corner 0 PULSE(0 1 0 2u 2u 194u 200u)

* x joined to xs, R0 on x
XCONV vdd 0 y x x bn bp cn cp ccii_vi
VR0 x r0 0
XR0 r0 vcm 0 sky130_fd_pr__res_xhigh_po_0p35 L=60.50
VCM vcm 0 {vdd/2}

.option reltol=1e-6 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y) v(x) i(vr0)
tran 200u 24.2m 0 50u
linearize v(y) v(x) i(vr0)
wrdata track.txt v(y) v(x) i(vr0)
.endc
.end
