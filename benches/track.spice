KOWSEF conveyor tracking

VDD vdd 0 {vdd}
IREF iref 0 0.5u
XBIAS vdd 0 iref bn bp cn cp vref bias

* Y STAIRCASE
* Y rises in 10 mV steps of 200 us from 0.29 V, and each step is read at its end, where it has settled to
* well under 1 uV. A .dc sweep is not used, because under HSPICE compatibility ngspice runs gmin stepping
* at every .dc point, which made it five times slower on the extracted cell. VSTEP carries nothing and
* only puts breakpoints on the corners.
BY y 0 V = 0.29 + 0.01 * (floor(time / 200u) + min(1, (time - 200u * floor(time / 200u)) / 2u))
VSTEP corner 0 PULSE(0 1 0 2u 2u 194u 200u)

* x joined to xs, R0 on x, both outputs held at vcm
XCONV vdd 0 y x x zp zn bn bp cn cp ccii
VR0 x r0 0
XR0 r0 vcm 0 sky130_fd_pr__res_xhigh_po_0p35 L=59.8
VCM vcm 0 {vdd/2}
VZP zp vcm 0
VZN zn vcm 0

* The default tolerances leave up to 9 uV of solver error on x at a step, and these bring the staircase
* within 0.1 uV of a .dc sweep on the extracted cell at tt and ss_hot.
.option reltol=1e-6 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y) v(x) i(vr0) i(vzp) i(vzn)
tran 200u 24.2m 0 50u
linearize v(y) v(x) i(vr0) i(vzp) i(vzn)
wrdata track.txt v(y) v(x) i(vr0) i(vzp) i(vzn)
.endc
.end
