# Follower: failures met

## Noise and offset of the first cut
The first cut gave 58.7 uV of output noise and 4.97 mV of offset sigma. The folding-stage sinks and mirror were small and carried four times the input-device current, so their flicker noise and mismatch dominated. Larger series sinks, a longer mirror, larger input pairs (200 um^2) and doubled tails brought the block to 13.8 uV and 1.48 mV sigma.

## Gain margin of 4.5 dB with the switch off
A large resistor in series with the Miller capacitor leaves a loop-gain plateau of about gm_in Rz / 2 near 0 dB at high frequency. Rz was cut to 130 kOhm, the output quiescent current raised, and the constant-gm switch (below) lowers the peak input gm. The lowest gain margin is now 17.6 dB.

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
