Follower and sampling switch parameters for the channel model

.param vcm={vdd/2}
.csparam stair_step=10m
.csparam stair_time=50u
.param stair_step=10m
.param stair_time=50u

.include benches/sampler.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
IREF iref 0 0.5u
XBIAS vdd vss iref bn bp cn cp vref bias

* FOLLOWER
* Connected as the ADC driver, with the sampler held in track. The input is vcm plus the small
* signal of Vin plus the staircase of BSTAIR, which stays at zero until Vsweep is set to one.
Vin in ins dc {vcm} ac 1
BSTAIR ins 0 V = v(sweep) * (min({vdd}, {stair_step} * (floor(time / {stair_time})
+ + min(1, (time - {stair_time} * floor(time / {stair_time})) / 2u))) - {vcm})
Vsweep sweep 0 0
Xdut vdd vss in out fb bn bp cn cp follower
Vprobe out fb 0
Iout 0 out dc 0 ac 0
XSAMPLER vdd vss out hold clk clkb sampler
Vclk clk 0 {vdd}
Vclkb clkb 0 0
* VCORNER carries nothing and only puts breakpoints on the corners of each step.
VCORNER corner 0 PULSE(0 1 0 2u 2u {stair_time - 4u} {stair_time})

* SWITCH ALONE
* 10 mV across a second switch in track gives its resistance at vdd/2.
Vswitch switch 0 {vcm + 0.01}
XSWITCH vdd vss switch switch_hold clk clkb sampler
Vswitch_hold switch_hold 0 {vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(hold) i(vin) i(vswitch_hold) @m.xdut.xmn3.msky130_fd_pr__nfet_01v8[id]

* SWITCH RESISTANCE
op
let switch_ron = 0.01 / i(vswitch_hold)
print switch_ron

* GAIN AND INPUT CAPACITANCE
ac dec 10 100 20k
wrdata follower_in.txt v(out) v(hold) i(vin)

* OUTPUT RESISTANCE
alter @vin[acmag] = 0
alter @iout[acmag] = 1
ac dec 10 100 20k
wrdata follower_out.txt v(out) v(hold)

* SWING AND ERROR ACROSS IT
* The input climbs from 0 V to the supply in a staircase, read at the end of each step, as in the
* conveyor deck. The NMOS pair's tail current shows where the input pairs hand over.
alter @iout[acmag] = 0
alter vsweep dc = 1
let supply = @vdd[dc]
let stop = ceil(supply / stair_step - 1e-6) * stair_time
tran $&stair_time $&stop 0 10u
linearize v(in) v(out) @m.xdut.xmn3.msky130_fd_pr__nfet_01v8[id]
let tail_n = @m.xdut.xmn3.msky130_fd_pr__nfet_01v8[id]
wrdata follower_dc.txt v(in) v(out) tail_n

.endc
.end
