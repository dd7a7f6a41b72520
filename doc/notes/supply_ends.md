# Cutoff at the supply ends

The locked corners pair the slow process with 1.71 V and the fast one with 1.89 V. The rows lp_f3db_supply, lp_q_supply, lp_f3db_silicon_supply and lp_q_silicon_supply of `signoff/kowsef.toml` run the `ac` and `tempco` benches at 1.71, 1.8 and 1.89 V at every corner. When they were added, the cutoff missed its window at two supply ends.

## Failure

`signoff sim signoff/kowsef.toml ac tempco --corner tt,ss_cold,ss_hot,ff_cold` on commit 41cd528, whose circuits are those of 81b60e8, conveyors extracted:

| Corner | Supply (V) | Cutoff, dropped (kHz) | Cutoff, restored (kHz) | Q, restored |
|---|---|---|---|---|
| ff_cold | 1.71 | 6.335 | 6.294 | 0.773 |
| ff_cold | 1.80 | 6.297 | 6.257 | 0.764 |
| ff_cold | 1.89 | 6.246 | 6.210 | 0.753 |
| ss_hot | 1.71 | 3.754 | 3.782 | 0.693 |
| ss_hot | 1.80 | 3.728 | 3.752 | 0.683 |
| ss_hot | 1.89 | 3.711 | 3.732 | 0.676 |

The cutoff fell by about 1.4 % from 1.71 to 1.89 V at both ends, and it did so through Q. No bench had run ff at the low supply or ss at the high one, and `make crossings` runs at 1.71 V only.

## Cause

Q rests on the conveyors' X impedance. The X follower loop's unity-gain frequency is near 100 kHz, set by the input pairs' transconductance over the 6.4 pF of compensation, so with R1 on X the impedance is inductive at 5 kHz and each integrator gains some phase lag, which raises Q. At Y = vdd/2 the PMOS pair of pfet_01v8 left its unit tail almost no Vsd, so its current, the pair's transconductance, and with them the loop's bandwidth and Q, followed vdd - vdd/2.

PMOS tail at Y = vdd/2 (scratch operating-point deck, schematic, 81b60e8) and the imaginary part of the X impedance at 5 kHz with the bias block and R1 on X (extracted ccii):

| Corner | Tail at 1.71 V | Tail at 1.89 V | X impedance, 1.71 V | X impedance, 1.89 V |
|---|---|---|---|---|
| tt | 37 nA, 10 mV | 117 nA, 36 mV | | |
| ss_cold | 11 nA, 3 mV | 50 nA, 14 mV | | |
| ss_hot | 101 nA, 33 mV | 196 nA, 82 mV | 36.9 kOhm | 30.5 kOhm |
| ff_cold | 16 nA, 4 mV | 68 nA, 18 mV | 24.2 kOhm | 20.4 kOhm |

The block loop bench (`ccii_loop`, schematic) gave a unity-gain frequency of 85 kHz at ff_cold and 1.71 V and 111 kHz at 1.89 V, at Y = 0.9 V. The locked pairing put the slowest loop, and so the highest Q, at ss and 1.71 V, where the cutoff is lowest, so the locked corners had passed with 0.1 % of margin.

## Fix

Both conveyor cells take pfet_01v8_lvt for XMP1 and XMP2. Their tail then keeps about 0.33 V at Y = vdd/2, 1.71 V and ss_cold, so both pairs conduct fully at vdd/2 at every corner and supply. Their transconductances add there, so each tail is below one unit (XMNT W=0.5 L=4, about 0.6 of a unit, and XMPT W=1 L=4, about 0.8) to hold the loop's phase margin. The new pair currents moved the floating class-AB control, and the X stage ran at 157 nA in place of 177 nA at tt, so XMRA2 (W=46) and XMRB2 (W=0.82) bring it back. C1 and C2 were scaled together to plates of 97.47 um on the extracted cells.

Attempts, on scratch copies of the schematic with the lvt pairs, channel `loop` and `ac` benches at the four corners and at 1.71 and 1.89 V. The span is the highest cutoff over the lowest.

| Change beside the lvt pairs | Lowest conveyor margin (deg) | Span |
|---|---|---|
| none | 49.0 | 1.657 |
| five capacitor plates a side | 54.6 | 1.660 |
| six plates a side | 58.9 | 1.663 |
| PMOS tail W=1 L=4 | 51.7 | 1.656 |
| PMOS tail W=1 L=4, five plates | 57.0 | 1.658 |
| fold cascodes four times wider | 51.0 | 1.658 |
| both tails below a unit (taken) | 60.3 | 1.656 |
| both tails at L=8 | 65.8 | 1.669 |

The lowest margin belongs to the first biquad conveyor, whose Y stays near vdd/2, where both pairs conduct. Wider fold cascodes did not help, so the cascode pole is not what limits the loop. A slower loop raises Q more at ff, where the pole frequency is highest, so the span grew with more compensation and with both tails at L=8.

## Result

`signoff run signoff/kowsef.toml` on commit 4a26031, conveyors extracted, gives the cutoff within 0.1 % of its 1.8 V value at both supply ends of every corner:

| Figure | Dropped | Restored |
|---|---|---|
| Cutoff over the corners and supplies (kHz) | 3.764 to 6.226 | 3.798 to 6.187 |
| Q over the corners and supplies | 0.743 to 0.748 | 0.712 to 0.766 |

The dropped cutoff has 0.37 % of margin at each end. Q no longer rises at ss_cold (0.747 there against 0.744 to 0.748 at the other corners, dropped, at 1.8 V). `make headroom` and `make crossings` on the new circuits are in the headroom and crossings notes.

## Mismatch

pfet_01v8_lvt draws its mismatch in another order than pfet_01v8, so after the change the fixed seeds give other samples (the second harmonic of seeds 1 to 30 correlates at -0.17 between the designs before and after). The thd_mismatch row went from 13 to 18 of 30 samples met on the extracted cells in the sign-off run, with the worst sample at -41.48 dB against -42.48 dB before. On the schematic, with more samples at tt:

| Samples | Before (circuits of 41cd528) | After |
|---|---|---|
| seeds 1 to 120, `thd` bench | 78 met, HD2 rms 0.349 % | 65 met, HD2 rms 0.386 % |
| 60 seeds of `make split`'s wrapped netlists | 29 met, HD2 rms 0.397 % | 37 met, HD2 rms 0.388 % |
| both | 107 of 180 | 102 of 180 |

The split draws were run before XMRA2 and XMRB2 were resized. Resizing keeps the draws, and on seeds 1 to 120 the resize moved the HD2 rms from 0.391 to 0.386 % and no sample across -50 dB. The share of the input pairs fell from 0.087 to 0.032 % HD2 rms, because both pairs now conduct over most of the swing and the weighting of their offsets changes only near its ends. The two designs differ by less than the spread between the two sets of draws of either one. In the sign-off run the thd row at ss_cold went from -55.53 to -53.06 dB, with the third harmonic at -54.20 dB, and THD at tt from -56.85 to -60.89 dB, which meets the stretch row.

## Other figures on the new circuits

- Sign-off run on 4a26031, extracted: noise 54.69 uV at tt and 56.12 uV at ss_hot (55.25 and 55.02 uV before), lowest conveyor phase margin 61.85 degrees (59.64 before), offset sigma 2.84 mV, supply current 15.56 uA at rest and 17.98 uA under signal.
- `make handover` on 4a26031 (schematic, 30 samples): the V-I conveyor's step over the swing has a sigma of 0.39 mV, against 0.65 mV before.
- `make yield` on 7360106: 52.6 % of parts at -50 dB (43.0 to 68.5 %), against 58.6 % (50.1 to 71.5 %) on 5a45341; the spreads come from redrawn block samples (model note).
- `make trade`'s bounds on 4a26031: the rest of the channel without the second conveyor gives 0.093 % of HD2 rms (trade note).
- `make crossings` on 4a26031: the cutoff span over the crossings fell from 1.93 to 1.91, and ss_hot_low_rc rose from 6.62 to 6.69 kHz (crossings note).
- `make headroom` on 4a26031: at a tenth of the bias current XMB2 misses by 7 to 9 mV at Y = 0.9 V, against 0 to 4 mV before, because it now carries the PMOS pair's current at vdd/2 (headroom note).
