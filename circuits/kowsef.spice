.subckt kowsef vdd vss vin iref vout vcm
XBIAS vdd vss iref bn bp cn cp vref bias
XVI vdd vss vin vcm na bn bp cn cp vi
XFILTER vdd vss na nb vcm bn bp cn cp biquad

* ADC driver
XDRIVER vdd vss nb vout fbo bn bp cn cp follower
VPROBEO vout fbo 0
IPROBEO vss fbo 0

* Mid-supply reference buffer
XVCM vdd vss vref vcm fbc bn bp cn cp follower
VPROBEC vcm fbc 0
IPROBEC vss fbc 0
.ends kowsef
