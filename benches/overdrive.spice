KOWSEF recovery from a 2 Vpp burst
.include benches/rig.spice

VDD vdd 0 pwl(0 0 10u {vdd})
VMID mid 0 pwl(0 0 10u {vdd/2})

* BURST
* Two whole periods of 1 kHz from 1 ms. The second source starts in antiphase at 3 ms,
* so the input returns to mid-supply exactly at a zero crossing.
VLNA lna burst 0 sin(0 1.0 1k 1m)
VSTOP burst mid 0 sin(0 -1.0 1k 3m)

VCLOCK clock 0 pulse(0 {vdd} 20u 10n 10n 24.99u 50u)
VCLOCKB clockb 0 pulse({vdd} 0 20u 10n 10n 24.99u 50u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vcm) i(vdd)

* 2 Vpp, then the same burst at 0.5 Vpp for the filter's own linear settling
tran 0.5u 5m 0 1u
wrdata overdrive_large.txt v(vout) v(vcm) i(vdd)
alter @vlna[sin] = [ 0 0.25 1k 1m ]
alter @vstop[sin] = [ 0 -0.25 1k 3m ]
tran 0.5u 5m 0 1u
wrdata overdrive_small.txt v(vout) v(vcm) i(vdd)
.endc
.end
