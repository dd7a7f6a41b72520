# Conveyor layout

The conveyor is drawn by `layout/ccii.tcl` in Magic from the kit's device generators, and `make build` writes `build/layout/ccii.gds`. Every size is read from `circuits/ccii.spice`, so a new W, L or resistor length there is drawn on the next build without an edit to the script. `doc/ccii_layout.png` is rendered from that GDS by `make picture`.

![Conveyor layout](../ccii_layout.png)

## Floor plan

The cell is a stack of three guard-ringed groups with the compensation capacitors on top:

- NMOS on vss, in a p+ substrate ring, with the resistor row at its top.
- PMOS on vdd, in one n-well ring.
- The PMOS input pair in its own well, tied to its tail node tp.
- The capacitor band above the PMOS groups.

Each matched device is split into equal units, each unit with W/n, and the units are placed in one row:

| Devices | Units each | Row pattern |
|---|---|---|
| XMN1, XMN2 (input pair) | 4 | A B B A B A A B, common centroid |
| XMP1, XMP2 (input pair) | 4 | A B B A B A A B, common centroid |
| XMXN, XMZPN, XMZNN | 4 | A B C C B A A B C C B A, a dummy at each end |
| XMXNC, XMZPNC, XMZNNC | 4 | as above |
| XMXP, XMZPP, XMZNP and their cascodes | 4 | as above |
| XMMNI, XMMNO and XMMPI, XMMPO (Z mirrors), with cascodes | 4 | A B B A A B B A, a dummy at each end |
| XMRB1, XMCN and XMRA1, XMCP | 4 | A A B B A A B B |
| XMB1, XMB2 | 2 | A B B A |
| XMT1a, XMT2a, XMTD, XMT2b, XMT1b | 1 | as listed |

An X device and its two Z copies therefore share one centroid, so a gradient along the row moves all three currents alike. The 16 dummy units repeat their neighbour's size and have every terminal on the group's rail. Devices that no row names (cascode and bias units, clamps) are placed in extra rows of their own group, ten to a row, so that the cell stays complete when the schematic gains a device.

A tap strip runs just below and just above every row, which keeps every diffusion within the latch-up distance of a tap. The resistors are snakes of an even number of segments of about 20 um, so that both heads sit at the bottom. Magic counts each bend and the heads into the length, so the straight parts are shortened by 1.07 um plus 0.13 um a segment.

Each compensation capacitor (XCCP and XCCN) is four 20 um MIM units in a 2 by 2 generator array. The generator joins the units of a column only, so every column is tapped on metal4 at the array's top edge and dropped through via3 to its metal3 track.

## Wiring

Devices connect on metal1, then metal2 stubs run to metal3 tracks in a channel above or below each row, one track a net. Every port and every net that leaves its channel has a vertical metal2 spine right of the groups, and each of its tracks ends on it. Ports are labelled on metal2 at the top of their spines.

## Sign-off of the cell

`signoff run signoff/ccii.toml` gave SIGNOFF PASS:

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck and Magic's full rules |
| lvs | 81 devices and 11 ports match |
| pex | 5634 fF of wiring capacitance |
| Area | 157.4 um by 521.8 um, 82,111 um2 |
| tracking, extracted | 0.071 to 0.228 mV over tt, ss_cold, ss_hot, ff_cold (worst at ff_cold), limit 5 mV |
| capacitor_via fault | caught by lvs |

Most of the area is routing channels and the spine field. The cell was not compacted.

## Extracted against schematic

`signoff/kowsef.toml` simulates the channel with the conveyor extracted from `build/layout/ccii.gds` (capacitance only) and the bias block and follower as schematics. Each bench was run once with `signoff sim signoff/kowsef.toml BENCH --corner tt --samples 0`, then again with `--schematic`. Times are wall-clock for the whole command on one core, extraction included.

| Figure | Limit | Schematic | Extracted | Time, schematic | Time, extracted |
|---|---|---|---|---|---|
| ac.f3db_khz | 3.75 to 6.25 | 4.7825 | 4.7484 | 2 s | 11 s |
| ac.q | 0.62 to 0.80 | 0.737 | 0.7273 | | |
| thd.thd_db | at most -50 | -57.43 | -57.29 | 15 s | 39 s |
| track.track_err_mv | at most 5 | 0.168 | 0.179 | 8 s | 18 s |
| loop.pm_deg, worst | at least 55 | 65.69 | 62.42 | 45 s | 134 s |
| loop.follower_pm_deg, worst | at least 55 | 63.97 | 63.95 | | |
| noise.noise_uv | at most 60 | 47.61 | 46.92 | 9 s | 33 s |
| offset.offset_mv, no mismatch | | -0.052 | -0.054 | 9 s | 23 s |
| offset.offset_mv, sigma of 30 samples (`--samples 30`) | at most 10 | 4.12 | 4.48 | 248 s | 607 s |
| idd.idd_ua | at most 20 | 14.65 | 14.71 | 13 s | 33 s |
| channel.gain_db | -0.5 to 0.5 | 0.046 | 0.046 | 21 s | 49 s |
| channel.alias_db | at least 13 | 20.54 | 20.49 | | |
| tempco.f3db_khz | 3.75 to 6.25 | 4.7857 | 4.7515 | 23 s | 56 s |
| tempco.q | 0.62 to 0.80 | 0.7355 | 0.7259 | | |
| tempco.gain_db | -0.5 to 0.5 | 0.044 | 0.044 | | |

The wiring costs the conveyor loop about 3 degrees of phase margin and lowers Q by 1.3 % and the cutoff by 0.7 %. The other figures move by less than 1.5 % of their limits. The offset sigma rises by 9 %. The drawn units take their mismatch draws one by one, so the samples are not the schematic's, and 9 % is within the spread of a sigma from 30 samples (about 13 %). The tempco bench scales the res_xhigh_po lengths of the extracted netlist as well: it reported 8 instances in both runs, four in the extracted conveyor and four in the bias block.

## Corners on the extracted cell

The faults check of `signoff run signoff/kowsef.toml --only faults` first runs every row clean, at every corner, with the extracted conveyor, so that run gives the figures below. It took 51 minutes, most of it in the 30 thd_mismatch samples. The schematic figures are from `signoff sim --schematic`, ac at the four corners and loop at ss_hot.

| Row | Limit | Schematic | Extracted | Worst corner |
|---|---|---|---|---|
| lp_f3db | 3.75 to 6.25 kHz | 3.7457 to 6.2447 | 3.7219 to 6.1958 | ss_hot, missed on both |
| lp_q | 0.62 to 0.80 | 0.7248 to 0.7659 | 0.7157 to 0.7621 | ss_cold |
| conveyor_pm, ss_hot | at least 55 deg | 60.18 | 56.89 | ss_hot |
| thd | at most -50 dB | | -54.56 | ss_cold |
| tracking | at most 5 mV | | 0.228 | ff_cold |
| channel_gain | -0.5 to 0.5 dB | | 0.031 to 0.088 | ss_cold |
| lp_f3db_silicon | 3.75 to 6.25 kHz | | 3.7817 to 6.1432 | ss_hot |
| lp_q_silicon | 0.62 to 0.80 | | 0.6872 to 0.7799 | ss_cold |
| channel_gain_silicon | -0.5 to 0.5 dB | | -0.004 to 0.127 | ss_cold |
| thd_mismatch (pending) | at most -50 dB | | -35.97, 24 of 30 samples out | tt |

## Cutoff at ss_hot

lp_f3db misses at ss_hot on the extracted cell (3.7219 kHz) and already on the schematic (3.7457 kHz), so the drawn cell is not its first cause. The extracted wiring puts about 0.3 pF on each folding node (fao, fbo) and 0.15 pF on each X gate (gp, gn), and the extracted cell lowers the cutoff by a further 0.6 % and the conveyor's phase margin at ss_hot by 3.3 degrees. The plain R C spread leaves almost no room: the extracted cutoff spans 1.665 to 1 over the corners against the window's 1.667 to 1. A fix needs the biquad's Q or capacitors re-centred for the extracted cell, and shorter spines for the high-impedance nets of the conveyor would win back part of the phase margin. Neither is done yet.

## Tracking sweep on the extracted cell

The tracking bench first swept Y with `.dc`. On the extracted cell it took about 90 s a corner, five times the staircase below, because under HSPICE compatibility ngspice runs gmin stepping at every one of its 141 points. `benches/track.spice` now drives Y as a staircase of 10 mV steps of 200 us in a transient and reads each step at its end. With the default tolerances (the ss_hot deck rerun in ngspice without its .option line) the staircase left up to 8.7 uV of solver error on x, so the deck tightens reltol, vntol and abstol.

The `.dc` sweep is kept as `tests/cases/track_dc.spice`, run by `tests/cases/track_dc.toml` on the same extracted cell. Both were run with `signoff sim` on the extracted conveyor, and their `track.txt` tables were compared point by point:

| Corner | track_err_mv, staircase | track_err_mv, .dc | Worst difference of x over the 121 common points | Time, staircase | Time, .dc |
|---|---|---|---|---|---|
| tt | 0.179 | 0.179 | 0.065 uV | 18 s | 91 s |
| ss_hot | 0.109 | 0.109 | 0.087 uV | 19 s | 88 s |

The Z gain errors agree to the printed digit as well (tt: 0.057 and 0.079 %, ss_hot: 0.194 and 0.222 %).

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| capacitor_via | `tests/cases/layout_no_capacitor_via.patch`: the metal4 stubs of the capacitor plates end on metal3 without a via3 | lvs in `signoff/ccii.toml`, the plates of both capacitors left on their own nets |
| rq_material | `tests/cases/biquad_rq_material.patch`: Rq given res_high_po with its res_xhigh_po length | lp_q in `signoff/kowsef.toml`, 0.0611 to 0.0839 over the four corners |
