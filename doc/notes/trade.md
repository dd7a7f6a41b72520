# Trade on the second conveyor and bounds of each block

After the driver follower's fix, most of what is left of the thd_mismatch row sits on the second biquad conveyor (XCONV2). Its ZN output closes the filter loop through a copy and a mirror in series on each side: XMZNP and XMZNPC into the NMOS mirror XMMNI and XMMNO, and XMZNN and XMZNNC into the PMOS mirror XMMPI and XMMPO. The P-to-N spread of that path, about 2 %, gives HD2 of about 0.18 times the spread at today's quiescent-to-peak ratio of 0.16. Every one of 30 samples at -50 dB with 90 % confidence needs the random HD2 near 0.08 %, about 12 dB below today's.

We mapped the static levers on that conveyor (gate area, quiescent current, impedance level) against the noise, supply, loop and cutoff limits, and bounded them with the same conveyor run without mismatch. No point meets the row. The nearest, four times the area of the copies and mirrors at twice the quiescent current, meets 27 of 30 samples and misses the cutoff span and the nominal THD at ss_cold. Those runs were on commit 9f6a971, with the dual-output V-I conveyor.

We then reran the baseline, that nearest point and a bound for each conveyor and for the driver follower on the V-I conveyor's own cell, before and after the refit of the conveyors' class-AB bias stack and again with the V-I conveyor's hand-over fix. On the tree of 80dde00 the second conveyor carries 0.291 % of the baseline's 0.312 % of HD2 rms, and with that conveyor free of mismatch every one of the 30 samples meets -50 dB (worst -50.6 dB). No design point meets every row. The nearest is still both4_iq2, at 26 of 30 and a cutoff span 0.7 % over the window (section Rerun with a bound for each block). The baseline and the bounds were run once more on the lvt input pairs (section Bounds on the lvt input pairs), where the second conveyor carries 0.412 % of 0.422 % and the rest of the channel alone 0.093 %.

## Points

The conveyor's cascodes keep their size in every point. Design points change XCONV2 alone unless a passive is named, and each bound point takes one block's mismatch out.

| Point | Change |
|---|---|
| baseline | None, the present conveyor written as the variant |
| copy4 | XMXP, XMXN, the ZP and ZN copies, the translinear replicas XMRA1 and XMRB1 and the clamp detectors XMLP and XMLN at twice W and L (PMOS W=100 L=5, NMOS W=100 L=10) |
| mirror4 | XMMNI, XMMNO, XMMPI and XMMPO at twice W and L |
| both4 | copy4 and mirror4 together |
| iq2 | On the refitted bias, XMRA2 at W=16 (from 55) and XMRB2 at W=0.446 (from 0.98), for 0.354 uA of X quiescent current at tt against 0.176 uA. Before the refit, XMRA2 at W=0.91 (from 2.0) and XMRB2 at W=0.446, for 0.350 uA against 0.175 uA |
| both4_iq2 | both4 and iq2 together (0.350 uA at tt on the refitted bias, 0.345 uA before it) |
| copy4_iq2 | copy4 and iq2 together |
| mirror4_iq2 | mirror4 and iq2 together |
| half_z | R0 and R2 at L=30.26 um (223 kOhm), Rq at L=77.2 um (about 0.57 MOhm), C1 of eight plates (150 pF), conveyor unchanged |
| zn_ideal | The ZN path (X devices, ZN copies, mirrors and every cascode of them) in a subcircuit of its own with the kit's mismatch_factor at 0 |
| second_ideal | The whole second conveyor with mismatch_factor at 0 (called ideal in the runs on 9f6a971) |
| vi_ideal | The V-I conveyor XCONV of the V-I converter with mismatch_factor at 0 |
| first_ideal | The first biquad conveyor XCONV1 with mismatch_factor at 0 |
| driver_ideal | The driver follower XDRIVER with mismatch_factor at 0 |

The bound points are not designs. Each gives the most that any change confined to its block (or to the ZN path, for zn_ideal) can deliver on these seeds, rotation included.

## Runs

`make trade` runs `benches/trade.py`, which writes each point's copy of `circuits/`, `benches/` and `signoff/` under `build/trade/POINT/tree`. For each block that a point changes, it generates a variant subcircuit (`trade_second`, `trade_first`, `trade_vi` or `trade_driver`) from the block's cell netlist, appends it to the netlist that places the block and points the instance at it, so the project's circuits are never edited. The runs on 9f6a971 named the second conveyor's variant `ccii_trade`. `make trade POINTS=baseline,vi_ideal` runs a subset, and the table lists every point whose runs are complete, with the tree that it ran on. That tree is the last commit that changed `circuits/`, `benches/` (the trade script aside) or `signoff/`, and shares and differences are only taken between points on the same tree. `python3 benches/trade.py --table-only` types the table out from the run folders. The variant has no layout, so every point, the baseline included, runs the conveyors as schematics (`--schematic`). Each point takes three runs with three ngspice jobs each:

- `signoff sim signoff/kowsef.toml thd --corner tt --samples 30`, the 30 fixed seeds with mismatch on every device as in CI's samples
- `signoff sim signoff/kowsef.toml noise --corner tt,ss_hot --samples 0`
- `signoff sim signoff/kowsef.toml thd loop ac --corner tt,ss_cold,ss_hot,ff_cold --samples 0`

The HD2 rms is the rms over the samples of the HD2 amplitude that the thd bench prints, so it contains the nominal HD2 (-61.3 dB, 0.086 %). A block's share is the square root of the mean square with its mismatch less that without it, with the two parts taken as independent. For a bound point that is the baseline less the bound, and for a design point it is the point less the bound of the block that it changes. The lowest conveyor margin is over the three conveyor loops at the three input levels and four corners. The supply current is the thd bench's average over two periods of the 1 Vpp input at tt.

The cutoff is judged by its span, the ff_cold over the ss_hot -3 dB point, against the window's 1.667, because C1 and C2 scaled together move both ends alike. On the schematic even the baseline's ff_cold point (6.293 kHz) is above the window, because the capacitors were centred on the extracted conveyor.

Resizing keeps the order of the devices, so the area and current points take the same draws as the baseline and their samples correspond (sample 15 is the worst in five of them on 9f6a971). A bound leaves the other devices' draws in place. In a scratch deck of three instances of an NMOS and PMOS pair under the sign-off tool's ngspice settings, seed 13, with the middle instance in a subcircuit whose mismatch_factor is 0, the currents of the first and third instances were those of the plain deck to ten digits. The deck was not kept. The baseline's 30 values of hd2_db equal, sample by sample, those of `signoff sim signoff/kowsef.toml thd --corner tt --schematic --samples 30` on the plain netlist in the same work tree, on 9f6a971 and again on 042cf45 (netlists of 18fe122).

## Rerun with a bound for each block

The rerun took the baseline, both4_iq2 and the four bounds (each conveyor and the driver follower free of mismatch) on three trees, all on the schematic with the V-I conveyor's own cell.

- First pass, before the refit of the class-AB bias stack. `make trade POINTS=baseline,second_ideal,vi_ideal,first_ideal,driver_ideal,both4_iq2` on commit 63abf96, whose netlists are those of 2d45410 (XMRAC in the stack, XRB1 and XRB2 of res_xhigh_po with their junction clamps). iq2 there is XMRA2 at W=0.91.
- Second pass, after `git merge main` brought the refit of 92e4ac1 (merge commit 18fe122). The same command on commit 539bd07, which also resizes iq2 for the new stack, then `make trade POINTS=copy4_iq2,mirror4_iq2` on 0f17ccd, typed out by `python3 benches/trade.py --table-only --out build/trade` on 042cf45.
- Final pass, after a second merge brought the V-I conveyor's matched PMOS pair of 3bb3b33 for its hand-over (merge commit 80dde00). `make trade POINTS=baseline,second_ideal,vi_ideal,first_ideal,driver_ideal,both4_iq2,copy4_iq2,mirror4_iq2` on 80dde00, 36 minutes of runs with three ngspice jobs on a shared machine.

The final tree has the refitted bias, XRB1 and XRB2 of res_high_po and the V-I conveyor's hand-over fix. No pass ran the extracted conveyors that CI's thd_mismatch row uses. In the tables, a bound's share is its block's part of the baseline, and a design point's share is the second conveyor's part of that point.

Final pass (80dde00):

| Point | Tree | HD2 rms (%) | Block's share (%) | THD worst (dB) | THD median (dB) | Met | Noise tt / ss_hot (uV) | Supply at full swing, tt (uA) | Lowest conveyor margin (deg) | Cutoff span | Nominal THD, worst (dB) | Limits missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | | 0.08 for 30 of 30 | | -50 | | 30 of 30 | 60 | 20 | 55 | 1.6667 | -50 | |
| baseline | 80dde00 | 0.312 | 0.291 | -42.0 (sample 8) | -53.2 | 22 of 30 | 55.3 / 54.9 | 17.71 | 60.2 (first_mid, ff_cold) | 1.6645 | -54.6 (ss_hot) | thd_mismatch |
| both4_iq2 | 80dde00 | 0.172 | 0.131 | -47.4 (sample 23) | -53.1 | 26 of 30 | 58.6 / 58.6 | 18.31 | 56.8 (second_mid, ff_cold) | 1.6782 | -52.6 (ss_hot) | thd_mismatch, cutoff span |
| copy4_iq2 | 80dde00 | 0.205 | 0.172 | -45.5 (sample 19) | -54.6 | 24 of 30 | 63.3 / 62.9 | 18.31 | 56.8 (second_mid, ff_cold) | 1.6720 | -54.1 (ss_hot) | thd_mismatch, noise, cutoff span |
| mirror4_iq2 | 80dde00 | 0.237 | 0.209 | -45.7 (sample 19) | -53.8 | 23 of 30 | 63.6 / 63.1 | 18.34 | 60.3 (first_mid, ff_cold) | 1.6684 | -53.6 (ss_hot) | thd_mismatch, noise, cutoff span |
| second_ideal | 80dde00 | 0.112 | 0.291 | -50.6 (sample 23) | -56.6 | 30 of 30 | 55.3 / 54.9 | 17.71 | 60.2 (first_mid, ff_cold) | 1.6645 | -54.6 (ss_hot) | none |
| driver_ideal | 80dde00 | 0.296 | 0.100 | -42.4 (sample 19) | -53.9 | 22 of 30 | 55.3 / 54.9 | 17.71 | 60.2 (first_mid, ff_cold) | 1.6645 | -54.6 (ss_hot) | thd_mismatch |
| first_ideal | 80dde00 | 0.300 | 0.085 | -42.4 (sample 8) | -53.7 | 22 of 30 | 55.3 / 54.9 | 17.71 | 60.2 (first_mid, ff_cold) | 1.6645 | -54.6 (ss_hot) | thd_mismatch |
| vi_ideal | 80dde00 | 0.310 | 0.039 | -41.9 (sample 8) | -53.1 | 22 of 30 | 55.3 / 54.9 | 17.71 | 60.2 (first_mid, ff_cold) | 1.6645 | -54.6 (ss_hot) | thd_mismatch |

The second pass (18fe122) differs from the final one by at most 0.001 % in the HD2 rms of any point. Its baseline met 21 of 30 (0.311 %), second_ideal 30 of 30 (worst -50.6 dB, sample 6) and both4_iq2 26 of 30 with a span of 1.6781, and the V-I conveyor's share was 0.029 % against 0.039 % with the matched pair.

First pass, bias before the refit (63abf96):

| Point | Tree | HD2 rms (%) | Block's share (%) | THD worst (dB) | THD median (dB) | Met | Noise tt / ss_hot (uV) | Supply at full swing, tt (uA) | Lowest conveyor margin (deg) | Cutoff span | Nominal THD, worst (dB) | Limits missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | | 0.08 for 30 of 30 | | -50 | | 30 of 30 | 60 | 20 | 55 | 1.6667 | -50 | |
| baseline | 63abf96 | 0.326 | 0.306 | -42.9 (sample 18) | -50.8 | 17 of 30 | 54.7 / 53.1 | 17.58 | 64.3 (first_mid, ss_hot) | 1.6658 | -54.6 (ss_cold) | thd_mismatch |
| both4_iq2 | 63abf96 | 0.169 | 0.127 | -47.8 (sample 19) | -52.8 | 26 of 30 | 58.0 / 56.8 | 18.14 | 57.8 (second_mid, ss_cold) | 1.6780 | -47.4 (ss_cold) | thd_mismatch, cutoff span, thd |
| second_ideal | 63abf96 | 0.113 | 0.306 | -51.6 (sample 15) | -56.6 | 30 of 30 | 54.7 / 53.1 | 17.58 | 64.3 (first_mid, ss_hot) | 1.6658 | -54.6 (ss_cold) | none |
| driver_ideal | 63abf96 | 0.330 | 0.000 | -42.5 (sample 18) | -50.6 | 17 of 30 | 54.7 / 53.1 | 17.58 | 64.3 (first_mid, ss_hot) | 1.6658 | -54.6 (ss_cold) | thd_mismatch |
| first_ideal | 63abf96 | 0.335 | 0.000 | -42.5 (sample 18) | -49.6 | 14 of 30 | 54.7 / 53.1 | 17.58 | 64.3 (first_mid, ss_hot) | 1.6658 | -54.6 (ss_cold) | thd_mismatch |
| vi_ideal | 63abf96 | 0.325 | 0.029 | -42.7 (sample 18) | -50.7 | 18 of 30 | 54.7 / 53.1 | 17.58 | 64.3 (first_mid, ss_hot) | 1.6658 | -54.6 (ss_cold) | thd_mismatch |

### Bounds on the lvt input pairs

The conveyors' PMOS input pairs then became pfet_01v8_lvt with smaller tails (supply-end note). That model draws its mismatch in another order, so the 30 seeds give other samples than on 80dde00, and the figures below compare with each other and not with the passes above. `python3 benches/trade.py --jobs 2 --points baseline,second_ideal,vi_ideal,first_ideal,driver_ideal` on the circuits of 4a26031 (29 minutes beside other runs), schematic:

| Point | HD2 rms (%) | Block's share (%) | THD worst (dB) | THD median (dB) | Met | Noise tt / ss_hot (uV) | Supply at full swing, tt (uA) | Lowest conveyor margin (deg) | Cutoff span | Nominal THD, worst (dB) | Limits missed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | 0.08 for 30 of 30 | | -50 | | 30 of 30 | 60 | 20 | 55 | 1.6667 | -50 | |
| baseline | 0.422 | 0.412 | -40.2 (sample 14) | -50.7 | 17 of 30 | 54.6 / 55.8 | 17.97 | 62.1 (first_mid, ff_cold) | 1.6528 | -53.4 (ss_cold) | thd_mismatch |
| second_ideal | 0.093 | 0.412 | -51.5 (sample 23) | -59.9 | 30 of 30 | 54.6 / 55.8 | 17.97 | 62.1 (first_mid, ff_cold) | 1.6528 | -53.4 (ss_cold) | none |
| driver_ideal | 0.414 | 0.083 | -40.4 (sample 14) | -49.8 | 14 of 30 | 54.6 / 55.8 | 17.97 | 62.1 (first_mid, ff_cold) | 1.6528 | -53.4 (ss_cold) | thd_mismatch |
| first_ideal | 0.423 | 0.000 | -40.4 (sample 30) | -51.4 | 18 of 30 | 54.6 / 55.8 | 17.97 | 62.1 (first_mid, ff_cold) | 1.6528 | -53.4 (ss_cold) | thd_mismatch |
| vi_ideal | 0.423 | 0.000 | -40.1 (sample 14) | -51.1 | 17 of 30 | 54.6 / 55.8 | 17.97 | 62.1 (first_mid, ff_cold) | 1.6528 | -53.4 (ss_cold) | thd_mismatch |

The second conveyor still carries almost the whole row. Without its mismatch every sample meets -50 dB with 1.5 dB to spare, and the rest of the channel alone gives 0.093 % of HD2 rms, against 0.112 % on 80dde00. The rms holds the nominal HD2 at tt, which fell from -61.3 to -69.8 dB (0.086 to 0.032 %) with the lvt pairs. Without it, and taking the two parts as independent, the rest of the channel gives about 0.072 % on 80dde00 and 0.087 % here, apart by about the sampling error of an rms over 30 samples (about 13 % each). 0.093 % is still above the 0.08 % at which 30 of 30 holds with 90 % confidence. The design points were not rerun on this tree, because iq2 sets XMRA2 and XMRB2 to widths worked out for the earlier class-AB control.

### What the bounds show

The second conveyor carries almost all of the row. Its share is 0.291 % of the baseline's 0.312 % on the final tree, and 0.306 % of 0.326 % before the refit. The other shares are small and not well resolved. The driver follower gives 0.100 %, the first conveyor 0.085 % and the V-I conveyor 0.039 % on 80dde00, but before the refit the driver's and the first conveyor's bounds came out above the baseline (0.330 and 0.335 %), so their shares read zero. The four squares add up to more than the baseline's square on 80dde00 (0.103 against 0.097), so the cross terms between blocks are negative on these seeds. The V-I conveyor's mismatch, its hand-over step included, carries about 0.04 %, and its hand-over fix moved the baseline by one sample (21 to 22 of 30) and its HD2 rms by 0.001 %.

With the second conveyor free of mismatch, every one of the 30 samples meets -50 dB and every other limit of the table is met. The worst sample is at -50.6 dB on the final tree (sample 23) and on the second pass (sample 6), and at -51.6 dB (sample 15) before the refit. On 9f6a971 the same bound left two samples: sample 13 on a false DC solution and sample 25 at -49.5 dB. The V-I conveyor's own cell lies between those runs and this one, and the draws after it differ.

The refit moved the baseline from 17 to 21 of 30 and its HD2 rms from 0.326 to 0.311 %. It also removed the nominal THD miss of both4_iq2 at ss_cold (-47.4 dB before, -52.6 dB at ss_hot, its worst corner, after), because the X quiescent current at ss_cold rose from 0.075 to 0.137 uA (section Calibration). both4_iq2 now misses only the cutoff span (1.6782 against 1.6667) besides the row itself (26 of 30), and it is within 1.4 uV of the noise limit. Copies or mirrors alone at four times their area with twice the current take the noise over the limit (63.3 and 63.6 uV at tt), because the half left at its own area carries flicker noise at twice the current, and both still widen the span.

### What it means for thd_mismatch

No design point meets every row. The bounds do not show the row out of reach, though. A second conveyor without mismatch meets it on these seeds with every other limit met, so a change confined to that conveyor could meet it if it took the conveyor's share from 0.291 % to near zero. The static levers do not get there. both4_iq2 takes it to 0.131 % at the cost of the cutoff span, and the 1.4 uV of noise and 1.7 uA of supply that it leaves do not pay for a further step of area or current. The rotation of attempt 7 is bounded by second_ideal, which now meets the row, so it is held back by its cost, not by the bound.

The row is thin even at the bound. With the second conveyor free of mismatch the worst sample has 0.6 dB to spare, and the rest of the channel alone gives 0.112 % of HD2 rms, above the 0.08 % at which 30 of 30 holds with 90 % confidence. Meeting these 30 seeds is therefore not a yield of that level.

### Sample 13

The run folders of 9f6a971 are not in this work tree, so the deck of the ideal point's sample 13 was written again. `python3 benches/trade.py --points ideal --write-only --out build/sample13` on 2d45410 wrote the tree, and `signoff sim signoff/kowsef.toml thd --corner tt --schematic --samples 13 -j 3` ran it. Sample 13 landed on the right operating point, with 17.56 uA under signal and -55.55 dB of THD (HD2 -58.50 dB). An operating point of the same deck under the sign-off tool's ngspice settings (ngbehavior=hsa) put node sbo of the first conveyor at 93 mV, with 15.12 uA from the supply at rest. Sample 13 of second_ideal on 63abf96 gave the same figures. On the refitted bias it gives 17.67 uA and -59.10 dB on 18fe122 and 17.67 uA and -58.99 dB on 80dde00, with sbo at 47 mV at rest on both. Seed 13 does not draw the values of 9f6a971 on any of these trees, because the V-I converter now holds a cell with fewer devices and the draws changed with it (the baseline met 21 of 30 on 9f6a971 and 17 of 30 on 63abf96). The false solution of that run cannot be recalled by its seed.

### False DC solutions

The refit made XRB1 and XRB2 res_high_po, which has no behavioural branch, and removed the junction clamps XMKR1 and XMKR2. No sample checked sat on a false DC solution, before the refit or after it.

| Runs | Tree | Samples | Supply current (uA) |
|---|---|---|---|
| thd, 30 seeds at tt, every point of the first pass | 63abf96 | 180 | 16.50 to 18.91 under signal |
| thd, 30 seeds at tt, every point of the second pass | 18fe122 | 240 | 16.54 to 19.34 under signal |
| thd, 30 seeds at tt, every point of the final pass | 80dde00 | 240 | 16.54 to 19.33 under signal |
| thd, nominal at the four corners, every pass | all three | 88 | 16.51 to 19.00 under signal |
| offset, 30 seeds at tt, `signoff sim signoff/kowsef.toml offset --corner tt --schematic --samples 30 -j 3` on 042cf45 | 18fe122 | 30 | 14.04 to 16.17 at rest |
| offset, the same command on 80dde00 | 80dde00 | 30 | 14.04 to 16.16 at rest |

R0, R2, Rq and the vref divider are still res_xhigh_po, so the model's behavioural branch stays in the netlist. The thd and offset benches print each sample's supply current, and the trade script names a sample outside 1 to 100 uA under signal and leaves it out of every count.

## Results on 9f6a971

All figures come from the schematic. The simulations are those of `make trade` on commit 9f6a971 (54 minutes with three ngspice jobs on a shared machine). The table below was typed out from the same run folders by `python3 benches/trade.py --reuse --out build/trade` on commit 539bcd1, which adds the check for a false DC solution and the share column, with the circuits, the benches and the variant writer unchanged. Commit 9f6a971 still had the V-I conveyor as the dual-output cell. The cell without Z outputs that followed takes about 1.7 uA off every point's supply at full swing (supply note). The points were not rerun on it, and its draws differ, so the baseline on the CI seeds gives 17 of 30 on the schematic there against 21 here.

| Point | Change | HD2 rms (%) | Against baseline (dB) | Second conveyor's share (%) | Nominal HD2, tt (dB) | THD worst (dB) | THD median (dB) | Met of 30 | Noise tt / ss_hot (uV) | Supply at full swing, tt (uA) | Lowest conveyor margin (deg) | Cutoff ss_hot / ff_cold (kHz) | Span | Q | Nominal THD, worst (dB) | Limits missed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Limit |  | 0.08 for 30 of 30 |  |  |  | -50 |  | 30 | 60 | 20 | 55 | 3.75 to 6.25 | 1.6667 | 0.62 to 0.8 | -50 |  |
| baseline | Present second conveyor | 0.282 | +0.0 | 0.252 | -61.3 | -41.4 (sample 15) | -52.8 | 21 | 54.7 / 53.0 | 19.30 | 64.3 (first_mid, ss_hot) | 3.777 / 6.293 | 1.6662 | 0.731 to 0.762 | -54.5 (ss_hot) | thd_mismatch |
| copy4 | X devices and copies area x4 (W, L x2) | 0.255 | -0.9 | 0.221 | -61.3 | -44.4 (sample 15) | -51.2 | 20 | 53.5 / 52.3 | 19.29 | 54.5 (second_mid, ss_cold) | 3.837 / 6.440 | 1.6783 | 0.743 to 0.779 | -50.4 (ss_cold) | thd_mismatch, margin, cutoff span |
| mirror4 | ZN mirrors area x4 (W, L x2) | 0.231 | -1.7 | 0.192 | -61.1 | -43.2 (sample 15) | -50.9 | 21 | 53.6 / 52.4 | 19.30 | 64.4 (first_mid, ss_hot) | 3.853 / 6.447 | 1.6730 | 0.746 to 0.796 | -48.5 (ss_cold) | thd_mismatch, cutoff span, thd |
| both4 | Copies and mirrors area x4 | 0.167 | -4.6 | 0.107 | -61.3 | -46.4 (sample 15) | -49.4 | 7 | 52.4 / 51.6 | 19.29 | 54.8 (second_mid, ss_cold) | 3.914 / 6.600 | 1.6862 | 0.758 to 0.817 | -45.3 (ss_cold) | thd_mismatch, margin, cutoff span, Q, thd |
| iq2 | Quiescent current x2 (XMRA2 W=0.91, XMRB2 W=0.446) | 0.235 | -1.6 | 0.197 | -61.4 | -43.7 (sample 15) | -53.8 | 22 | 67.3 / 64.9 | 19.88 | 64.4 (first_mid, ss_hot) | 3.758 / 6.249 | 1.6628 | 0.728 to 0.754 | -54.2 (ss_hot) | thd_mismatch, noise |
| both4_iq2 | Copies and mirrors area x4, quiescent x2 | 0.150 | -5.5 | 0.079 | -61.5 | -47.8 (sample 16) | -53.5 | 27 | 58.0 / 56.8 | 19.85 | 57.9 (second_mid, ss_cold) | 3.831 / 6.431 | 1.6787 | 0.741 to 0.782 | -48.0 (ss_cold) | thd_mismatch, cutoff span, thd |
| half_z | R0, R2 x0.5, C1 x2, Rq 0.57 MOhm | 0.289 | +0.2 | 0.259 | -62.4 | -41.9 (sample 15) | -51.6 | 18 | 49.5 / 49.0 | 23.43 | 64.5 (first_mid, ss_hot) | 3.771 / 6.278 | 1.6647 | 0.732 to 0.764 | -54.0 (ss_hot) | thd_mismatch, supply |
| zn_ideal | ZN path (X devices, ZN copies, mirrors, cascodes) without mismatch | 0.132 | -6.6 | 0.031 | -61.3 | -49.3 (sample 16) | -55.5 | 29 | 54.7 / 53.0 | 19.30 | 64.3 (first_mid, ss_hot) | 3.777 / 6.293 | 1.6662 | 0.731 to 0.762 | -54.5 (ss_hot) | thd_mismatch |
| ideal | Whole conveyor without mismatch | 0.128 | -6.9 | 0.000 | -61.3 | -49.5 (sample 25) | -55.8 | 28 (sample 13 on a false DC solution) | 54.7 / 53.0 | 19.30 | 64.3 (first_mid, ss_hot) | 3.777 / 6.293 | 1.6662 | 0.731 to 0.762 | -54.5 (ss_hot) | thd_mismatch |
| rotation | Attempt 7, X device and copy rotated at 30 kHz, on the design before the X-port change (recorded, not rerun). Needs a 60 kHz clock locked to the sampling clock, two new cells with 32 switches, and a sequencer with its bench, flow and logic fault |  |  |  |  | -43.7 | -54.1 | 21 | 58.1 / 56.2 | 14.6 at rest | 68.0 | 3.752 / 6.237 | 1.6623 |  | -55.5 (ss_cold) | thd_mismatch |

The rotation row is attempt 7 of the conveyor notes, recorded on the design before the V-I conveyor drove the filter from its X port, and its supply current is the row at rest of that time. It was not rerun.

## Where the limits cut on 9f6a971

Gate area cuts on distortion, the loop and the cutoff. Copies and mirrors at four times their area take the second conveyor's share from 0.252 to 0.107 %, but at today's quiescent current the larger gates slow the class-AB handover. The nominal HD3 at tt rises from -71.3 to -52.6 dB, and at ss_cold, where the X quiescent current is only 0.075 uA, to -47.2 dB. The mirrors cause most of it (mirror4 alone gives -50.8 dB of HD3 at ss_cold), and the median of the samples gets worse (-49.4 dB, 7 of 30). The larger X gates take the second conveyor's loop to 54.5 and 54.8 degrees at ss_cold, below the 55 degree limit, and both4 raises Q at ss_cold to 0.817. Every area point widens the cutoff span beyond the window (1.673 to 1.686), so no re-centring of C1 and C2 brings both ends in.

Quiescent current cuts on noise and supply. Doubling it alone takes the share to 0.197 % but the noise to 67.3 uV at tt, because the flicker noise of the second conveyor's copies grows with the current. With four times the area the noise comes back to 58.0 uV, because the copies' flicker noise goes as the current over the square root of the area. The supply current at full swing rises by 0.58 uA to 19.88 uA (19.85 uA with the areas), so about 0.15 uA is left and a further step of current does not fit.

The impedance level gives nothing. With na at half impedance the HD2 rms is 0.289 %, because the quiescent-to-peak ratio halves with the impedance. The V-I conveyor and the second conveyor then carry twice the signal current, and the supply current at full swing is 23.43 uA. The 5 uV of noise that it frees could pay for more quiescent current, but the supply is already over its limit.

The bounds show that the second conveyor is not the whole row. With its ZN path free of mismatch the HD2 rms is 0.132 %, and with the whole conveyor free it is 0.128 %, 6.6 and 6.9 dB below the baseline and still about 4 dB above the 0.08 % target. Samples 16 (-49.3 dB) and 25 (-49.5 dB) still miss. The rest of the channel carries 0.128 % on its own (by the split of the conveyor notes, mostly the V-I conveyor's X-to-Y error, the first conveyor and the driver follower), so no change confined to the second conveyor, static or dynamic, meets the row with 90 % confidence. The rotation of attempt 7 is bounded by zn_ideal as well.

## Nearest point on 9f6a971

both4_iq2 comes nearest. It takes the second conveyor's share from 0.252 to 0.079 %, 10 dB down, and the HD2 rms of the channel to 0.150 %. It meets 27 of 30 samples (worst -47.8 dB, median -53.5 dB), with 58.0 uV of noise at tt, 19.85 uA at full swing and 57.9 degrees of margin. It misses the cutoff span (1.6787) and the nominal THD at ss_cold (-48.0 dB, with HD3 at -50.9 dB and HD2 at -55.2 dB), and its noise, supply and margin are each within 3 uV, 0.2 uA and 3 degrees of their limits. Even with the cutoff and ss_cold distortion fixed, its HD2 rms would need about another 5 dB from the other blocks.

## Failures met

**Copies scaled alone are off ratio.** The kit's models are binned in L, so a copy at twice the W and L of its X device carries a different current at the same gate voltage. On the `ccii_copy` deck at tt the ZN gain errors were -9.4 % on the PMOS side and +16.5 % on the NMOS side, against 0.05 % and 0.03 % at today's sizes, which by the estimate above would give HD2 near -27 dB. Two-by-two arrays of the X device's own size gave +12.3 % and +8.2 %. The copy point therefore scales the X devices and every device sized as them, and its ZN errors are then 0.05 % and 0.02 %. These runs used a scratch copy of the netlists with the variant as the conveyor cell and were not kept.

**C2 can't follow R2.** The biquad gives vb/vin = (R2/R0) / (s^2 C1 C2 R1 R2 + s C2 R1 R2 (1/R0 + 1/Rq) + 1). With R0 and R2 halved and C2 doubled, the s term holds only if 1/Rq falls by 1/R0, which is negative, because R0 at half damps na more than R0 and Rq do today. Doubling C1 instead holds C1 C2 R1 R2, and Rq at half holds the s term, so every coefficient is the same and only the node na changes its impedance level.

**Rq at half length raised Q.** With Rq at 90.8 um, Q at tt was 0.769 against 0.737, because the second conveyor's compensation current, copied to ZN, lowers Q by half as much against half of R2. Rq at 77.2 um gives 0.7374 on `signoff sim signoff/kowsef.toml ac --corner tt --schematic` in the point's tree, the baseline's value.

**A false DC solution in one sample.** Sample 13 of the ideal point on 9f6a971 settled in the initial transient solution, after dynamic gmin stepping, with the first conveyor's node sbo (the source of XMB2 on XRB2) at 288 V. The junction clamp XMKR2 was then forward biased and the supply delivered -0.35 A, and the thd bench read -21.2 dB. Its deck reproduced this under the sign-off tool's ngbehavior=hsa and converged to the right point (19.0 uA) without it. Only the res_xhigh_po body's behavioural branch can deliver that power, so silicon has no such state. The script then counted such a sample as missed. It now names it and leaves it out of every count and statistic, and the offset bench prints each sample's supply current beside the thd bench's. The refit of the class-AB bias made XRB1 and XRB2 res_high_po, and no sample since has shown the solution (section False DC solutions).

## Calibration

The sizes for the quiescent and impedance points come from scratch decks on the schematic that were not kept, on the same circuits as the runs above. An operating point with probes in the X devices' sources gave 0.175 uA of X quiescent current at tt, 0.075 uA at ss_cold, 0.158 uA at ss_hot and 0.197 uA at ff_cold. XMRA2 at W=1.0 and XMRB2 at W=0.49 gave 0.328 uA at tt, and W=0.91 and 0.446 gave 0.350 uA (0.345 uA with the copies at four times their area). On the refitted bias, an operating point of the nominal thd deck at tt, with probes in the X devices, gave 0.176 uA of X quiescent current at tt and 0.137 uA at ss_cold. XMRA2 at W=27.5 and XMRB2 at W=0.49 gave 0.287 uA, W=20 and 0.446 gave 0.326 uA, and W=16 and 0.446 gave 0.354 uA at tt (0.350 uA with the copies and mirrors at four times their area). XMRB2 at W=0.40, below the kit's minimum width, gave no operating point. Those decks were made from the run deck of 18fe122 and were not kept. The res_xhigh_po_0p35 body read 446.0 kOhm at L=60.5 um, 222.9 kOhm at 30.25 um, 1.339 MOhm at 181.6 um and 669.5 kOhm at 90.8 um at tt.
