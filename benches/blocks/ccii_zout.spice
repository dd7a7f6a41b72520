ccii quiescent X current and Z output resistance

.param vcm={vdd/2}
.param iu=0.25u

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}

* BIAS STAND-IN
* Cascoded unit diodes with their drains held at the contract's compliance voltages, in place of the bias block
Ibn vdd bn {iu}
XDbnc bn cn bnd vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDbn bnd bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vcns cns 0 0.35
Icn vdd cn {iu}
XDcn cn cn cns vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibp bp 0 {iu}
XDbpc bp cp bpd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbp bpd bp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcps cps 0 {vdd-0.45}
Icp cp 0 {iu}
XDcp cp cp cps vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONVEYOR
Vy y 0 {vcm}
Xdut vdd vss y x x zp zn bn bp cn cp ccii
XR0 x cm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.5
Vzp zp 0 {vcm}
Vzn zn 0 {vcm}

.control
set num_threads=1
save i(vzp) i(vzn)
let rzp = 0
let rzn = 0
let rz_min_mohm = 1e9
op
let iq_p_na = 1e9 * @m.xdut.xmxp.msky130_fd_pr__pfet_01v8[id]
let iq_n_na = 1e9 * @m.xdut.xmxn.msky130_fd_pr__nfet_01v8[id]
print iq_p_na iq_n_na

foreach level 0.4 0.9 1.4
  alter vy dc = $level
  dc vzp 0.5 1.3 0.8
  let rz = -1e-6 * 0.8 / (i(vzp)[1] - i(vzp)[0])
  let const.rzp = rz
  dc vzn 0.5 1.3 0.8
  let rz = -1e-6 * 0.8 / (i(vzn)[1] - i(vzn)[0])
  let const.rzn = rz
  echo level $level
  print rzp rzn
  if rzp < rz_min_mohm
    let const.rz_min_mohm = rzp
  end
  if rzn < rz_min_mohm
    let const.rz_min_mohm = rzn
  end
end
print rz_min_mohm
.endc
.end
