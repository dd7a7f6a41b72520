# KOWSEF anti-alias filter channel

KOWSEF is the anti-alias filter of one channel of a wearable high-density EMG patch, on SKY130 at transistor level, from one 1.8 V supply. It takes the 1 Vpp output of the channel's LNA, filters it with a second-order Butterworth low-pass at about 5 kHz, and drives the sampling switch of a 20 kS/s ADC. A rail-to-rail current conveyor turns the input into a current through R0, which runs from its X port into the filter's input node, a biquad of two dual-output conveyors shapes it, and a class-AB follower drives the ADC's track-and-hold. Every signal is referred to vcm, a buffered copy of vdd/2 that the channel makes itself.

The conveyors are drawn in Magic from the kit's device generators, the dual-output cell of the biquad (72,934 um2) and the V-I converter's cell without Z outputs (57,079 um2), each DRC and LVS clean in its own `signoff run` on 4a26031. Every figure of the channel on transistors below was simulated with the three conveyors as extracted from those layouts. The bias block, the followers and the passives are simulated as schematics.

![Drawn conveyor](ccii_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V |
| vss | supply | ground |
| vin | input | signal from the LNA, centred on vdd/2, 1 Vpp full scale |
| iref | input | reference current, 0.5 uA drawn out of the pin by an external sink |
| vout | output | filtered signal to the ADC's sampling switch, centred on vcm |
| vcm | output | mid-supply reference for the high-impedance common-mode inputs of the LNA and the ADC, with no decoupling capacitor |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | 0 to 70 C |
| Source | the LNA through 10 kOhm |
| Load | transmission gate of nfet_01v8 and pfet_01v8 and 2 pF, clocked at 20 kHz, 50 % duty |
| Reference current | 0.5 uA |
| Load on vcm | high-impedance common-mode inputs only. A decoupling capacitor must not be placed on vcm, because it takes the phase margin of the vcm buffer and raises the output noise. |

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C, high R and C), ss_hot (1.71 V, 70 C, high R and C) and ff_cold (1.89 V, 0 C, low R and C).

## Characteristics

Unless stated, figures come from one `signoff run signoff/kowsef.toml` on commit 4a26031, with the extracted conveyors in the channel. "Restored" figures come from the `tempco` and `noise` benches, which give every res_xhigh_po body the kit's temperature coefficient that ngspice drops, and are the best estimate of silicon. Min and max are the extremes over the four corners, and typ is tt. The rows at 1.71 to 1.89 V run every corner at 1.71, 1.8 and 1.89 V, and their typ is tt at 1.8 V.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Low-pass -3 dB frequency | 100 Hz reference, coefficient dropped | 3.768 | 4.766 | 6.225 | 3.75 to 6.25 kHz | extracted, sign-off run |
| Low-pass -3 dB frequency | restored | 3.803 | 4.768 | 6.187 | 3.75 to 6.25 kHz | extracted, sign-off run (tempco) |
| Low-pass -3 dB frequency | 1.71 to 1.89 V, dropped | 3.764 | 4.766 | 6.226 | 3.75 to 6.25 kHz | extracted, sign-off run |
| Low-pass -3 dB frequency | 1.71 to 1.89 V, restored | 3.798 | 4.768 | 6.187 | 3.75 to 6.25 kHz | extracted, sign-off run (tempco) |
| Q | gain at -90 degrees over gain at 100 Hz, dropped | 0.7439 | 0.7439 | 0.7478 | 0.62 to 0.80 | extracted, sign-off run |
| Q | restored | 0.7133 | 0.7425 | 0.7662 | 0.62 to 0.80 | extracted, sign-off run (tempco) |
| Q | 1.71 to 1.89 V, dropped | 0.7425 | 0.7439 | 0.7478 | 0.62 to 0.80 | extracted, sign-off run |
| Q | 1.71 to 1.89 V, restored | 0.7116 | 0.7425 | 0.7662 | 0.62 to 0.80 | extracted, sign-off run (tempco) |
| THD at the low-pass output | 1 kHz, 1 Vpp | -60.89 | -60.89 | -53.06 | at most -50 dB | extracted, sign-off run |
| THD, 30 mismatch samples | 1 kHz, 1 Vpp, tt | -60.62 | -51.53 (median) | -41.48 | at most -50 dB each | extracted, sign-off run, out of reach (18 of 30 met) |
| Yield at -50 dB THD | 1 kHz, 1 Vpp, tt, mismatch | | 52.6 % (43.0 to 68.5 %) | | none | model, `make yield` on 7360106 |
| Yield at -50 dB THD | 1 kHz, 1 Vpp, tt, mismatch | | 60 % (42 to 75 %), 18 of 30 | | none | extracted, sign-off run |
| Conveyor X-to-Y tracking error | Y from 0.3 to 1.5 V, against Y = 0.9 V | 0.012 | 0.012 | 0.027 | at most 5 mV | extracted cell, sign-off run |
| Conveyor phase margin | lowest of the three, closed channel | 61.85 | 64.49 | | at least 55 deg | extracted, sign-off run |
| Follower phase margin | lowest of the two, closed channel | 70.83 | 72.09 | | at least 55 deg | extracted, sign-off run |
| Output noise | 10 Hz to 5 kHz, tt and ss_hot, every res_xhigh_po body added | 54.69 | 54.69 | 56.12 | at most 60 uV rms | extracted, sign-off run (noise) |
| Supply current | tt, sampler clocked, at rest | | 15.56 | | at most 20 uA | extracted, sign-off run |
| Supply current | tt, 1 kHz at 1 Vpp, averaged over two periods | | 17.98 | | at most 20 uA | extracted, sign-off run (thd) |
| Gain to the held sample | 1 kHz, from power-up, dropped | 0.004 | 0.005 | 0.010 | -0.5 to 0.5 dB | extracted, sign-off run |
| Gain to the held sample | restored | -0.052 | 0.003 | 0.044 | -0.5 to 0.5 dB | extracted, sign-off run (tempco) |
| Rejection of 15 kHz folded to 5 kHz | tt, against 1 kHz | | 20.12 | | at least 13 dB | extracted, sign-off run |
| Output offset | sigma of 30 mismatch samples, tt | | 2.84 | | at most 10 mV | extracted, sign-off run |
| Model -3 dB frequency against the transistors | same corner | 0.012 | 0.108 | 0.313 | at most 3 % | model against extracted, sign-off run |
| Restored cutoff over temperature | tt process, 1.8 V, 0 to 70 C | 4.669 | 4.784 (30 C) | 4.825 | 3.75 to 6.25 kHz | extracted, `make temperature` on 855e601, earlier design |
| Restored Q over temperature | tt process, 1.8 V, 0 to 70 C | 0.6846 | 0.7294 (30 C) | 0.7603 | 0.62 to 0.80 | extracted, `make temperature` on 855e601, earlier design |
| Restored gain over temperature | tt process, 1.8 V, 0 to 70 C | -0.039 | -0.000 (30 C) | 0.027 | -0.5 to 0.5 dB | extracted, `make temperature` on 855e601, earlier design |

The extracted yield's interval is a 95 % Wilson interval. The model's interval is a 95 % bootstrap over the 30 block samples that set its spreads. The model's samples draw the copy gains of the two Z outputs in the signal path, the driver follower's step and the V-I conveyor's two steps from block runs on the 30 fixed seeds (model note). The temperature sweep was not rerun on the present design, whose restored cutoff at tt and 27 C is 4.768 kHz, against 4.784 kHz at 30 C in that sweep.

Noise is an estimate from .noise with the switch held in track, because ngspice has no periodic noise analysis. Supply current, alias rejection and offset are run at tt only, as the specification asks. At 1.89 V and 0 C the supply current with the full-swing input read about 20.4 uA with the earlier V-I conveyor (extracted, `signoff sim signoff/kowsef.toml thd --corner ff_cold` on commit 1d80fff), and that corner was not rerun on the present one.

## Typical curves

![Frequency response at the four corners](plots/response.png)

![Output noise density at tt](plots/noise_density.png)

![Restored cutoff, Q and gain over temperature at tt process](plots/temperature.png)

![Output offset over 30 mismatch samples](plots/offset.png)

![THD over 30 mismatch samples](plots/thd_mismatch.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the sign-off run's `values.csv` and run folders, from `make temperature`, and from the records of `make spectrum` and `make dynamic-range`. Each caption names its run. The response, noise, offset and THD plots were redrawn from the sign-off run on 4a26031, the temperature plot comes from `make temperature` on 855e601, and the records from f933b17.

## Long records on the model

The channel's real-number model (`model/kowsef.sv`, run in Icarus) takes its parameters from block runs at each corner on the same netlists, and its -3 dB frequency agrees with the transistors' within 0.32 % at every corner (the model note in `doc/notes` gives each corner). The long records run on it at tt, with the output noise injected as a seeded sequence shaped to the `noise` bench's density. The long records run the model without mismatch, which is linear apart from its tracking and swing limits, so they show noise and clipping, never the class-AB distortion of the transistors. The THD figure of the channel is the transistor `thd` bench's.

| Record | Conditions | Figure | Source |
|---|---|---|---|
| Spectrum | 0.5 s, 10,000 held samples at 20 kS/s, 1 kHz at 1 Vpp, 4-term Blackman-Harris window | THD -96.8 dB, SFDR 91.0 dB, SNR 75.9 dB, SNDR 75.8 dB | model, `make spectrum` on f933b17 |
| Injected noise | seeded, shaped to the `noise` bench's density at tt, rolled off at second order above 5 kHz | 58.4 uV rms at vout | model, `make spectrum` on f933b17 |
| Dynamic range | SNDR at 1 kHz from -80 to 0 dB of 1 Vpp in 10 dB steps | 75.9 dB, peak SNDR 75.8 dB at 0 dB | model, `make dynamic-range` on f933b17 |

![Spectrum of the held samples, 0.5 s at 20 kS/s, 1 kHz at 1 Vpp](plots/spectrum.png)

![SNDR against input amplitude at 1 kHz](plots/sweep.png)

## Yield against input amplitude

Copy mismatch in the conveyors' class-AB stages sets how many parts meet -50 dB of THD. The channel's model with mismatch draws each part's copy gains, the driver follower's step and the V-I conveyor's two error steps from block runs on the 30 fixed seeds, with both conveyors extracted, and adds the transistors' nominal harmonics at the same amplitude harmonic by harmonic. The interval resamples the 30 block samples, so it holds their uncertainty as well as that of the model's draws (model note in `doc/notes`).

| Figure | Conditions | Value | 95 % interval | Source |
|---|---|---|---|---|
| Share of parts at or below -50 dB THD | 1 kHz, 1 Vpp, tt | 52.6 % | 43.0 to 68.5 % | model, `make yield` on 7360106 |
| Largest input with 99 % of parts at or below -50 dB | 1 kHz, tt | 0.136 Vpp | 0.106 to 0.202 Vpp | model, `make yield` on 7360106 |

![Share of mismatch samples at or below -50 dB THD against input amplitude](plots/yield.png)

## Supply current at power-up

The supply ramps from 0 V to vdd in 10 us with the input at mid-supply and the sampler clocked from 20 us. The peak is the largest current drawn from the supply over the first 0.5 ms. It falls 27.5 to 30 us after the ramp starts, and the channel then settles to its resting current.

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Supply current peak at power-up (uA) | 54.82 | 49.75 | 52.40 | 58.90 |

The figures come from the extracted channel in `make overdrive` on 7360106, whose bench prints this peak from its power-up (`idd_start_peak_ua`). No existing bench printed the whole channel's peak, so the figure was added to that bench. The 38.1 to 48.2 uA of the follower's own start-up bench is the follower alone with a stand-in for its bias.

## Unmet rows

- THD under mismatch. Every one of 30 fixed-seed mismatch samples at tt must meet -50 dB, and the row is out of reach. The extracted channel gives a worst sample of -41.48 dB, a median of -51.53 dB and 18 of 30 met in the sign-off run on 4a26031, and the model 52.6 % of parts (43.0 to 68.5 %, model, `make yield` on 7360106). P-to-N copy mismatch of the conveyors' class-AB stages puts the even part of their currents on Z, and the second biquad conveyor carries most of it (trade note). The records of the attempts are in the conveyor, follower, supply, trade and model notes in `doc/notes`.
- Noise stretch goal. Noise is 54.69 uV at tt and 56.12 uV at ss_hot against the 40 uV goal (extracted, sign-off run on 4a26031). The largest share of the noise is the flicker noise of the conveyors' NMOS X devices, copies and mirrors at the 0.18 uA quiescent current chosen for matching. The THD stretch goal is met at tt (-60.89 dB).
- Crossings outside the sign-off corners. `make crossings` on 4a26031 (extracted conveyors, coefficient restored) misses the cutoff window at three crossings (6.68 kHz at ss, 0 C, low R and C, 6.69 kHz at ss, 70 C, low R and C, and 3.51 kHz at ff, 70 C, high R and C) and the Q window at one (0.813), because the kit's R C spread and the conveyors' process dependence add up there (crossings note in `doc/notes`).
- Headroom. At Y = 1.5 V and 1.71 V the PMOS X cascode is out of saturation (0.21 V is left for two devices), and at a tenth of the bias current the X devices and ZN mirrors are up to 60 mV short (schematic, `make headroom` on 4a26031, headroom note in `doc/notes`).

The cutoff has 0.37 % of margin at each end of its window over the four corners at 1.71, 1.8 and 1.89 V with the coefficient dropped, and 1.0 % restored, because the kit's R C spread (1.71 to 1) is nearly as wide as the window (1.67 to 1).
