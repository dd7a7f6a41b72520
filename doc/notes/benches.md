# Benches: failures met

## Resistor noise missing from .noise
The kit's res_xhigh_po body is a behavioural resistor, and ngspice gives it no thermal noise. Only its two heads (about 220 Ohm) are noisy, so a 530 kOhm resistor read 1.9 nV/rtHz instead of 94 nV/rtHz. The first `noise` deck added 4kT/R by hand for a fixed list (R0, Rq and both legs of the vref divider). It missed R2 once R2 became res_xhigh_po, and it never counted the degeneration resistors XRB1 and XRB2 under each conveyor's folding mirror.

The `noise` bench is now a command, `benches/noise.py`. It elaborates the netlist that signoff gives it and finds every res_xhigh_po instance in the channel (17 at present). The deck gets a unit AC current across each body and a replica of each, and `measure.py` adds 4kT/R times the squared transimpedance to vout, integrated from 10 Hz to 5 kHz, to the .noise total. The deck runs on copies whose res_xhigh_po lengths carry the body's temperature coefficient, as the `tempco` bench does, so that the resistances and transimpedances are those of silicon at the corner. The res_high_po resistors (R1, the follower's compensation resistors and the bias replicas) are left to .noise, which counts them.

Figures from `signoff sim signoff/kowsef.toml noise` at each corner, on the schematic. The first deck was run on the same circuits at the two corners of the noise row.

| Corner | .noise alone (uV) | res_xhigh_po bodies (uV) | Output noise (uV) | First deck (uV) |
|---|---|---|---|---|
| tt | 46.63 | 13.71 | 48.60 | 47.64 |
| ss_cold | 45.18 | 13.69 | 47.21 | |
| ss_hot | 45.59 | 13.78 | 47.63 | 48.47 |
| ff_cold | 46.12 | 13.04 | 47.93 | |

The bodies that the first deck missed add 10.1 uV in quadrature at tt (R2 5.7 uV, the six degeneration resistors 8.4 uV together), which raises the output noise by 1.1 uV. The coefficient works the other way at 70 C. R0, R2 and Rq are 11 % lower in silicon, and the transistor noise that they turn into voltage falls with them, so at ss_hot the new figure is 0.8 uV below the first deck's. Every corner meets the specification's 60 uV, and none meets the 40 uV stretch.

## Loop gain of a biquad conveyor
Breaking a biquad conveyor's x-to-xs join leaves the outer filter loop closed around the open conveyor, so the return ratio rises from below one with a leading phase up to the filter's corner, passes near -180 degrees where the two loops meet, and only then follows the conveyor's own loop. Phase unwrapped from 10 Hz was meaningless there. `measure.py` now judges every fall of |T| through one with the phase taken in (-360, 0], and the rise below the corner belongs to the filter loop, whose shape the lp_f3db and lp_q rows judge.

## Block benches on a stand-in bias
The first conveyor benches used ideal diode-connected stand-ins for the bias lines. The block loop then showed 75 degrees at ss_cold where the channel showed 50 degrees for the same conveyor, so the conveyor and bias benches now use `circuits/bias.spice`. Every follower block bench but `follower_handover` still runs on stand-ins, so none of them can see a change in the bias block, and `make crossings` runs the channel's `loop` bench beside them.

## Noise integrated to 4.47 kHz
The `noise` deck swept `dec 20 10 5k`, and ngspice's decade grid has no point on 5 kHz, so the sweep stopped at 4.47 kHz. The printed figure took ngspice's own integral, `onoise_total`, over that sweep and left the last tenth of the band out. The resistor bodies were not affected, because their AC sweeps end on 5 kHz. The deck now sweeps to 5.1 kHz and saves the output density, and `measure.py` integrates it from 10 Hz to exactly 5 kHz, with the density at each band edge interpolated on log frequency. A pytest case checks a flat density between grid points.

Figures from `signoff sim signoff/kowsef.toml noise --corner tt,ss_hot` on the extracted conveyor, coefficient restored:

| Corner | .noise to 4.47 kHz (uV) | .noise to 5 kHz (uV) | Output noise before (uV) | Output noise now (uV) |
|---|---|---|---|---|
| tt | 55.03 | 56.43 | 56.69 | 58.05 |
| ss_hot | | 54.47 | 55.14 | 56.17 |

Both corners still meet the specification's 60 uV, with 1.9 uV of margin at tt. The run also writes `density.txt`, the total output density with every res_xhigh_po body added, which the model's long records take as the shape of their injected noise.

## CI failed on a clean machine
`tests/test_plots.py` runs `doc/plots.py`, which imports matplotlib, while `.ci/run` installed only numpy and pytest. The runs on this machine passed because an earlier `make plots` had installed the package by hand, and a clean clone in a fresh virtual environment stopped in pytest before `signoff run` started. `.ci/run` now installs numpy, pytest and matplotlib, and it is run once in a fresh clone inside a fresh virtual environment with an empty HOME before a submission.

## Split runs that read another group's samples
The first `make split` wrote each group's runs under a relative folder, which signoff resolved inside the group's copy of the tree, so the script found no samples where it looked and stopped. The run folder is now an absolute path. The first check of the wrappers also failed: with every switch on they gave other samples than the plain netlist, because under the sign-off tool's ngbehavior=hsa a wrapped device does not take the random draw that the plain netlist gives it. Each device still takes the same draw in every wrapped run, so the groups are compared with the all-wrapped row, and the plain row is printed beside it as another draw of the same statistics (conveyor note).

## Fault patches that no longer applied
After C1 and C2 were re-centred to plates of 96.84 um, the sign-off run on commit 13c1848 ended SIGNOFF FAIL, because the c2_doubled patch still named the 96.76 um plates and its hunk did not apply. The rq_material patch carried the same plates only as context and still applied. Both patches now carry the present plates, and each was checked with `git apply --check` and in `signoff run signoff/kowsef.toml --only faults`, where both faults were caught. A patch of the biquad must follow every re-centring of the capacitors. The re-centring for the lvt input pairs (plates of 97.47 um) hit the same trap in the sign-off run on commit 4a26031, and the c2_doubled patch was moved to the new plates.

## Model bench's block sweeps on a busy machine
The model bench's conveyor deck swept Y with `.dc` in 5 mV steps, and on the extracted cell ngspice ran gmin stepping at every point. On a machine with other work it took 21 to 26 minutes and passed the bench's time-out at ff_cold, so `.ci/run` failed. Both block decks of the model bench now step their input in a staircase transient as the track bench does (model note).

## Out-of-reach records written as sentences
The first out_of_reach list of thd_mismatch gave each attempt as a sentence. The sign-off tool reads each entry as the path of a record and reported that no such file exists, so the row stood as an error beside its pending line. The list now names the notes that hold the attempts, and a scratch configuration with the same form gave the row as unmet and recorded as out of reach.

## CI beside another CI
Two `.ci/run`s started at once on one machine, and one of them failed after a second, because the other held apt's lock while it installed make and rsync. A busy CI machine can run an unattended upgrade or another job's apt the same way. `.ci/run` now takes its own lock around apt and lets apt wait up to 600 s for the package manager's lock, and pytest keeps its temporary folders in the clone's build folder, so two runs do not share them. The next pair of runs passed side by side in 1186 and 1173 s. The longest single runs in them were the loop bench at 266 to 284 s and the model bench at 244 to 258 s a corner, with both CIs running (load near 16 on 8 cores), under a sixth of the 30 minute time-out.

## Seeds outside the sign-off tool
A deck copied out of a run folder and run in plain ngspice draws other mismatch samples from the same seed, unless it loads the tool's start-up settings (`ngbehavior=hsa`). A sample that is looked at again by hand is therefore rerun through `signoff sim ... --samples N`, as the trade note's sample 13 was.

## Channel transient stopped on the old schematic
While the supply-end fault was studied on scratch copies of the schematic, the `tempco` bench's channel transient at ff_cold stopped with "Timestep too small" on the circuits of 41cd528 with every conveyor as a schematic. CI runs the conveyors extracted, where the same bench ran at every corner. The cause was not run down. On the present circuits `signoff sim signoff/kowsef.toml tempco --schematic --corner tt,ss_cold,ss_hot,ff_cold` (commit 5843ab9) runs at all four corners and all three supplies.
