# Input conveyor drives the filter from its X port

## Change

The V-I conveyor's R0 now runs from its X port straight into the biquad's input node na, where it used to return to vcm while the conveyor's ZP copy fed na. The current that enters na is the X stage's own current, so no copy stands between the input and the filter, and the conveyor's ZP and ZN outputs return to vcm. The biquad is unchanged except for Rq, which is raised so that R0 and Rq in parallel give the damping that Rq gave before.

```
 LNA --10k--> vin --[ vi: conveyor, X --R0-- ]--> na --[ conveyor 1 + R1 ]--ZP--> nb --+--> follower --> vout
                                                  ^   Rq to vcm, C1 to vss          |   C2 to vss
                                                  +--------ZN--[ conveyor 2 + R2 ]<--+
```

Every element of the biquad (R1, R2, Rq, C1, C2) still returns to vcm or vss, and the conveyors, the follower and the bias block are the cells that are drawn and signed off today.

## Transfer

With va and vb measured from vcm, the nodes give

    s C1 va = (vin - va) / R0 - vb / R2 - va / Rq
    s C2 vb = va / R1

so that

    vb / vin = (R2 / R0) / (s^2 C1 C2 R1 R2 + s C2 R1 R2 (1/R0 + 1/Rq) + 1)

The pole frequency is 1/sqrt(C1 C2 R1 R2) and the gain R2/R0, as before. Q is sqrt(C1 / (C2 R1 R2)) / (1/R0 + 1/Rq), so Rq still sets Q without moving the pole frequency, and C1 and C2 scaled together still move the pole frequency alone. For the same Q as the present 341 kOhm, Rq becomes 1/(1/341k - 1/443k), about 1.48 MOhm, of the same res_xhigh_po as R0, so Q stays a ratio of one material with R0 and R2. On the extracted conveyor Q came out 3 % higher than before, because the V-I conveyor's compensation current no longer reaches na through a copy, so Rq was set to 1.30 MOhm and C1 = C2 to four plates of 96.76 um. The channel does not invert.

At DC, na sits at vcm less the first conveyor's X offset, because vb is the integral of va, so the standing current in R0 comes only from that offset and from any difference of the LNA's common mode from vcm, as before. Its current at 1 kHz is (vin - va)/R0 with va about 0.21 times vb, the same full-swing current as before.

## Why this one

The per-group split of the second harmonic over the 30 fixed seeds (`make split`, conveyor note) puts the V-I conveyor's mismatch alone at -43.0 dB worst and -53.2 dB median, and the second biquad conveyor's at -41.6 and -53.0 dB. Within the conveyors, the X devices and copies dominate, then the ZN mirrors, while the input pairs (the tracking error) stay below -58 dB. The V-I conveyor's share is the error of its ZP copy against its X device, and it disappears when the X current itself reaches na.

Three other structures were studied on the schematic with the same seeds and are recorded in the conveyor note:

- The damping on the low-pass node with the inversion on the first conveyor inverts the channel, so the X-to-Y errors of the V-I and second conveyors add where they used to cancel (nominal THD -48.8 dB at tt), and vcm's noise reaches vout with gain 2.
- Single-output conveyors free about 1.2 uA, but noise holds the quiescent current near 0.19 uA and the cutoff window holds the gate area down, so only larger PMOS devices fit (10 of 30 met).
- Rotating the X device and its copy at 30 kHz reaches 21 of 30, but it needs a 60 kHz clock locked to the ADC's, two new cells, 32 switches and a sequencer with its flow.

The structure here changes two lines of the netlist and keeps the cancellation of the X-to-Y errors.

## Expected figures

From the schematic, `signoff sim signoff/kowsef.toml thd --corner tt --schematic --samples 30`, the 30 fixed seeds give a worst sample of -39.7 dB, a median of -52.1 dB and 19 of 30 at or below -50 dB, against -38.6 dB, -48.5 dB and 10 of 30 for the present design on the same seeds. Nominal THD at tt is -57.2 dB and the -3 dB point 4.705 kHz with Q 0.745. The row is still not met in every sample, because the second conveyor's copy and mirror path and the driver follower (-48.9 dB worst alone) remain.

## Risks

- The V-I conveyor's X port now sees na through R0, and na carries the second conveyor's ZN current and C1. Its loop must keep its margin at full swing.
- R0's thermal noise now enters na through the X port, while the V-I conveyor's ZP copy noise leaves the signal path.
- The model must take the input current as (vin - va)/R0, and its parameter extraction must find R0 between x and na and Rq at its new length.
- The V-I conveyor's copies and mirrors still draw current and area with no use. A conveyor without Z outputs would save both, but it is a new cell to draw.

## Review

The plan was reviewed from the specification and this note alone. The review re-derived the transfer function and the Rq value, and found the swings, the overdrive level of na and the noise no worse. Its four findings are rows G1 to G4 of `doc/design_review.rst`: the cutoff spread at the kit's R C extremes (held by R1's material, as before), the row still missed on the plan's own figures, the grounded-element wording, and the standing current in R0.
