.subckt vi vdd vss vin vcm iout bn bp cn cp
* The X current itself feeds the filter through R0, so the conveyor needs no Z outputs, and
* none draws current into vcm.
XCONV vdd vss vin x xs bn bp cn cp ccii_vi

* LOOP-BREAK PROBE
* Carries nothing in operation. The loop bench sets the AC magnitudes for Tian's method.
VPROBE x xs 0
IPROBE vss xs 0

* R0 = 443 kOhm of res_xhigh_po from X to the filter's input node. R2 is the same resistor, so the
* gain R2/R0 holds over the corners and over temperature, and R0 damps the input node beside Rq.
XR0 x iout vss sky130_fd_pr__res_xhigh_po_0p35 L=60.50
.ends vi
