KOWSEF supply current
.include benches/rig.spice

VDD vdd 0 pwl(0 0 10u {vdd})
VLNA lna 0 pwl(0 0 10u {vdd/2})

VCLOCK clock 0 pulse(0 {vdd} 20u 10n 10n 24.99u 50u)
VCLOCKB clockb 0 pulse({vdd} 0 20u 10n 10n 24.99u 50u)

.control
set num_threads=1
save i(vdd)
tran 0.5u 3m 0 1u
meas tran idd_avg avg i(vdd) from=2m to=3m
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
