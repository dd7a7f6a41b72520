# KOWSEF

KOWSEF is the anti-alias filter of one channel of a wearable high-density EMG patch, built at transistor level on SKY130 from one 1.8 V supply. A rail-to-rail second-generation current conveyor turns the 1 Vpp output of the channel's low-noise amplifier into a current through R0, which runs from its X port into the filter's input node, so the X stage's own current is the filter's input and no copy of it is needed. That conveyor is a cell of its own without Z outputs. Two dual-output conveyors form a current-mode biquad that gives a 5 kHz second-order Butterworth low-pass, and a class-AB follower drives the sampling switch of the channel's 20 kS/s ADC. Every conveyor and both followers have complementary NMOS and PMOS input pairs, so the filter stays clean over the full swing. Every signal is referred to vcm, the buffered mid-supply reference.

```
 LNA --10k--> vin --[ vi: conveyor, X --R0-- ]--> na --[ conveyor 1 + R1 ]--ZP--> nb --+--[ follower ]--> vout --> sampler (TG + 2 pF)
                                                  ^    Rq to vcm, C1 to vss          |    C2 to vss
                                                  +--------ZN--[ conveyor 2 + R2 ]<--+
 iref --[ bias ]--> bn bp cn cp to every conveyor and follower
 vdd/2 divider in bias --> vref --[ follower ]--> vcm
```

With R1 = R2 = R and C1 = C2 = C, the pole frequency is 1/(R C), Q is (R0 || Rq)/R and the pass-band gain is R2/R0. R0 damps na beside Rq, because its far end is the X port, which follows vin. Scaling C1 and C2 together moves the pole frequency without touching Q, and Rq sets Q alone. Every element of the biquad returns to vcm or vss, and R0 belongs to the V-I converter (`doc/notes/structure.md`).

| Part | Value | Device |
|---|---|---|
| R0, R2 | 443 kOhm | res_xhigh_po |
| R1 | 446 kOhm | res_high_po |
| Rq | 1.30 MOhm (331 kOhm with R0) | res_xhigh_po |
| C1, C2 | 76 pF, four plates each | cap_mim_m3_1 |
| iref | 0.5 uA | from the bench |

R2 is the same resistor as R0, so the gain is a ratio of one material over the corners and over temperature. R1 is res_high_po, which the kit spreads less than res_xhigh_po, so the R C product spreads less and the cutoff stays in its window at both RC extremes (see `doc/notes/cutoff.md`). The damping, R0 in parallel with Rq, is above 0.707 R because the second biquad conveyor copies the current of its compensation capacitors on x to ZN, which lowers Q (with an earlier conveyor and 315 kOhm of damping, the `ac` bench on the schematic gave Q = 0.657 at tt, in the runs recorded in `doc/notes/cutoff.md`).

## Blocks

| Block | File | Ports |
|---|---|---|
| Conveyor, dual output | `circuits/ccii.spice` | vdd vss y x xs zp zn bn bp cn cp |
| Conveyor of the V-I converter | `circuits/ccii_vi.spice` | vdd vss y x xs bn bp cn cp |
| Bias and vdd/2 reference | `circuits/bias.spice` | vdd vss iref bn bp cn cp vref |
| Follower | `circuits/follower.spice` | vdd vss in out fb bn bp cn cp |
| V-I converter | `circuits/vi.spice` | vdd vss vin vcm iout bn bp cn cp |
| Biquad | `circuits/biquad.spice` | vdd vss iin vlp vcm bn bp cn cp |
| Channel | `circuits/kowsef.spice` | vdd vss vin iref vout vcm |

Both conveyors are drawn by `layout/ccii.tcl` from the kit's device generators in Magic, with their sizes read from their schematics, and `make build` writes `build/layout/ccii.gds` and `build/layout/ccii_vi/ccii_vi.gds`. `ccii_vi` is `ccii` without the Z copies and mirrors, and `layout/ccii_vi.tcl` gives its floor plan. The input pairs are common-centroid, each X device is interdigitated with its ZP and ZN copies, and the compensation capacitors are arrays of 20 um MIM units. `doc/notes/layout.md` describes the cells, and each has a configuration of kind analog (`signoff/ccii.toml`, `signoff/ccii_vi.toml`) with the tracking row on it alone.

![Drawn conveyor](doc/ccii_layout.png)

The bench sinks iref = 0.5 uA from the `iref` pin. Each `x` to `xs` and `fb` to `out` join in the level above passes through a 0 V source with a 0 A source beside it, which carry nothing in operation and let the loop bench inject Tian's two signals in the closed channel.

## Results

All figures come from one `signoff run signoff/kowsef.toml` on commit 4a26031, with lvt PMOS input pairs in the conveyors (`doc/notes/supply_ends.md`). Every channel row simulates the three conveyors as extracted from their drawn layouts (wiring capacitance included), with the bias block, the followers and the passives as schematics. Corners: tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C, high R and C), ss_hot (1.71 V, 70 C, high R and C), ff_cold (1.89 V, 0 C, low R and C). The rows marked 1.71 to 1.89 V run every corner at 1.71, 1.8 and 1.89 V and give the range over the three. The specification runs noise at tt and ss_hot only, and supply current and the alias rejection at tt only. The table is typed out by `doc/results_table.py` from the run's `values.csv`.

ngspice drops the res_xhigh_po body's temperature coefficient. Rows marked "restored" come from the `tempco` and `noise` benches, which scale every res_xhigh_po length in the channel, the extracted conveyors included, by the kit's polynomial at the corner, which brings them closer to silicon. Rows marked "dropped" run the kit's model as ngspice runs it. The `noise` bench also adds the thermal noise of every res_xhigh_po body, which ngspice's .noise leaves out.

| Row | Bench | Coefficient | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| Low-pass -3 dB frequency (kHz) | ac | dropped | 3.75 to 6.25 | 4.766 | 3.861 | 3.768 | 6.225 |
| Low-pass -3 dB frequency (kHz) | tempco | restored | 3.75 to 6.25 | 4.768 | 3.831 | 3.803 | 6.187 |
| Q | ac | dropped | 0.62 to 0.80 | 0.7439 | 0.7466 | 0.7478 | 0.7455 |
| Q | tempco | restored | 0.62 to 0.80 | 0.7425 | 0.7662 | 0.7133 | 0.7628 |
| Low-pass -3 dB frequency, 1.71 to 1.89 V (kHz) | ac | dropped | 3.75 to 6.25 | 4.762 to 4.77 | 3.856 to 3.861 | 3.764 to 3.768 | 6.224 to 6.226 |
| Low-pass -3 dB frequency, 1.71 to 1.89 V (kHz) | tempco | restored | 3.75 to 6.25 | 4.764 to 4.773 | 3.827 to 3.831 | 3.798 to 3.803 | 6.186 to 6.187 |
| Q, 1.71 to 1.89 V | ac | dropped | 0.62 to 0.80 | 0.7425 to 0.7453 | 0.7446 to 0.7466 | 0.7461 to 0.7478 | 0.7455 to 0.7471 |
| Q, 1.71 to 1.89 V | tempco | restored | 0.62 to 0.80 | 0.741 to 0.7439 | 0.7642 to 0.7662 | 0.7116 to 0.7133 | 0.7628 to 0.7643 |
| THD, 1 kHz, 1 Vpp (dB) | thd | dropped | at most -50 | -60.89 | -53.06 | -60.73 | -60.15 |
| Conveyor tracking error (mV) | track | dropped | at most 5 | 0.012 | 0.016 | 0.027 | 0.017 |
| Conveyor phase margin, lowest (deg) | loop | dropped | at least 55 | 64.49 | 63.99 | 67.35 | 61.85 |
| Follower phase margin, lowest (deg) | loop | dropped | at least 55 | 72.09 | 76.7 | 71.25 | 70.83 |
| Output noise, 10 Hz to 5 kHz (uV rms) | noise | restored | at most 60 | 54.69 |  | 56.12 |  |
| Supply current at rest (uA) | idd | dropped | at most 20 | 15.56 |  |  |  |
| Supply current, 1 Vpp at 1 kHz (uA) | thd | dropped | at most 20 | 17.98 |  |  |  |
| Gain to the held sample at 1 kHz (dB) | channel | dropped | -0.5 to 0.5 | 0.005 | 0.01 | 0.006 | 0.004 |
| Gain to the held sample at 1 kHz (dB) | tempco | restored | -0.5 to 0.5 | 0.003 | 0.044 | -0.052 | 0.015 |
| Rejection of 15 kHz folded to 5 kHz (dB) | channel | dropped | at least 13 | 20.12 |  |  |  |
| Model -3 dB frequency against the transistors (%) | model | dropped | at most 3 | 0.108 | 0.012 | 0.079 | 0.313 |
| Output offset sigma, 30 samples at tt (mV) | offset | dropped | at most 10 | 2.841 | | | |
| THD of 30 samples at tt (dB) | thd | dropped | at most -50 each | worst -41.48, median -51.53, 18 of 30 met | | | |

Every row of the specification that has a bench is met at every corner, with the coefficient dropped and restored, and so is the supply current with the full-swing input (17.98 uA). The cutoff holds its window at 1.71, 1.8 and 1.89 V at every corner, within 0.1 % of its 1.8 V value. Its margin is 0.37 % at each end with the coefficient dropped and 1.0 % restored, because the kit's R C spread (1.71 to 1) is nearly as wide as the window (1.67 to 1). The noise has 5.3 uV of margin at tt and 3.9 uV at ss_hot. The THD stretch row is met at tt (-60.89 dB against -60 dB), and the noise stretch row is not (54.69 uV against 40 uV). The noise of the clocked channel is an estimate from .noise with the switch held on.

The project's thd_mismatch row holds every one of 30 mismatch samples to the THD limit, and it is out of reach. P-to-N copy mismatch of the class-AB stages puts second harmonic on the output. In this sign-off run 18 of the 30 CI samples on the extracted conveyors meet -50 dB at full swing (worst -41.48 dB, median -51.53 dB), and the model gives 52.6 % of parts, with a 95 % interval of 43.0 to 68.5 % from a bootstrap over the 30 block samples that set its spreads (model, `make yield` on 7360106, whose circuits are those of 4a26031). A change of a device's model reorders the kit's random draws, so the 30 seeds then give other samples: the lvt input pairs took the row from 13 to 18 of 30, while 180 samples on the schematic give 107 met before and 102 after (`doc/notes/supply_ends.md`). 99 % of the model's parts meet -50 dB up to 0.136 Vpp. `make trade`'s bounds on the circuits of 4a26031 (schematic) take one block's mismatch out at a time. The second biquad conveyor carries 0.412 % of the 0.422 % HD2 rms on these draws, and without mismatch it meets 30 of 30 on these seeds, but no buildable point does (the nearest, on earlier circuits, 26 of 30, widens the cutoff span past the window), and the rest of the channel alone gives 0.093 % against the 0.08 % that 30 of 30 needs with 90 % confidence (`doc/notes/trade.md`). The row carries its attempts as out_of_reach in `signoff/kowsef.toml` and stays printed as unmet in `signoff/pending`, with the noise stretch row and the crossings where the cutoff leaves its window.

Both drawn conveyors pass DRC, LVS and their tracking row, `ccii` in `signoff run signoff/ccii.toml` (72,934 um2) and `ccii_vi` in `signoff run signoff/ccii_vi.toml` (57,079 um2), each SIGNOFF PASS on 4a26031.

Every conveyor device that must be saturated is checked at the four corners, at Y = 0.3, 0.9 and 1.5 V and at two bias currents by `make headroom` (schematic, on 4a26031). At iref = 0.5 uA all of them are saturated except the PMOS X cascode at Y = 1.5 V and 1.71 V, where vdd - Y leaves 0.21 V for two devices that need 0.236 V at 70 C. At a tenth of the current the X devices and the ZN mirrors miss by up to 60 mV, because the diode replicas of the X cascode bias lose voltage with the current, and the fold sink XMB2 by up to 9 mV. Both are in `signoff/pending`, and `doc/notes/headroom.md` gives the margins.

## Use

The project needs the machine's `signoff` command (the sign-off tool; see `signoff help`), ngspice, Magic, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, matplotlib and pytest (`.ci/run` installs the three Python packages). `make picture` also needs a Python with the klayout module (`PYTHON_EXE`).

    make            # draw the conveyors, then every main bench at typical, each figure printed met or not
    make test       # pytest, then signoff run on every configuration in signoff/
    make build      # draw both conveyors into build/layout/
    make crossings  # each block's shortest bench at the crossings of the specification's ranges
    make overdrive  # recovery and supply peak after a 2 Vpp burst at the four corners
    make picture    # redraw doc/ccii_layout.png from the drawn conveyor
    make split      # thd on the 30 seeds at tt with mismatch in one device group at a time, on the schematic
    make spread     # copy errors and thd on the same seeds, schematic beside extracted conveyor
    make headroom   # saturation margins of both conveyor cells (two bias currents) and the driver follower, four corners
    make handover   # output steps across the input pairs' hand-over, driver follower and V-I conveyor, 30 seeds at tt
    make trade      # design points and one mismatch-free bound a block against thd_mismatch, noise, supply, margin and cutoff
    make yield      # mismatch samples of the model at tt over input amplitude, the share at -50 dB with a bootstrap interval
    make spectrum   # 0.5 s record of held samples on the model at tt, with THD, SFDR and SNDR
    make dynamic-range  # SNDR against input amplitude on the model at tt, -80 to 0 dB of 1 Vpp
    make temperature    # the tempco bench at typical over 0 to 70 C, printed as a table
    make plots      # redraw the curves in doc/plots/ from the last sign-off run, the temperature run and the records
    make block BENCH=ccii_track CORNER=ss_hot    # one block testbench from benches/blocks/

`make` leaves out the mismatch samples and fails only when a bench gives no figure. `signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Model

`model/kowsef.sv` is a real-number SystemVerilog model of the channel, run in Icarus with a fixed step. Each conveyor is its X impedance (RX + s LX), the X node capacitance whose current reaches each Z pin, a PMOS and an NMOS half of its X stage under the class-AB law, its ZP and ZN current gains, its Z output impedances and its tracking range, and the V-I conveyor's X current through R0 is the filter's input. The follower is its gain, offset, swing and output resistance, the passives are their values at the corner, and the sampler is the switch and 2 pF. The `model` bench extracts these from block runs at each corner on the same netlists, the extracted conveyor included, and compares the model's -3 dB frequency with the transistors' `ac` deck. A mismatch sample draws the copy gains of each half at the two Z outputs in the signal path, the driver follower's step across its hand-over and the V-I conveyor's two steps across its own, from block runs on the 30 fixed seeds. `make yield` runs such samples over the input amplitude and gives the share at -50 dB with a bootstrap interval over those block samples. The model carries the long records (`make spectrum`, `make dynamic-range`). `doc/notes/model.md` describes it, and `doc/datasheet.md` gives the channel's characteristics and curves.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | The blocks as SPICE subcircuits on the kit's devices |
| `benches/` | ngspice testbenches, the ADC input model (`sampler.spice`) and the measurement script (`measure.py`) |
| `benches/blocks/` | Block-level testbenches used while designing each cell |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `layout/` | The Magic scripts that draw the two conveyors, and the script that renders a picture |
| `model/` | The real-number model, its testbench, the parameter extraction and the long records |
| `tests/` | pytest cases for the measurement, scaling and noise scripts, and the planted faults in `tests/cases/` |
| `doc/` | The design review table and design notes |
