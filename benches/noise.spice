KOWSEF output noise
.include benches/rig.spice

VDD vdd 0 {vdd}
VLNA lna 0 dc {vdd/2} ac 1
VCLOCK clock 0 {vdd}
VCLOCKB clockb 0 0

* The kit's res_xhigh_po body is noiseless in .noise and flat in temperature. benches/noise.py
* runs this deck on copies whose res_xhigh_po lengths carry the body's coefficient, with a unit AC
* current across every such body and a replica of each, and measure.py adds 4kT/R through each
* transimpedance, to the integrated figure and to the density table.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The sweep runs past 5 kHz, because its decade grid has no point on 5 kHz, and measure.py
* integrates the spectrum up to 5 kHz exactly.
noise v(vout) vlna dec 20 10 5.1k
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
alter @vlna[acmag] = 0
.endc
.end
