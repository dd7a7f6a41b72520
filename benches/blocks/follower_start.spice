follower power-up and 2 Vpp overdrive with the sampler clocked

* SUPPLY RAMP AND BIAS STAND-IN
Vdd vdd 0 pwl(0 0 10u {vdd})
Vss vss 0 0
Ibn vdd bn pwl(0 0 10u 0.25u)
XBN bn bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Icn vdd cn pwl(0 0 10u 0.25u)
XCN cn cn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ibp bp vss pwl(0 0 10u 0.25u)
XBP bp bp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Icp cp vss pwl(0 0 10u 0.25u)
XCP cp cp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SOURCE
* The input rests at vdd/2 and carries a 2 Vpp, 1 kHz burst from 0.5 ms to 1.5 ms.
Vburst burst 0 dc 0 sin(0 1 1k 0.5m)
Bsig sig 0 v = v(vdd)/2 + v(burst)*(time > 0.5m)*(time < 1.5m)
Rsig sig in 10k
Csig in 0 75p

* DEVICE UNDER TEST
Xdut vdd vss in out fb bn bp cn cp follower
Vprobe fb out 0

* SAMPLER
Vclk clk 0 pulse(0 {vdd} 10u 10n 10n 24.99u 50u)
Vclkb clkb 0 pulse({vdd} 0 10u 10n 10n 24.99u 50u)
Rclk clk gn 1k
Rclkb clkb gp 1k
.include benches/sampler.spice
Xsampler vdd vss out hold gn gp sampler

.control
set num_threads=1
save in out hold i(Vdd) xdut.ga xdut.gb vdd
tran 0.1u 2m 0 1u

* power-up: first held sample from which on every sample is within 1 mV of the input
let tok = 0
let k = 0
while k < 9
  let topen = 35u + k*50u - 5n
  meas tran hk find v(hold) at=$&topen
  meas tran xk find v(in) at=$&topen
  if abs(hk - xk) > 1m
    let tok = 0
  else
    if tok = 0
      let tok = topen
    end
  end
  let k = k + 1
end
let startup_us = (tok - 10u)*1e6
echo "startup_us = $&startup_us"

* gate drive and supply current, bias stand-in included
let pout_vsg = v(vdd) - v(xdut.ga)
let nout_vgs = v(xdut.gb)
meas tran vsg_max max pout_vsg from=10u to=2m
meas tran vgs_max max nout_vgs from=10u to=2m
meas tran vsg_rest find pout_vsg at=0.45m
meas tran vgs_rest find nout_vgs at=0.45m
let idd = -i(Vdd)
meas tran idd_peak_a max idd from=10u to=2m
let idd_peak_ua = idd_peak_a*1e6
echo "pout_vsg_max = $&vsg_max"
echo "pout_vsg_rest = $&vsg_rest"
echo "nout_vgs_max = $&vgs_max"
echo "nout_vgs_rest = $&vgs_rest"
echo "idd_peak_ua = $&idd_peak_ua"

* recovery after the burst, on the held samples as above
let tok = 0
let k = 30
while k < 40
  let topen = 35u + k*50u - 5n
  meas tran hk find v(hold) at=$&topen
  meas tran xk find v(in) at=$&topen
  if abs(hk - xk) > 1m
    let tok = 0
  else
    if tok = 0
      let tok = topen
    end
  end
  let k = k + 1
end
let recovery_us = (tok - 1.5m)*1e6
echo "recovery_us = $&recovery_us"
.endc
.end
