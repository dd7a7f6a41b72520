bias vref noise and level
Vdd vdd 0 {vdd} ac 0
Iref iref 0 0.5u
Xbias vdd 0 iref bn bp cn cp vref bias
Bthermal thermal 0 V = 1.380649e-23*(temper + 273.15)

* IMPEDANCE PROBE
* The kit's xhigh_po body is a behavioural resistor and makes no noise in .noise, so the divider's
* noise is taken from Nyquist's relation on the passive vref node, 4kT Re(Z), with Z from this probe.
Iprobe 0 vref dc 0 ac 1

.control
set num_threads=1
save v(vdd) v(vref) v(thermal)

* LEVEL
op
let vref_v = v(vref)
let vref_error_mv = 1e3*(v(vref) - v(vdd)/2)
print vref_v vref_error_mv
let kt = v(thermal)
set kt_value = "$&kt"

* NYQUIST NOISE
save v(vref)
ac dec 100 10 5k
let f = real(frequency)
let psd = 4*$kt_value*real(v(vref))
let n = length(f)
let band = (f[1,n-1] - f[0,n-2])*(psd[1,n-1] + psd[0,n-2])/2
let vref_noise_uv = 1e6*sqrt(mean(band)*length(band))
let vref_z_dc_mohm = real(v(vref)[0])/1e6
print vref_noise_uv vref_z_dc_mohm

* SIMULATOR NOISE
* Printed to show how little the kit's models give on their own.
save all
noise v(vref) vdd dec 50 10 5k
setplot noise2
let vref_sim_noise_uv = onoise_total*1e6
print vref_sim_noise_uv
.endc
.end
