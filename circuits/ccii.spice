.subckt ccii vdd vss y x xs zp zn bn bp cn cp

* INPUT PAIRS
* Both pairs conduct at vdd/2 at every corner and supply, so the X loop's bandwidth there does not follow
* the supply. Their transconductances add at vdd/2, so each tail is below one unit to hold the loop's phase margin.
XMN1 fao y tn vss sky130_fd_pr__nfet_01v8 W=30 L=3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 90 um2 for flicker noise and offset
XMN2 far xs tn vss sky130_fd_pr__nfet_01v8 W=30 L=3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ matches XMN1
XMNT tn bn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 0.6 of a unit, uncascoded so the pair reaches low Y
XMP1 fbo y tp tp sky130_fd_pr__pfet_01v8_lvt W=15 L=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ lvt and own well, so its tail keeps 0.3 V at vdd/2 and 1.71 V
XMP2 fbr xs tp tp sky130_fd_pr__pfet_01v8_lvt W=15 L=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ matches XMP1
XMPT tp bp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 0.8 of a unit, uncascoded so the pair reaches high Y

* FOLDED SUMMING STAGE
* The top sources hang on a local long reference. Its noise is common to both sides and cancels in the mirror.
XMTD td td vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as XMT1a
XMTDC td cn tds vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit cascode
XMTDS tds bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
XMT1a far td vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long for flicker noise and matching, W/L of a unit to fit under cp
XMT1b far td vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches XMT1a
XMT2a fao td vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches XMT1a
XMT2b fao td vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches XMT1a
XMTC1a lt cp far vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit cascode
XMTC1b lt cp far vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit cascode
XMTC2a gp cp fao vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit cascode
XMTC2b gp cp fao vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit cascode
XMB1 fbr lb sbr vss sky130_fd_pr__nfet_01v8 W=20 L=14 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide for a low vdsat over XRB1, area for flicker noise
XMB2 fbo lb sbo vss sky130_fd_pr__nfet_01v8 W=20 L=14 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches XMB1
XRB1 sbr vss vss sky130_fd_pr__res_high_po_0p35 L=120  $ about 120 kOhm, cuts XMB noise and mismatch by 1 + gm R
XRB2 sbo vss vss sky130_fd_pr__res_high_po_0p35 L=120  $ matches XRB1
XMBC1a lb cn fbr vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so that fbo leaves XMBC2 its Vds at ss_hot
XMBC1b lb cn fbr vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so that fbo leaves XMBC2 its Vds at ss_hot
XMBC2a gn cn fbo vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so that fbo leaves XMBC2 its Vds at ss_hot
XMBC2b gn cn fbo vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so that fbo leaves XMBC2 its Vds at ss_hot

* FLOATING SOURCE AND CLASS-AB CONTROL
* abp sits one X-device Vsg and one XMAP Vsg below vdd, which leaves the unit sink of XMRA2 too
* little at ss_cold and 1.71 V. XMAP, XMFP and XMRA2 are therefore wide lvt devices in weak
* inversion, which lifts abp by about 0.15 V there.
XMFP lb abp lt vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ same as XMAP so the branches match
XMFN lt abn lb vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same as XMAN so the branches match
XMAP gn abp gp vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ weak inversion, against XMRA2
XMAN gp abn gn vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ narrow, runs dense against XMRB2

* CLASS-AB BIAS
XMRA1 ra1 ra1 vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ same as XMXP for the translinear loop
XMRA2 abp abp ra1 vdd sky130_fd_pr__pfet_01v8_lvt W=46 L=0.5 nf=1 ad=13.34 as=13.34 pd=92.58 ps=92.58  $ width sets the X quiescent current near 0.18 uA
XMRAS abp bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit, uncascoded for headroom
XMRB1 rb1 rb1 vss vss sky130_fd_pr__nfet_01v8 W=50 L=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ same as XMXN for the translinear loop
XMRB2 abn abn rb1 vss sky130_fd_pr__nfet_01v8 W=0.82 L=2 nf=1 ad=0.2378 as=0.2378 pd=2.22 ps=2.22  $ width sets the X quiescent current near 0.18 uA
XMRBC abn cp rbs vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
XMRBS rbs bp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit

* X CASCODE BIAS
* Each X cascode gate comes from a narrow diode at one unit, so the X device keeps the difference of
* the two gate voltages at any bias current. The diodes run in strong inversion at the full current,
* so that difference still falls with the current (headroom note).
XMCP cpx cpx vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 0.17 V over the X device at peak
XMCPC cpx cn cps vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
XMCPS cps bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
XMCN cnx cnx vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lower than the pfet side, for the low-voltage ZN mirror
XMCNC cnx cp cns vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
XMCNS cns bp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit

* X STAGE
XMXP xpd gp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ W/L for the 0.21 V stack at Y = 1.5 V, 125 um2 for copy matching
XMXPC x cpx xpd vdd sky130_fd_pr__pfet_01v8 W=60 L=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ wide to saturate on 0.1 V, L=2 for low DIBL
XMXN xnd gn vss vss sky130_fd_pr__nfet_01v8 W=50 L=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ W/L for the stack at Y = 0.3 V, 250 um2 for flicker noise at 0.18 uA
XMXNC x cnx xnd vss sky130_fd_pr__nfet_01v8 W=60 L=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ wide to saturate on 0.1 V, long for Z output resistance

* ZP COPIES
XMZPP zppd gp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ copy of XMXP
XMZPPC zp cpx zppd vdd sky130_fd_pr__pfet_01v8 W=60 L=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ copy of XMXPC
XMZPN zpnd gn vss vss sky130_fd_pr__nfet_01v8 W=50 L=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ copy of XMXN
XMZPNC zp cnx zpnd vss sky130_fd_pr__nfet_01v8 W=60 L=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ copy of XMXNC

* ZN COPIES AND MIRRORS
XMZNP znpd gp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ copy of XMXP
XMZNPC mni cpx znpd vdd sky130_fd_pr__pfet_01v8 W=60 L=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ copy of XMXPC
XMMNI mnid mni vss vss sky130_fd_pr__nfet_01v8 W=50 L=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ same as XMXN so it sees the same Vds
XMMNIC mni cnx mnid vss sky130_fd_pr__nfet_01v8 W=60 L=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ same as XMXNC
XMMNO mnod mni vss vss sky130_fd_pr__nfet_01v8 W=50 L=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ matches XMMNI
XMMNOC zn cnx mnod vss sky130_fd_pr__nfet_01v8 W=60 L=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ matches XMMNIC
XMZNN znnd gn vss vss sky130_fd_pr__nfet_01v8 W=50 L=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ copy of XMXN
XMZNNC mpi cnx znnd vss sky130_fd_pr__nfet_01v8 W=60 L=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ copy of XMXNC
XMMPI mpid mpi vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ same as XMXP so it sees the same Vds
XMMPIC mpi cpx mpid vdd sky130_fd_pr__pfet_01v8 W=60 L=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ same as XMXPC
XMMPO mpod mpi vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ matches XMMPI
XMMPOC zn cpx mpod vdd sky130_fd_pr__pfet_01v8 W=60 L=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ matches XMMPIC

* GATE CLAMPS
* A small copy of each X device is compared with one unit. Past roughly ten to thirty times the unit in
* the X device, the detector turns on a follower that holds the X gate off its rail, so that overdrive
* and power-up can not run the copies away.
XMLP dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=1.25 L=2.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ 1/40 of XMXP
XMLPS dp bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit threshold
XMLPF vdd dp gp vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, off in normal use
XMLN dn gn vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 1/20 of XMXN
XMLNS dn bp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit threshold
XMLNF vss dn gn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt because gn sits near one pfet threshold

* COMPENSATION
* Each capacitor is four 20 um plates, because a drawn MIM unit is at most 30 um a side.
XCCP1 x fao sky130_fd_pr__cap_mim_m3_1 W=20 L=20  $ four plates, 3.2 pF into the folding node
XCCP2 x fao sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCCP3 x fao sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCCP4 x fao sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCCN1 x fbo sky130_fd_pr__cap_mim_m3_1 W=20 L=20  $ four plates, 3.2 pF into the folding node
XCCN2 x fbo sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCCN3 x fbo sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCCN4 x fbo sky130_fd_pr__cap_mim_m3_1 W=20 L=20

.ends ccii
