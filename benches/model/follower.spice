Follower and sampling switch parameters for the channel model

.param vcm={vdd/2}

.include benches/sampler.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
IREF iref 0 0.5u
XBIAS vdd vss iref bn bp cn cp vref bias

* FOLLOWER
* Connected as the ADC driver, with the sampler held in track.
Vin in 0 dc {vcm} ac 1
Xdut vdd vss in out fb bn bp cn cp follower
Vprobe out fb 0
Iout 0 out dc 0 ac 0
XSAMPLER vdd vss out hold clk clkb sampler
Vclk clk 0 {vdd}
Vclkb clkb 0 0

* SWITCH ALONE
* 10 mV across a second switch in track gives its resistance at vdd/2.
Vswitch switch 0 {vcm + 0.01}
XSWITCH vdd vss switch switch_hold clk clkb sampler
Vswitch_hold switch_hold 0 {vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(hold) i(vin) i(vswitch_hold)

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

* SWING
let supply = @vdd[dc]
dc vin 0 $&supply 0.005
wrdata follower_dc.txt v(out)
.endc
.end
