# Conveyor: failures met

## Widened mirror devices off ratio
A W=4 L=4 pfet on bp carried about 0.36 uA where twice the W=2 unit (0.5 uA) was expected, because narrow-width effects differ between the two sizes. Every multiple of a bias-line device is now a repeated unit.

## Class-AB bias stack collapsed
Two stacked pfet_01v8 diodes do not fit under 1.8 V at 0.1 uA, so abp sat 3 mV above ground. The class-AB control pfets and their replica are pfet_01v8_lvt.

## Z gain error of 2.4 % at the ends of the Y range
The X cascode's Vsg rises by about 90 mV from 0.1 to 1.4 uA, which drove the X devices deep into triode with a fixed cascode gate. The cascode gates now come from full-size replicas at one unit on a res_xhigh_po drop, and the X devices and cascodes were widened. The gain errors are 0.23 % or less at the four corners (`ccii_track`), and the ss_hot PMOS stack at Y = 1.5 V is the limit.

## Z output resistance of 245 to 400 MOhm at peak current
An X device at the edge of saturation has only about 1 MOhm of output resistance. A larger NMOS-side drop and L=4 NMOS cascodes raised the worst Z output resistance to 504 MOhm (ff_cold). Longer cascodes cost phase margin through the cascode source pole (L=5 lost about 6 degrees).

## Limit cycle with two-unit tails
A version with two units in each tail halved the offset, but its loop gain flattened near 0 dB between 0.3 and 1.5 MHz, at a level set by the ratio of input gm to X-device gm, and it oscillated near 2.6 MHz (4.4 uA of supply current in the transient). One-unit tails and L=3 pairs restored a gain margin of 6 dB or more, and the block loop bench prints the gain margin too.

## Copy currents of 25 uA in overdrive
A 2 Vpp burst drove the X gates towards their rails. A 1/40 (PMOS) and 1/20 (NMOS) copy of each X device is now compared with one unit, and past that the detector turns on a follower that holds the gate off its rail. Copies peak at 6 to 8 uA and recover to quiescent (`ccii_idd`).

## Q low by 4 % in the channel
Every current into x is copied to ZP and ZN, including the current of the two 2 pF compensation capacitors from x to the folding nodes. Each integrator then has a phase lead of about w R Cx, and Q fell from 0.707 to 0.677 at tt (`ac`, schematic).

## Second harmonic under mismatch
The thd row passes at every corner, but the project's thd_mismatch row (the `thd` bench on 30 fixed-seed samples at tt) gave -53.2 to -30.8 dB with the first conveyor, and -54.7 to -38.8 dB with the second, with 25 samples above -50 dB each time and HD2 dominant. In the worst first-conveyor sample the second harmonic entered at na, and the DC level of nb showed about 55 nA of Z offset current in the second biquad conveyor. Headroom at 1.71 V keeps the X devices and their copies in weak inversion, where a copy's current error is sigma(Vth) / (n kT/q), and the ZN path stacks a copy and a mirror. The class-AB stage's even current then reaches Z unbalanced.

The kit's mismatch model moves only the threshold, by 3.36 mV um / sqrt(W L) for nfet_01v8 and 5.86 mV um / sqrt(W L) for pfet_01v8. At the second conveyor's sizes that is about 2.7 % between a PMOS copy and its X device and 1.1 % for NMOS, so the PMOS side set most of the error. With W/L fixed by headroom, only the area (W and L together) and the quiescent current were left to change.

Two more attempts were made on sizes alone, with nets and devices unchanged. The second conveyor was rerun first, without its estimated wire loads, so that the three rows below come from the same benches. Every figure is from `signoff sim signoff/kowsef.toml` on the schematic, and the mismatch figures are from `thd --corner tt --samples 30`.

| Conveyor | X devices and copies, PMOS | NMOS | Quiescent | Worst | Median | Above -50 dB | Supply, tt | Noise, tt |
|---|---|---|---|---|---|---|---|---|
| Second | W=40 L=2 | W=40 L=4 | 0.10 uA | -37.9 dB | -46.6 dB | 26 | 14.65 uA | 47.6 uV |
| Attempt 3 | W=80 L=4 | W=80 L=8 | 0.27 uA | -42.8 dB | -50.5 dB | 14 | 17.2 uA | 59.2 uV |
| Attempt 4 | W=50 L=2.5 | W=50 L=5 | 0.18 uA | -40.2 dB | -48.3 dB | 18 | 15.8 uA | 56.0 uV |

In both attempts the X devices, every copy, the ZN mirrors, the translinear replicas XMRA1 and XMRB1 and the clamp detectors keep one size per type, and XMRA2 and XMRB2 set the quiescent current (1.28 and 0.63 um wide in attempt 3, 2.0 and 0.98 um in attempt 4). Attempt 3 doubled W and L. Its worst sample improved by 4.9 dB, but the noise row came within 0.8 uV of its limit at tt. The flicker noise of the NMOS X device and its copies dominates the channel's noise, and it grows with the quiescent current over the square root of the NMOS area. The original sizes at 0.27 uA gave 77.4 uV.

Attempt 4 is the one in `circuits/ccii.spice`. Besides noise, two limits set its sizes:
- Larger X and mirror gates add phase lag in the integrators, so Q and the -3 dB point rise. The second conveyor already spans the whole cutoff window (3.7457 kHz at ss_hot, below the 3.75 kHz limit, and 6.245 kHz at ff_cold). A version with W=60 L=3 and W=60 L=6 X devices gave -41.2 dB worst and -49.4 dB median, but 6.287 kHz at ff_cold. A version with W=80 L=4 and W=70 L=7 gave -43.0 and -49.8 dB, with Q = 0.797 and THD -51.1 dB at ss_cold.
- At a fixed quiescent current, a larger X gate makes more crossover distortion in the X loop. The doubled devices at 0.1 uA gave HD3 of -55.8 dB at tt, against -70.7 dB at the original sizes. A higher quiescent current works the other way, and it also lowers the -3 dB point at ff_cold (6.188 kHz at 0.18 uA with the original sizes), which is the room that the larger devices use.

Narrow, long mirrors (W/L of 1 and 0.5) were also tried, to lower their gm/I near the signal peak. They gave no better worst sample (-40.0 dB, median -48.6 dB), and they run in triode at peak current, which cut the lowest ZN output resistance in `ccii_zout` from 1.2 GOhm (second conveyor) to 320 MOhm at tt and 150 MOhm at ff_cold, against the 1000 R target. The mirrors stay copies of the X devices.

Attempt 4 meets every other row at the four corners: the -3 dB point is 3.7517 kHz at ss_hot and 6.237 kHz at ff_cold, the lowest Q is 0.728 and the highest 0.761 (0.780 with the res_xhigh_po temperature coefficient restored), the lowest conveyor phase margin is 65.6 degrees (ss_cold), the noise is 57.0 uV at ss_hot, the nominal THD is -54.9 dB at worst (ss_cold), and the offset sigma is 4.57 mV. The drawn cell passes LVS, and its tracking error on the extracted cell is 0.234 mV at worst (ff_cold).

The row is still missed by 9.8 dB in the worst sample, and the median is 1.7 dB above the limit. We reran the worst samples of attempt 4 with the conveyor currents and X voltages saved and split the second harmonic at vout by source:
- The ZN copy error of the second biquad conveyor (copy and mirror in series) dominates, at -44.3 dB in sample 26 and -43.2 dB in sample 11.
- The X-to-Y error of the V-I conveyor and of the second biquad conveyor carries -52 to -56 dB of second harmonic each. At typical the two cancel at nb, but under mismatch they no longer match.
- The driver follower adds -60 dB or less in these samples, but -52 dB in sample 6 of an earlier version, so the conveyors alone can't use the whole limit.

Meeting -50 dB in every sample needs the copy part near -56 dB in the worst one, so about a third of today's copy mismatch. On sizes alone that takes about ten times the X and copy area at this quiescent current, which the cutoff window, the noise row and the crossover distortion all rule out. The row stays open.

On the drawn and extracted conveyor, `signoff run signoff/kowsef.toml` gave a worst sample of -38.3 dB, a median of -44.5 dB and 24 of 30 samples above -50 dB. The drawn devices are split into units that take their mismatch draws one by one, so the samples are not the schematic's, and the same run gave an offset sigma of 5.5 mV against 4.6 mV on the schematic. The kit's threshold mismatch scales with the inverse square root of the gate area, so the split alone should not widen the spread. Whether the wiring or the draws make the difference was not run down, and the row stays open with both sets of figures.

## Output noise of 96 uV in the channel
The first conveyor gave 95.8 uV at tt and 96.2 uV at ss_hot in the `noise` bench, against 60 uV. Flicker noise dominated: the folding-stage bottom mirror (32 uV from each device of the first biquad conveyor, whose noise reaches vout with gain R/Rq), the X NMOS device and its ZP copy, the W=2 L=4 top sources and the input pairs. The mirror got W=6 L=14 with about 250 kOhm of source degeneration, the top sources became W=8 L=16 devices on a local diode, the NMOS X device and its copies went from W=20 L=2 to W=40 L=4 at the same W/L, and the NMOS input pair doubled to 90 um^2. The channel then gave 48.3 uV at tt and 48.4 uV at ss_hot, and the output offset sigma fell from 9.3 to 4.1 mV. The higher quiescent current taken for mismatch later raised the noise to 56.0 uV at tt and 57.0 uV at ss_hot.

## Phase margin lost to the larger devices
At 0.1 uA and four times the gate area, the X stage's second pole fell and the block phase margin at tt dropped from 68 to 56 degrees. The compensation capacitors grew from 31 to 40 um square (6.5 pF on x), and the mirror gate was kept small. The lowest channel margin was then 59.9 degrees at ss_hot, and it is 65.6 degrees (ss_cold) with the 0.18 uA quiescent current taken for mismatch. A version with less fold current starved the class-AB control and fell to 46 degrees, and was dropped.

## False DC solutions of hundreds of kilovolts
A resistor in series with each compensation capacitor would have added about 10 degrees, but the node between them has DC only through the resistor, and ngspice parked it at -8.5e14 V in the `track` sweep. The degenerated mirror's source nodes once solved at 5.2e5 V at ss_hot. The res_xhigh_po model turns negative far outside the supply, so such nodes need a bound. The series resistors were dropped, and a minimum, off pfet on each source node adds a junction to vdd.

## ZN gain error at a crossing
The first conveyor's `ccii_track` block bench at ff, 70 C, 1.71 V and low R (a crossing outside the locked corners) gave a ZN gain error of 0.65 % against the 0.5 % design target, with ZP at 0.48 %. The second conveyor has not been run there yet, and the crossing runs stand in the pending list.

## Where the second harmonic enters, by device group
`make split` reruns the `thd` bench on the 30 fixed seeds at tt with mismatch in one group of devices at a time, on the schematic. A script (`benches/split.py`) copies the netlists into one folder a group and routes every kit device of the conveyor and the follower through a small wrapper that sets the kit's `mismatch_factor` from a switch, so the devices outside the group keep their nominal threshold. Every wrapped device still takes its random draw, so a group's devices see the same draws in every group's run. Under the sign-off tool's ngspice settings (ngbehavior=hsa), a wrapped device does not take the draw that the plain netlist gives it, so the groups are compared with the "all" row (every switch on through the wrappers), and the "plain" row is the netlist as CI runs it, another draw of the same statistics.

Before the structural change (the design of attempt 4 with the capacitors re-centred on the drawn conveyor):

| Mismatch in | HD2 worst (dB) | HD2 median (dB) | THD worst (dB) | THD median (dB) | THD at most -50 dB |
|---|---|---|---|---|---|
| all | -38.9 (sample 1) | -47.0 | -38.7 | -46.5 | 5 of 30 |
| plain | -38.9 (sample 6) | -50.2 | -38.6 | -48.5 | 10 of 30 |
| V-I conveyor | -43.0 (sample 25) | -53.2 | -42.7 | -52.0 | 20 of 30 |
| first biquad conveyor | -53.8 (sample 6) | -61.2 | -52.8 | -57.2 | 30 of 30 |
| second biquad conveyor | -41.6 (sample 9) | -53.0 | -41.5 | -51.8 | 19 of 30 |
| driver follower | -48.9 (sample 7) | -59.3 | -45.9 | -55.2 | 26 of 30 |
| X devices and Z copies, three conveyors | -40.4 (sample 30) | -50.1 | -40.3 | -49.8 | 15 of 30 |
| ZN mirrors, three conveyors | -44.1 (sample 1) | -52.0 | -43.7 | -51.3 | 17 of 30 |
| input pairs, three conveyors | -58.5 (sample 8) | -62.0 | -56.4 | -57.4 | 30 of 30 |
| resistors and capacitors of vi and biquad | -62.6 | -62.6 | -57.6 | -57.6 | 30 of 30 |
| bias block and vcm follower | -62.4 | -62.6 | -57.4 | -57.6 | 30 of 30 |

The plain row (-38.6 dB, -48.5 dB, 10 of 30) is worse than the -40.2 dB, -48.3 dB and 12 of 30 recorded for attempt 4 above. That record was taken before the capacitors were re-centred on the drawn conveyor, and the difference was not run down further.

The X devices and their Z copies set the worst samples, then the ZN mirrors. The input pairs, which set the X-to-Y tracking error, stay below -56 dB. Among the blocks, the V-I conveyor and the second biquad conveyor carry about equal shares, and the driver follower is the third. The first biquad conveyor, whose current is small at 1 kHz, is negligible.

## Structural candidates
Four structures were studied on the schematic with the same 30 seeds. The figures are from `signoff sim signoff/kowsef.toml ... --schematic`, each candidate on its own copy of the netlists, and they are the recorded attempts 5 to 8 on the mismatch row. Only attempt 8 was kept in the project. Devices that a candidate removes or adds change which device takes which draw, so single samples do not correspond across candidates.

| Candidate | Worst | Median | Met | THD, ss_cold | Noise, tt and ss_hot | Supply, tt | Cutoff, ss_hot and ff_cold | Lowest conveyor margin |
|---|---|---|---|---|---|---|---|---|
| Present design, plain netlist | -38.6 dB | -48.5 dB | 10 | | | | | |
| 5. Damping on the low-pass node, inversion on the first conveyor | -38.7 dB | -43.9 dB | 2 | -48.0 dB (missed) | 58.2 and 59.0 uV | 15.8 uA | 3.758 and 6.236 kHz | 64.7 deg |
| 6. Single-output conveyors, larger PMOS devices | -39.0 dB | -47.9 dB | 10 | -53.7 dB | 57.7 and 56.0 uV | 14.6 uA | 3.751 and 6.249 kHz | 62.8 deg |
| 7. X device and copy rotated at 30 kHz | -43.7 dB | -54.1 dB | 21 | -55.5 dB | 58.1 and 56.2 uV | 14.6 uA | 3.752 and 6.237 kHz | 68.0 deg |
| 8. V-I conveyor drives na from its X port (chosen) | -39.7 dB | -52.1 dB | 19 | -55.5 dB | 54.3 and 52.9 uV | 15.8 uA | 3.694 and 6.141 kHz | 64.5 deg |

- Attempt 5 takes the second conveyor's current through a single ZP copy, but the channel inverts. The V-I conveyor's and the second conveyor's X-to-Y errors then add at na where they used to cancel (nominal THD -48.8 dB at tt), the first conveyor carries 1.3 times the input current through its copy and mirror, and vcm's noise reaches vout with gain 2. R1 had to fall to 341 kOhm with C1 at 98 pF to keep na inside the tracking range.
- Attempt 6 frees about 1.2 uA with conveyors that have only the output they use, but noise holds the quiescent current near 0.19 uA and the cutoff window holds the NMOS and mirror area down, so only the PMOS devices grew (W=80 L=4). It uses the cutoff window to 0.02 %.
- Attempt 7 splits each X device and copy into two units that swap roles on every edge of a 30 kHz rotation, which folds its products to 10 kHz less the signal frequency after 20 kS/s sampling. THD counted over every spur to 10 kHz gives the same median. It needs a 60 kHz clock locked to the sampling clock, two new cells with 32 switches, and a sequencer with its bench, flow and logic fault. The 10 kHz rotation that the sampling clock alone allows gave 4 of 30.
- Attempt 8 ties R0 from the V-I conveyor's X port to na, so the X current itself is the filter's input (doc/notes/structure.md). Its cutoff figures are before Rq and C were re-centred. A variant that also moved the inversion to the first conveyor gave -43.2 dB worst, -49.3 dB median and 10 of 28 met (two samples were stopped), with nominal THD of -52.6 dB at tt, for the same reason as attempt 5.

Attempt 8 is built. It keeps the cancellation of the X-to-Y errors, takes the V-I conveyor's copy error out of the signal path, lowers the noise by about 4 uV, and needs no new cell, clock or logic. The second conveyor's copy-and-mirror path and the driver follower remain, so the row is still open.

## Attempt 8 on the drawn conveyor
With Rq at 1.30 MOhm and C1 = C2 of four 96.76 um plates, one `signoff run signoff/kowsef.toml` on commit 1868b14 with the three conveyors extracted gave a worst sample of -39.4 dB, a median of -46.4 dB and 6 of 30 at or below -50 dB. The schematic on the same seeds (the plain row of `make split`) gave -39.7 dB, -52.2 dB and 19 of 30. Before the change the extracted channel gave -38.3 dB, -44.5 dB and 6 of 30. So the structure pays on the schematic and hardly at all on the drawn cell. The schematic and extracted samples do not correlate. We first read the 6 dB gap between their medians as a sensitivity of the drawn cell, but 60 samples on each netlist of the final design show no gap, so it was the spread of 30 draws (layout note). Every other row is met at the four corners, with more margin on noise (54.55 uV at tt, 53.39 uV at ss_hot) than before.

## Split on the present design
`make split` on commit 1868b14 (schematic, the same 30 seeds):

| Mismatch in | HD2 worst (dB) | HD2 median (dB) | THD worst (dB) | THD median (dB) | THD at most -50 dB |
|---|---|---|---|---|---|
| all | -40.5 (sample 9) | -51.5 | -40.4 | -50.3 | 15 of 30 |
| plain | -39.9 (sample 15) | -54.9 | -39.7 | -52.2 | 19 of 30 |
| V-I conveyor | -55.5 (sample 20) | -61.4 | -52.3 | -56.5 | 30 of 30 |
| first biquad conveyor | -53.6 (sample 6) | -60.1 | -52.7 | -56.9 | 30 of 30 |
| second biquad conveyor | -41.9 (sample 9) | -52.7 | -41.7 | -51.7 | 19 of 30 |
| driver follower | -49.1 (sample 7) | -58.4 | -45.9 | -55.1 | 26 of 30 |
| X devices and Z copies, three conveyors | -45.6 (sample 14) | -52.2 | -45.3 | -51.3 | 17 of 30 |
| ZN mirrors, three conveyors | -44.0 (sample 1) | -52.2 | -43.7 | -51.5 | 17 of 30 |
| input pairs, three conveyors | -57.7 (sample 8) | -60.7 | -55.9 | -57.2 | 30 of 30 |
| resistors and capacitors of vi and biquad | -61.2 (sample 1) | -61.2 | -57.3 | -57.3 | 30 of 30 |
| bias block and vcm follower | -61.1 (sample 29) | -61.2 | -57.2 | -57.3 | 30 of 30 |

The V-I conveyor's share fell from -43.0 to -55.5 dB in its worst sample, and what is left of it is its X-to-Y error. The second biquad conveyor (-41.9 dB worst, its copy and ZN mirror path) is now the largest share, then the driver follower (-49.1 dB), which was not split further. The row needs both brought near -56 dB in the worst sample, for example the second conveyor's Z path rotated as in attempt 7 and a follower with more loop gain at 2 kHz.

## Where the row stands
Two changes followed the split above. The driver follower's tail switch devices were made large and equal, which cut its output step across the hand-over from 3.82 to 1.21 mV sigma (follower note), and the V-I conveyor became a cell without Z outputs (supply note). On the 30 CI seeds with the conveyors extracted the row went from 6 to 16 of 30 met (worst -40.94 dB, median -50.61 dB), and 30 further samples gave 13 of 30.

`make trade` then mapped the second conveyor, which now carries the largest share (trade note). Its ZN copies and mirrors at four times their area with twice the quiescent current met 27 of 30 on the schematic, but widened the cutoff span past the window and gave -48.0 dB of nominal THD at ss_cold. The same conveyor with no mismatch at all still gave 28 of 30, so what is left of the row is spread over the whole channel. The rerun with the V-I conveyor's own cell and the refitted class-AB bias leaves the false DC sample out and bounds each block. There the second conveyor without mismatch meets 30 of 30 (worst -50.6 dB, schematic), and its mismatch carries 0.290 % of the channel's 0.311 % of HD2 rms, so most of the row sits in that conveyor after all (trade note). No buildable point of that conveyor meets every row, and the rest of the channel alone gives 0.112 % of HD2 rms against the 0.08 % that 30 of 30 needs with 90 % confidence. The model with mismatch puts 58.6 % of parts at or below -50 dB (50.1 to 71.5 %, `make yield` on 5a45341, model note), and the extracted channel met 13 of 30 in the sign-off run on 81b60e8.

The PMOS input pairs then became pfet_01v8_lvt (supply-end note). That model reorders the kit's random draws, so the fixed seeds give other samples. On the new circuits the extracted channel meets 18 of 30 in the sign-off run on 4a26031 (worst -41.48 dB, median -51.53 dB), the model puts 52.6 % of parts at or below -50 dB (43.0 to 68.5 %, `make yield` on 7360106), and the bounds of `make trade` leave 0.093 % of HD2 rms outside the second conveyor (trade note). The input pairs' own share of the HD2 rms, from `make split`'s groups on 60 samples of the schematic (run on the lvt pairs before XMRA2 and XMRB2 were resized), fell from 0.087 to 0.032 %, because both pairs now conduct over most of the swing.

A row that holds every one of 30 samples to -50 dB at a yield near 60 % can't be met, so thd_mismatch carries its attempts as out_of_reach in `signoff/kowsef.toml` and stays printed as unmet in the pending list.

## X-to-Y step where the V-I conveyor's pairs hand over
The V-I conveyor drives R0 from its X port, and the filter passes R0's current to the output with gain 1, so its X-to-Y error reaches vout as the driver follower's output error does. Its NMOS pair carries the upper part of the swing and its PMOS pair the lower part, and the error there is each pair's offset weighted by its share of the transconductance. The pairs hand over inside the 0.4 to 1.4 V swing, so the error steps between the two ends of the swing. The offset row reads vdd/2 alone and can't see this step. The design review (Review of the mismatch decision, J2) put its sigma near 1.3 mV from the pairs' threshold mismatch alone.

The `ccii_vi_handover` block bench biases the cell from `circuits/bias.spice`, joins x to xs, returns R0 to a vdd/2 source, drives Y through the LNA's 10 kOhm and sweeps it over vdd/2 +- 0.6 V in 10 mV steps with `.dc`. It prints the error at vdd/2 (`offset_mv`), the error at vdd/2 + 0.5 V less that at vdd/2 - 0.5 V (`handover_step_mv`), the largest signed deviation from the error at vdd/2 over the swing (`handover_dev_mv`), and the inputs where the NMOS tail carries 10 % and 90 % of the two tails' current. The sweep runs 0.1 V past each end of the swing so that the hand-over is found there too, and the share is also printed at both ends of the swing. Three stretch rows in `benches/blocks/blocks.toml` hold the sigma of the first three over the 30 fixed seeds at tt to the follower's 2 mV. `make handover` runs this bench beside the follower's.

### Before and after
The PMOS pair went from W=15 L=3 (45 um^2) to W=40 L=8 (320 um^2), at the same W/L. Its threshold sigma is then 0.33 mV a device against 0.35 mV for the NMOS pair's 90 um^2, so the two pairs are matched to the same sigma. Nothing else in the cell changed.

Figures from `make handover`, schematic, 30 samples at tt, before on commit 61b06d3 and after on commit 3bb3b33:

| PMOS pair | Step sigma (mV) | Largest deviation sigma (mV) | Offset sigma at vdd/2 (mV) | Worst step (mV) |
|---|---|---|---|---|
| W=15 L=3 (before) | 1.85 | 1.77 | 2.29 | 4.32 |
| W=40 L=8 (after) | 1.60 | 1.59 | 2.28 | 3.77 |

The step row was met before and stays met. The offset row is missed both times, because the error at vdd/2 comes mostly from XRB1, XRB2 and the top sources XMT1a to XMT2b, which this change leaves alone. The change of the step from sample to sample has a sigma of 0.66 mV.

Without mismatch (`signoff sim benches/blocks/blocks.toml ccii_vi_handover --corner tt,ss_cold,ss_hot,ff_cold --samples 0`, before on commit 4feb3c6 and after on 3bb3b33) the hand-over hardly moved. It is given as the inputs where the NMOS tail carries 10 % and 90 % of the two tails' current. The step without mismatch is under 0.1 mV at every corner.

| Corner | Swing (V) | Hand-over, before (V) | Hand-over, after (V) | NMOS share at the bottom of the swing | PMOS tail at vdd/2, before and after (nA) |
|---|---|---|---|---|---|
| tt | 0.40 to 1.40 | 0.341 to 0.963 | 0.341 to 0.959 | 0.24 | 70.1, 65.6 |
| ss_cold | 0.355 to 1.355 | 0.393 to 0.803 | 0.393 to 0.799 | 0.04 | 10.6, 10.2 |
| ss_hot | 0.355 to 1.355 | 0.297 to 0.952 | 0.297 to 0.949 | 0.22 | 100.6, 94.3 |
| ff_cold | 0.445 to 1.445 | 0.362 to 1.003 | 0.362 to 0.999 | 0.32 | 68.1, 64.0 |

The NMOS pair runs out of headroom at the bottom of the swing, where its tail falls to a quarter of the total at tt and to 4 % at ss_cold, and the PMOS pair shuts off near 0.8 to 1.0 V. So both ends of the hand-over lie inside the swing at every corner, and matching the pairs was the fix within reach. Moving the hand-over out of the swing would need an NMOS pair that keeps its whole tail current down to 0.355 V at ss_cold, and a PMOS tail switched off above that. The nfet_01v8_lvt pair tried below keeps only about 40 % of its tail current there.

### Where the step comes from
The step was larger than the estimate from the pairs alone. Each device's share was found on a scratch copy of the cell at tt without mismatch, by a 1 mV source in series with each gate (a threshold shift) or a 1 % change of each degeneration resistor, scaled by the kit's sigma for that device. These linear shares add to a step sigma of 1.47 mV before and 1.27 mV after, against 1.85 and 1.60 mV from the 30 samples.

| Devices | Threshold or resistance sigma, one device | Step sigma, before (mV) | Step sigma, after (mV) |
|---|---|---|---|
| XRB1, XRB2 (res_xhigh_po, L=34) | 1.35 % | 1.16 | 1.18 |
| XMP1, XMP2 | 0.87 mV before, 0.33 mV after | 0.84 | 0.31 |
| XMN1, XMN2 | 0.35 mV | 0.34 | 0.34 |
| XMT1a to XMT2b, XMB1, XMB2 | 0.37 to 0.52 mV | 0.09 | 0.10 |

The largest share is the folding mirror's degeneration resistors. A ratio error between XRB1 and XRB2 offsets the mirror's output by that fraction of its current, and the current in XMB1 and XMB2 changes across the swing, because the PMOS pair's current joins it at the bottom and the NMOS pair's current leaves the top sources. The pairs' transconductance also falls where the NMOS tail runs out of headroom. So a resistor mismatch gives an error that steps across the hand-over, by about 1.9 times as much at the bottom of the swing as at the top. XRB1 and XRB2 belong to the refit of the bias stack (design review, J1 and J5), which makes them res_high_po, so they were left to it. On scratch copies with XRB1 and XRB2 as res_high_po of L=251 (about 250 kOhm, 0.22 % sigma), the same bench on the 30 seeds gave a step sigma of 1.09 mV with the old PMOS pair and 0.52 mV with the new one, and an offset sigma of 1.10 and 1.06 mV. The resistor model takes another number of random draws, so these samples are another draw and are not paired with those above.

### Other sizes and structures tried
On scratch copies of the same tree, with the sign-off tool's model header and ngspice settings and the same 30 seeds (schematic, tt). Plain ngspice without the tool's start-up settings (ngbehavior=hsa) draws other samples from the same seed, so the scratch runs load them too.

| PMOS pair | Area (um^2) | Step sigma (mV) | Step sigma, XRB as res_high_po (mV) |
|---|---|---|---|
| W=15 L=3 | 45 | 1.85 | 1.09 |
| W=30 L=6 | 180 | 1.63 | 0.62 |
| W=40 L=8 | 320 | 1.60 | 0.52 |

An NMOS pair of nfet_01v8_lvt (W=30 L=3, with the W=30 L=6 PMOS pair) keeps its tail at the bottom of the swing (share 0.45 at tt and 0.28 at ss_cold), so the mirror current and the transconductance change less, and its linear step sigma was 0.52 mV with the res_xhigh_po resistors. Its kit threshold sigma is 1.6 times that of nfet_01v8, both pairs work together over more of the swing, and the gain margin of a scratch block loop bench (cell alone, R0 to vdd/2, tt, Y from 0.3 to 1.5 V) fell from 6.7 to 5.7 dB near Y = 0.6 to 0.7 V, where both pairs conduct. With res_high_po resistors it would gain little over the larger PMOS pair, so it was not taken.

### Checks on the new pair
- Loop. `signoff sim signoff/kowsef.toml loop --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2`, extracted conveyors, before on 61b06d3 and after on 3bb3b33. The input loop's lowest phase margin went from 75.77 to 74.01 degrees (tt), 74.63 to 73.33 (ss_cold), 71.24 to 69.65 (ss_hot) and 74.88 to 72.75 (ff_cold), each at vdd/2. The conveyor_pm row stays at 63.35 degrees (ss_hot), which the first biquad conveyor sets. The scratch block loop bench gave a gain margin of 6.5 dB against 6.7 dB before.
- Drawn cell. `make build` then `signoff run signoff/ccii_vi.toml` passes DRC, LVS and the tracking row on 3bb3b33, with the PMOS pair drawn as two 20 um units a device. The tracking error is 0.091 mV against 0.083 mV before (commit 4feb3c6), and the cell area 57112 against 55528 um^2.
- Headroom. The `ccii_vi_headroom` deck gives the same figures before and after at the four corners, because its lowest devices belong to the class-AB bias stack (design review, J1). A scratch operating-point sweep of Y from 0.3 to 1.5 V at full current shows XMP1 and XMP2 0.71 to 1.32 V above saturation wherever their tail carries 90 % of a unit, and XMN1 and XMN2 0.30 to 1.36 V above it, at the four corners. The PMOS tail itself leaves saturation as the hand-over begins. At ss_hot and Y = 0.7 V, with 93 % of a unit left in it, its margin is -3 mV against +4 mV before, because the longer pair needs about 7 mV more source-gate voltage.
- Channel at tt. `signoff sim signoff/kowsef.toml thd offset --corner tt --samples 30 -j 2`, extracted conveyors, before on a copy of commit 4feb3c6 and after on 3bb3b33. THD went from -56.79 to -56.91 dB and the output offset sigma from 5.23 to 4.98 mV. The thd_mismatch row has 16 of 30 met both times, with the worst sample at -40.94 and -41.10 dB and the median at -50.61 and -50.53 dB. Single samples moved by -1.3 to +1.9 dB, and one sample crossed -50 dB each way.

### On the refitted bias stack
The refit of the bias stack (headroom note) made XRB1 and XRB2 res_high_po of L=120 (about 120 kOhm, 0.32 % sigma) and widened XMB1 and XMB2, and it reached this branch with a merge of main. The same checks were run on the merged tree (commit 663313e) and on a scratch copy of it with the old PMOS pair, schematic unless noted:

| Figure | W=15 L=3 | W=40 L=8 |
|---|---|---|
| Step sigma, 30 samples at tt (mV) | 1.16 | 0.65 |
| Largest deviation sigma (mV) | 0.98 | 0.64 |
| Offset sigma at vdd/2 (mV) | 1.15 | 1.14 |
| Input loop's lowest phase margin, tt, ss_cold, ss_hot, ff_cold (deg, extracted) | 71.13, 73.69, 72.05, 69.14 | 69.52, 72.58, 70.67, 67.19 |
| Tracking error, extracted cell (mV) | 0.029 | 0.033 |
| Cell area (um^2) | 55221 | 57299 |
| THD at tt (dB, extracted) | -56.74 | -56.85 |
| Output offset sigma, 30 samples at tt (mV, extracted) | 4.28 | 4.25 |
| thd_mismatch, 30 samples at tt (extracted) | 10 of 30 met, worst -42.30 dB, median -48.94 dB | 13 of 30 met, worst -42.48 dB, median -48.61 dB |

The commands are those of the sections above. All three hand-over rows are met with the new pair. The hand-over moved by under 4 mV at every corner, the conveyor_pm row stays at 59.64 degrees (ff_cold, the first biquad conveyor), and `ccii_vi` passes DRC, LVS and its tracking row. The `ccii_vi_headroom` deck gives the same margins within 0.3 mV, with the lowest devices outside the pairs. In the scratch operating-point sweep XMP1 and XMP2 keep 0.84 to 1.42 V and XMN1 and XMN2 0.29 to 1.37 V above saturation where their tail is on, and the PMOS tail's margin at ss_hot and Y = 0.7 V goes from 4.5 to -2.6 mV. On the thd_mismatch row single samples moved by -2.4 to +1.8 dB, and the three that now pass do so by under 0.5 dB. The row had 16 of 30 met before the refit with either pair (Checks on the new pair), so the refit, not the pair, moved it.
