follower as the ADC driver: output error across the swing and the hand-over between its input pairs

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref 0 0.5u
Xbias vdd vss iref bn bp cn cp vref bias

* SOURCE
* The biquad node that feeds the driver carries 75 pF, here behind 10 kOhm. Vsw sweeps the 1 Vpp
* swing about vdd/2, so 0.4 to 1.4 V at 1.8 V.
Vmid mid 0 {vdd/2}
Vsw sig mid dc 0
Rsig sig in 10k
Csig in 0 75p

* DEVICE UNDER TEST, JOINED AS THE ADC DRIVER
Xdut vdd vss in out fb bn bp cn cp follower
Vprobe out fb 0
Iprobe vss fb 0

* SAMPLER, HELD IN TRACK
* The switch is held on so that the error is static. The clocked sampler is the follower_sample bench's.
.include benches/sampler.spice
Vclk clock 0 {vdd}
Vclkb clockb 0 0
Rclk clock clk 1k
Rclkb clockb clkb 1k
Xsampler vdd vss out hold clk clkb sampler

.control
set num_threads=1
save in out hold @m.xdut.xmn16.msky130_fd_pr__nfet_01v8[id]

* SWEEP
dc Vsw -0.5 0.5 0.01
let n = length(v(in))
if n ne 101
  echo "error: the sweep has $&n points, 101 expected"
  quit 1
end

* OUTPUT ERROR
let err = 1000*(v(hold) - v(in))
let err_mid = err[50]
let dev = err - err_mid
let devmax = vecmax(dev)
let devmin = vecmin(dev)

let offset_mv = err_mid
* top of the swing less bottom
let handover_step_mv = err[100] - err[0]
* largest deviation from vdd/2, signed
let handover_dev_mv = devmax
if abs(devmin) > devmax
  let handover_dev_mv = devmin
end
let handover_range_mv = devmax - devmin

* HAND-OVER
* Taken where the NMOS tail mirror reaches 10 % and 90 % of its current at the top of the swing.
let isw = @m.xdut.xmn16.msky130_fd_pr__nfet_01v8[id]
let istop = isw[100]
let ilo = 0.1*istop
let ihi = 0.9*istop
meas dc handover_lo_v find v(in) when isw = ilo rise=1
meas dc handover_hi_v find v(in) when isw = ihi rise=1
let nmos_tail_na = 2e9*istop

echo "offset_mv = $&offset_mv"
echo "handover_step_mv = $&handover_step_mv"
echo "handover_dev_mv = $&handover_dev_mv"
echo "handover_range_mv = $&handover_range_mv"
echo "nmos_tail_na = $&nmos_tail_na"
.endc
.end
