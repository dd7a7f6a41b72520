# Follower: failures met

## Noise and offset of the first cut
The first cut gave 58.7 uV of output noise and 4.97 mV of offset sigma. The folding-stage sinks and mirror were small and carried four times the input-device current, so their flicker noise and mismatch dominated. Larger series sinks, a longer mirror, larger input pairs (200 um^2) and doubled tails brought the block to 13.8 uV and 1.48 mV sigma.

## Gain margin of 4.5 dB with the switch off
A large resistor in series with the Miller capacitor leaves a loop-gain plateau of about gm_in Rz / 2 near 0 dB at high frequency. Rz was cut to 130 kOhm, the output quiescent current raised, and the constant-gm switch (below) lowers the peak input gm. The lowest gain margin was then 17.6 dB. The larger tail switch of the hand-over section below lowers it to 15.7 dB.

## THD of -62 dB at ss_cold
The input gm doubled where both pairs conduct, so the loop bandwidth, and with it the phase-lag error, moved with the signal. Three cp-gated pfets now steer the PMOS tail into the fold nodes and into an NMOS tail mirror as the PMOS pair runs out of headroom, so only one pair works at a time. THD is about -79 dB at every corner.

## Phase margin of 23 degrees at 1.4 V
In an intermediate version the summing-branch current grew when the PMOS pair shut off, and the translinear loop then cut the output quiescent current. The tail switch returns the tail current to the fold nodes, so the branch current stays constant.

## Operating point lost in a mismatch sample
The res_xhigh_po model's voltage-coefficient expression overflowed in one sample. The compensation resistors are res_high_po, whose model is linear.

## Cascode in triode at ff, 70 C, 1.71 V
A wide lvt output device needed only 0.22 V of gate drive, which left the PMOS cascode above it (XMP7) 12 mV and in triode. DC gain fell to 64 dB and THD to -63 dB. The output device was narrowed to W=6 L=3.

## Phase margin of 52.7 degrees at ss, low R and C, 70 C
The crossing runs (`make crossings`) put the follower at ss, 1.71 V, 70 C with the low resistor and capacitor corners. With 1.05 pF Miller capacitors (W=L=23) its loop gave 52.7 degrees at 1.4 V with the tail switch on, against the 55 degrees that the loop row asks of every follower. The low MIM corner takes 11.5 % off the compensation capacitance there. The capacitors are now W=L=27 (about 1.45 pF), which brings that crossing to 61.7 degrees and the unity-gain frequency from 413 to 310 kHz. The lowest margins at the four corners are 70.2 (ff_cold), 76.4 (ss_cold), 71.0 (ss_hot) and 71.7 degrees (tt), from `follower_loop` on the schematic.

## Offset step where the input pairs hand over
The tail switch (XMP14, XMP15, XMP16) splits the PMOS tail three ways, into the two fold nodes and the NMOS tail mirror. Once the PMOS pair has handed over, any mismatch between XMP14 and XMP15 unbalances the fold nodes, so the NMOS pair works with an offset of its own. The output error then steps between two levels where the pairs hand over, at 0.94 to 1.16 V at tt, which is inside the 0.4 to 1.4 V swing. The offset row reads the channel at vdd/2 only and can't see this step. At W=2 L=1 (2 um^2) the switch devices mismatched by several percent, and the NMOS tail current at the top of the swing spread by a sigma of 22.7 nA out of 391 nA (11.1 nA now, mostly from the NMOS tail mirror). They are now W=16 L=8 (128 um^2), equal, with W/L kept at 2 so that the switch point moves little.

The `follower_handover` block bench joins the follower as the ADC driver in the channel (out to fb through a 0 V source), biases it from `circuits/bias.spice`, loads it with the channel's `benches/sampler.spice` held in track, and sweeps the input over vdd/2 +- 0.5 V in 10 mV steps with `.dc`. A run takes about 8 s on the schematic, so no staircase is needed. The bench prints the output error at vdd/2 (`offset_mv`), the error at the top of the swing less that at the bottom (`handover_step_mv`), the largest signed deviation from the error at vdd/2 (`handover_dev_mv`), and the inputs where the NMOS tail mirror reaches 10 % and 90 % of its final current. Three stretch rows in `benches/blocks/blocks.toml` hold the sigma of each of the first three over the 30 fixed seeds to 2 mV. At 2 mV the driver's share of the worst THD sample should be near -53 dB, scaled from a worst sample of -46.4 dB at 4.29 mV (design review, Review of the structural change, H1). `make handover` runs the bench at tt on the 30 samples and prints the three sigmas.

Figures from `make handover` on commit 793249b (after) and on a copy of the same tree with the follower of commit 288f1d3 (before), schematic, 30 samples at tt:

| Tail switch | Step sigma (mV) | Largest deviation sigma (mV) | Offset sigma at vdd/2 (mV) |
|---|---|---|---|
| W=2 L=1 (before) | 3.82 | 3.65 | 1.46 |
| W=16 L=8 (after) | 1.21 | 1.19 | 1.50 |

The step is now below the offset at vdd/2. The worst sample's step fell from 7.30 to 2.27 mV. Without mismatch (`signoff sim benches/blocks/blocks.toml follower_handover --corner tt,ss_cold,ss_hot,ff_cold --samples 0`, same trees) the hand-over moved up by about 55 mV:

| Corner | Swing (V) | Hand-over, W=2 L=1 (V) | Hand-over, W=16 L=8 (V) |
|---|---|---|---|
| tt | 0.40 to 1.40 | 0.94 to 1.16 | 1.00 to 1.21 |
| ss_cold | 0.355 to 1.355 | 0.71 to 0.91 | 0.76 to 0.96 |
| ss_hot | 0.355 to 1.355 | 0.80 to 1.04 | 0.86 to 1.09 |
| ff_cold | 0.445 to 1.445 | 1.11 to 1.31 | 1.17 to 1.36 |

With W=16 L=8 the error spread over the swing stays under 21 uV at every corner, and the NMOS tail current at the top of the swing is within 10 nA of the old switch's (387 against 391 nA at tt), so the PMOS pair still has headroom up to the switch point at ss_cold and 1.71 V.

Other sizes were tried on scratch copies of the same tree (`follower_handover` on the 30 samples at tt, `follower_loop` at the four corners, and the channel's `loop` bench at ss_cold on the extracted conveyor):

| Tail switch | Area (um^2) | Step sigma (mV) | Block gain margin, lowest (dB) | Channel gain margin at ss_cold, lowest (dB) |
|---|---|---|---|---|
| W=2 L=1 | 2 | 3.82 | 17.5 | 16.1 |
| W=8 L=4 | 32 | 1.41 | 17.0 | 13.5 |
| W=12 L=6 | 72 | 1.26 | 16.4 | 12.5 |
| W=16 L=8 | 128 | 1.21 | 15.7 | 11.6 |
| W=32 L=16 | 512 | 1.17 | | |

A fit of the step's variance as a floor plus a term in 1/area to the W=2 and W=16 rows gives a floor of 1.12 mV, which the two input pairs set between them, and predicts the W=8 and W=12 rows within 3 %. W=16 L=8 is within 8 % of that floor. The W=2 L=1 block margin was taken with the old private sampler, which moved the W=16 L=8 figure by under 0.01 dB. The gain margins come from the same Tian runs as the phase margins, taken as the highest loop gain wherever the phase is past -180 degrees. In the channel the lowest is the vcm buffer's, at 5.6 MHz. The margin falls with the switch's area and not with its length (W=32 L=4 gave 15.9 dB in the block bench, W=16 L=2 17.2 dB). Neither 2 pF from tp to cp or to vdd nor 50 fF on each fold node gave the same fall on the W=2 L=1 switch, so the mechanism was not isolated. The phase margins moved by less than 0.5 degrees at every size. We keep W=16 L=8, because 11.6 dB is still a sound gain margin and the smaller sizes buy at most 2 dB of it for up to 17 % more step.

The channel on the extracted conveyor, before (the copy with the W=2 L=1 switch, whose figures equal those of the README's run on commit 1868b14) and after (commit 1d80fff), from `signoff sim signoff/kowsef.toml loop thd --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2`:

| Corner | Follower phase margin, before (deg) | After (deg) | THD, before (dB) | After (dB) |
|---|---|---|---|---|
| tt | 71.77 | 71.91 | -56.95 | -56.87 |
| ss_cold | 76.42 | 76.56 | -54.78 | -54.67 |
| ss_hot | 70.92 | 71.04 | -54.11 | -54.17 |
| ff_cold | 70.58 | 70.70 | -59.88 | -59.82 |

On the 30 fixed samples at tt (`signoff sim signoff/kowsef.toml thd --corner tt --samples 30 -j 2`), the thd_mismatch row went from 6 to 10 of 30 met, with the median from -46.43 to -46.76 dB and the worst from -39.38 to -39.63 dB. The worst HD3 among the samples improved from -54.2 to -56.5 dB. The worst samples (3, 20, 26, 27) keep their HD2 within 0.4 dB, and the split in the conveyor note puts such samples on the conveyors' copies. Three of the four samples that now pass do so by under 0.1 dB. The output offset sigma is 5.46 mV on the 30 samples (`signoff sim signoff/kowsef.toml offset --corner tt --samples 30 -j 2`, commit 1d80fff), against 5.42 mV in the README's run.

The follower's block benches at the four corners on commit 1d80fff (`signoff sim benches/blocks/blocks.toml follower_loop follower_dc follower_start --corner tt,ss_cold,ss_hot,ff_cold`) give the lowest phase margin as 71.8 (tt), 76.4 (ss_cold), 70.9 (ss_hot) and 70.1 degrees (ff_cold), tracking from 14.8 to 19.8 uV, and start-up and recovery in the first held sample, as before. The supply peak of `follower_start`, 12.8 to 25.4 uA over the corners before, is now 38.1 to 48.2 uA. At tt it is a spike of under 0.1 us where the supply ramp ends at 10 us. The current at 10.1 and 11 us is within 0.7 uA of that with the old switch and sampler, and the peak during the burst is 7.8 against 6.0 uA.

## Block benches with a private sampler
The follower's block benches (`follower_loop`, `follower_noise`, `follower_offset`, `follower_sample`, `follower_start`) each drew their own sampler, with an nfet of W=2 and a 31 um plate, where the channel's `benches/sampler.spice` has W=1 and a 2 pF plate of 31.47 um. A change to the channel's sampler would never have reached them. They now include `benches/sampler.spice`. On the W=16 L=8 follower the change moved the lowest phase margin by under 0.25 degrees and the held sample's THD at tt from -77.61 to -77.45 dB.
