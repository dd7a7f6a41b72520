follower as the vcm buffer
* SUPPLY AND BIAS STAND-IN
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibn vdd bn 0.25u
XBN bn bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Icn vdd cn 0.25u
XCN cn cn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ibp bp vss 0.25u
XBP bp bp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Icp cp vss 0.25u
XCP cp cp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


* REFERENCE
* The bias divider is modelled by its Thevenin equivalent, vdd/2 behind 1 MOhm with 10 pF.
Vref vsrc 0 dc {vdd/2} ac 0
Rref vsrc in 1meg
Cref in 0 10p

* DEVICE UNDER TEST
Vfol vfol 0 {vdd}
Xdut vfol vss in out fb bn bp cn cp follower
Vprobe fb out dc 0 ac 0
Iprobe 0 fb dc 0 ac 0

* LOAD
* The filter resistors return to vcm, about 100 kOhm in parallel, from nodes that sit at vcm.
Vret ret 0 dc {vdd/2}
Rret out ret 100k
Cload out 0 0.1p
Iload 0 out dc 0 ac 0

.control
set num_threads=1
save fb out i(Vprobe)

* output impedance, loop closed
alter Iload ac=1
ac dec 20 10 10meg
meas ac z1k find vm(out) at=1k
meas ac z15k find vm(out) at=15k
echo "vcm_zout_ohm_1k = $&z1k"
echo "vcm_zout_ohm_15k = $&z15k"
alter Iload ac=0

* loop gain against the capacitance on vcm
let pmmin = 180
foreach cap 0.1p 2p 10p 30p 100p
  alter Cload $cap
  alter Iprobe ac=0
  alter Vprobe ac=1
  ac dec 40 10 100meg
  set first = $curplot
  alter Iprobe ac=1
  alter Vprobe ac=0
  ac dec 40 10 100meg
  let loop = -1/(1-1/(2*({$first}.i(vprobe)*v(fb)-{$first}.v(fb)*i(vprobe))+{$first}.v(fb)+i(vprobe)))
  let loopdb = db(loop)
  let loopdeg = 180/pi*cph(loop)
  meas ac ugf when loopdb=0 fall=1
  meas ac phase find loopdeg at=ugf
  let pm = 180 + phase
  let ugfk = ugf/1000
  echo "vcm_pm_{$cap} = $&pm"
  echo "vcm_ugf_khz_{$cap} = $&ugfk"
end
.endc
.end
