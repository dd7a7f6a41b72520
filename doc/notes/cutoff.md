# Cutoff window

The specification's cutoff window (3.75 to 6.25 kHz) spans 1.67 to 1. The kit moves res_xhigh_po by +-15 % and cap_mim_m3_1 by +-11.5 % between its corners, so R C spans 1.71 to 1, and a filter made of those alone, with a fixed Q, can't pass at both the slow and the fast corner. The -3 dB point also moves with Q, by about 1.4 % for each 1 % of Q near 0.707, so a Q that rises with R C opens the window. All runs below are the `ac` bench on the schematic, at the four locked corners.

| Run | R1, R2 | Rq | C1, C2 | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| Ideal stand-in conveyors | 446 k xhigh | 315 k | 75 pF | 4.77 kHz | 3.71 | | 6.32 |
| First conveyor | 446 k xhigh | 315 k | 75 pF | 4.63 (Q 0.677) | 3.62 | 3.57 | 6.18 |
| Second conveyor | 446 k xhigh | 315 k | 75 pF | 4.58 (Q 0.657) | 3.59 | 3.52 | 6.14 |
| Q re-centred | 446 k xhigh | 341 k | 75 pF | 4.95 (Q 0.712) | 3.88 | 3.81 | 6.63 |
| Half res_high_po | 223 k xhigh + 223 k high_po | 341 k | 75 pF | 4.95 | 4.10 | 3.88 | 6.46 |
| Four fifths res_high_po | 89 k xhigh + 357 k high_po | 341 k | 77.5 pF | 4.82 | 4.13 | 3.83 | 6.20 |
| All res_high_po | 446 k high_po | 341 k | 75 pF | 4.90 (Q 0.708) | 4.29 (Q 0.760) | 3.92 | 6.25 |
| Release | 446 k high_po | 341 k | 76.6 pF | 4.80 | 4.20 | 3.84 | 6.12 |

With res_xhigh_po alone, the best centring still missed each end by about 2 %, because Q also falls at ss_hot (the conveyors' loops are slowest there). res_high_po spreads less than res_xhigh_po in the kit's models (0.87 to 1.13 against 0.85 to 1.15 over the four corners, with its temperature coefficient included), so with R1 and R2 of res_high_po and Rq of res_xhigh_po, Q rises at the slow corners and falls at the fast one, and the R C span shrinks as well. The release has 2.3 % of margin at ss_hot and 2.2 % at ff_cold, and Q stays within 0.70 to 0.76.

R0 must stay res_xhigh_po, so the pass-band gain R2/R0 now moves by about 0.6 dB over the corners. R0 is 0.7 % below R2 to centre it, and the `channel` bench gives -0.31 to +0.32 dB against the +-0.5 dB limit.

The mixed R1 of res_xhigh_po and res_high_po in series failed at power-up: the short res_xhigh_po segment's model turns negative beyond about 80 V, and the solver parked the middle node at -698 V, pulling vcm to -0.62 V and drawing 1.9 mA. Whole res_high_po resistors have no such middle node.

## Silicon temperature coefficient

ngspice drops the res_xhigh_po body's temperature coefficient, so the runs above held R0 and Rq flat over temperature while R1 and R2 of res_high_po moved by about +0.5e-3/K. The `tempco` bench scales every res_xhigh_po body length by the kit's polynomial at the corner and reruns `ac` and `channel`. On the release above it gave Q = 0.809 at ss_cold, a cutoff of 3.42 kHz at ss_hot and 6.44 kHz at ff_cold, and a channel gain from -0.81 dB (ss_cold) to +0.85 dB (ss_hot), because Q rested on Rq over R1 and R2 and the gain on R2 over R0, each a pair of materials whose coefficients differ by about 3e-3/K.

We moved R2 to res_xhigh_po of the same length as R0, so the gain R2/R0 is a ratio of one material. R1 stays res_high_po, so Q goes as Rq over the geometric mean of R1 and R2 and keeps half of its former rise with R C at the slow corners. Rq and C were re-centred on the `ac` bench. Runs on the schematic, `tempco` and `ac` benches, before the conveyor was drawn:

| Run | Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `ac` (coefficient dropped) | cutoff (kHz) | 4.784 | 3.950 | 3.748 | 6.246 |
| `ac` (coefficient dropped) | Q | 0.738 | 0.767 | 0.726 | 0.741 |
| `tempco` (coefficient restored) | cutoff (kHz) | 4.787 | 3.903 | 3.808 | 6.191 |
| `tempco` (coefficient restored) | Q | 0.736 | 0.785 | 0.696 | 0.757 |
| `tempco` (coefficient restored) | channel gain (dB) | 0.044 | 0.127 | -0.002 | 0.044 |

Every coefficient-restored row is met. The plain cutoff spans 1.6665 to 1 against the window's 1.667, so it misses ss_hot by 0.002 kHz before re-centring and has almost no margin after. With one material for R1 and R2 the plain span would be the kit's full R C span of 1.70, and with R1 and R2 both of res_high_po the silicon Q fails. The final centring is done on the extracted conveyor.

## Centred on the drawn conveyor

The final conveyor (0.18 uA quiescent current, larger X devices) and its drawn cell moved the plain cutoff to 3.7338 kHz at ss_hot and 6.2073 kHz at ff_cold, a span of 1.6625 to 1, so the ss_hot corner missed. C1 and C2 were scaled together by 0.9944 (plates of 99.32 um), which leaves Q alone. One `signoff run signoff/kowsef.toml` on the extracted conveyor then gave:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| cutoff, coefficient dropped (kHz) | 4.785 | 3.948 | 3.754 | 6.242 |
| Q, coefficient dropped | 0.733 | 0.760 | 0.723 | 0.737 |
| cutoff, coefficient restored (kHz) | 4.788 | 3.903 | 3.803 | 6.191 |
| Q, coefficient restored | 0.731 | 0.779 | 0.690 | 0.752 |
| channel gain, coefficient restored (dB) | 0.046 | 0.128 | -0.001 | 0.045 |

The plain cutoff has 0.1 % of margin at both ends. That is all that the kit's R C spread leaves with these materials, so the cutoff must be re-centred whenever the conveyor or its layout changes.


## Re-centred after the V-I conveyor moved to its X port
With R0 ending on na, Rq was first set to 1.48 MOhm, the value that gives the old damping in parallel with R0. On the extracted conveyor that gave Q = 0.757 at tt and 0.784 at ss_cold, 3 % above the old design, most likely because the V-I conveyor's compensation current no longer reaches na through a copy, and the cutoff fell to 3.680 kHz at ss_hot. Rq went to 1.30 MOhm (L = 181.6 um), which brought Q back to 0.735, and C1 and C2 were then scaled together to plates of 96.76 um. `signoff sim signoff/kowsef.toml ac --corner tt,ss_cold,ss_hot,ff_cold` on the extracted conveyor gave 4.788, 3.967, 3.757 and 6.244 kHz, a span of 1.662 to 1, and the sign-off run on commit 1868b14 gave the same figures with the coefficient-restored cutoff at 3.785 to 6.208 kHz and the restored Q at 0.693 to 0.780.

## Re-centred for the V-I conveyor cell and the larger follower switch
The driver follower's larger tail switch devices (commit 318e300) raised the extracted channel's cutoff at ff_cold from 6.2435 to 6.2614 kHz, past the window, and left the other corners within 0.1 %. Why a change in the follower moves the cutoff at one corner was not run down. The V-I conveyor cell without Z outputs then gave 3.7585 kHz at ss_hot and 6.2563 kHz at ff_cold, a span of 1.6646 to 1. C1 and C2 were scaled together to plates of 96.84 um, and `signoff sim signoff/kowsef.toml ac tempco --corner tt,ss_hot,ff_cold,ss_cold` on commit 9adcfae gave:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| cutoff, coefficient dropped (kHz) | 4.780 | 3.956 | 3.753 | 6.246 |
| Q, coefficient dropped | 0.733 | 0.759 | 0.727 | 0.736 |
| cutoff, coefficient restored (kHz) | 4.783 | 3.921 | 3.781 | 6.209 |
| Q, coefficient restored | 0.732 | 0.779 | 0.693 | 0.753 |

The margin is now 0.07 % at ss_hot and 0.06 % at ff_cold.


## Re-centred for the lvt input pairs
The conveyors' PMOS input pairs are now pfet_01v8_lvt, so both pairs conduct at vdd/2 and the X loop's bandwidth, and with it Q, no longer follows the supply (supply-end note). Q came out near 0.745 at every corner, and C1 and C2 were scaled together to plates of 97.47 um. The sign-off run on commit 4a26031, conveyors extracted, gave at 1.8 V:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| cutoff, coefficient dropped (kHz) | 4.766 | 3.861 | 3.768 | 6.225 |
| Q, coefficient dropped | 0.744 | 0.747 | 0.748 | 0.746 |
| cutoff, coefficient restored (kHz) | 4.768 | 3.831 | 3.803 | 6.187 |
| Q, coefficient restored | 0.743 | 0.766 | 0.713 | 0.763 |

Over 1.71 to 1.89 V at every corner the dropped cutoff spans 3.764 to 6.226 kHz, 1.654 to 1, which leaves 0.37 % of margin at each end. The restored cutoff spans 3.798 to 6.187 kHz.
