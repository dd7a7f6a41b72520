.subckt biquad vdd vss iin vlp vcm bn bp cn cp
* FIRST INTEGRATOR
* ZP charges C2, and the unused ZN returns to vcm.
XCONV1 vdd vss iin x1 xs1 vlp vcm bn bp cn cp ccii
VPROBE1 x1 xs1 0
IPROBE1 vss xs1 0
* R1 is res_high_po, which spreads less over the corners than Rq, so Q rises with R C and the
* -3 dB point stays in its window at both RC extremes
XR1 x1 vcm vss sky130_fd_pr__res_high_po_0p35 L=447.3

* SECOND INTEGRATOR
* ZN closes the loop on iin, and the unused ZP returns to vcm.
XCONV2 vdd vss vlp x2 xs2 vcm iin bn bp cn cp ccii
VPROBE2 x2 xs2 0
IPROBE2 vss xs2 0
XR2 x2 vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.50  $ same material and length as R0, so the gain holds over temperature

* DAMPING AND CAPACITORS
* Rq = 1.30 MOhm in parallel with R0, which also ends on iin, so the damping is 331 kOhm. That is
* above 0.707 R because the current of the second conveyor's compensation capacitors on x is
* copied to ZN too and lowers Q.
XRQ iin vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=181.6

* C1 = C2 in four plates each, centring the -3 dB point between ss_hot and ff_cold on the drawn conveyor
XC1A iin vss sky130_fd_pr__cap_mim_m3_1 W=97.47 L=97.47
XC1B iin vss sky130_fd_pr__cap_mim_m3_1 W=97.47 L=97.47
XC1C iin vss sky130_fd_pr__cap_mim_m3_1 W=97.47 L=97.47
XC1D iin vss sky130_fd_pr__cap_mim_m3_1 W=97.47 L=97.47
XC2A vlp vss sky130_fd_pr__cap_mim_m3_1 W=97.47 L=97.47
XC2B vlp vss sky130_fd_pr__cap_mim_m3_1 W=97.47 L=97.47
XC2C vlp vss sky130_fd_pr__cap_mim_m3_1 W=97.47 L=97.47
XC2D vlp vss sky130_fd_pr__cap_mim_m3_1 W=97.47 L=97.47
.ends biquad
