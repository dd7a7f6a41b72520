bias distribution compliance of the unit sink and source pairs
Vdd vdd 0 {vdd}
Iref iref 0 0.5u
Xbias vdd 0 iref bn bp cn cp vref bias

* UNIT SINK PAIR
XNB sink_mid bn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC sink cn sink_mid 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsink sink 0 0.35

* UNIT SOURCE PAIR
* Vheadroom holds the drain below vdd by its own value.
XPB source_mid bp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC source cp source_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vheadroom vdd source 0.45

* THERMAL VOLTAGE
Bthermal thermal 0 V = 8.617333e-5*(temper + 273.15)

.control
set num_threads=1
save i(vsink) i(vheadroom) v(vdd) v(thermal) v(cn) v(cp) v(bn) v(bp) v(vref) v(sink_mid) v(source_mid) @m.xnb.msky130_fd_pr__nfet_01v8[vdsat] @m.xpb.msky130_fd_pr__pfet_01v8[vdsat]

* COMPLIANCE POINT
op
let sink_ua = -i(vsink)*1e6
let source_ua = -i(vheadroom)*1e6
let sink_error_pct = 100*(-i(vsink)/0.25e-6 - 1)
let source_error_pct = 100*(-i(vheadroom)/0.25e-6 - 1)
let sink_excess_mv = 1e3*(v(sink_mid) - @m.xnb.msky130_fd_pr__nfet_01v8[vdsat] - 4*v(thermal))
let source_excess_mv = 1e3*(v(vdd) - v(source_mid) - abs(@m.xpb.msky130_fd_pr__pfet_01v8[vdsat]) - 4*v(thermal))
let cn_v = v(cn)
let cp_v = v(cp)
let bn_v = v(bn)
let bp_v = v(bp)
let vref_v = v(vref)
print sink_ua sink_error_pct sink_excess_mv source_ua source_error_pct source_excess_mv
let sink_vds = v(sink_mid)
let source_vsd = v(vdd) - v(source_mid)
print cn_v cp_v bn_v bp_v vref_v sink_vds source_vsd

* MID-SUPPLY
let half = v(vdd)/2
alter vsink dc = $&half
alter vheadroom dc = $&half
op
let sink_mid_ua = -i(vsink)*1e6
let source_mid_ua = -i(vheadroom)*1e6
let sink_mid_error_pct = 100*(-i(vsink)/0.25e-6 - 1)
let source_mid_error_pct = 100*(-i(vheadroom)/0.25e-6 - 1)
print sink_mid_ua sink_mid_error_pct source_mid_ua source_mid_error_pct
let sink_knee_ua = 0.99*sink_mid_ua
let source_knee_ua = 0.99*source_mid_ua
set sink_knee_value = "$&sink_knee_ua"
set source_knee_value = "$&source_knee_ua"

* KNEES
* Each knee is where the current falls 1 % below its own mid-supply value.
dc vsink 0.1 0.6 0.002
let sink_curve_ua = -i(vsink)*1e6
meas dc sink_knee_v when sink_curve_ua=$sink_knee_value cross=1
dc vheadroom 0.1 0.7 0.002
let source_curve_ua = -i(vheadroom)*1e6
meas dc source_knee_headroom_v when source_curve_ua=$source_knee_value cross=1
.endc
.end
