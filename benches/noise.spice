KOWSEF output noise
.include benches/rig.spice

VDD vdd 0 {vdd}
VLNA lna 0 dc {vdd/2} ac 1
VCLOCK clock 0 {vdd}
VCLOCKB clockb 0 0

* RESISTOR BODY NOISE
* The kit's res_xhigh_po body is noiseless in .noise, so each such resistor's 4kT/R is added
* from its transimpedance to vout. Replicas at the same corner give the resistances. R1 and R2
* are res_high_po, which .noise already counts.
INR0 xdut.xvi.x vcm dc 0 ac 0
INRQ xdut.na vcm dc 0 ac 0
INRTOP vdd xdut.vref dc 0 ac 0
INRBOTTOM xdut.vref 0 dc 0 ac 0
VREP0 rep0 0 0.1
XREP0 rep0 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=59.8
VREPQ repq 0 0.1
XREPQ repq 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=46
VREPD repd 0 0.1
XREPD repd 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=800

.control
set num_threads=1
set wr_singlescale
set wr_vecnames


op
let r0 = -0.1 / i(vrep0)
let rq = -0.1 / i(vrepq)
let rdivider = -0.1 / i(vrepd)
echo "index r0 rq rtop rbottom" > resistors.txt
echo "0 $&r0 $&rq $&rdivider $&rdivider" >> resistors.txt

noise v(vout) vlna dec 20 10 5k
setplot noise2
echo "index onoise_total" > noise_total.txt
echo "0 $&onoise_total" >> noise_total.txt

alter @vlna[acmag] = 0
save v(vout)
set injections = ( inr0 inrq inrtop inrbottom )
set names = ( r0 rq rtop rbottom )
foreach k 1 2 3 4
  alter @$injections[$k][acmag] = 1
  ac dec 20 10 5k
  wrdata noise_{$names[$k]}.txt v(vout)
  alter @$injections[$k][acmag] = 0
end
.endc
.end
