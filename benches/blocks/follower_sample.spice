follower driving the clocked sampler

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

* SOURCE
* The biquad node that feeds the follower carries 75 pF, here behind 10 kOhm.
Vsig sig 0 dc {vdd/2} sin({vdd/2} 0.5 1k)
Rsig sig in 10k
Csig in 0 75p

* DEVICE UNDER TEST
Vfol vfol 0 {vdd}
Xdut vfol vss in out fb bn bp cn cp follower
Vprobe fb out 0

* SAMPLER
Vclk clk 0 pulse(0 {vdd} 0 10n 10n 24.99u 50u)
Vclkb clkb 0 pulse({vdd} 0 0 10n 10n 24.99u 50u)
Rclk clk gn 1k
Rclkb clkb gp 1k
.include benches/sampler.spice
Xsampler vdd vss out hold gn gp sampler

.control
set num_threads=1
save in out hold i(Vfol)
tran 0.1u 3m 0 1u

* supply current over the analysed window
meas tran idd avg i(Vfol) from=1m to=3m
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"

* held samples against the input at the opening edge
let ns = 40
let hs = vector(ns)
let xs = vector(ns)
let ts = vector(ns)
let k = 0
while k < ns
  let topen = 1m + 25u + k*50u - 5n
  meas tran hk find v(hold) at=$&topen
  meas tran xk find v(in) at=$&topen
  let hs[k] = hk
  let xs[k] = xk
  let ts[k] = topen
  let k = k + 1
end
let w = 2*pi*1k
let hre = mean(hs*cos(w*ts))
let him = mean(hs*sin(w*ts))
let xre = mean(xs*cos(w*ts))
let xim = mean(xs*sin(w*ts))
let gain_db = 10*log10((hre^2 + him^2)/(xre^2 + xim^2))
echo "sample_gain_db = $&gain_db"

* harmonics of out over two whole periods
linearize out
let w = 2*pi*1k
let t = time
let win = t ge 1m
let nwin = mean(win)
let x = out*win
let a1 = 2*mean(x*cos(w*t))/nwin
let b1 = 2*mean(x*sin(w*t))/nwin
let fund = sqrt(a1^2 + b1^2)
let hsum = 0
let h = 2
while h <= 9
  let ah = 2*mean(x*cos(h*w*t))/nwin
  let bh = 2*mean(x*sin(h*w*t))/nwin
  let hsum = hsum + ah^2 + bh^2
  let hdb = 10*log10((ah^2 + bh^2)/fund^2)
  echo "h{$&h}_db = $&hdb"
  let h = h + 1
end
let thd_db = 10*log10(hsum/fund^2)
let fund_mv = fund*1000
echo "fund_mv = $&fund_mv"
echo "thd_db = $&thd_db"
.endc
.end
