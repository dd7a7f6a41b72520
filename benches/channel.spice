KOWSEF sampled channel from power-up
.include benches/rig.spice

VDD vdd 0 pwl(0 0 10u {vdd})

* 1 kHz in band and 15 kHz folding onto 5 kHz, 0.5 Vpp each
VLNA lna tone 0 sin(0 0.25 1k)
VALIAS tone mid 0 sin(0 0.25 15k)
VMID mid 0 pwl(0 0 10u {vdd/2})

VCLOCK clock 0 pulse(0 {vdd} 20u 10n 10n 24.99u 50u)
VCLOCKB clockb 0 pulse({vdd} 0 20u 10n 10n 24.99u 50u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hold) v(clk)
tran 0.2u 4m 0 1u
wrdata channel.txt v(hold) v(clk)
.endc
.end
