.subckt follower vdd vss in out fb bn bp cn cp

* PMOS INPUT PAIR
* The pair is lvt so that it still conducts up to about 1.0 V at ss_cold and 1.71 V, above the level where
* the NMOS pair comes on. Its bulk is tied to its sources to remove the body effect from that range.
XMP1 fnr in tp tp sky130_fd_pr__pfet_01v8_lvt W=40 L=5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 200 um^2 for offset and flicker, wide for gm/I
XMP2 fnl fb tp tp sky130_fd_pr__pfet_01v8_lvt W=40 L=5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 200 um^2 for offset and flicker, wide for gm/I
XMP3 tp bp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four units of tail, uncascoded for headroom

* TAIL CURRENT SWITCH
* These turn on as tp nears vdd - 0.25 V, where the PMOS pair runs out of headroom. A third of the tail
* goes to each fold node, which holds the summing branches and so the output quiescent current, and a
* third is mirrored into the NMOS tail. Only one pair works at a time, so gm stays flat across the range.
* The three split the tail, so their mismatch is the NMOS pair's own offset, and the hand-over sits
* inside the signal swing. They are large and equal to hold that step near the pairs' own offset.
XMP14 fnl cp tp vdd sky130_fd_pr__pfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 128 um^2 for matching, W/L of 2 sets the switch point
XMP15 fnr cp tp vdd sky130_fd_pr__pfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches XMP14
XMP16 sw cp tp vdd sky130_fd_pr__pfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches XMP14
XMN16 sw sw vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit mirror input

* NMOS INPUT PAIR
XMN1 fpr in tn vss sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 200 um^2 for offset and flicker
XMN2 fpl fb tn vss sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 200 um^2 for offset and flicker
XMN3 tn sw vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gain of two matches the pair's gm to the PMOS pair

* SUMMING STAGE
XMP4 fpl ml vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for flicker, short enough for the mirror pole
XMP5 fpr ml vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for flicker, short enough for the mirror pole
XMP6 ml cp fpl vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cp cascode, up to 0.6 uA
XMP7 ga cp fpr vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cp cascode, up to 0.6 uA
XMN4 ml cn fnl vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cn cascode, 0.3 uA
XMN5 gb cn fnr vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cn cascode, 0.3 uA
* Each sink is two long devices in series on bn. They carry the whole PMOS tail as well as the branch,
* so they are made large to keep their noise below that of the input pair. The model bins stop at L = 20 um.
XMN6 fnl bn snl vss sky130_fd_pr__nfet_01v8 W=12 L=16 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; upper half of the left sink, 0.6 uA
XMN14 snl bn vss vss sky130_fd_pr__nfet_01v8 W=12 L=16 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; lower half of the left sink
XMN7 fnr bn snr vss sky130_fd_pr__nfet_01v8 W=12 L=16 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; upper half of the right sink, 0.6 uA
XMN15 snr bn vss vss sky130_fd_pr__nfet_01v8 W=12 L=16 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; lower half of the right sink

* FLOATING CLASS-AB CONTROL
XMP8 gb pg ga vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, its gate sits two lvt drops below vdd
XMN8 ga ng gb vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as XMN11

* CLASS-AB BIAS
XMP9 pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sets about 1 uA in XMP12
XMP10 pg pg pa vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as XMP8
XMN9 pg bn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 65 nA, the chain only sets a voltage
XMN10 na na vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=1 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; sets about 1 uA in XMN12
XMN11 ng ng na vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as XMN8
XMP11 ng bp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 80 nA, the chain only sets a voltage

* GATE CLAMPS
* Each clamp stays off at rest and catches its output gate about 0.65 V past its quiescent level,
* so that power-up or overdrive can not leave an output device fully on.
XMN13 vdd pa ga vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lvt to clamp despite its body effect
XMP13 vss na gb gb sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lvt, own well on gb

* OUTPUT STAGE
XMP12 out ga vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt for headroom at 1.71 V, narrow to leave XMP7 room at ff and 70 C
XMN12 out gb vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; weak inversion at 1 uA for gm

* COMPENSATION
* The resistors are res_high_po because the res_xhigh_po model overflowed in the operating point of a
* mismatch sample.
XCP zp ga sky130_fd_pr__cap_mim_m3_1 W=27 L=27 ; about 1.45 pF, 62 degrees at ss, 70 C, low R and C
XCN zn gb sky130_fd_pr__cap_mim_m3_1 W=27 L=27 ; about 1.45 pF
XRP out zp vss sky130_fd_pr__res_high_po_0p35 L=132 ; about 130 kOhm, puts the Miller zero in the left half plane
XRN out zn vss sky130_fd_pr__res_high_po_0p35 L=132 ; about 130 kOhm, puts the Miller zero in the left half plane

* ESTIMATED WIRE LOADS
CWA ga vss 3f
CWB gb vss 3f
CWM ml vss 2f
CWP fpr vss 2f
CWN fnr vss 2f
CWS sw vss 2f
CWO out vss 5f
.ends
