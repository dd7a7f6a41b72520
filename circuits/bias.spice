.subckt bias vdd vss iref bn bp cn cp vref

* PMOS REFERENCE
* The 0.5 uA drawn from iref runs through two unit sources and their cascodes, wired as a
* low-voltage cascode diode, so the reference sees the same Vsd as every distributed unit.
XPR1 vdd bp pref_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit bp device, half of iref
XPR2 vdd bp pref_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit bp device, half of iref
XPC1 pref_mid cp iref vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit cp cascode
XPC2 pref_mid cp iref vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit cp cascode
Rstrap iref bp sky130_fd_pr__res_generic_m1 w=0.14 l=2 ; metal strap, iref and bp are one net

* NMOS REFERENCE
XPF1 vdd bp nfeed_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit source, feeds Iu
XPF2 nfeed_mid cp bn vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit cascode
XNC1 bn cn nref_mid vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit cn cascode
XNR1 nref_mid bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit bn sink, low-voltage cascode diode

* CN REPLICA
* cn comes from a narrow, long diode at one unit instead of a current times a resistor, so the
* unit sinks keep their Vds when iref is a tenth. The diode is 48 times denser than the cn
* cascode, which gives about 0.23 V at 0.5 uA and 0.11 V at 0.05 uA.
XPF3 vdd bp cnfeed_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit source, feeds Iu
XPF4 cnfeed_mid cp cn vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit cascode
XNG1 cn cn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; density 40 times the cn cascode's

* CP REPLICA
XPG1 vdd cp cp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; density 57 times the cp cascode's
XNS1 cp bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit sink, no cascode since cp is 0.25 V at ss_cold

* START-UP
* With cp near vdd every PMOS cascode is off, so bn, the cp sink and cp itself stay dead while iref
* drags its node low. This diode then pulls cp towards iref, and sits at least 0.19 V reverse-biased once running.
XNST1 cp cp iref vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, leaks under 30 fA at 70 C

* ESTIMATED WIRE LOADS
Cw1 pref_mid vss 2f
Cw2 nfeed_mid vss 2f
Cw3 nref_mid vss 2f
Cw4 cnfeed_mid vss 2f

* VDD/2 DIVIDER
* One 5.9 MOhm resistor a leg, 0.15 uA in all. A leg split into segments left floating middle
* nodes, where the res_xhigh_po model's negative-resistance branch caught a mismatch sample
* during the supply ramp and ran them to kilovolts.
XRUPPER vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 L=800
XRLOWER vref vss vss sky130_fd_pr__res_xhigh_po_0p35 L=800

* VREF FILTER
* vref reaches vout only through the vcm follower and 1 - H(s) of the filter, which is small in band,
* so 36 pF keeps the divider's share of the output noise near 3 uV rms.
XC1 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; 20 plates of 1.8 pF, 36 pF
XC2 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC3 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC4 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC5 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC6 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC7 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC8 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC9 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC10 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC11 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC12 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC13 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC14 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC15 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC16 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC17 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC18 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC19 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC20 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends bias
