ccii quiescent X current and Z output resistance

.param vcm={vdd/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}

* BIAS
IREF iref 0 0.5u
XBIAS vdd vss iref bn bp cn cp vref bias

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
