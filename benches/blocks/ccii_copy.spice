ccii copy errors of the Z outputs at the class-AB extremes

.param vcm={vdd/2}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
IREF iref 0 0.5u
XBIAS vdd vss iref bn bp cn cp vref bias

* CONVEYOR AND R0
* Y steps 0.45 V either side of vcm, so the PMOS side carries about 1 uA at the top and the NMOS
* side at the bottom, as at the peaks of the 1 Vpp input.
Vy y 0 {vcm}
Vconveyor vddc 0 {vdd}
Xdut vddc vss y x x zp zn bn bp cn cp ccii
Vix x xr 0
XR0 xr cm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.5
Vzp zp 0 {vcm}
Vzn zn 0 {vcm}

.control
set num_threads=1
save v(cm) i(vix) i(vzp) i(vzn) i(vconveyor)

* Values are kept in variables, because each op starts a new plot.
op
let low = v(cm) - 0.45
let high = v(cm) + 0.45
set low = "$&low"
set high = "$&high"
let current = i(vix)
set ix_mid = "$&current"
let current = i(vzp)
set izp_mid = "$&current"
let current = i(vzn)
set izn_mid = "$&current"
let current = -i(vconveyor)
set idd_mid = "$&current"

alter vy dc = $low
op
let current = i(vix)
set ix_low = "$&current"
let current = i(vzp)
set izp_low = "$&current"
let current = i(vzn)
set izn_low = "$&current"

alter vy dc = $high
op
let current = i(vix)
set ix_high = "$&current"
let current = i(vzp)
set izp_high = "$&current"
let current = i(vzn)
set izn_high = "$&current"

* Each error is taken against the mid-supply point, so offset currents drop out.
let zp_p_pct = 100 * (($izp_high - $izp_mid) / ($ix_high - $ix_mid) - 1)
let zp_n_pct = 100 * (($izp_low - $izp_mid) / ($ix_low - $ix_mid) - 1)
let zn_p_pct = 100 * (-($izn_high - $izn_mid) / ($ix_high - $ix_mid) - 1)
let zn_n_pct = 100 * (-($izn_low - $izn_mid) / ($ix_low - $ix_mid) - 1)
let zp_even_pct = zp_p_pct - zp_n_pct
let zn_even_pct = zn_p_pct - zn_n_pct
let ix_peak_ua = 1e6 * $ix_high
let idd_ua = 1e6 * $idd_mid
print zp_p_pct zp_n_pct zn_p_pct zn_n_pct zp_even_pct zn_even_pct ix_peak_ua idd_ua
.endc
.end
