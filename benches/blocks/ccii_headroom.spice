ccii headroom: X quiescent current and the lowest saturation margin at two bias currents

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd/2}
Iref iref 0 0.5u
Xbias vdd vss iref bn bp cn cp vref bias

* CONVEYOR AND R0
* R0 is a string of a 1x and a 9x segment. The 9x segment is shorted at full current and used
* at a tenth of it, as the resistors of the 500 Hz mode are. The string is res_high_po, because
* a res_xhigh_po string of this length led the DC solver to its false solution near -2.5 kV.
Vy y 0 0.9
Xdut vdd vss y x x zp zn bn bp cn cp ccii
Vix x r0a 0
XR0A r0a r0b vss sky130_fd_pr__res_high_po_0p35 L=447
XR0B r0b cm vss sky130_fd_pr__res_high_po_0p35 L=4026
Rshort r0b cm 1m
Vzp zp cm 0
Vzn zn cm 0

* THERMAL VOLTAGE
Bthermal thermal 0 V = 8.617333e-5*(temper + 273.15)

* LEFT OUT
* XMLP: gate clamp detector, its sink in triode until overdrive
* XMLPS: gate clamp detector sink, in triode until overdrive
* XMLPF: gate clamp follower, off until overdrive
* XMLN: gate clamp detector, its source in triode until overdrive
* XMLNS: gate clamp detector source, in triode until overdrive
* XMLNF: gate clamp follower, off until overdrive
* XNST1: start-up diode, reverse-biased once running
* XMNT, XMPT: input-pair tails, out of saturation at the hand-over by design
* XMN1, XMN2, XMP1, XMP2: counted only where their tail carries 90 % of its current at vdd/2
* X devices, copies, mirrors, their cascodes and the floating source: counted while they
* carry at least half of their quiescent current

.control
set num_threads=1

foreach level 1 0.1
  if $level = 1
    alter iref dc = 0.5u
    alter rshort = 1m
  else
    alter iref dc = 0.05u
    alter rshort = 1e15
  end

  * QUIESCENT REFERENCE
  op
  let half = v(cm)
  alter vy dc = $&half
  op
  let thermal4 = 4*v(thermal)
  let q = abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[id])
  set q_xmxp = "$&q"
  let q = abs(@m.xdut.xmxpc.msky130_fd_pr__pfet_01v8[id])
  set q_xmxpc = "$&q"
  let q = abs(@m.xdut.xmzpp.msky130_fd_pr__pfet_01v8[id])
  set q_xmzpp = "$&q"
  let q = abs(@m.xdut.xmzppc.msky130_fd_pr__pfet_01v8[id])
  set q_xmzppc = "$&q"
  let q = abs(@m.xdut.xmznp.msky130_fd_pr__pfet_01v8[id])
  set q_xmznp = "$&q"
  let q = abs(@m.xdut.xmznpc.msky130_fd_pr__pfet_01v8[id])
  set q_xmznpc = "$&q"
  let q = abs(@m.xdut.xmmni.msky130_fd_pr__nfet_01v8[id])
  set q_xmmni = "$&q"
  let q = abs(@m.xdut.xmmnic.msky130_fd_pr__nfet_01v8[id])
  set q_xmmnic = "$&q"
  let q = abs(@m.xdut.xmmno.msky130_fd_pr__nfet_01v8[id])
  set q_xmmno = "$&q"
  let q = abs(@m.xdut.xmmnoc.msky130_fd_pr__nfet_01v8[id])
  set q_xmmnoc = "$&q"
  let q = abs(@m.xdut.xmxn.msky130_fd_pr__nfet_01v8[id])
  set q_xmxn = "$&q"
  let q = abs(@m.xdut.xmxnc.msky130_fd_pr__nfet_01v8[id])
  set q_xmxnc = "$&q"
  let q = abs(@m.xdut.xmzpn.msky130_fd_pr__nfet_01v8[id])
  set q_xmzpn = "$&q"
  let q = abs(@m.xdut.xmzpnc.msky130_fd_pr__nfet_01v8[id])
  set q_xmzpnc = "$&q"
  let q = abs(@m.xdut.xmznn.msky130_fd_pr__nfet_01v8[id])
  set q_xmznn = "$&q"
  let q = abs(@m.xdut.xmznnc.msky130_fd_pr__nfet_01v8[id])
  set q_xmznnc = "$&q"
  let q = abs(@m.xdut.xmmpi.msky130_fd_pr__pfet_01v8[id])
  set q_xmmpi = "$&q"
  let q = abs(@m.xdut.xmmpic.msky130_fd_pr__pfet_01v8[id])
  set q_xmmpic = "$&q"
  let q = abs(@m.xdut.xmmpo.msky130_fd_pr__pfet_01v8[id])
  set q_xmmpo = "$&q"
  let q = abs(@m.xdut.xmmpoc.msky130_fd_pr__pfet_01v8[id])
  set q_xmmpoc = "$&q"
  let q = abs(@m.xdut.xmap.msky130_fd_pr__pfet_01v8_lvt[id])
  set q_xmap = "$&q"
  let q = abs(@m.xdut.xman.msky130_fd_pr__nfet_01v8[id])
  set q_xman = "$&q"
  let q = abs(@m.xdut.xmfp.msky130_fd_pr__pfet_01v8_lvt[id])
  set q_xmfp = "$&q"
  let q = abs(@m.xdut.xmfn.msky130_fd_pr__nfet_01v8[id])
  set q_xmfn = "$&q"
  let q = abs(@m.xdut.xmnt.msky130_fd_pr__nfet_01v8[id])
  set q_xmnt = "$&q"
  let q = abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[id])
  set q_xmpt = "$&q"
  let ixq_na = 1e9*abs(@m.xdut.xmxn.msky130_fd_pr__nfet_01v8[id])
  let ixqp_na = 1e9*abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[id])
  if $level = 1
    echo "ixq_na_full = $&ixq_na"
    echo "ixqp_na_full = $&ixqp_na"
  else
    echo "ixq_na_tenth = $&ixq_na"
    echo "ixqp_na_tenth = $&ixqp_na"
  end

  foreach level_y 0.3 0.9 1.5
    alter vy dc = $level_y
    op
    let thermal4 = 4*v(thermal)
    let conveyor = 1e6
    let biasing = 1e6
    set conveyor_device = none
    set biasing_device = none

    let tail = abs(@m.xdut.xmnt.msky130_fd_pr__nfet_01v8[id])
    if tail ge 0.9*$q_xmnt
      let vds = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMN1
      end
    end
    let tail = abs(@m.xdut.xmnt.msky130_fd_pr__nfet_01v8[id])
    if tail ge 0.9*$q_xmnt
      let vds = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMN2
      end
    end
    let tail = abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[id])
    if tail ge 0.9*$q_xmpt
      let vds = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds])
      let vdsat = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMP1
      end
    end
    let tail = abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[id])
    if tail ge 0.9*$q_xmpt
      let vds = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds])
      let vdsat = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMP2
      end
    end
    let vds = abs(@m.xdut.xmtd.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmtd.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMTD
    end
    let vds = abs(@m.xdut.xmtdc.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmtdc.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMTDC
    end
    let vds = abs(@m.xdut.xmtds.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmtds.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMTDS
    end
    let vds = abs(@m.xdut.xmt1a.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmt1a.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMT1a
    end
    let vds = abs(@m.xdut.xmt1b.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmt1b.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMT1b
    end
    let vds = abs(@m.xdut.xmt2a.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmt2a.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMT2a
    end
    let vds = abs(@m.xdut.xmt2b.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmt2b.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMT2b
    end
    let vds = abs(@m.xdut.xmtc1a.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmtc1a.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMTC1a
    end
    let vds = abs(@m.xdut.xmtc1b.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmtc1b.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMTC1b
    end
    let vds = abs(@m.xdut.xmtc2a.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmtc2a.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMTC2a
    end
    let vds = abs(@m.xdut.xmtc2b.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmtc2b.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMTC2b
    end
    let vds = abs(@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMB1
    end
    let vds = abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMB2
    end
    let vds = abs(@m.xdut.xmbc1a.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmbc1a.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMBC1a
    end
    let vds = abs(@m.xdut.xmbc1b.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmbc1b.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMBC1b
    end
    let vds = abs(@m.xdut.xmbc2a.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmbc2a.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMBC2a
    end
    let vds = abs(@m.xdut.xmbc2b.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmbc2b.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMBC2b
    end
    let on = abs(@m.xdut.xmfp.msky130_fd_pr__pfet_01v8_lvt[id])
    if on ge 0.5*$q_xmfp
      let vds = abs(@m.xdut.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds])
      let vdsat = abs(@m.xdut.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMFP
      end
    end
    let on = abs(@m.xdut.xmfn.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xmfn
      let vds = abs(@m.xdut.xmfn.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmfn.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMFN
      end
    end
    let on = abs(@m.xdut.xmap.msky130_fd_pr__pfet_01v8_lvt[id])
    if on ge 0.5*$q_xmap
      let vds = abs(@m.xdut.xmap.msky130_fd_pr__pfet_01v8_lvt[vds])
      let vdsat = abs(@m.xdut.xmap.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMAP
      end
    end
    let on = abs(@m.xdut.xman.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xman
      let vds = abs(@m.xdut.xman.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xman.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMAN
      end
    end
    let vds = abs(@m.xdut.xmra1.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmra1.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMRA1
    end
    let vds = abs(@m.xdut.xmra2.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat = abs(@m.xdut.xmra2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMRA2
    end
    let vds = abs(@m.xdut.xmras.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmras.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMRAS
    end
    let vds = abs(@m.xdut.xmrb1.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmrb1.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMRB1
    end
    let vds = abs(@m.xdut.xmrb2.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmrb2.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMRB2
    end
    let vds = abs(@m.xdut.xmrbc.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmrbc.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMRBC
    end
    let vds = abs(@m.xdut.xmrbs.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmrbs.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMRBS
    end
    let vds = abs(@m.xdut.xmcp.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmcp.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMCP
    end
    let vds = abs(@m.xdut.xmcpc.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmcpc.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMCPC
    end
    let vds = abs(@m.xdut.xmcps.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmcps.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMCPS
    end
    let vds = abs(@m.xdut.xmcn.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmcn.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMCN
    end
    let vds = abs(@m.xdut.xmcnc.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmcnc.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMCNC
    end
    let vds = abs(@m.xdut.xmcns.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.xmcns.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < conveyor
      let conveyor = mg
      set conveyor_device = xdut.XMCNS
    end
    let on = abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[id])
    if on ge 0.5*$q_xmxp
      let vds = abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMXP
      end
    end
    let on = abs(@m.xdut.xmxpc.msky130_fd_pr__pfet_01v8[id])
    if on ge 0.5*$q_xmxpc
      let vds = abs(@m.xdut.xmxpc.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmxpc.msky130_fd_pr__pfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMXPC
      end
    end
    let on = abs(@m.xdut.xmxn.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xmxn
      let vds = abs(@m.xdut.xmxn.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmxn.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMXN
      end
    end
    let on = abs(@m.xdut.xmxnc.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xmxnc
      let vds = abs(@m.xdut.xmxnc.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmxnc.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMXNC
      end
    end
    let on = abs(@m.xdut.xmzpp.msky130_fd_pr__pfet_01v8[id])
    if on ge 0.5*$q_xmzpp
      let vds = abs(@m.xdut.xmzpp.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmzpp.msky130_fd_pr__pfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMZPP
      end
    end
    let on = abs(@m.xdut.xmzppc.msky130_fd_pr__pfet_01v8[id])
    if on ge 0.5*$q_xmzppc
      let vds = abs(@m.xdut.xmzppc.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmzppc.msky130_fd_pr__pfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMZPPC
      end
    end
    let on = abs(@m.xdut.xmzpn.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xmzpn
      let vds = abs(@m.xdut.xmzpn.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmzpn.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMZPN
      end
    end
    let on = abs(@m.xdut.xmzpnc.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xmzpnc
      let vds = abs(@m.xdut.xmzpnc.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmzpnc.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMZPNC
      end
    end
    let on = abs(@m.xdut.xmznp.msky130_fd_pr__pfet_01v8[id])
    if on ge 0.5*$q_xmznp
      let vds = abs(@m.xdut.xmznp.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmznp.msky130_fd_pr__pfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMZNP
      end
    end
    let on = abs(@m.xdut.xmznpc.msky130_fd_pr__pfet_01v8[id])
    if on ge 0.5*$q_xmznpc
      let vds = abs(@m.xdut.xmznpc.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmznpc.msky130_fd_pr__pfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMZNPC
      end
    end
    let on = abs(@m.xdut.xmmni.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xmmni
      let vds = abs(@m.xdut.xmmni.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmmni.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMMNI
      end
    end
    let on = abs(@m.xdut.xmmnic.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xmmnic
      let vds = abs(@m.xdut.xmmnic.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmmnic.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMMNIC
      end
    end
    let on = abs(@m.xdut.xmmno.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xmmno
      let vds = abs(@m.xdut.xmmno.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmmno.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMMNO
      end
    end
    let on = abs(@m.xdut.xmmnoc.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xmmnoc
      let vds = abs(@m.xdut.xmmnoc.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmmnoc.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMMNOC
      end
    end
    let on = abs(@m.xdut.xmznn.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xmznn
      let vds = abs(@m.xdut.xmznn.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmznn.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMZNN
      end
    end
    let on = abs(@m.xdut.xmznnc.msky130_fd_pr__nfet_01v8[id])
    if on ge 0.5*$q_xmznnc
      let vds = abs(@m.xdut.xmznnc.msky130_fd_pr__nfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmznnc.msky130_fd_pr__nfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMZNNC
      end
    end
    let on = abs(@m.xdut.xmmpi.msky130_fd_pr__pfet_01v8[id])
    if on ge 0.5*$q_xmmpi
      let vds = abs(@m.xdut.xmmpi.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmmpi.msky130_fd_pr__pfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMMPI
      end
    end
    let on = abs(@m.xdut.xmmpic.msky130_fd_pr__pfet_01v8[id])
    if on ge 0.5*$q_xmmpic
      let vds = abs(@m.xdut.xmmpic.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmmpic.msky130_fd_pr__pfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMMPIC
      end
    end
    let on = abs(@m.xdut.xmmpo.msky130_fd_pr__pfet_01v8[id])
    if on ge 0.5*$q_xmmpo
      let vds = abs(@m.xdut.xmmpo.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmmpo.msky130_fd_pr__pfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMMPO
      end
    end
    let on = abs(@m.xdut.xmmpoc.msky130_fd_pr__pfet_01v8[id])
    if on ge 0.5*$q_xmmpoc
      let vds = abs(@m.xdut.xmmpoc.msky130_fd_pr__pfet_01v8[vds])
      let vdsat = abs(@m.xdut.xmmpoc.msky130_fd_pr__pfet_01v8[vdsat])
      let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
      let mg = 1000*(vds - need)
      if mg < conveyor
        let conveyor = mg
        set conveyor_device = xdut.XMMPOC
      end
    end
    let vds = abs(@m.xbias.xpr1.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xbias.xpr1.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XPR1
    end
    let vds = abs(@m.xbias.xpr2.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xbias.xpr2.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XPR2
    end
    let vds = abs(@m.xbias.xpc1.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xbias.xpc1.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XPC1
    end
    let vds = abs(@m.xbias.xpc2.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xbias.xpc2.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XPC2
    end
    let vds = abs(@m.xbias.xpf1.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xbias.xpf1.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XPF1
    end
    let vds = abs(@m.xbias.xpf2.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xbias.xpf2.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XPF2
    end
    let vds = abs(@m.xbias.xnc1.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xbias.xnc1.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XNC1
    end
    let vds = abs(@m.xbias.xnr1.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xbias.xnr1.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XNR1
    end
    let vds = abs(@m.xbias.xpf3.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xbias.xpf3.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XPF3
    end
    let vds = abs(@m.xbias.xpf4.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xbias.xpf4.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XPF4
    end
    let vds = abs(@m.xbias.xng1.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xbias.xng1.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XNG1
    end
    let vds = abs(@m.xbias.xpg1.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xbias.xpg1.msky130_fd_pr__pfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XPG1
    end
    let vds = abs(@m.xbias.xns1.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xbias.xns1.msky130_fd_pr__nfet_01v8[vdsat])
    let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4
    let mg = 1000*(vds - need)
    if mg < biasing
      let biasing = mg
      set biasing_device = xbias.XNS1
    end

    set tag = none
    if $level = 1
      if $level_y = 0.3
        set tag = full_y03
      end
    end
    if $level = 1
      if $level_y = 0.9
        set tag = full_y09
      end
    end
    if $level = 1
      if $level_y = 1.5
        set tag = full_y15
      end
    end
    if $level = 0.1
      if $level_y = 0.3
        set tag = tenth_y03
      end
    end
    if $level = 0.1
      if $level_y = 0.9
        set tag = tenth_y09
      end
    end
    if $level = 0.1
      if $level_y = 1.5
        set tag = tenth_y15
      end
    end
    echo "margin_mv_$tag = $&conveyor"
    echo "bias_margin_mv_$tag = $&biasing"
    echo "lowest, $tag: $conveyor_device, $biasing_device"
  end
end
.endc
.end
