# Channel model

The model is real-number SystemVerilog (`model/kowsef.sv`, with its testbench `model/bench.sv`) run in Icarus with a fixed step. Each block is written as its equations:

- A conveyor is X behind the impedance RX + s LX, which follows Y inside the tracking range and holds at its edges. The X current flows through the X resistor to its far end, which is vcm for the biquad conveyors and na for the V-I conveyor, whose X current is the filter's input. The X stage carries the current that leaves X, through the X resistor and through the X node capacitance, in a PMOS and an NMOS half under the class-AB law. ZP copies both halves and gives ALPHA_P times their difference, with CX_P as the node capacitance, and ZN gives ALPHA_N times the same with CX_N, inverted through its mirrors. Each Z pin has its output resistance, and its capacitance is added to the node that it drives, as is Y's.
- The follower is its gain, offset and swing, and its output resistance adds to the switch resistance of the sampler. Its output error can step across the hand-over between its input pairs.
- The sampler charges its hold capacitor over each step while the ADC clock is high, with the exact exponential, because the switch's time constant (about 20 ns) is far below the step.
- R0, R1, R2, Rq, C1, C2 and the hold capacitor take their values at the corner.

Without mismatch every copy gain is one and the step is zero, and the equations reduce exactly to a linear conveyor and follower. The mismatch samples are described below.

Node na is advanced on the rising edge of the step clock and nb on the falling edge. This staggered scheme adds no damping to the two-integrator loop. With ideal conveyors, 446 kOhm for R0, R1 and R2, 1.077 MOhm for Rq (315.4 kOhm of damping with R0) and 75 pF, the model gives f3db and Q within 0.01 % and 0.11 % of the textbook figures at a 100 ns step (`tests/test_model.py`).

## Parameters at each corner

The `model` bench in `signoff/kowsef.toml` runs, at each corner, on the netlists that signoff gives it (the extracted conveyor among them):

| Deck | What it gives |
|---|---|
| `benches/model/conveyor.spice` | RX and LX from X against Y, ALPHA_P, ALPHA_N, CX_P and CX_N from each Z current against the X current, Y capacitance, Z output resistance and capacitance, the tracking range (where X follows Y at a slope of at least 0.5, read on a staircase of Y), and the quiescent current IQ of the X stage's halves |
| `benches/model/follower.spice` | gain, offset, swing (read on a staircase of the input), input capacitance, output resistance, the hand-over between the input pairs, and the switch resistance |
| written by `benches/model.py` | every kit resistor and capacitor of `circuits/vi.spice`, `circuits/biquad.spice` and `benches/sampler.spice`, each placed alone at the corner |

The passives are found by the nodes that they join in their subcircuit, so a capacitor added to C2 in `circuits/biquad.spice` moves the model as it moves the transistors. A kit device that has no place in the model stops the bench. The bench then writes `parameters.svh`, measures the model's sine response (a coarse sweep, then a fine one around the -3 dB and -90 degree points), runs the transistors' `ac` deck at the same corner, and prints `fc_error_pct`.

At tt on the extracted conveyor: RX = 17.6 Ohm, LX = 0.91 H, CX_P = 7.24 pF, CX_N = 6.29 pF, ALPHA_P = 1.00005, ALPHA_N = 1.00018, Z output resistance 8.8 GOhm, IQ = 0.1751 uA. The follower's NMOS pair takes half its tail at 1.122 V, over a width of 0.060 V.

The conveyor deck reads IQ with both Z pins held at vss. ZP's NMOS copy then has no drain voltage, so ZP carries the copy of the PMOS half alone, and ZN's NMOS mirror is off, so ZN carries the mirrored copy of the NMOS half. IQ is the geometric mean of the two at Y = vcm (0.17505 and 0.17509 uA at tt). The hand-over is a logistic fitted to the NMOS pair's tail current on the follower's staircase.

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

## V-I converter's own cell
The V-I conveyor became a cell without Z outputs (`ccii_vi`, supply note). Its X port is lighter by the gates of the Z copies, so the model bench runs a third block deck, `benches/model/converter.spice`, with that cell under test, and the converter's RX, LX and tracking range come from it (`CONVERTER_` parameters). At tt its LX is 0.818 H against 0.910 H for `ccii`. From `signoff sim signoff/kowsef.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on commit 4424df7, conveyors extracted:

| Corner | Model f3db (kHz) | Transistor f3db (kHz) | Model Q | Transistor Q | fc_error_pct |
|---|---|---|---|---|---|
| tt | 4.7746 | 4.7804 | 0.7286 | 0.7333 | 0.122 |
| ss_cold | 3.9549 | 3.9561 | 0.7600 | 0.7589 | 0.031 |
| ss_hot | 3.7477 | 3.7525 | 0.7247 | 0.7274 | 0.128 |
| ff_cold | 6.2307 | 6.2461 | 0.7290 | 0.7364 | 0.247 |

With the `ccii` block run standing in for the converter, the same tree read 0.088, 0.009, 0.100 and 0.206 %, closer by chance, since that X port is not the one in the channel.

## On the lvt input pairs
Both conveyor cells took lvt PMOS input pairs with smaller tails (supply-end note), which changes each X loop's bandwidth and so LX. The model bench's block decks pick it up at each corner as before. From the `model` bench in `signoff run signoff/kowsef.toml` on commit 4a26031, conveyors extracted:

| Corner | LX of ccii (H) | LX of ccii_vi (H) | Model f3db (kHz) | Transistor f3db (kHz) | Model Q | Transistor Q | fc_error_pct |
|---|---|---|---|---|---|---|---|
| tt | 0.982 | 0.877 | 4.7604 | 4.7655 | 0.7395 | 0.7439 | 0.108 |
| ss_cold | 1.214 | 1.093 | 3.8604 | 3.8609 | 0.7464 | 0.7466 | 0.012 |
| ss_hot | 1.419 | 1.286 | 3.7648 | 3.7678 | 0.7454 | 0.7478 | 0.079 |
| ff_cold | 0.682 | 0.596 | 6.2057 | 6.2252 | 0.7382 | 0.7455 | 0.313 |

## Failure met: Q far too low without the X inductance

The first model had only RX and CX. It gave Q = 0.594 against 0.733 at tt and a cutoff 7.6 % low (7.2 to 8.1 % over the corners), with the leading Z current of the compensation capacitors counted in full. The conveyor deck showed why. X lags Y by about 2 us (X = Y (1 - j omega 2.05 us) at 5 kHz), because the X loop has finite bandwidth, and that lag cancels most of the capacitors' lead. The X port was given its inductance LX, taken from the imaginary part of (Y - X)/IX, and the lag enters the X current to first order (2 us against the 33 us of R C). The error fell to 0.57 to 0.73 %.

## Mismatch

A mismatch sample of the model draws the copy gains of the two Z outputs that carry the signal, the first integrator's ZP into nb and the second integrator's ZN into na, the driver follower's step, and the two steps of the V-I conveyor's X-to-Y error. The V-I conveyor's Z pins idle, so its copies carry nothing. Each conveyor's X stage carries its current t in two halves:

    t    = IX + CX dX/dt                 (CX_P for ZP, CX_N for ZN)
    ip   = (t + sqrt(t^2 + 4 IQ^2)) / 2,  in = ip - t,   so ip - in = t and ip in = IQ^2
    IZP  =  ALPHA_P ((1 + dZP,p) ip - (1 + dZP,n) in) - (VZP - vcm) / RZ_P
    IZN  = -ALPHA_N ((1 + dZN,p) ip - (1 + dZN,n) in) - (VZN - vcm) / RZ_N
    VOUT = vcm + OFFSET + GAIN (VIN - vcm) + S (s(VIN) - s(vcm)),   s(v) = 1 / (1 + exp(-(v - VH) / WH))
    X    = Y + E(Y) - E(vcm),   E(y) = SL s_L(y) + SH s_H(y)          (V-I conveyor only)

With unequal gains on the two halves, the even part of ip + in reaches Z, and that makes the second harmonic. Each sample draws the pair (dZP,p, dZP,n) from a normal law with the covariance of the ZP copies, the pair (dZN,p, dZN,n) from that of the ZN copies, S from a normal law with the step's sigma, and the pair (SL, SH) from the covariance of the V-I conveyor's two steps. The four groups are independent.

The spreads come from block runs at the same corner on the fixed seeds 1 to 30, with both conveyors extracted (`signoff sim benches/model/mismatch.toml copy follower converter --corner tt --samples 30 -j 2`, run by `make yield`):

- The copy bench (`benches/blocks/ccii_copy.spice`, the same deck as `make spread`) steps Y by 0.45 V either side of vcm and gives each output's copy error on the step up, e_up, and on the step down, e_down. Under the law, a step of the X current from zero to I gives e = dp u(I) + dn (1 - u(I)), with u(I) = (ip(I) - IQ) / I. So each sample's e_up and e_down, at I = +-ix_peak, give its dp and dn, and the covariance is taken over the 30 samples about their mean, which holds the nominal part.
- The follower deck of the model bench, on the same seeds, gives each sample's output error over its input staircase. The sample's error less the nominal one is fitted as a + S s(v) over vcm +- 0.5 V, and the sigma of S over the 30 samples is the step's spread.
- The converter deck of the model bench, on the same seeds, gives the V-I conveyor's X-to-Y error over its input staircase, and the section on its steps below describes the fit.

| Spread at tt | PMOS half | NMOS half | Correlation | Even error (PMOS less NMOS) |
|---|---|---|---|---|
| ZP copy gain | 1.195 % | 0.608 % | -0.14 | 1.415 % |
| ZN copy gain (copy and mirror) | 1.462 % | 1.671 % | -0.40 | 2.626 % |

The step S has a sigma of 1.273 mV. The fit of a + S s(v) leaves at most 0.084 mV rms in any sample, and the first principal component of the 30 error curves holds 99.7 % of their variance, so the hand-over's logistic is the shape of the follower's mismatch. The nominal copy bench gives even errors of -0.015 % (ZP) and 0.021 % (ZN), and the nominal follower an error change of 0.017 mV over the same span, so the model leaves the nominal parts out.

The covariance is kept whole because ZN's halves are correlated at -0.40, and the even error, which sets the second harmonic, has a sigma of 2.63 % where independent halves with the same spreads would give 2.22 % (1.5 dB less). About -0.14 of it comes from taking the halves through the law, whose share u differs from the measured one (next paragraph), and with 30 samples the rest is 1.5 standard errors from zero. We did not run it down further.

The law is a model of the class-AB stage, and the halves measured on the extracted cell follow it only near rest. With both Z pins held at vss through the conveyor deck's staircase (a copy of the deck, run on the model bench's tt netlists), the product ip in rises from IQ^2 at rest to 2.2 to 3.2 times IQ^2 at X currents of 1.2 uA either way, because the smaller half settles at 50 to 80 nA instead of falling as IQ^2 / ip. Two figures matter:

- The second-harmonic content of ip + in for a 1.12 uA sine (the second integrator's X current at 1 Vpp) is 0.190 of the peak with the measured halves and 0.177 with the law, 0.6 dB less.
- The share u at the copy bench's step is 0.907 with the measured halves and 0.855 with the law. The spreads are taken through the same law as the model uses, so the model gives back each sample's copy-bench figures exactly, and the even errors that it carries are 1.15 times those that the measured halves would give.

Together the model's second harmonic for a given copy-bench sample comes out about 0.6 dB above what the measured halves would give.

As a cross-check, the kit's threshold mismatch at the drawn areas gives 0.74 mV between a PMOS copy and its X device (W=50 L=2.5) and 0.30 mV for the NMOS ones (W=50 L=5). In weak inversion, where gm/I is at most about 30 per volt, that is at most about 2.2 % and 0.9 %. The copy bench's spreads (1.20 and 0.61 % on ZP) sit below those bounds, as they should with the devices nearer moderate inversion across the step. The model takes the bench's spreads, not the bound.

The nominal model keeps its agreement, because the equations reduce exactly to the linear ones. `signoff sim signoff/kowsef.toml model --corner ss_cold,ss_hot,ff_cold --samples 0 -j 1` and the tt run of `make yield`, with the model of commits b9cca0f and a9a2904 (the same model), gave fc_error_pct of 0.152 (tt), 0.106 (ss_cold), 0.163 (ss_hot) and 0.288 % (ff_cold), the same as before the change.

## Mismatch samples against the transistors

The transistors' `thd` bench was run on the extracted channel at tt on 60 samples, the 30 seeds of CI (`signoff sim signoff/kowsef.toml thd --corner tt --samples 30 -j 2 --out build/thd/ci`) and 30 more (`--seed 1 --out build/thd/seed1`). The tool numbers a sample's seed 10000 times the `--seed` value plus the sample's number, so the second set is seeds 10001 to 10030. Seeds 201 to 230, which the design review used, can't be drawn this way. Both runs were on the circuits of commit e13d1a6, with the follower's tail switch at W=16 L=8 (commit 318e300). The model drew 1000 samples with seed 1 at tt (`make yield` on commit a9a2904), and each sample's THD is read from vout over the last two periods of a 3 ms run at 1 kHz and 1 Vpp, as `benches/measure.py` reads the transistors' run. `model/compare.py` types out the tables and draws the plot.

| Samples | Count | Median (dB) | Upper quartile (dB) | Worst (dB) | At or below -50 dB | 95 % interval of the share |
|---|---|---|---|---|---|---|
| extracted, seeds 1 to 30 | 30 | -46.76 | -43.25 | -39.63 | 10 | 19 to 51 % |
| extracted, seeds 10001 to 10030 | 30 | -49.03 | -46.20 | -39.26 | 13 | 27 to 61 % |
| extracted, all 60 | 60 | -47.95 | -44.65 | -39.26 | 23 | 27 to 51 % |
| model | 1000 | -50.23 | -45.56 | -36.14 | 512 | 48 to 54 % |
| model with the transistors' nominal -56.87 dB added in power | 1000 | -49.38 | -45.25 | -36.10 | 466 | 44 to 50 % |

| Second harmonic | Count | Median (dB) | Upper quartile (dB) | Worst (dB) |
|---|---|---|---|---|
| extracted, all 60 | 60 | -48.69 | -45.13 | -39.29 |
| model | 1000 | -50.30 | -45.64 | -36.20 |

![THD and HD2 of the model's samples and the extracted channel's](../plots/thd_model_mismatch.png)

The upper half of the distributions agrees. The model's upper quartile is 0.9 dB below the transistors' (0.5 dB on HD2), inside the transistors' bootstrap 95 % interval of -46.3 to -43.1 dB. Among 60 draws of the model the worst is -38.7 dB in the median case, against -39.26 dB on the transistors. The model's median is 2.3 dB lower, just outside the transistors' interval of -49.9 to -46.3 dB, and its lower half runs far below theirs (best -84 dB against -62 dB). The transistors' nominal run gives -56.87 dB (HD2 -60.9 dB, HD3 -70.2 dB, HD4 -60.5 dB), which no model sample has, and with that floor added in power the model's median moves to -49.4 dB, inside the interval. A two-sample Kolmogorov-Smirnov test separates the THD distributions (D = 0.27, p = 0.0005), and with the floor added it no longer does at 5 % (D = 0.17, p = 0.07). On HD2 alone D is 0.17 (p = 0.06). The model's third harmonic (median -85 dB against -63 dB) is the floor that it lacks.

The share at or below -50 dB is 51 % on the model and 47 % with the floor, against 38 % (23 of 60) on the transistors, whose interval of 27 to 51 % holds the second figure. The two transistor sets differ from each other by 2.3 dB at the median, which is the sampling spread of 30 samples.

## Yield on 1000 samples
The runs in the section above and the first run below were made before the V-I conveyor became its own cell. The spreads come from the `ccii` copy bench and the follower, which that change left alone, and the V-I converter's copies carried no signal then either. `make yield` on commit 10e4788, with the V-I converter's own cell and block run, printed 513 of 1000 at or below -50 dB (51.3 %, 95 % Wilson interval 48.2 to 54.4 %), a median of -50.23 dB, an upper quartile of -45.57 dB and a worst sample of -36.14 dB, in 484 s for the 1000 samples (0.48 s each, 3 jobs) against 39 s for one transistor sample.

`make yield` then ran the model bench at tt, the block runs on the 30 seeds and one transistor `thd` sample (two samples beside the nominal run, all three at once), and then 1000 model samples drawn with seed 1, three at a time. On commit a9a2904 it printed:

    iq_ua = 0.1751
    zp_p_sigma_pct = 1.1952
    zp_n_sigma_pct = 0.6080
    zp_halves_correlation = -0.140
    zp_even_sigma_pct = 1.4149
    zn_p_sigma_pct = 1.4621
    zn_n_sigma_pct = 1.6707
    zn_halves_correlation = -0.402
    zn_even_sigma_pct = 2.6259
    driver_step_sigma_mv = 1.2727
    nominal model: THD -212.28 dB
    model, 1000 samples, seed 1: 512 of 1000 at or below -50 dB (51.2 %, 95 % Wilson interval 48.1 to 54.3 %)
    model, 1000 samples, seed 1: median -50.23 dB, upper quartile -45.56 dB, worst -36.14 dB, best -84.06 dB
    time: 522 s for 1000 model samples (0.52 s each, 3 jobs), against 44 s for one transistor sample

A model sample took 0.52 s of wall time against 44 s for a transistor sample, about 85 times less. The model bench and the block runs that give the parameters and spreads took 3.2 minutes, and the whole target 13 minutes. An earlier run of the same code gave the same figures, with 581 s for the model samples against 60 s for the transistor sample on a busier machine. The 60 transistor samples above took 52 to 58 s each (median of each run) with two at once. Beside the model's 51.2 % (48.1 to 54.3 %), the transistors give 23 of 60 (38 %, Wilson interval 27 to 51 %), and the model with the nominal floor added in power gives 46.6 % (43.5 to 49.7 %). The yield at -50 dB is near one half. The row that holds every one of 30 samples to the limit would pass with a probability of about 0.5 to the power 30, so it can't close on today's spreads.

## V-I conveyor's steps

The V-I conveyor's X current is the filter's input, so a change of its X-to-Y error over the swing reaches the output with gain one, as the driver follower's does. The converter deck of the model bench (`benches/model/converter.spice`) runs on the 30 fixed seeds with the extracted `ccii_vi`, and each sample's error less the nominal one is read on the staircase over vcm +- 0.7 V. The error has two steps, not one. The NMOS pair turns on near 0.38 V and the PMOS pair's tail runs out near 1.44 V (0.87 V before the PMOS pairs became lvt), and each changes the weights of the two pairs' offsets in the error. `model/mismatch.py` fits every curve as an offset and two logistic steps whose centres and widths all samples share, found by a grid search that takes each step in turn beside the other. The model's converter carries both steps, and a sample draws their two heights (SL, SH) from their covariance over the 30 samples.

| Fit at tt, conveyors extracted | 1152a4e | 5a45341 | 7360106 |
|---|---|---|---|
| Low step: centre, width (V) | 0.3915, 0.0465 | 0.3916, 0.0463 | 0.3810, 0.0528 |
| High step: centre, width (V) | 0.8755, 0.0514 | 0.8653, 0.0489 | 1.4371, 0.0518 |
| Variance about the offsets held by the two steps | 99.93 % | 99.87 % | 99.86 % |
| Worst rms residual of a sample (mV) | 0.051 | 0.028 | 0.041 |
| Sigma of SL, of SH (mV) | 2.47, 0.57 | 1.21, 0.35 | 1.13, 0.89 |
| Correlation of SL and SH | 0.04 | -0.24 | -0.62 |
| Sigma of the change from vcm - 0.5 V to vcm + 0.5 V (mV) | 1.28 | 0.58 | 0.36 |
| Same change, hand-over deck on the schematic (mV) | 1.85 | 0.65 | 0.39 |

The hand-over deck (`benches/blocks/ccii_vi_handover.spice`) prints one figure a sample, the change over the swing, which can't hold two steps, so it is the check and not the source. Its NMOS share passes 10 % at 0.341 V and 90 % at 0.959 V (nominal, 5a45341), which brackets both fitted steps. It reads the tail currents by device, which only the schematic names, so `make yield` runs it with `--schematic`. Its samples are then other draws than the extracted cell's, and only the sigmas compare. On two schematic samples the converter deck and the hand-over deck agree to 0.03 mV. On 5a45341 the two sigmas are 0.58 and 0.65 mV. On 1152a4e they were 1.28 and 1.85 mV, a ratio that 30 samples give by chance about one time in twenty. The refit PMOS pair of 5a45341 (W=40 L=8) halved both steps. With the lvt pairs of 7360106 both pairs conduct over most of the swing, the high step moves just past its top, and the change over the swing falls to 0.36 mV. The deck's NMOS share passes 10 % at 0.337 V and is still 0.60 at vcm + 0.5 V, so its 90 % edge lies past the sweep and `model/mismatch.py` takes it so from that share.

## Nominal harmonics

The model has no nominal distortion of its own, so the transistors' `thd` bench without mismatch gives it, at each amplitude of the sweep (`signoff sim signoff/kowsef.toml thd --corner tt --samples 0 --at amplitude=...`, the deck's peak input as a parameter). Adding it in power, as the comparison above did, treats the nominal and the mismatch harmonics as unrelated. They are harmonics of the same tone, so each harmonic of a sample is added to the nominal one with its phase. Each record's harmonics 2 to 9 are taken relative to its fundamental, harmonic k turned back by k times the fundamental's phase, so that two records of the same tone add even when their delays differ. A sample's THD is then that of (its phasors - the nominal model's + the transistors' nominal ones). A sample whose second harmonic opposes the nominal one gains from it, and one in phase loses more than the power sum says. At 1 Vpp on 5a45341 the share at or below -50 dB is 63.6 % with the model alone, 58.6 % with the phasors and 57.9 % with the power sum.

## Yield with the block samples' spread

The Wilson interval of the earlier yield counted only the model's draws, while every spread comes from 30 block samples. The interval now comes from a bootstrap over those samples. A replicate resamples the 30 seeds with replacement, the same seeds for every bench, takes the covariances of the ZP and ZN halves, the follower's sigma and the V-I conveyor's covariance from the resample, draws YIELD_DRAWS model samples from them and counts the share at or below -50 dB. The 95 % interval is the 2.5 and 97.5 % order statistics of YIELD_REPLICATES replicates.

Running the model for each draw of each replicate would take 2000 times 1000 runs. The model is linear in its draws instead. A step adds to X or to vout in proportion to its height, and a copy gain multiplies a half's current, so each harmonic's phasor is an intercept plus a linear map of the seven draws, with second-order terms of about the copy errors themselves (1 to 2 %). `make yield` runs the model on YIELD_SAMPLES samples at each amplitude, fits that map by least squares and checks it against the same samples. The replicates draw through the map, so their cost is a few seconds. The yield is the share of 100,000 draws through the map at the spreads of all 30 samples.

| Check of the map on 200 model samples | 1152a4e | 5a45341 | 7360106 |
|---|---|---|---|
| HD2 misfit, share of its spread | 1.1 to 1.6 % | 1.5 to 2.3 % | 1.2 to 1.8 % |
| THD against the model, rms | 0.08 to 0.14 dB | 0.10 to 0.14 dB | 0.10 to 0.13 dB |
| THD against the model, worst | 0.54 dB | 0.59 dB | 0.43 dB |
| Samples on the other side of -50 dB, worst amplitude | 3 of 200 | 3 of 200 | 3 of 200 |

The bootstrap's replicates lean a little high, because a resample's variance is on average 29/30 of the samples' own. On 1152a4e their median was 46.1 % against 45.4 % for the point, and 46.1 % is also what the spreads scaled by 29/30 give. The interval is left as the percentiles, without a correction for that.

## Yield against input amplitude

`make yield` sweeps the input from 0.05 to 1 Vpp (YIELD_AMPLITUDES) with the same draws at every amplitude, and prints the largest amplitude up to which 99 % of samples meet -50 dB, with the shares joined by straight lines between the amplitudes. Each replicate gives its own amplitude, and their percentiles give its interval.

| Make yield at tt, model with mismatch | 1152a4e | 5a45341 | 7360106 |
|---|---|---|---|
| Yield at 1 Vpp, at or below -50 dB | 45.4 % | 58.6 % | 52.6 % |
| 95 % bootstrap interval | 38.1 to 58.4 % | 50.1 to 71.5 % | 43.0 to 68.5 % |
| Model's own 200 samples at 1 Vpp | 80 (40.0 %, Wilson 33.5 to 46.9 %) | 110 (55.0 %, Wilson 48.1 to 61.7 %) | 96 (48.0 %, Wilson 41.2 to 54.9 %) |
| Same 200 samples without the nominal harmonics | 92 (46.0 %) | 122 (61.0 %) | 100 (50.0 %) |
| Largest amplitude with 99 % at or below -50 dB | 0.114 Vpp | 0.153 Vpp | 0.136 Vpp |
| 95 % bootstrap interval | 0.092 to 0.156 Vpp | 0.127 to 0.205 Vpp | 0.106 to 0.202 Vpp |
| Share at 0.25, 0.5 and 0.75 Vpp | 80.7, 58.2, 50.2 % | 90.9, 71.0, 62.9 % | 87.7, 65.7, 57.0 % |
| Wall time of `make yield` | 42 min 31 s | 41 min 49 s | 41 min 31 s |
| Model runs | 2200 in 1633 s (0.74 s each, 3 jobs) | 2200 in 1720 s (0.78 s each, 3 jobs) | 2200 in 1719 s (0.78 s each, 3 jobs) |

The three runs are `make yield` with its defaults: YIELD_SAMPLES=200, YIELD_SEED=1, YIELD_REPLICATES=2000, YIELD_DRAWS=1000, eleven amplitudes from 0.05 to 1 Vpp, at most two ngspice runs and three model runs at once. Commit 1152a4e has the circuits before the conveyors' bias refit, 5a45341 is the model branch with main merged at 81b60e8 (bias refit, V-I conveyor's PMOS pair at W=40 L=8), and 7360106 has the lvt PMOS input pairs of 4a26031. One transistor `thd` run took 35 to 37 s against 0.74 to 0.78 s for a model run, and the machine's load was 4 to 16 during the first two runs. The 1000 draws of one replicate alone would give 54.5 to 60.6 % (Wilson, 5a45341), so the block samples widen the interval about three and a half times.

![Share of mismatch samples at or below -50 dB against input amplitude](../plots/yield.png)

The copy gains set the yield. Through the map at 5a45341, with the copy draws set to zero, 99.9 % of samples meet -50 dB at 1 Vpp. Without the V-I conveyor's steps the yield is 58.9 % against 58.6 %, and without the driver's step 59.3 %. At 7360106, through the same map on 100,000 draws (a scratch script beside `make yield`'s folders), every sample meets -50 dB without the copy draws and 99.99 % without the ZN copies alone, and the yield is 52.8 % without the V-I conveyor's steps and 53.1 % without the driver's step, against 52.6 %. The lvt pairs changed the order of the kit's random draws, so the 30 block samples behind the spreads are new draws of copies that did not change, and the move from 58.6 to 52.6 % lies inside both bootstrap intervals. The yield falls slowly with the amplitude. At 0.25 Vpp the second conveyor's X current still peaks near 0.28 uA, a quarter of its 1.12 uA at 1 Vpp and above IQ of 0.18 uA, so its halves still part in class AB.

## Failures met in the yield work

- One logistic step did not fit the V-I conveyor. A single logistic fitted to the first principal component of the 30 error curves landed on the low step at 0.39 V and missed the high one at 0.88 V, which held 8 % of the variance and sits at vcm. The model now carries two steps, and the two hold 99.9 %.
- The hand-over deck could not run on the extracted cell. Its device probes (`@m.xdut.xmnt...`) do not exist after extraction, and ngspice's errors voided every run, though offset_mv and handover_step_mv were printed. It runs on the schematic as a check, and the steps come from the converter deck, which reads only nets.
- `signoff sim ... --samples 1` is refused (samples must be 0 or at least 2). The time of one transistor run is now taken from a nominal run alone.
- `make yield` stopped on the lvt input pairs, because the hand-over deck's 90 % edge lay past its sweep and was not printed, and `model/mismatch.py` required it. A missing edge now counts as past the sweep when the deck's share at that end of the swing is on the near side of the threshold, and fails otherwise.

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

Without mismatch the model is linear apart from the tracking and swing limits, so its nominal THD shows only clipping, and the transistor `thd` bench (-56.87 dB at tt on commit e13d1a6) is the figure for nominal distortion. The long records run the nominal model and are unchanged by the mismatch. The mismatch samples carry the copy gains of the two Z outputs in the signal path, the driver's step and the V-I conveyor's two steps, and `make yield` adds the transistors' nominal harmonics to them. They leave out the X-to-Y errors of the biquad conveyors' input pairs (at most -55.9 dB of THD in `make split` on an earlier design), a copy gain that changes with the current, and every corner but tt. The model has no flicker or thermal noise of its own. The long records inject the noise bench's output density instead.
