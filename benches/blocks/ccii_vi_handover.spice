ccii_vi as the V-I converter: X-to-Y error across the swing and the hand-over between its input pairs

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref 0 0.5u
Xbias vdd vss iref bn bp cn cp vref bias

* SOURCE
* The LNA drives Y through 10 kOhm. Vsw sweeps vdd/2 +- 0.6 V, so that the hand-over is found a
* little past the ends of the 1 Vpp swing, and the figures read vdd/2 +- 0.5 V, 0.4 to 1.4 V at 1.8 V.
Vmid mid 0 {vdd/2}
Vsw sig mid dc 0
Rsig sig y 10k

* DEVICE UNDER TEST AND R0
* x joins xs as in the V-I converter, and R0 returns to a vdd/2 source in place of the filter's
* input node.
Xdut vdd vss y x x bn bp cn cp ccii_vi
Vcm cm 0 {vdd/2}
Vix x r0 0
XR0 r0 cm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.5

.control
set num_threads=1
save y x i(vix) @m.xdut.xmnt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmpt.msky130_fd_pr__pfet_01v8[id]

* SWEEP
dc Vsw -0.6 0.6 0.01
let n = length(v(y))
if n ne 121
  echo "error: the sweep has $&n points, 121 expected"
  quit 1
end

* X-TO-Y ERROR
* Points 10, 60 and 110 are vdd/2 - 0.5 V, vdd/2 and vdd/2 + 0.5 V.
let err = 1000*(v(x) - v(y))
let err_mid = err[60]
let dev = err[10,110] - err_mid
let devmax = vecmax(dev)
let devmin = vecmin(dev)

let offset_mv = err_mid
* top of the swing less bottom
let handover_step_mv = err[110] - err[10]
* largest deviation from vdd/2 over the swing, signed
let handover_dev_mv = devmax
if abs(devmin) > devmax
  let handover_dev_mv = devmin
end
let handover_range_mv = devmax - devmin

* HAND-OVER
* Taken where the NMOS tail carries 10 % and 90 % of the two tails' current, because this share
* weights the two pairs' offsets in the error. An end outside the sweep is not printed, so the
* share is also printed at both ends of the swing.
let in = abs(@m.xdut.xmnt.msky130_fd_pr__nfet_01v8[id])
let ip = abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[id])
let share = in/(in + ip)
meas dc handover_lo_v find v(y) when share = 0.1 rise=1
meas dc handover_hi_v find v(y) when share = 0.9 rise=1
let nmos_share_bottom = share[10]
let nmos_share_mid = share[60]
let nmos_share_top = share[110]
let pmos_tail_na = 1e9*ip[60]
let nmos_tail_na = 1e9*in[60]

echo "offset_mv = $&offset_mv"
echo "handover_step_mv = $&handover_step_mv"
echo "handover_dev_mv = $&handover_dev_mv"
echo "handover_range_mv = $&handover_range_mv"
echo "nmos_share_bottom = $&nmos_share_bottom"
echo "nmos_share_mid = $&nmos_share_mid"
echo "nmos_share_top = $&nmos_share_top"
echo "pmos_tail_na = $&pmos_tail_na"
echo "nmos_tail_na = $&nmos_tail_na"
.endc
.end
