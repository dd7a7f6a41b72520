# Channel model

The model is real-number SystemVerilog (`model/kowsef.sv`, with its testbench `model/bench.sv`) run in Icarus with a fixed step. Each block is written as its equations:

- A conveyor is X behind the impedance RX + s LX, which follows Y inside the tracking range and holds at its edges. The X current flows through the X resistor to its far end, which is vcm for the biquad conveyors and na for the V-I conveyor, whose X current is the filter's input. ZP gives ALPHA_P times the current that leaves X, through the X resistor and through the X node capacitance CX_P, and ZN gives ALPHA_N times the same with CX_N, inverted. Each Z pin has its output resistance, and its capacitance is added to the node that it drives, as is Y's.
- The follower is its gain, offset and swing, and its output resistance adds to the switch resistance of the sampler.
- The sampler charges its hold capacitor over each step while the ADC clock is high, with the exact exponential, because the switch's time constant (about 20 ns) is far below the step.
- R0, R1, R2, Rq, C1, C2 and the hold capacitor take their values at the corner.

Node na is advanced on the rising edge of the step clock and nb on the falling edge. This staggered scheme adds no damping to the two-integrator loop. With ideal conveyors, 446 kOhm for R0, R1 and R2, 1.077 MOhm for Rq (315.4 kOhm of damping with R0) and 75 pF, the model gives f3db and Q within 0.01 % and 0.11 % of the textbook figures at a 100 ns step (`tests/test_model.py`).

## Parameters at each corner

The `model` bench in `signoff/kowsef.toml` runs, at each corner, on the netlists that signoff gives it (the extracted conveyor among them):

| Deck | What it gives |
|---|---|
| `benches/model/conveyor.spice` | RX and LX from X against Y, ALPHA_P, ALPHA_N, CX_P and CX_N from each Z current against the X current, Y capacitance, Z output resistance and capacitance, and the tracking range (where X follows Y at a slope of at least 0.5, read on a staircase of Y) |
| `benches/model/follower.spice` | gain, offset, swing (read on a staircase of the input), input capacitance, output resistance, and the switch resistance |
| written by `benches/model.py` | every kit resistor and capacitor of `circuits/vi.spice`, `circuits/biquad.spice` and `benches/sampler.spice`, each placed alone at the corner |

The passives are found by the nodes that they join in their subcircuit, so a capacitor added to C2 in `circuits/biquad.spice` moves the model as it moves the transistors. A kit device that has no place in the model stops the bench. The bench then writes `parameters.svh`, measures the model's sine response (a coarse sweep, then a fine one around the -3 dB and -90 degree points), runs the transistors' `ac` deck at the same corner, and prints `fc_error_pct`.

At tt on the extracted conveyor: RX = 17.6 Ohm, LX = 0.91 H, CX_P = 7.24 pF, CX_N = 6.29 pF, ALPHA_P = 1.00005, ALPHA_N = 1.00018, Z output resistance 8.8 GOhm.

## Staircase in place of the .dc sweeps

Both block decks used to sweep their input from 0 V to the supply in 5 mV steps with `.dc`. Under the sign-off tool's HSPICE compatibility ngspice runs gmin stepping at every `.dc` point, and the design review of the structural change measured 21 to 26 minutes for the conveyor's sweep on the extracted cell with the machine under load 12, past the bench's 30 minute time-out at ff_cold. Each deck now raises its input from 0 V to the supply in a staircase of 10 mV steps of 50 us in a transient, as `benches/track.spice` does, and reads each step at its end, where the linearized points fall. The staircase source stays at zero until the control section switches it on, so the small-signal runs keep their operating point at vcm.

We checked that the 50 us steps settle. On the extracted conveyor at tt, X read on the staircase is within 16 uV of the `.dc` sweep over the whole supply, and the follower's output is within 0.5 uV over 0.05 to 1.75 V (13 uV at 1.79 V, against the rail). The tracking range is still where X follows Y at a slope of at least 0.5, and its edges are now found to within 10 mV instead of 5 mV (0.030 to 1.760 V at tt, against 0.025 to 1.760 V). The model clips only at those edges, and a 1 V peak-to-peak input at tt stays at least 0.36 V inside them, so the cutoff, Q and THD do not move. The model's sine response at tt is the same to nine digits.

Wall time of `signoff sim signoff/kowsef.toml model --corner tt --samples 0 -j 1` with the conveyor extracted, timed with /usr/bin/time, before (the `.dc` decks of commit e13d1a6) and after (the staircase decks that replaced them):

| Decks | Whole bench | Load average during the run | Conveyor deck | Follower deck |
|---|---|---|---|---|
| `.dc` sweeps | 5 min 48 s | 1.7 rising to 8.6 | 4 min 25 s | 21 s |
| staircase | 1 min 26 s | 12.0 to 12.2 | 9 s | 2 s |

The machine was busier during the second run, so the bench is at least four times faster and the conveyor deck about thirty times. The rest of the bench is the model's own sine sweeps in Icarus (about 50 s) and the transistors' `ac` deck (about 10 s). At ss_cold, ss_hot and ff_cold the conveyor deck took 245 to 268 s with the `.dc` sweep and 8 to 12 s with the staircase, with two or three other ngspice runs of ours on the machine (load 5 to 12).

The model's figures at the four corners from the same runs (`--corner ss_cold,ss_hot,ff_cold` for the other three), conveyor extracted:

| Corner | Model f3db (kHz) | Transistor f3db (kHz) | Model Q | Transistor Q | fc_error_pct, `.dc` | fc_error_pct, staircase |
|---|---|---|---|---|---|---|
| tt | 4.7839 | 4.7912 | 0.7317 | 0.7344 | 0.152 | 0.152 |
| ss_cold | 3.9627 | 3.9670 | 0.7635 | 0.7601 | 0.106 | 0.106 |
| ss_hot | 3.7546 | 3.7607 | 0.7272 | 0.7284 | 0.163 | 0.163 |
| ff_cold | 6.2434 | 6.2614 | 0.7328 | 0.7377 | 0.288 | 0.288 |

Every figure is the same with either deck. The agreement table below is from commit 1868b14. Since then the driver follower's tail switch devices grew (commit 318e300), the transistors' cutoff at ff_cold rose from 6.2435 to 6.2614 kHz and the model's from 6.2388 to 6.2434 kHz, and the error there went from 0.076 to 0.288 %, a tenth of the 3 % limit. Why the larger switch moves the channel's cutoff at ff_cold was not run down.

## Agreement

From the `model` bench in `signoff run signoff/kowsef.toml` on commit 1868b14, extracted conveyor, with the V-I conveyor driving na from its X port:

| Corner | Model f3db (kHz) | Transistor f3db (kHz) | Model Q | Transistor Q | fc_error_pct |
|---|---|---|---|---|---|
| tt | 4.7780 | 4.7877 | 0.7312 | 0.7342 | 0.201 |
| ss_cold | 3.9635 | 3.9670 | 0.7636 | 0.7603 | 0.090 |
| ss_hot | 3.7516 | 3.7572 | 0.7269 | 0.7278 | 0.149 |
| ff_cold | 6.2388 | 6.2435 | 0.7325 | 0.7361 | 0.076 |

Before the change the model read 1 to 2 % low on Q at every corner, and the cutoff error was 0.57 to 0.73 %. The V-I conveyor's ZP copy of its compensation current, which the model takes to first order, no longer reaches na. That is the likely reason for the closer agreement, but no run splits it.

## Failure met: Q far too low without the X inductance

The first model had only RX and CX. It gave Q = 0.594 against 0.733 at tt and a cutoff 7.6 % low (7.2 to 8.1 % over the corners), with the leading Z current of the compensation capacitors counted in full. The conveyor deck showed why. X lags Y by about 2 us (X = Y (1 - j omega 2.05 us) at 5 kHz), because the X loop has finite bandwidth, and that lag cancels most of the capacitors' lead. The X port was given its inductance LX, taken from the imaginary part of (Y - X)/IX, and the lag enters the X current to first order (2 us against the 33 us of R C). The error fell to 0.57 to 0.73 %.

## Long records

`make spectrum` and `make dynamic-range` first run the `model` and `noise` benches at tt (`signoff sim signoff/kowsef.toml model noise --corner tt --samples 0 --out build/records/runs`), then `model/records.py` runs the model alone at a 250 ns step. The injected noise is a seeded Gaussian sequence (seed 1) shaped to the noise bench's `density.txt`, which ends just above 5 kHz, and above it the density is carried on at second order, as the filter rolls it off, up to 200 kHz. Each record settles for 2 ms and then keeps 10,000 held samples (0.5 s). The figures below come from the model, in the runs of both targets on the tree of commit f933b17, where the V-I conveyor drives na from its X port.

| Record | Figure |
|---|---|
| `make spectrum`, 1 kHz at 1 Vpp | THD -96.8 dB, SFDR 91.0 dB, SNR 75.9 dB, SNDR 75.8 dB, injected noise 58.4 uV rms |
| `make dynamic-range`, SNDR at -80, -70, ..., 0 dB of 1 Vpp | -3.7, 6.0, 15.9, 25.8, 35.8, 45.8, 55.8, 65.8, 75.8 dB |
| Dynamic range | 75.9 dB |

The injected noise (58.4 uV rms) is more than the noise row's 54.55 uV because it also holds the band above 5 kHz, which the sampler folds in. The SNDR rises at 1 dB per dB over the whole sweep, so the model's channel is noise-limited up to full scale. Its THD of -96.8 dB is only the model's clipping, and the transistors give -56.95 dB. Before the change (commit 33915ec) the same records gave SNDR 75.3 dB and a dynamic range of 75.4 dB, with 62.1 uV injected.

The first `make dynamic-range` gave -22.35 dB SNDR at every level, because `records.py` wrote each amplitude as a numpy repr that Icarus read as zero, so only the injected noise was recorded. The amplitude is now written as a plain float, and the testbench stops when the amplitude is not a positive number.

## What the model leaves out

The model is linear apart from the tracking and swing limits. It has no class-AB crossover or copy mismatch, so its THD shows only clipping, and the transistor `thd` bench (-56.95 dB at tt) is the figure for distortion. It has no flicker or thermal noise of its own. The long records inject the noise bench's output density instead.
