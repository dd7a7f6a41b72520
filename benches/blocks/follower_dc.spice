follower dc transfer

* SUPPLY AND BIAS STAND-IN
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibn vdd bn 0.25u
XBN bn bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Icn vdd cn 0.25u
XCN cn cn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ibp bp vss 0.25u
XBP bp bp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Icp cp vss 0.25u
XCP cp cp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DEVICE UNDER TEST
Vin in 0 0.9
Xdut vdd vss in out fb bn bp cn cp follower
Vprobe out fb 0
Cload out 0 2p

.control
set num_threads=1
save v(in) v(out) i(Vdd) v(xdut.tn) v(xdut.tp) @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
dc Vin 0.2 1.6 0.05
let err_uv = (v(out) - v(in))*1e6
let in_n_na = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]*1e9
let in_p_na = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
print v(in) err_uv in_n_na in_p_na v(xdut.tn) v(xdut.tp)
meas dc errmax max err_uv from=0.3 to=1.5
meas dc errmin min err_uv from=0.3 to=1.5
let track_uv = errmax - errmin
echo "track_uv = $&track_uv"
.endc
.end
