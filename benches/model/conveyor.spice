Conveyor parameters for the channel model

.param vcm={vdd/2}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
IREF iref 0 0.5u
XBIAS vdd vss iref bn bp cn cp vref bias

* CONVEYOR
* R0's device loads X as in the channel, and both Z pins are held at vdd/2.
Vy y 0 dc {vcm} ac 1
Xdut vdd vss y x x zp zn bn bp cn cp ccii
Vix x xr 0
XR0 xr cm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.5
Vzp zp 0 dc {vcm} ac 0
Vzn zn 0 dc {vcm} ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) i(vy) i(vix) i(vzp) i(vzn)

* Y TO X AND Z
ac dec 10 100 20k
wrdata conveyor_y.txt v(x) i(vy) i(vix) i(vzp) i(vzn)

* Z OUTPUTS
alter @vy[acmag] = 0
alter @vzp[acmag] = 1
ac dec 10 100 20k
wrdata conveyor_zp.txt i(vzp)
alter @vzp[acmag] = 0
alter @vzn[acmag] = 1
ac dec 10 100 20k
wrdata conveyor_zn.txt i(vzn)

* TRACKING RANGE
let supply = @vdd[dc]
dc vy 0 $&supply 0.005
wrdata conveyor_dc.txt v(x) i(vix)
.endc
.end
