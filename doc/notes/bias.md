# Bias block: failures met

## Dead at start-up
With iref present from t = 0 and the supply ramping, every PMOS cascode stayed off (cp near vdd) and the bench's current source dragged bp about 26 V below ground, so bn and the cp sink never turned on. A diode-connected nfet (W=1 L=4) from cp to iref now pulls cp down until the reference conducts. Once running it is reverse-biased by at least 0.19 V and leaks under 30 fA at 70 C. The block starts at all four corners, with iref constant and with iref ramped alongside the supply (`bias_start`).

## Cascode margin lost at the crossings
The cn and cp replicas first stood on res_xhigh_po drops, which follow the resistor's corner rather than the sink's saturation voltage. At ss, low R and 70 C the bottom device sat 28 mV short of vdsat + 4kT/q, and lengthening both resistors by about 12 % left 1.4 mV there. That run still had the res_xhigh_po body flat in temperature. With the kit's coefficient restored (`make crossings`) the body is 10 % lower at 70 C and low R, and the unit sink and source ended 21 and 22 mV short at ss, low R and 70 C, and 16 and 18 mV short at ff, low R and 70 C.

Both replica resistors are now res_high_po (XRN1 L=1265 and XRP1 L=1290, 1.26 and 1.28 MOhm at tt). Its drop rises with temperature by about 0.5e-3/K, in the same direction as vdsat + 4kT/q, and ngspice keeps that coefficient. The margins from `bias_compliance` on the schematic are below.

| Corner | Sink margin (mV) | Source margin (mV) | Run |
|---|---|---|---|
| tt | 93.1 | 96.9 | blocks.toml |
| ss_cold | 124.4 | 131.5 | blocks.toml |
| ss_hot | 83.2 | 105.9 | blocks.toml |
| ff_cold | 79.6 | 76.4 | blocks.toml |
| ss_cold_low_rc | 58.1 | 51.8 | make crossings |
| ff_hot_low_rc | 45.1 | 45.2 | make crossings |
| ff_hot_high_rc | 97.5 | 129.1 | make crossings |
| ss_hot_low_rc | 23.6 | 23.9 | make crossings |

The larger margin at ss_cold takes headroom from the cascoded stacks, so the conveyor's tracking at that corner is the figure to watch when the replicas change again.

## Replicas that fall with the current
A current times a resistor falls by ten when iref does, as it will in the 500 Hz mode. At iref = 0.05 uA the unit sink XNR1 was 60 to 83 mV short of max(vdsat, 4 kT/q) (`make headroom`, headroom note). The replicas are now single diodes at one unit, far denser than the cascodes that they bias: XNG1 (nfet W=0.5 L=20) sets cn and XPG1 (pfet W=0.42 L=12) sets cp. In weak inversion their drop over the cascode's Vgs would not depend on the current. They run in strong inversion at one unit, so the unit sink gets about 0.22 V at 0.5 uA and 0.11 V at 0.05 uA, which still clears 4 kT/q at all four corners (5 to 9 mV at a tenth). Both devices keep their coefficient in ngspice, and cn no longer depends on any resistor's corner or temperature.

## vref noise against area
A vref filter pole below 10 Hz would need gigaohms, so the in-band noise of the divider is close to kT/C and 5 uV rms at vref took 164 pF (81,000 um^2). vref reaches vout only through the vcm follower and 1 - H(s) of the filter, which is small in band. The channel `noise` bench gives the two divider legs 3.3 uV rms at vout with 36 pF against 0.9 uV with 164 pF, out of about 96 uV in all, so the filter was cut to 20 plates (36 pF).

## Slow start with coarse steps
With a 5 us maximum step the behavioural res_xhigh_po model crept for about 1 ms at ff_cold, which looked like slow settling. It disappears at 1 us. Transients that contain this block keep their maximum step at 1 us or less.

## Divider nodes at kilovolts in one mismatch sample
With each divider leg made of eight L=100 segments, one of the 30 offset samples ended with vout at 1.78 V and an offset of 878 mV. Its divider's middle nodes had run to kilovolts 20 us into the supply ramp: the res_xhigh_po model's resistance turns negative for large voltages across a segment, and a floating node between two segments has nothing to hold it back once the solver steps there. Each leg is now one L=800 resistor, so the divider has no floating node, and the ramp benches keep their maximum step at 1 us. All 30 offset samples then settled (4.2 mV sigma).
