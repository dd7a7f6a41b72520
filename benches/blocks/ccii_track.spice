ccii tracking and Z current gains over the Y range

.param vcm={vdd/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}

* BIAS
IREF iref 0 0.5u
XBIAS vdd vss iref bn bp cn cp vref bias

* CONVEYOR AND R0
* R0 returns to vdd/2 as in the channel, and the Z outputs are held there.
Vy y 0 0.9
Xdut vdd vss y x x zp zn bn bp cn cp ccii
Vix x xr 0
XR0 xr cm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.5
Vzp zp 0 {vcm}
Vzn zn 0 {vcm}

.control
set num_threads=1
save v(x) v(y) i(vix) i(vzp) i(vzn)
dc vy 0.3 1.5 0.01
let err = v(x) - v(y)
meas dc err0 find err at=0.9
meas dc ix0 find i(vix) at=0.9
meas dc izp0 find i(vzp) at=0.9
meas dc izn0 find i(vzn) at=0.9
let dev = abs(err - err0)
let track_err_mv = 1000 * vecmax(dev)
let ix = i(vix) - ix0
let izp = i(vzp) - izp0
let izn = i(vzn) - izn0
let span = vecmax(abs(ix))
let zp_gain_err_pct = 100 * vecmax(abs(izp - ix)) / span
let zn_gain_err_pct = 100 * vecmax(abs(izn + ix)) / span
let offset_mv = 1000 * err0
let zp_offset_na = 1e9 * (izp0 - ix0)
let zn_offset_na = 1e9 * (izn0 + ix0)
let ix_peak_ua = 1e6 * vecmax(abs(i(vix)))
print track_err_mv zp_gain_err_pct zn_gain_err_pct offset_mv zp_offset_na zn_offset_na ix_peak_ua
.endc
.end
