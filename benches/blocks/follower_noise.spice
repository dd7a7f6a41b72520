follower output noise with the sampler switch on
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
Vin in 0 dc {vdd/2} ac 1
Xdut vdd vss in out fb bn bp cn cp follower
Vprobe fb out 0

* SAMPLER, SWITCH HELD ON
Rclk vdd gn 1k
Rclkb vss gp 1k
.include benches/sampler.spice
Xsampler vdd vss out hold gn gp sampler

.control
set num_threads=1
noise v(out) Vin dec 50 10 5k
setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"
setplot noise1
* 50 points a decade from 10 Hz, so 100 Hz and 1 kHz are points 50 and 100
let nd100_nv = onoise_spectrum[50]*1e9
let nd1k_nv = onoise_spectrum[100]*1e9
echo "density_100hz_nv = $&nd100_nv"
echo "density_1khz_nv = $&nd1k_nv"
.endc
.end
