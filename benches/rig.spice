.include circuits/vi.spice
.include circuits/biquad.spice
.include circuits/kowsef.spice
.include benches/sampler.spice

* LNA OUTPUT AND REFERENCE CURRENT
RSOURCE lna vin 10k
IREF iref 0 0.5u

* CHANNEL AND ADC INPUT
XDUT vdd 0 vin iref vout vcm kowsef
XSAMPLER vdd 0 vout hold clk clkb sampler
RCLOCK clock clk 1k
RCLOCKB clockb clkb 1k
