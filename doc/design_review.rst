Design review
=============

The channel plan went through two reviews before any circuit was drawn. Each
review saw only the specification and the plan, and each finding was worked out
from them without simulation. A third review read the first cut of the whole
channel as netlists, operating points and waveforms, and added two runs: the
shape and gain benches with the kit's res_xhigh_po temperature coefficient
restored, and the thd bench on further mismatch seeds. Every finding now has a
test or a run that would show it again. Findings R1 to R9 come from the first
review, with its own severity, S1 to S3 from the second, rated here from their
failing cases, F1 to F5 from the review of the first cut, F6 and F7 from the model and its records,
and F8 to F12 from the review of the drawn conveyor and the model. The structural change that
followed F9 (the V-I conveyor drives the filter from its X port) was reviewed from the
specification and its plan note alone, and its findings are G1 to G4. A review of
that change, with its CI repeated in a clean clone and the thd bench on further
seeds, gave H1 to H5 and closed F10. The V-I conveyor's own cell without Z outputs,
which followed H4, was reviewed from the specification and its notes, and its
findings are I1 and I2. Operating points of both conveyor cells with the bias
block at the four corners and five Y levels, with two CIs at once in clean clones,
gave J1 to J5 and two minor findings, J6 and J7.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Z-copy current noise was missing from the noise budget. At I_Q = 0.2 uA a
       branch and R = 669 kOhm the three Z paths alone gave about 46 uV at vout,
       and the total 50 to 57 uV against the 60 uV limit.
     - Serious
     - I_Q near 0.1 uA, R = 446 kOhm, C = 75 pF, long X and Z devices. The Z
       copies have their own 22 uV budget line.
     - Noise row at tt and ss_hot (``noise`` bench). The kit's res_xhigh_po
       body makes no noise in ngspice's .noise, so the bench adds each
       resistor's 4kT/R through its transimpedance to vout.
   * - R2
     - X devices not cascoded while their copies are. At 1 Vpp the X devices'
       Vds swings by 1 V, the current gain falls to 0.93 to 0.97, the cutoff
       drops 5 to 14 % and HD3 reaches -45 dB.
     - Serious
     - The X devices are cascoded by the same gates as their ZP and ZN copies.
     - lp_f3db and thd rows at every corner. The ``track`` bench prints the ZP
       and ZN current-gain errors over the Y sweep.
   * - R3
     - PMOS-to-NMOS copy mismatch puts the even part of the class-AB currents
       on Z. At 2.2 % copy mismatch HD2 is about -47 dB for the two full-swing
       conveyors, and the thd row runs without mismatch.
     - Serious
     - Long X and Z devices with area for small copy mismatch. See S1 for the
       row that now gates it.
     - Project row thd_mismatch (S1), which runs the ``thd`` bench on the 30
       fixed-seed samples at tt and records every sample.
   * - R4
     - The offset budget left out the 1/Q gain of the first biquad conveyor.
       With 3 mV a Z output the biquad alone gave 5.5 mV.
     - Serious
     - Budget redone with the first conveyor weighted by 1.41, input pairs of at
       least 45 um^2 a device.
     - Offset row, 30 fixed-seed samples at tt (``offset`` bench).
   * - R5
     - The centred design misses lp_f3db by 1.1 % at ss and ff, and a Z-output
       resistance of 100 R would move the gain by 1.4 % and Q by 2 %.
     - Minor
     - Z-output resistance above 1000 R. See S3 for the cutoff window.
     - lp_f3db and lp_q rows at every corner.
   * - R6
     - At 1.71 V and Y = 1.5 V the cascoded PMOS X stack has 0.21 V to source
       about 1 uA.
     - Minor
     - Design range 0.3 to 1.5 V at both slow corners, wide X devices.
     - Tracking row at every corner (``track`` bench).
   * - R7
     - Scaling C1 or C2 alone moves Q as sqrt(C1/C2), so the tuning claim held
       only for C1 and C2 scaled together.
     - Minor
     - The plan now scales C1 and C2 together.
     - The planted fault c2_doubled (``tests/cases/biquad_c2_doubled.patch``)
       doubles C2 alone, which lowers Q by the square root of two, and the
       lp_q row catches it at every corner.
   * - R8
     - THD shares were added as RSS, but harmonics of one cause add in
       amplitude (-60, -58 and -62 dB sum to -50.3 dB).
     - Minor
     - Block targets of -64, -60 and -66 dB, summed in amplitude to -53 dB.
     - Thd row at every corner.
   * - R9
     - Overdrive or power-up can drive an X gate to its rail, so a copy sinks
       on the order of 100 uA and recovers slowly.
     - Minor
     - Class-AB gate swing is limited in the conveyor and the follower.
     - Channel and idd benches start from a supply ramp. ``make overdrive``
       records the recovery and the supply peak after a 2 Vpp burst at every
       corner (the overdrive note in ``doc/notes``).
   * - S1
     - The Z-copy matching allowed by the offset budget (1.1 % sigma) gives
       about -50 dB of HD2 at one sigma from the two full-swing conveyors, so
       many parts would miss the thd limit while the unmatched thd row passes.
     - Serious
     - The fixed-seed mismatch THD run is a binding row of the project's
       configuration. It fails (worst -38.8 dB, 25 of 30 samples above -50 dB),
       because headroom keeps the X devices and copies in weak inversion, and
       it stands in the pending list.
     - Project row thd_mismatch: the ``thd`` bench on 30 fixed-seed samples at
       tt, every sample at most -50 dB.
   * - S2
     - The loop bench ran only at mid-supply, where each class-AB X stage has
       its least gain. At full swing the X devices' gm rises several times and
       the margin can fall by 20 degrees unseen.
     - Serious
     - The ``loop`` bench runs every loop at vin = vdd/2 and vdd/2 +- 0.5 V at
       every corner and reports each margin.
     - conveyor_pm and follower_pm rows.
   * - S3
     - The plan judged the cutoff out of reach from the RC span alone, but the
       -3 dB point also moves with Q. If Q rises by about 2 % at the high-RC
       corner and falls at the low one, both ends pass.
     - Minor
     - R1 is res_high_po, which the kit spreads less than the res_xhigh_po of
       Rq, so Q rises with R C. R2 is res_xhigh_po beside R0 since F1. Rq and
       C were re-centred on the drawn conveyor. The runs are in the cutoff
       note in ``doc/notes``.
     - lp_f3db and lp_q rows at every corner on the extracted conveyor, met
       with 0.1 % of margin at ss_hot and ff_cold.
   * - F1
     - ngspice drops the res_xhigh_po body's temperature coefficient, so R0
       and Rq were flat with temperature while R1 and R2 of res_high_po were
       not. Restored, the first cut gave Q = 0.809 at ss_cold, a cutoff of
       3.42 kHz at ss_hot and 6.44 kHz at ff_cold, and a channel gain of
       -0.81 dB at ss_cold.
     - Serious
     - The ``tempco`` bench scales every res_xhigh_po length in the channel,
       the extracted conveyors included, by the kit's polynomial at the
       corner and reruns ``ac`` and ``channel``. R2 is now res_xhigh_po
       beside R0, so the gain is a ratio of one material. R1 stays
       res_high_po, which keeps the plain cutoff in its window, and Rq and C
       were re-centred.
     - Project rows lp_f3db_silicon, lp_q_silicon and channel_gain_silicon at
       every corner, and pytest cases on the scaling (known factor, sign,
       missing and unreadable lengths).
   * - F2
     - The fixed-seed thd_mismatch run fails, worst -38.8 dB and 25 of 30
       samples above -50 dB, with second harmonic dominant. The X devices and
       their copies carried 0.1 uA against a 1.13 uA peak, in weak
       inversion.
     - Serious
     - Four attempts on sizes alone, recorded in the conveyor note: X
       devices, copies and mirrors grew to 50/2.5 (PMOS) and 50/5 (NMOS) with
       8/8 and 8/16 mirrors, and the quiescent current rose to 0.18 uA. The
       worst sample improved to -40.2 dB on the schematic (-38.3 dB
       extracted). The row is still missed, because a third of the copy
       mismatch would need about ten times the area, which the cutoff
       window, the noise row and crossover distortion rule out. It stands in
       the pending list with its best figures.
     - Project row thd_mismatch on 30 fixed-seed samples at tt.
       The run prints every sample, and the README gives the worst and the
       median.
   * - F3
     - The degeneration resistors XRB1 and XRB2 under each folding mirror are
       res_xhigh_po and silent in .noise, and the ``noise`` bench added only a
       fixed list of resistors.
     - Minor
     - The ``noise`` bench is a command that finds every res_xhigh_po in the
       netlist that it is given (17 in the channel) and adds each body's
       4kT/R through its transimpedance to vout, on copies with the
       coefficient restored. They add 10.1 uV in quadrature at tt, 1.1 uV to
       the total.
     - Noise row at tt and ss_hot, and pytest cases on the netlist reading.
   * - F4
     - The bias block's cn and cp replica drops and the conveyor's X cascode
       drops are res_xhigh_po, which falls by about 11 % at 70 C in silicon.
       With the coefficient restored the unit sink and source were 21 and
       22 mV short of vdsat + 4kT/q at ss, 70 C, low R and C.
     - Minor
     - The bias replicas are res_high_po, whose drop follows the sinks'
       saturation voltage in temperature. The worst margin at the crossings
       is now 23.6 mV.
     - ``make crossings`` with the coefficient restored (the crossings note
       in ``doc/notes``), bias_compliance at every crossing.
   * - F5
     - The crossing list missed fast, hot, 1.71 V with low R and C, where the
       restored res_xhigh_po is lowest: gain +1.47 dB and Q 0.625 in the
       first cut.
     - Minor
     - The crossing is in ``make crossings``, with the other three that the
       specification's ranges allow. The follower's Miller capacitors grew
       to 1.45 pF for its margin at ss, 70 C, low R and C. The cutoff misses
       at three crossings and Q at one, because the passives' spread and
       the conveyors' process dependence add up there, and those misses are
       listed in the pending list.
     - ``make crossings``, outside CI, recorded in the crossings note in
       ``doc/notes``.
   * - F6
     - The model planned as X resistance, current gains, Z output resistance
       and tracking limits, with the compensation capacitors' current on
       Z, gave Q = 0.594 against 0.733 at tt and a cutoff 7.6 % below the
       transistors', above the 3 % of the model's agreement row, because X
       lags Y by about 2 us and that lag was left out.
     - Serious
     - Each conveyor's X port is RX + s LX in the model, with LX taken from
       the conveyor deck at the corner. The error is 0.57 to 0.73 % (model
       note in ``doc/notes``).
     - ``model`` bench at every corner, model_agreement row, and
       ``tests/test_model.py``.
   * - F7
     - The noise deck's decade sweep stopped at 4.47 kHz, so the printed
       noise left out the top of the 10 Hz to 5 kHz band: 56.69 uV at tt
       where the band gives 58.05 uV.
     - Minor
     - The sweep runs to 5.1 kHz and the density is integrated to 5 kHz
       exactly, with the edges interpolated.
     - Noise row at tt and ss_hot, and a pytest case on the band edges.
   * - F8
     - CI failed on a clean machine. ``tests/test_plots.py`` runs
       ``doc/plots.py``, which imports matplotlib, and ``.ci/run`` installed
       only numpy and pytest, so pytest stopped with one failure and
       ``signoff run`` never started.
     - Serious
     - ``.ci/run`` installs numpy, pytest and matplotlib, and is run once in
       a clean clone inside a fresh virtual environment with an empty HOME
       before a submission.
     - ``.ci/run`` itself, in that clean clone.
   * - F9
     - About one part in five met the THD limit at full swing. On the
       extracted conveyor thd_mismatch gave 6 of 30 samples at or below
       -50 dB (worst -38.3 dB, median -44.5 dB), and four attempts on sizes
       alone did not close it.
     - Serious
     - ``make split`` put the X devices with their copies first, then the
       ZN mirrors, with the V-I and second biquad conveyors carrying about
       equal shares and the driver follower third. Four structures were
       studied (attempts 5 to 8 in the conveyor note). The V-I conveyor now
       drives na from its X port through R0, so its copy error leaves the
       signal path. On the schematic the row went from 10 to 19 of 30
       samples (median -48.5 to -52.2 dB), but on the extracted channel it
       stays at 6 of 30 (worst -39.4 dB, median -46.4 dB). It stands in
       the pending list with its figures.
     - Project row thd_mismatch on 30 fixed-seed samples at tt, and
       ``make split`` rerun on the final design (conveyor note).
   * - F10
     - The extracted cell's CI samples gave a median of -44.5 dB against
       -48.3 dB on the schematic, and no run showed whether the drawn units
       or the draws made the difference.
     - Minor
     - Closed as sampling spread. ``make spread`` showed that the drawn
       cell's copy errors spread no wider than the schematic's (ZN P-to-N
       sigma 1.84 % against 2.06 %). On the final design the thd bench on
       the 30 CI seeds and on the 30 samples of ``--seed 1`` gave, pooled,
       a median of -49.93 dB and 29 of 60 met on the extracted conveyors,
       and -49.91 dB and 30 of 60 on the schematic. The medians differ by
       0.02 dB (bootstrap 95 % interval -2.0 to +1.9 dB), so the earlier
       6 dB gap was two draws of 30 samples.
     - ``signoff sim signoff/kowsef.toml thd --corner tt --samples 30``
       with and without ``--seed 1`` and ``--schematic``, on commit
       13c1848 (layout note).
   * - F11
     - The model is linear, so its long records show clipping only and it
       says nothing about the mismatch row.
     - Minor
     - Each model conveyor carries a PMOS and an NMOS half under the
       class-AB law, with the copy gains of each Z output drawn per sample
       from the copy bench's spread over the 30 seeds, and the driver's
       step across its hand-over drawn from the follower deck's. Its
       upper quartile is within 0.9 dB of 60 extracted samples.
     - ``make yield`` (1000 model samples at tt) and the model note.
   * - F12
     - The conveyor is drawn at about a tenth density, 73,133 um^2 in a 130
       by 554 um strip.
     - Minor
     - None yet. The structure chosen for F9 keeps the conveyor cell as
       drawn, so the cell was not redrawn. A floor plan nearer square with
       the routing over the devices comes with the next redraw.
     - Not covered yet. It stands in the pending list.
   * - G1
     - The plan quoted the cutoff at tt only. The kit's R C extremes meet at
       ss and ff, and a one-material R C spread of 1.705 is wider than the
       window's 1.667.
     - Serious
     - R1 stays res_high_po, which spreads less than res_xhigh_po, so Q
       rises with R C and the -3 dB point stays in its window (cutoff note).
       Rq and C1 = C2 were re-centred on the extracted conveyor.
     - lp_f3db, lp_q and the coefficient-restored rows at every corner on
       the extracted conveyor, and ``make crossings``.
   * - G2
     - The plan's own figure, -39.7 dB in the worst of 30 samples, misses
       the THD limit by 10 dB.
     - Serious
     - Stated plainly in the plan and the conveyor note. The next steps are
       the second conveyor's copy-and-mirror path and the driver follower.
     - Project row thd_mismatch, in the pending list.
   * - G3
     - R0 now runs from X to na and carries about three quarters of na's
       damping conductance, so the grounded-element claim holds only with
       R0 counted in the V-I converter.
     - Minor
     - No circuit change. The V-I converter holds R0, as the
       specification's block list places it, and every element of the
       biquad returns to vcm or vss. The README and the structure note say
       so.
     - Not a figure. The README's block table and the structure note.
   * - G4
     - The plan said that R0 carries no standing current. At DC na sits at
       minus the first conveyor's X offset, and any difference of the LNA's
       common mode from vcm flows in R0.
     - Minor
     - The note was reworded. The output shift is (R2/R0) times that
       difference, as before the change.
     - Offset row (``offset`` bench, 30 samples).
   * - H1
     - The driver follower's tail switch devices (W=2 L=1) split the PMOS
       tail between the fold nodes and mismatched by several percent, so
       the NMOS pair had its own offset and the hand-over near 1.1 V put an
       output step inside the 0.4 to 1.4 V swing, sigma 3.82 mV against
       1.46 mV of offset at vdd/2.
     - Serious
     - The three devices are W=16 L=8 and equal. The step's sigma is
       1.21 mV, near the 1.12 mV that the input pairs leave, and every
       follower margin and THD figure is met at the four corners.
     - ``make handover`` (before and after in the follower note), the
       follower_pm and thd rows.
   * - H2
     - thd_mismatch can't close by static means inside the noise and
       supply limits. About half of all parts meet -50 dB at full swing.
     - Serious
     - Mapped and recorded as out of reach. ``make trade`` ran seven
       points of the second conveyor on the schematic. The nearest
       (copies and mirrors four times the area, quiescent current
       doubled) met 27 of 30 but widened the cutoff span past the window
       and gave -48.0 dB of nominal THD at ss_cold. That conveyor with no
       mismatch at all gave 28 of 30 on 9f6a971 (J3 reruns it). The model gives 51 % of 1000
       samples and the extracted channel 29 of 60.
     - Project row thd_mismatch with its out_of_reach records, in the
       pending list. ``make trade`` and ``make yield`` (trade and model
       notes), and the datasheet's yield.
   * - H3
     - CI failed on a busy machine. The model bench's conveyor deck swept Y
       with ``.dc``, which ran gmin stepping at every point and took 21 to
       26 minutes on the extracted cell under load.
     - Serious
     - Both block decks of the model bench step their input in a
       staircase transient. The conveyor deck takes 8 to 12 s where it took
       245 to 268 s, and the figures are unchanged.
     - The model bench in ``signoff run``, and two ``.ci/run`` at once in
       clean clones (README).
   * - H4
     - The supply current averaged 19.33 uA at tt with the 1 Vpp, 1 kHz
       input, 0.67 uA under the limit, while the idd row measured 15.82 uA
       at rest. About 1.44 uA at rest fed Z outputs that return to vcm.
     - Minor
     - The thd bench prints the supply current under signal, held to
       20 uA at tt by a project row. The V-I conveyor is its own cell
       without Z outputs, which takes 1.72 uA off the figure under signal
       (17.58 uA). The biquad's cells stay dual-output.
     - Project row supply_current_signal, ``signoff/ccii_vi.toml`` (supply
       note).
   * - H5
     - Review row R7 still said that the doubled-C2 fault was not planted,
       and the follower's block benches used their own sampler switch of
       W=2 where the channel's has W=1.
     - Minor
     - R7 names the planted fault. Every follower block bench includes
       ``benches/sampler.spice``.
     - Not a figure. R7 above and the follower block benches.
   * - I1
     - The model's V-I converter took its X port from the block run of
       ``ccii``, whose Z copies load the X loop. The converter's own cell
       gave an LX 10 to 13 % lower (0.819 against 0.912 H at tt).
     - Minor
     - The model bench runs ``benches/model/converter.spice`` on
       ``ccii_vi``, and the converter takes its RX, LX and tracking range
       from it. The agreement is 0.031 to 0.247 % over the corners.
     - ``model`` bench at every corner, model_agreement row, and the
       converter's tests in ``tests/test_model.py``.
   * - I2
     - The crossings ran no bench of the new cell, so ``make crossings``
       gave no tracking figure for ``ccii_vi``.
     - Minor
     - ``benches/crossings.toml`` has ``ccii_vi_track`` with its tracking
       row. It gave 0.039 to 0.216 mV at the four crossings.
     - ``make crossings``, outside CI (crossings note).
   * - J1
     - The class-AB bias stack of every conveyor was crushed at ss_cold and
       1.71 V. abp sat at 21 mV, the unit sink XMRAS had 20 mV and carried
       82 of its 245 nA, and the cascode XMRAC was in triode at all four
       corners, so the X quiescent current at ss_cold (75 nA) was set by a
       sink in triode.
     - Serious
     - XMRAC removed, XMRA2 lvt W=55 L=0.5 straight onto the unit sink, and
       XMAP and XMFP lvt W=20 L=0.5 in weak inversion. abp now clears the
       sink at every corner at both bias currents, and the X quiescent
       current is 137 nA at ss_cold and 177 nA at tt. The X cascode and
       bias replicas are narrow diodes instead of a current times a
       resistor. Both cells redrawn, DRC and LVS clean.
     - ``make headroom`` (margins before and after in the headroom note),
       ``signoff/ccii.toml`` and ``signoff/ccii_vi.toml``, and every
       locked row on the extracted cells. What stays short (the PMOS X
       stack at Y = 1.5 V and 1.71 V, the X devices at a tenth of the
       current) is in the pending list.
   * - J2
     - The V-I conveyor's input pairs hand over inside the 0.4 to 1.4 V
       swing (0.34 to 0.96 V at tt), and its X current now feeds the
       filter, so the step of its X-to-Y error reaches na with gain 1. The
       model left the step out.
     - Serious
     - The PMOS pair XMP1 and XMP2 is W=40 L=8 (320 um2), with the NMOS
       pair's threshold sigma. On the refitted bias the step's sigma is
       0.65 mV against 1.16 mV with the old pair (1.85 mV before the refit,
       when XRB1 and XRB2 gave most of it). The hand-over stays inside the
       swing. The model's converter carries two error steps per sample,
       fitted from the converter deck on the 30 seeds.
     - ``make handover`` (conveyor note), ``signoff/ccii_vi.toml``, the
       loop row, and ``make yield``.
   * - J3
     - The out-of-reach record of thd_mismatch was incomplete. The trade's
       bound for the second conveyor counted a sample on a false DC solution
       as a miss, ran on a tree with the crushed bias of J1 and the V-I
       conveyor's hand-over of J2, and never bounded the other blocks.
     - Serious
     - ``make trade`` reran on the final tree with a bound for each
       conveyor and the driver follower, and leaves a sample on a false DC
       solution out of its counts. The second conveyor carries 0.412 % of
       the 0.422 % HD2 rms, and without mismatch it meets 30 of 30 with
       1.5 dB to spare. No buildable point meets every row (the nearest,
       26 of 30, widens the cutoff span to 1.678), and the rest of the
       channel alone gives 0.093 % against the 0.08 % that 30 of 30 needs
       with 90 % confidence, so out_of_reach is kept with this analysis.
     - ``make trade`` (trade note), project row thd_mismatch and its
       pending text.
   * - J4
     - The model's yield interval (48 to 54 %) counted only its 1000 draws,
       while every sigma that it draws from comes from 30 block samples. The
       model also left out the nominal distortion floor and the V-I
       conveyor's step.
     - Serious
     - The interval resamples the 30 block samples and redraws the model's
       parts through a linear map of each harmonic on the draws, checked
       against the model's own runs. The transistors' nominal harmonics
       are added with their phase, and the V-I converter carries its two
       error steps per sample. The yield is 52.6 % (43.0 to 68.5 %), and
       99 % of parts meet -50 dB up to 0.136 Vpp.
     - ``make yield`` (model note, datasheet curve), ``tests/test_bootstrap.py``.
   * - J5
     - The false DC solution of the res_xhigh_po body (node sbo at 288 V,
       the supply absorbing 0.35 A) could not be told from a bad part in
       CI.
     - Serious
     - XRB1 and XRB2 are res_high_po, whose model has no such branch, and
       the junction clamps that bounded the node are gone. The thd and
       offset benches print each sample's supply current. The trade's
       sample 13 lands on the right operating point on every tree, and no
       one of 660 thd samples and 60 offset samples sat on a false
       solution. The pending row was removed.
     - Supply current beside every sampled figure (``thd`` and ``offset``
       benches), the false-solution check in ``benches/trade.py``.
   * - J6
     - The fold cascodes XMBC2a and XMBC2b sat in triode at ss_hot for Y at
       or above 0.9 V, and the X cascodes had 51 mV at Y = 1.5 V.
     - Minor
     - Fold cascodes at L=2.5 over the lower drop of XRB1 and XRB2, and
       XMB1 and XMB2 at W=20. The fold holds at the full current. The PMOS
       X stack at Y = 1.5 V and 1.71 V cannot hold two devices at 70 C,
       so the X device keeps its margin and the cascode takes the
       shortfall.
     - ``make headroom`` and the pending row headroom_x_stack.
   * - J7
     - The follower's start-up supply peak rose to 38.1 to 48.2 uA with
       its larger tail switch, and the datasheet did not give it.
     - Minor
     - The overdrive record prints the whole channel's peak at power-up,
       48.9 to 57.2 uA over the four corners, and the datasheet gives it.
     - ``make overdrive`` (overdrive note, datasheet).
   * - K1
     - Cutoff 6.335 kHz at ff_cold and 1.71 V, 3.711 kHz at ss_hot and
       1.89 V. PMOS pairs starved at vdd/2, so the X loop followed the supply.
     - Serious
     - lvt PMOS pairs, tails below a unit.
     - Supply rows of ``signoff/kowsef.toml``.
