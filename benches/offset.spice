KOWSEF output offset
.include benches/rig.spice

VDD vdd 0 pwl(0 0 10u {vdd})
VLNA lna 0 pwl(0 0 10u {vdd/2})

VCLOCK clock 0 {vdd}
VCLOCKB clockb 0 0

.control
set num_threads=1
save v(vout) v(vin) i(vdd)
tran 1u 3m 0 1u
meas tran out_avg avg v(vout) from=2.5m to=3m
meas tran in_avg avg v(vin) from=2.5m to=3m
let offset_mv = (out_avg - in_avg) * 1e3
echo "offset_mv = $&offset_mv"

* SUPPLY CURRENT OF THE SAMPLE
* A sample on a false operating point draws far from the channel's 15 uA, so each sample prints
* what it draws beside its offset.
meas tran idd_avg avg i(vdd) from=2.5m to=3m
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
