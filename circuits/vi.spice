.subckt vi vdd vss vin vcm iout bn bp cn cp
XCONV vdd vss vin x xs iout vcm bn bp cn cp ccii

* LOOP-BREAK PROBE
* Carries nothing in operation. The loop bench sets the AC magnitudes for Tian's method.
VPROBE x xs 0
IPROBE vss xs 0

* R0 = 443 kOhm of res_xhigh_po sets the transconductance. R2 is the same resistor, so the gain
* R2/R0 holds over the corners and over temperature.
XR0 x vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.50
.ends vi
