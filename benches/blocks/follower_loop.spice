follower loop gain with the sampler load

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

* DEVICE UNDER TEST
* Tian probe: the voltage source sits between fb and out, the current source injects into fb.
Vin in 0 dc 0.9
Xdut vdd vss in out fb bn bp cn cp follower
Vprobe fb out dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

* SAMPLER, SWITCH HELD ON OR OFF
Voff off 0 dc 0
Bclk clk 0 v = {vdd}*(1-v(off))
Bclkb clkb 0 v = {vdd}*v(off)
Rclk clk gn 1k
Rclkb clkb gp 1k
.include benches/sampler.spice
Xsampler vdd vss out hold gn gp sampler

.control
set num_threads=1
save fb out i(Vprobe)
let pmmin = 180
let gmmin = 200
foreach sw 1 0
  set switch = on
  if $sw = 0
    set switch = off
    alter Voff dc=1
  end
  foreach level 400m 900m 1400m
    alter Vin dc=$level

    * voltage injection
    alter Iprobe ac=0
    alter Vprobe ac=1
    ac dec 40 10 100meg
    set first = $curplot

    * current injection
    alter Iprobe ac=1
    alter Vprobe ac=0
    ac dec 40 10 100meg
    let loop = -1/(1-1/(2*({$first}.i(vprobe)*v(fb)-{$first}.v(fb)*i(vprobe))+{$first}.v(fb)+i(vprobe)))
    let loopdb = db(loop)
    let loopdeg = 180/pi*cph(loop)
    meas ac ugf when loopdb=0 fall=1
    meas ac phase find loopdeg at=ugf
    meas ac dcgain find loopdb at=10
    let pm = 180 + phase

    * gain margin: the highest loop gain wherever the phase is past -180 degrees
    let past = loopdeg lt -180
    let gm = -vecmax(loopdb*past - 200*(1 - past))
    let ugfk = ugf/1000
    echo "pm_{$switch}_{$level} = $&pm"
    echo "ugf_khz_{$switch}_{$level} = $&ugfk"
    echo "dcgain_db_{$switch}_{$level} = $&dcgain"
    echo "gm_db_{$switch}_{$level} = $&gm"
    if gm < gmmin
      let gmmin = gm
    end
    if pm < pmmin
      let pmmin = pm
    end
  end
end
echo "follower_pm_deg = $&pmmin"
echo "follower_gm_db = $&gmmin"
.endc
.end
