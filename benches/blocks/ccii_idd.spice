ccii supply current from a supply ramp, step response and overdrive

.param vcm={vdd/2}

* SUPPLIES
* The conveyor has its own supply source so that the bias block is not counted.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vdut vdd vddut 0
Vss vss 0 0
Vcm cm 0 pwl(0 0 10u {vcm})

* BIAS
IREF iref 0 0.5u
XBIAS vdd vss iref bn bp cn cp vref bias

* CONVEYOR
* Y settles at 0.9 V, steps to 1.4 V, is overdriven to each rail and returns.
Vy y 0 pwl(0 0 10u 0.9 300u 0.9 300.1u 1.4 400u 1.4 400.1u {vdd} 500u {vdd} 500.1u 0 600u 0 600.1u 0.9 800u 0.9)
Xdut vddut vss y x x zp zn bn bp cn cp ccii
XR0 x cm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.5
Vzp zp cm 0
Vzn zn cm 0

.control
set num_threads=1
save v(x) i(vdut) i(vzp) i(vzn)
tran 0.1u 800u
let idd = i(vdut)
meas tran idd_avg avg idd from=250u to=300u
meas tran idd_over_high avg idd from=450u to=500u
meas tran idd_over_low avg idd from=550u to=600u
meas tran idd_back avg idd from=750u to=800u
meas tran x_step_max max v(x) from=300u to=400u
meas tran x_step_end find v(x) at=399u
let idd_ua = 1e6 * idd_avg
let idd_overdrive_ua = 1e6 * max(idd_over_high, idd_over_low)
let idd_recovered_ua = 1e6 * idd_back
let step_overshoot_mv = 1000 * (x_step_max - x_step_end)
meas tran zp_over_high avg i(vzp) from=450u to=500u
meas tran zp_over_low avg i(vzp) from=550u to=600u
let zp_overdrive_ua = 1e6 * max(abs(zp_over_high), abs(zp_over_low))
print idd_ua idd_overdrive_ua zp_overdrive_ua idd_recovered_ua step_overshoot_mv

.endc
.end
