.subckt biquad vdd vss iin vlp vcm bn bp cn cp
* First integrator: ZP of XCONV1 charges C2; its ZN is unused and returns to vcm
XCONV1 vdd vss iin x1 xs1 vlp vcm bn bp cn cp ccii
VPROBE1 x1 xs1 0
IPROBE1 vss xs1 0
XR1 x1 vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.22

* Second integrator: ZN of XCONV2 closes the loop on iin; its ZP is unused
XCONV2 vdd vss vlp x2 xs2 vcm iin bn bp cn cp ccii
VPROBE2 x2 xs2 0
IPROBE2 vss xs2 0
XR2 x2 vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.22

* Q = Rq/R = 0.707
XRQ iin vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=42.46

* C1 = C2 = 75 pF, four 18.75 pF plates each
XC1A iin vss sky130_fd_pr__cap_mim_m3_1 W=96.67 L=96.67
XC1B iin vss sky130_fd_pr__cap_mim_m3_1 W=96.67 L=96.67
XC1C iin vss sky130_fd_pr__cap_mim_m3_1 W=96.67 L=96.67
XC1D iin vss sky130_fd_pr__cap_mim_m3_1 W=96.67 L=96.67
XC2A vlp vss sky130_fd_pr__cap_mim_m3_1 W=96.67 L=96.67
XC2B vlp vss sky130_fd_pr__cap_mim_m3_1 W=96.67 L=96.67
XC2C vlp vss sky130_fd_pr__cap_mim_m3_1 W=96.67 L=96.67
XC2D vlp vss sky130_fd_pr__cap_mim_m3_1 W=96.67 L=96.67
.ends biquad
