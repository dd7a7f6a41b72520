* Extracted-style netlist with res_xhigh_po in the spellings that Magic and hand edits produce
.subckt ccii VDD VSS y x xs zp zn bn bp cn cp
X0 sbr VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=34 w=0.35
X1 SBO VSS VSS SKY130_FD_PR__RES_XHIGH_PO_0P35 L=34
X2 cpr VDD
+ VSS sky130_fd_pr__res_xhigh_po_0p35
* a comment between continuation lines
+ w=0.35 l=1.12e+02
X3 cnr VSS VSS sky130_fd_pr__res_xhigh_po w = 0.35 l = 126u  $ generic device, length with a unit
X4 fao y tn VSS sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
X5 out zp VSS sky130_fd_pr__res_high_po_0p35 l=132  $ res_high_po keeps its coefficient in ngspice
.ends ccii
