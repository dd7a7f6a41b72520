ccii X follower loop gain by Tian's two injections, channel load

.param vcm={vdd/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}

* BIAS
IREF iref 0 0.5u
XBIAS vdd vss iref bn bp cn cp vref bias

* CONVEYOR WITH PROBE AT THE X JOIN
Vy y 0 0.9
Xdut vdd vss y x xs zp zn bn bp cn cp ccii
Vprobe xs x dc 0 ac 0
Iprobe 0 xs dc 0 ac 0
XR0 x cm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.5

* Z LOADS
XCzp zp vss sky130_fd_pr__cap_mim_m3_1 W=193.6 L=193.6
XRzp zp cm vss sky130_fd_pr__res_xhigh_po_0p35 L=40.7
XCzn zn vss sky130_fd_pr__cap_mim_m3_1 W=193.6 L=193.6
XRzn zn cm vss sky130_fd_pr__res_xhigh_po_0p35 L=40.7

* NEXT CONVEYOR ON ZP
Xnext vdd vss zp xn xn cm cm bn bp cn cp ccii
XRn xn cm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.5

.control
set num_threads=1
save v(xs) i(vprobe)
let pm_deg = 180
let gm_db = 100
let ugf_low_mhz = 1e9
let ugf_high_mhz = 0
foreach level 0.4 0.9 1.4
  alter vy dc = $level
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 10 100meg
  set first = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 100meg
  let volt_a = {$first}.v(xs)
  let curr_a = {$first}.vprobe#branch
  let volt_b = v(xs)
  let curr_b = i(vprobe)
  let gain = -1/(1 - 1/(2*(curr_a*volt_b - volt_a*curr_b) + volt_a + curr_b))
  let gain_mag = mag(gain)
  let gain_phase = 180/pi*cph(gain)
  meas ac ugf when gain_mag=1 fall=1
  meas ac phase find gain_phase at=ugf
  let pm = 180 + phase
  let gain_db = db(gain_mag)
  meas ac f180 when gain_phase=-180 cross=1
  meas ac gain_180 find gain_db at=f180
  let gm = -gain_180
  let dc_gain_db = db(gain_mag[0])
  echo level $level
  print ugf pm gm dc_gain_db
  if pm < pm_deg
    let const.pm_deg = pm
  end
  if gm < gm_db
    let const.gm_db = gm
  end
  if ugf/1e6 < ugf_low_mhz
    let const.ugf_low_mhz = ugf/1e6
  end
  if ugf/1e6 > ugf_high_mhz
    let const.ugf_high_mhz = ugf/1e6
  end
end
print pm_deg gm_db ugf_low_mhz ugf_high_mhz
.endc
.end
