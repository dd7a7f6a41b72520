follower headroom: lowest saturation margin as the ADC driver over the swing

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref iref 0 0.5u
Xbias vdd vss iref bn bp cn cp vref bias

* DRIVER WITH ITS SAMPLER HELD IN TRACK
Vin in 0 {vdd/2}
Xdut vdd vss in out fb bn bp cn cp follower
Vprobe out fb 0
.include benches/sampler.spice
Vclk clock 0 {vdd}
Vclkb clockb 0 0
Rclk clock clk 1k
Rclkb clockb clkb 1k
Xsampler vdd vss out hold clk clkb sampler

* THERMAL VOLTAGE
Bthermal thermal 0 V = 8.617333e-5*(temper + 273.15)

* LEFT OUT
* XMP3: PMOS tail, in triode at the top of the swing by design
* XMN3: NMOS tail, off at the bottom of the swing by design
* XMP14: tail switch
* XMP15: tail switch
* XMP16: tail switch
* XMN16: tail switch diode
* XMN13: gate clamp, off
* XMP13: gate clamp, off
* XMN14: lower half of a sink drawn as two devices in series, in triode by design
* XMN15: lower half of a sink drawn as two devices in series, in triode by design
* XMP1, XMP2, XMN1, XMN2: counted while they carry a quarter of the PMOS tail's current
* XMP12, XMN12, XMP8, XMN8: counted while they carry half of their quiescent current

.control
set num_threads=1
op
let half = v(vdd)/2
set half_volts = "$&half"
alter vin dc = $&half
op
let q = abs(@m.xdut.xmp12.msky130_fd_pr__pfet_01v8_lvt[id])
set q_xmp12 = "$&q"
let q = abs(@m.xdut.xmn12.msky130_fd_pr__nfet_01v8[id])
set q_xmn12 = "$&q"
let q = abs(@m.xdut.xmp8.msky130_fd_pr__pfet_01v8_lvt[id])
set q_xmp8 = "$&q"
let q = abs(@m.xdut.xmn8.msky130_fd_pr__nfet_01v8[id])
set q_xmn8 = "$&q"

foreach shift -0.5 0 0.5
  let level = $half_volts + $shift
  alter vin dc = $&level
  op
  let thermal4 = 4*v(thermal)
  let driver = 1e6
  set driver_device = none

  let tail = abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[id])
  let on = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
  if on ge 0.25*tail
    let vds = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < driver
      let driver = mg
      set driver_device = xdut.XMP1
    end
  end
  let on = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
  if on ge 0.25*tail
    let vds = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < driver
      let driver = mg
      set driver_device = xdut.XMP2
    end
  end
  let on = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id])
  if on ge 0.25*tail
    let vds = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < driver
      let driver = mg
      set driver_device = xdut.XMN1
    end
  end
  let on = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[id])
  if on ge 0.25*tail
    let vds = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < driver
      let driver = mg
      set driver_device = xdut.XMN2
    end
  end
  let vds = abs(@m.xdut.xmp4.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMP4
  end
  let vds = abs(@m.xdut.xmp5.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmp5.msky130_fd_pr__pfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMP5
  end
  let vds = abs(@m.xdut.xmp6.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmp6.msky130_fd_pr__pfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMP6
  end
  let vds = abs(@m.xdut.xmp7.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmp7.msky130_fd_pr__pfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMP7
  end
  let vds = abs(@m.xdut.xmn4.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmn4.msky130_fd_pr__nfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMN4
  end
  let vds = abs(@m.xdut.xmn5.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmn5.msky130_fd_pr__nfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMN5
  end
  let vds = abs(@m.xdut.xmn6.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmn6.msky130_fd_pr__nfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMN6
  end
  let vds = abs(@m.xdut.xmn7.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmn7.msky130_fd_pr__nfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMN7
  end
  let on = abs(@m.xdut.xmp8.msky130_fd_pr__pfet_01v8_lvt[id])
  if on ge 0.5*$q_xmp8
    let vds = abs(@m.xdut.xmp8.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat = abs(@m.xdut.xmp8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < driver
      let driver = mg
      set driver_device = xdut.XMP8
    end
  end
  let on = abs(@m.xdut.xmn8.msky130_fd_pr__nfet_01v8[id])
  if on ge 0.5*$q_xmn8
    let vds = abs(@m.xdut.xmn8.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmn8.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < driver
      let driver = mg
      set driver_device = xdut.XMN8
    end
  end
  let vds = abs(@m.xdut.xmp9.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat = abs(@m.xdut.xmp9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMP9
  end
  let vds = abs(@m.xdut.xmp10.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat = abs(@m.xdut.xmp10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMP10
  end
  let vds = abs(@m.xdut.xmn9.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmn9.msky130_fd_pr__nfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMN9
  end
  let vds = abs(@m.xdut.xmn10.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmn10.msky130_fd_pr__nfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMN10
  end
  let vds = abs(@m.xdut.xmn11.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmn11.msky130_fd_pr__nfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMN11
  end
  let vds = abs(@m.xdut.xmp11.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmp11.msky130_fd_pr__pfet_01v8[vdsat])
  let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
  let mg = 1000*(vds - need)
  if mg < driver
    let driver = mg
    set driver_device = xdut.XMP11
  end
  let on = abs(@m.xdut.xmp12.msky130_fd_pr__pfet_01v8_lvt[id])
  if on ge 0.5*$q_xmp12
    let vds = abs(@m.xdut.xmp12.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat = abs(@m.xdut.xmp12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < driver
      let driver = mg
      set driver_device = xdut.XMP12
    end
  end
  let on = abs(@m.xdut.xmn12.msky130_fd_pr__nfet_01v8[id])
  if on ge 0.5*$q_xmn12
    let vds = abs(@m.xdut.xmn12.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmn12.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < driver
      let driver = mg
      set driver_device = xdut.XMN12
    end
  end

  if $shift lt 0
    echo "margin_mv_low = $&driver"
  end
  if $shift = 0
    echo "margin_mv_mid = $&driver"
  end
  if $shift gt 0
    echo "margin_mv_high = $&driver"
  end
  echo "lowest, $shift: $driver_device"
end
.endc
.end
