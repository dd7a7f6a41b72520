V-I conveyor parameters for the channel model

.param vcm={vdd/2}
.csparam stair_step=10m
.csparam stair_time=50u
.param stair_step=10m
.param stair_time=50u

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
IREF iref 0 0.5u
XBIAS vdd vss iref bn bp cn cp vref bias

* CONVEYOR
* The staircase is that of the conveyor deck and stays at zero through the small-signal run.
Vy y ys dc {vcm} ac 1
BSTAIR ys 0 V = v(sweep) * (min({vdd}, {stair_step} * (floor(time / {stair_time})
+ + min(1, (time - {stair_time} * floor(time / {stair_time})) / 2u))) - {vcm})
Vsweep sweep 0 0
Xdut vdd vss y x x bn bp cn cp ccii_vi
Vix x xr 0
XR0 xr cm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.5
VCORNER corner 0 PULSE(0 1 0 2u 2u {stair_time - 4u} {stair_time})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(y) i(vy) i(vix)

* Y TO X
ac dec 10 100 20k
wrdata converter_y.txt v(x) i(vy) i(vix)

* TRACKING RANGE
alter vsweep dc = 1
let supply = @vdd[dc]
let stop = ceil(supply / stair_step - 1e-6) * stair_time
tran $&stair_time $&stop 0 10u
linearize v(y) v(x) i(vix)
wrdata converter_dc.txt v(y) v(x) i(vix)
.endc
.end
