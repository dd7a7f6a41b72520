follower offset at mid supply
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
Vin in 0 {vdd/2}
Vfol vfol 0 {vdd}
Xdut vfol vss in out fb bn bp cn cp follower
Vprobe fb out 0

* SAMPLER, SWITCH HELD ON
Rclk vdd gn 1k
Rclkb vss gp 1k
.include benches/sampler.spice
Xsampler vdd vss out hold gn gp sampler

.control
set num_threads=1
save in out i(Vfol)
tran 1u 200u
meas tran vo find v(out) at=200u
meas tran vi find v(in) at=200u
meas tran idd avg i(Vfol) from=150u to=200u
let offset_mv = (vo - vi)*1000
let idd_ua = -idd*1e6
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
