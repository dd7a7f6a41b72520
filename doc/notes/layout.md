# Conveyor layout

The conveyor is drawn by `layout/ccii.tcl` in Magic from the kit's device generators, and `make build` writes `build/layout/ccii.gds`. Every size is read from `circuits/ccii.spice`, so a new W, L or resistor length there is drawn on the next build without an edit to the script. `doc/ccii_layout.png` is rendered from that GDS by `make picture`.

![Conveyor layout](../ccii_layout.png)

## Floor plan

The cell is a stack of three guard-ringed groups with the compensation capacitors between the NMOS group and the PMOS input pair. From bottom to top:

- NMOS on vss, in a p+ substrate ring: the Z mirrors, the class-AB and cascode bias devices, the X devices and their copies, the resistors, XMB1 and XMB2, their cascodes with the floating source's NMOS, and the NMOS input pair at the top.
- The capacitor band, XCCP and XCCN as two generator arrays 20 um apart.
- The PMOS input pair (pfet_01v8_lvt) in its own well, tied to its tail node tp.
- PMOS on vdd, in one n-well ring: the cascodes of the top sources with the floating source's PMOS, the top sources, the X devices and their copies, the bias devices, and the Z mirrors at the top.

The folding stage therefore sits on both sides of the capacitors, and the X rows of each group are next to it, so that fao, fbo, far, fbr, lt, lb, gp and gn stay short.

Each matched device is split into equal units, each unit with W/n, and the units are placed in one row:

| Devices | Units each | Row pattern |
|---|---|---|
| XMN1, XMN2 (input pair) | 4 | A B B A B A A B, common centroid |
| XMP1, XMP2 (input pair) | 2 | A B B A, common centroid |
| XMXN, XMZPN, XMZNN | 4 | A B C C B A A B C C B A, a dummy at each end |
| XMXNC, XMZPNC, XMZNNC | 4 | as above |
| XMXP, XMZPP, XMZNP and their cascodes | 4 | as above |
| XMMNI, XMMNO and XMMPI, XMMPO (Z mirrors), with cascodes | 4 | A B B A A B B A, a dummy at each end |
| XMRB1, XMCN and XMRA1, XMCP | 4 | A A B B A A B B |
| XMB1, XMB2 | 2 | A B B A |
| XMBC1a, XMBC2a, XMAN, XMFN, XMBC2b, XMBC1b | 1 | as listed, the cascodes mirrored about the middle |
| XMTC1a, XMTC2a, XMAP, XMFP, XMTC2b, XMTC1b | 1 | as above |
| XMT1a, XMT2a, XMTD, XMT2b, XMT1b | 1 | as listed |

An X device and its two Z copies therefore share one centroid, so a gradient along the row moves all three currents alike. The 16 dummy units repeat their neighbour's size and have every terminal on the group's rail. Devices that no row names (bias units, clamps) are placed in extra rows of their own group, ten to a row, so that the cell stays complete when the schematic gains a device.

The PMOS input pair is drawn in 7.5 um units rather than four of 3.75 um, because the narrower units simulate with more transconductance than the schematic's 15 um device (see Parasitics below).

A tap strip runs just below and just above every row, which keeps every diffusion within the latch-up distance of a tap. The resistors are snakes of an even number of segments of about 20 um, so that both heads sit at the bottom. Magic counts each bend and the heads into the length, so the straight parts are shortened by 1.07 um plus 0.13 um a segment.

Each compensation capacitor (XCCP and XCCN) is four 20 um MIM units in a 2 by 2 generator array. The generator joins the units of a column only, so every column is tapped on metal4 at the array's top edge and dropped through via3 to its metal3 track.

## Wiring

Devices connect on metal1, then metal2 stubs run to metal3 tracks in a channel above or below each row, one track a net. A net that leaves its channel gets a vertical spine:

- vdd, vss and tp on metal2 right of the groups, because their guard rings are tied to them there on metal1.
- Every other net, ports included, on metal4, as near the median of its terminals as the other spines and the capacitor arrays allow.

Metal4 crosses every stub and track, so each track runs only from its terminals to its own spine. The spines of gp, gn, lt, lb, far, fbr, fao, fbo, td, x, y, xs, zp and zn are placed first. A spine that crosses the capacitor band passes in the gap between the arrays or right of them. vdd and vss are labelled on metal2 at the top of their spines, and every other port on metal4 at the top of its spine.

## Parasitics

The first floor plan stacked NMOS, PMOS, the PMOS pair and the capacitors in that order and ran every net that left its channel on a metal2 spine right of the cell, with each track drawn to the spine field. fao, for example, ran from the bottom row to the capacitors, about 500 um, and the extracted cell cost the conveyor loop about 3 degrees of phase margin at ss_hot. The present floor plan and the local metal4 spines are the answer to that. The runs in this section were made while the conveyor was being resized: "present sizes" are the second conveyor's (0.1 uA) and "larger X devices" a trial set. The final conveyor's figures are in the section on extracted against schematic figures below.

Capacitance on each net, the sum of every capacitor that `signoff extract signoff/ccii.toml ccii` writes on it, in fF:

| Net | Present sizes, first floor plan | Present sizes, this floor plan | Larger X devices, first floor plan | Larger X devices, this floor plan |
|---|---|---|---|---|
| fao | 292.5 | 237.3 | 352.8 | 237.0 |
| fbo | 298.4 | 230.9 | 366.4 | 230.8 |
| gp | 152.9 | 106.7 | 246.6 | 124.7 |
| gn | 146.6 | 131.5 | 230.6 | 155.4 |
| lt, lb | 91.9, 105.3 | 33.5, 62.0 | 145.1, 153.6 | 33.5, 62.1 |
| far, fbr | 109.8, 98.7 | 54.0, 44.8 | 157.4, 144.9 | 54.0, 44.8 |
| x | 427.8 | 395.0 | 477.0 | 395.7 |
| y, xs | 105.5, 102.3 | 43.5, 40.8 | 134.7, 130.8 | 43.6, 40.9 |
| zp, zn | 113.8, 107.5 | 81.0, 109.4 | 148.7, 143.1 | 82.3, 98.1 |
| whole cell | 5634 | 4975 | 7771 | 5963 |

"Larger X devices" is the resizing with the X devices and their copies at W=60 (L=3 for PMOS, L=6 for NMOS) and the Z mirrors at W=10, L=10 to 20, drawn from a copy of the project outside git.

Two parts of fao and fbo do not come from the wiring:

- 144 fF lies between the plates of the compensation capacitor. Magic's rules count metal4 over metal3 (84 aF/um2 and fringe) inside the MIM area, on top of the kit's device. One generator unit extracted alone gives 35.8 fF at 20 um and 70.4 fF at 28.3 um, in proportion to area. The capm top plate lies between the two metals there, so we take this to be a double count of 4.5 % of each capacitor. The layout can not remove it while the kit's generator is used.
- About 31 fF is the metal3 bottom plate to substrate. The schematic puts x on the top plate (XCCP1 x fao), so the bottom plate lands on the folding node. With the terminals swapped in the schematic it would land on x, whose impedance is low. That is a schematic change and was not made.

The wiring itself on fao therefore fell from about 117 fF to 62 fF.

### Effect on the loop and the cutoff

`signoff sim signoff/kowsef.toml loop --corner ss_hot --samples 0` and `signoff sim signoff/kowsef.toml ac --corner ss_hot` were run on each cell, and again with `--schematic`:

| Figure at ss_hot | Limit | Sizes | Schematic | Extracted, first floor plan | Extracted, this floor plan |
|---|---|---|---|---|---|
| conveyor_pm (loop.pm_deg, worst) | at least 55 deg | present | 57.76 | 54.41 | 56.61 |
| conveyor_pm | at least 55 deg | larger X | 61.20 | 57.81 | 60.32 |
| lp_f3db (ac.f3db_khz) | 3.75 to 6.25 kHz | present | 3.7368 | 3.7129 | 3.7265 |
| lp_f3db | 3.75 to 6.25 kHz | larger X | 3.7667 | 3.7379 | 3.7547 |
| lp_q (ac.q) | 0.62 to 0.80 | present | 0.7236 | 0.7144 | 0.7194 |
| lp_q | 0.62 to 0.80 | larger X | 0.7359 | 0.7255 | 0.7311 |

The worst margin is in every case the first biquad conveyor's loop at mid level (pm_first_mid_deg). With the present sizes the cutoff at ss_hot still missed, on the schematic as well. The final conveyor and re-centred capacitors meet it (see below).

To see where the margin goes, we reran the loop deck of the present cell's run folder in ngspice for the first conveyor at mid level only, after deleting groups of capacitors from its extracted netlist, and measured it with `benches/measure.py loop`. The ac deck was treated the same way.

| Capacitors deleted | pm_first_mid_deg | f3db_khz |
|---|---|---|
| none (the run above) | 56.61 | 3.7265 |
| the plate term x to fao and x to fbo | 56.01 | 3.7336 |
| every capacitor on fao and fbo | 56.16 | |
| every capacitor on gp and gn | 57.35 | |
| every capacitor on far, fbr, lt, lb and td | 57.19 | |
| every capacitor on x except to fao and fbo | 56.83 | |
| every capacitor on y, xs, zp and zn | | 3.7335 |
| every capacitor | 57.59 | 3.7353 |

The wiring on the folding nodes is worth only 0.15 degrees. The margin is spent on gp and gn (0.74 degrees), on the mirror path far, fbr, lt, lb (0.58) and on x (0.22), while the plate term adds 0.6 degrees that we do not count on. Without it the margin would be about 56.0 degrees with the present sizes. The cutoff is lowered by the plate term and by the port nets, which load the biquad's nodes, about 0.19 % each.

### Input pair units

On the first cut of this floor plan, with the PMOS pair in four units of 3.75 um, the same reduced loop deck gave 56.37 degrees with every capacitor deleted, 1.4 degrees under the schematic, at 5 % more unity-gain frequency. Merging the four PMOS units of each side back into one 15 um device in that netlist restored 57.83 degrees, and merging the NMOS pair's 7.5 um units changed nothing. The kit's model gives the narrow PMOS units more transconductance per width, so the drawn loop ran faster than the schematic's. Two units of 7.5 um (A B B A) raised the extracted margin from 55.30 to 56.54 degrees (present sizes) and from 59.05 to 60.11 (larger X), and the cutoff by 0.25 %.

### Problems met

- After the rows were reordered, LVS found the top row's vdd track short of its spine. The spines' top was read from the placement's y, which the terminal loops reuse, so it depended on the last terminal visited. The script now records the top of the stack once, right after placement.
- A Tcl error in the script left the previous `build/layout/ccii.gds` in place, and `make build` passed on it. The script now deletes the old GDS along with the old .mag files before it draws.

## Sign-off of the cell

`signoff run signoff/ccii.toml` on the final conveyor (0.18 uA quiescent current, X devices 50/2.5 and 50/5) gave SIGNOFF PASS: DRC clean in the kit's KLayout deck and Magic's full rules, LVS matched, the tracking row met on the extracted cell at the four corners, and the capacitor_via fault caught by LVS. The cell is 73,133 um2. During the work on this floor plan the same run passed with the second conveyor's sizes (71,095 um2, 4975 fF of wiring) and with a larger trial set (121,830 um2, 5963 fF), and the first floor plan took 82,111 um2 with the second conveyor. Most of the area is still routing channels, and the cell was not compacted.

## Extracted against schematic

`signoff/kowsef.toml` simulates the channel with the three conveyors extracted from `build/layout/ccii.gds` (capacitance only) and the bias block and follower as schematics. The table compares one `signoff run signoff/kowsef.toml` (extracted) with `signoff sim signoff/kowsef.toml ac thd track loop noise idd channel tempco --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --schematic` on the same sources. Each cell gives schematic / extracted, the worst of the bench's figures at that corner.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Cutoff (kHz) | 4.802 / 4.785 | 3.957 / 3.948 | 3.768 / 3.754 | 6.268 / 6.242 |
| Cutoff, coefficient restored (kHz) | 4.805 / 4.788 | 3.912 / 3.903 | 3.815 / 3.803 | 6.216 / 6.191 |
| Q | 0.7379 / 0.7327 | 0.7629 / 0.7597 | 0.7275 / 0.7225 | 0.742 / 0.7367 |
| Q, coefficient restored | 0.7364 / 0.7313 | 0.7821 / 0.7786 | 0.694 / 0.6896 | 0.7582 / 0.7523 |
| THD (dB) | -57.56 / -57.15 | -54.9 / -54.44 | -55.41 / -55.06 | -60.16 / -59.68 |
| Tracking error (mV) | 0.071 / 0.076 | 0.046 / 0.051 | 0.068 / 0.067 | 0.079 / 0.083 |
| Conveyor phase margin, lowest (deg) | 67.38 / 66.47 | 65.54 / 64.46 | 64.56 / 63.62 | 66.24 / 65.37 |
| Output noise (uV) | 56.8 / 56.69 |  | 55.21 / 55.14 |  |
| Channel gain (dB) | 0.047 / 0.047 | 0.089 / 0.09 | 0.064 / 0.064 | 0.031 / 0.032 |

The drawn cell lowers the cutoff by 0.2 to 0.4 % and Q by 0.4 to 0.8 %, costs about 1 degree of conveyor phase margin, and moves THD by under 0.5 dB. The biquad's capacitors were re-centred on the extracted figures, which puts the cutoff 0.1 % inside the window at both ss_hot and ff_cold. The schematic therefore reads 6.268 kHz at ff_cold, outside the window, and the extracted cell is the one that is signed off.

In the first floor plan (the second conveyor at 0.1 uA), each bench was also timed at tt. The extracted runs took two to three times as long as the schematic ones, for example 134 s against 45 s for `loop` and 607 s against 248 s for `offset` on 30 samples, on one core. The whole `signoff run signoff/kowsef.toml` on the final design took 338 s on eight cores.

## Tracking sweep on the extracted cell

The tracking bench first swept Y with `.dc`. On the extracted cell it took about 90 s a corner, five times the staircase below, because under HSPICE compatibility ngspice runs gmin stepping at every one of its 141 points. `benches/track.spice` now drives Y as a staircase of 10 mV steps of 200 us in a transient and reads each step at its end. With the default tolerances (the ss_hot deck rerun in ngspice without its .option line) the staircase left up to 8.7 uV of solver error on x, so the deck tightens reltol, vntol and abstol.

The `.dc` sweep is kept as `tests/cases/track_dc.spice`, run by `tests/cases/track_dc.toml` on the same extracted cell. Both were run with `signoff sim` on the extracted conveyor, and their `track.txt` tables were compared point by point:

| Corner | track_err_mv, staircase | track_err_mv, .dc | Worst difference of x over the 121 common points | Time, staircase | Time, .dc |
|---|---|---|---|---|---|
| tt | 0.179 | 0.179 | 0.065 uV | 18 s | 91 s |
| ss_hot | 0.109 | 0.109 | 0.087 uV | 19 s | 88 s |

The Z gain errors agree to the printed digit as well (tt: 0.057 and 0.079 %, ss_hot: 0.194 and 0.222 %).

## Mismatch spread of the drawn cell
The CI samples of the channel with the extracted conveyor gave a median thd_mismatch of -44.5 dB, against -48.5 dB on the schematic with the same seeds. `make spread` checks whether the drawn units widen the spread. It runs the copy-error block bench (`benches/blocks/ccii_copy.spice`, one conveyor with R0 on X, Y 0.45 V either side of vcm, so each side of the class-AB stage carries about 1 uA) and the `thd` bench on the same 30 seeds at tt, once on the schematic and once on the extracted cell. The copy error is the current error of a copy against its X device, so it is the matched pair's threshold spread seen where it matters, about sigma(delta Vth) over n kT/q at that current.

| Figure | Netlist | Median | Sigma | Range |
|---|---|---|---|---|
| ZP copy error, PMOS side (%) | schematic | 0.24 | 1.35 | -2.15 to 2.96 |
| ZP copy error, PMOS side (%) | extracted | -0.11 | 1.00 | -2.35 to 1.81 |
| ZP copy error, NMOS side (%) | schematic | 0.15 | 0.72 | -1.15 to 1.30 |
| ZP copy error, NMOS side (%) | extracted | 0.05 | 0.52 | -0.93 to 1.45 |
| ZP copy error, PMOS less NMOS (%) | schematic | 0.03 | 1.24 | -2.21 to 2.47 |
| ZP copy error, PMOS less NMOS (%) | extracted | -0.21 | 0.99 | -2.13 to 2.14 |
| ZN copy error, PMOS less NMOS (%) | schematic | 0.07 | 2.06 | -3.61 to 4.10 |
| ZN copy error, PMOS less NMOS (%) | extracted | 0.37 | 1.84 | -3.54 to 3.81 |
| Conveyor supply current at Y = vcm (uA) | schematic | 3.209 | 0.137 | 2.861 to 3.390 |
| Conveyor supply current at Y = vcm (uA) | extracted | 3.212 | 0.091 | 3.062 to 3.358 |
| thd_mismatch (dB) | schematic | -48.52 | 4.71 | -56.87 to -38.63, 10 of 30 met |
| thd_mismatch (dB) | extracted | -44.47 | 4.26 | -53.44 to -38.30, 6 of 30 met |

These figures are from the design before the V-I conveyor was moved to drive na from its X port, and the cell is the same. The supply-current lines were added to the block bench afterwards and come from a second run of it on the same seeds (`signoff sim benches/spread.toml copy --corner tt --samples 30`, with and without `--schematic`). The drawn cell's copy errors spread no wider than the schematic's, so the units, their common-centroid placement and the wiring do not widen the matched pairs' spread. The drawn devices are split into units that take their own draws, so a seed does not give the same device errors on the two netlists. The thd medians differ by more than the copy errors explain. `make split` shows the median of one netlist move by 2 dB between two draws of its devices. After the V-I conveyor was moved to drive na from its X port, the sign-off run on the extracted channel gave a median of -46.4 dB (6 of 30 met) where the schematic gave -52.2 dB (19 of 30), on samples that do not correlate. This note then called a 6 dB gap more than two draws of one netlist give. That does not hold. Thirty samples of a distribution this wide move their median by several dB from one draw to the next, and the runs below show no gap.

On the final design (V-I conveyor without Z outputs, larger follower tail switch, commit 13c1848), the `thd` bench was run at tt on the 30 CI seeds and on the 30 samples of `--seed 1`, once with the conveyors extracted and once on the schematic (`signoff sim signoff/kowsef.toml thd --corner tt --samples 30 [--seed 1] [--schematic]`):

| Samples | Netlist | Worst (dB) | Median (dB) | Upper quartile (dB) | At or below -50 dB |
|---|---|---|---|---|---|
| CI seeds | extracted | -40.94 | -50.61 | -46.04 | 16 of 30 |
| CI seeds | schematic | -42.93 | -50.78 | -48.17 | 17 of 30 |
| `--seed 1` | extracted | -39.29 | -49.69 | -46.27 | 13 of 30 |
| `--seed 1` | schematic | -40.03 | -48.61 | -45.94 | 13 of 30 |
| pooled | extracted | -39.29 | -49.93 | | 29 of 60 |
| pooled | schematic | -42.93 | -49.91 | | 30 of 60 |

The pooled medians differ by 0.02 dB, with a bootstrap 95 % interval of -2.0 to +1.9 dB, and the samples of one seed on the two netlists correlate at only 0.32 and 0.22, because the drawn devices are split into units that take their own draws. The drawn cell does not make the channel more sensitive to mismatch.

## V-I conveyor cell
`ccii_vi` is the V-I conveyor without its Z copies and mirrors (supply note). `layout/ccii_vi.tcl` sets the cell name, its own folder (`build/layout/ccii_vi/`) and a floor plan of the `ccii` rows less the Z rows, and then runs `layout/ccii.tcl`, so both cells are drawn by the same placement and wiring code. Each X device keeps its four units with a dummy at each end. The `ccii` cell drawn by the parameterised script is the same layout as before, compared shape for shape with KLayout's layout diff.

`signoff run signoff/ccii_vi.toml` on commit 9adcfae gave SIGNOFF PASS: DRC clean, LVS matched, 55,528 um^2, and a tracking error of 0.076, 0.051, 0.066 and 0.083 mV at tt, ss_cold, ss_hot and ff_cold on the extracted cell, the same as `ccii` to the printed digit. The capacitor_via fault breaks the shared wiring code, so it opens the capacitors of both cells, and it is run in `signoff/ccii.toml`.

The PMOS input pair of `ccii_vi` is W=40 L=8, four times the area of the one in `ccii`, so that its hand-over step is small (conveyor note). It is drawn as two 20 um units a device in the same A B B A row. On commit 663313e, after the refit of the bias stack, `signoff run signoff/ccii_vi.toml` gave SIGNOFF PASS with 57,299 um^2 and a tracking error of 0.027, 0.033, 0.015 and 0.026 mV at tt, ss_cold, ss_hot and ff_cold.

With the lvt PMOS input pairs, the smaller tails and the resized XMRA2 and XMRB2 (supply-end note), both cells were redrawn by the same scripts. On commit 4a26031 `signoff run signoff/ccii.toml` gave SIGNOFF PASS with 72,934 um^2 and a tracking error of 0.012, 0.016, 0.027 and 0.017 mV at tt, ss_cold, ss_hot and ff_cold, and `signoff run signoff/ccii_vi.toml` gave SIGNOFF PASS with 57,079 um^2 and 0.011, 0.016, 0.031 and 0.017 mV.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| capacitor_via | `tests/cases/layout_no_capacitor_via.patch`: the metal4 stubs of the capacitor plates end on metal3 without a via3 | lvs in `signoff/ccii.toml`, the plates of both capacitors left on their own nets |
| rq_material | `tests/cases/biquad_rq_material.patch`: Rq given res_high_po with its res_xhigh_po length | lp_q in `signoff/kowsef.toml`, 0.295 to 0.313 over the four corners |
| c2_doubled | `tests/cases/biquad_c2_doubled.patch`: the four plates of C2 pasted twice | lp_q in `signoff/kowsef.toml`, 0.535 to 0.542 over the four corners |

The figures of both biquad faults come from `signoff run signoff/kowsef.toml --only faults` on the tree of commit 7559497.
