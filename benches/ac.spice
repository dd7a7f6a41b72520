KOWSEF channel frequency response
.include benches/rig.spice

VDD vdd 0 {vdd}
VLNA lna 0 dc {vdd/2} ac 1

* switch held on
VCLOCK clock 0 {vdd}
VCLOCKB clockb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
ac dec 50 10 100k
wrdata ac.txt v(vout)
.endc
.end
