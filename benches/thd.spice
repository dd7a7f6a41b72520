KOWSEF full-swing distortion
.include benches/rig.spice

VDD vdd 0 {vdd}
* Peak input in volts, 0.5 for the specification's 1 Vpp. The model's yield sweeps it with --at.
.param amplitude = 0.5
VLNA lna 0 dc {vdd/2} sin({vdd/2} {amplitude} 1k)

* 20 kS/s sampling clock, 10 ns edges
VCLOCK clock 0 pulse(0 {vdd} 0 10n 10n 24.99u 50u)
VCLOCKB clockb 0 pulse({vdd} 0 0 10n 10n 24.99u 50u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vdd)
tran 0.2u 3m 0 1u
wrdata thd.txt v(vout)

* SUPPLY CURRENT UNDER SIGNAL
meas tran idd_signal avg i(vdd) from=1m to=3m
let idd_signal_ua = -idd_signal * 1e6
echo "idd_signal_ua = $&idd_signal_ua"
.endc
.end
