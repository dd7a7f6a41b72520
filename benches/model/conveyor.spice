Conveyor parameters for the channel model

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
* R0's device loads X as in the channel, and both Z pins are held at vdd/2.
* Y is vcm plus the small signal of Vy plus the staircase of BSTAIR, which stays at zero until
* Vsweep is set to one, so the operating point of the small-signal runs is Y = vcm.
Vy y ys dc {vcm} ac 1
BSTAIR ys 0 V = v(sweep) * (min({vdd}, {stair_step} * (floor(time / {stair_time})
+ + min(1, (time - {stair_time} * floor(time / {stair_time})) / 2u))) - {vcm})
Vsweep sweep 0 0
Xdut vdd vss y x x zp zn bn bp cn cp ccii
Vix x xr 0
XR0 xr cm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.5
Vzp zp 0 dc {vcm} ac 0
Vzn zn 0 dc {vcm} ac 0
* VCORNER carries nothing and only puts breakpoints on the corners of each step.
VCORNER corner 0 PULSE(0 1 0 2u 2u {stair_time - 4u} {stair_time})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(y) i(vy) i(vix) i(vzp) i(vzn)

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

* CLASS-AB HALVES
* With ZP at vss its NMOS copy has no drain voltage, so ZP carries the copy of the X stage's PMOS half
* alone. With ZN at vss its NMOS mirror is off, and ZN carries the mirrored copy of the NMOS half.
* Y at vcm gives the quiescent current, and Y 0.45 V either side the halves at the copy bench's steps.
* Each op starts a new plot, so every level is taken afresh from the sources.
alter vzp dc = 0
alter vzn dc = 0
op
let half_p = i(vzp)
let half_n = i(vzn)
print half_p half_n
let level = @vcm[dc] + 0.45
alter vy dc = $&level
op
let half_p_up = i(vzp)
let half_n_up = i(vzn)
let ix_up = i(vix)
print half_p_up half_n_up ix_up
let level = @vcm[dc] - 0.45
alter vy dc = $&level
op
let half_p_down = i(vzp)
let half_n_down = i(vzn)
let ix_down = i(vix)
print half_p_down half_n_down ix_down
let level = @vcm[dc]
alter vy dc = $&level
alter vzp dc = $&level
alter vzn dc = $&level

* TRACKING RANGE
* A .dc sweep on the extracted cell runs gmin stepping at every point under HSPICE compatibility,
* so Y climbs from 0 V to the supply in a staircase, and each step is read at its end, where the
* linearized points fall.
alter vsweep dc = 1
let supply = @vdd[dc]
let stop = ceil(supply / stair_step - 1e-6) * stair_time
tran $&stair_time $&stop 0 10u
linearize v(y) v(x) i(vix)
wrdata conveyor_dc.txt v(y) v(x) i(vix)
.endc
.end
