# Headroom of the conveyor cells

Every conveyor device that must be saturated is checked by its own operating point, at the four corners, at Y = 0.3, 0.9 and 1.5 V, and at two bias currents: iref = 0.5 uA with R0 at 446 kOhm, and iref = 0.05 uA with R0 ten times longer, as the 500 Hz mode will run. The margin of a device is vds - max(vdsat, 4 kT/q), because the BSIM vdsat reads low in weak inversion.

`make headroom` runs `ccii_headroom` and `ccii_vi_headroom` from `benches/blocks/blocks.toml` on the schematic, with the bias block. `benches/blocks/headroom.py` types out both decks from the cells' netlists, so a new device is checked without editing a deck. Each deck prints the lowest margin of the conveyor and of the bias block at each point and names the device, and the X quiescent current at Y = vdd/2.

## What is left out

- The gate clamp detectors and followers (XMLP, XMLPS, XMLPF, XMLN, XMLNS, XMLNF) sit in triode or off until overdrive.
- The start-up diode XNST1 of the bias block is reverse-biased once running.
- The input-pair tails XMNT and XMPT leave saturation at the hand-over by design. Each pair counts only where its tail carries 90 % of its own current at Y = vdd/2, where both pairs conduct.
- The X devices, the copies, the ZN mirrors, their cascodes and the floating source count while they carry at least half of their quiescent current. At the ends of the swing the receding half of the class-AB stage carries a few per cent of the output.

R0 in these decks is res_high_po. A res_xhigh_po string of 4.46 MOhm put the DC solver on its false solution near -2.5 kV at ff_cold, with a current of 0.43 mA reported in the X cascode.

## Changes

| Block | Before | After | Reason |
|---|---|---|---|
| Class-AB bias (XMRA2, XMRAC, XMRAS) | XMRA2 lvt W=2 L=2 over the cascode XMRAC and the unit sink XMRAS | XMRA2 lvt W=55 L=0.5 straight onto XMRAS, XMRAC removed | abp sat at 21 mV at ss_cold, so XMRAS had 20 mV and carried 82 of 245 nA |
| Floating source (XMAP, XMFP) | lvt W=1 L=2 | lvt W=20 L=0.5 | Weak inversion lowers XMAP's Vsg, which sets abp, by about 0.15 V |
| X cascode bias (XRCP, XMCP, XRCN, XMCN) | a copy of the X cascode on 0.21 and 0.23 V of res_xhigh_po | XMCP pfet W=0.42 L=4 and XMCN nfet W=0.42 L=2.5 diodes at one unit | The resistor drop falls by ten at a tenth of the current |
| cn and cp replicas (XRN1, XRP1, XNG1, XPG1) | a cascode copy on 1.26 and 1.28 MOhm of res_high_po | XNG1 nfet W=0.5 L=20 and XPG1 pfet W=0.42 L=12 diodes | Same, in the bias block |
| Fold degeneration (XRB1, XRB2) | 250 kOhm of res_xhigh_po (L=34) | 120 kOhm of res_high_po (L=120) | The res_xhigh_po body has a false DC solution, and a lower drop leaves XMB2 and XMBC2 their Vds |
| Fold mirror (XMB1, XMB2) | W=6 L=14 | W=20 L=14 | A lower vdsat over the smaller drop, and more area for flicker noise |
| Fold cascodes (XMBC1a to XMBC2b) | W=1 L=1 | W=1 L=2.5 | A higher Vgs puts fbo lower, which gives XMBC2 its Vds at ss_hot |
| Junction clamps (XMKR1, XMKR2) | two off pfets on sbr and sbo | removed | They bounded the res_xhigh_po false solution, which res_high_po does not have |

The X quiescent current is re-centred by XMRA2's width to 177 nA at tt (175 nA before). At ss_cold it was 75 nA with the crushed sink and is now 137 nA.

## Margins

Lowest margin in mV, on the schematic. Before is the circuits of commit 9a017cb with the present decks, after is commit 92e4ac1, both from `make headroom`.

Before

| Condition | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ccii, Y = 0.3 V, iref 0.5 uA | -148 | -314 | -207 | -67 |
| ccii, Y = 0.9 V, iref 0.5 uA | -148 | -314 | -207 | -67 |
| ccii, Y = 1.5 V, iref 0.5 uA | -148 | -314 | -207 | -67 |
| ccii, Y = 0.3 V, iref 0.05 uA | -586 | -496 | -512 | -634 |
| ccii, Y = 0.9 V, iref 0.05 uA | -73 | -67 | -91 | -79 |
| ccii, Y = 1.5 V, iref 0.05 uA | -101 | -91 | -116 | -92 |
| ccii_vi, Y = 0.3 V, iref 0.5 uA | -148 | -314 | -207 | -67 |
| ccii_vi, Y = 0.9 V, iref 0.5 uA | -148 | -314 | -207 | -67 |
| ccii_vi, Y = 1.5 V, iref 0.5 uA | -148 | -314 | -207 | -67 |
| ccii_vi, Y = 0.3 V, iref 0.05 uA | -153 | -94 | -117 | -234 |
| ccii_vi, Y = 0.9 V, iref 0.05 uA | -72 | -67 | -91 | -76 |
| ccii_vi, Y = 1.5 V, iref 0.05 uA | -101 | -91 | -116 | -92 |
| bias block, iref 0.5 uA | 203 | 142 | 167 | 172 |
| bias block, iref 0.05 uA | -72 | -60 | -83 | -67 |
| X quiescent current (nA), iref 0.5 uA | 175 | 75 | 158 | 197 |
| X quiescent current (nA), iref 0.05 uA | 20 | 18 | 19 | 21 |

At the full current XMRAC was the lowest device everywhere. At a tenth, the ZN mirror inputs XMMPI and XMMNI collapsed behind their cascodes, and the bias block's unit sink XNR1 was 60 to 83 mV short.

After

| Condition | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ccii, Y = 0.3 V, iref 0.5 uA | 19 | 19 | 0 | 4 |
| ccii, Y = 0.9 V, iref 0.5 uA | 57 | 63 | 24 | 48 |
| ccii, Y = 1.5 V, iref 0.5 uA | 20 | -9 | -72 | 9 |
| ccii, Y = 0.3 V, iref 0.05 uA | -39 | -33 | -35 | -60 |
| ccii, Y = 0.9 V, iref 0.05 uA | -4 | 0 | -2 | -4 |
| ccii, Y = 1.5 V, iref 0.05 uA | -39 | -40 | -27 | -54 |
| ccii_vi, Y = 0.3 V, iref 0.5 uA | 19 | 19 | 28 | 4 |
| ccii_vi, Y = 0.9 V, iref 0.5 uA | 57 | 63 | 24 | 48 |
| ccii_vi, Y = 1.5 V, iref 0.5 uA | 31 | -9 | -72 | 10 |
| ccii_vi, Y = 0.3 V, iref 0.05 uA | -13 | -12 | -7 | -19 |
| ccii_vi, Y = 0.9 V, iref 0.05 uA | -4 | 0 | -2 | -4 |
| ccii_vi, Y = 1.5 V, iref 0.05 uA | -39 | -40 | -27 | -54 |
| bias block, iref 0.5 uA | 113 | 112 | 132 | 99 |
| bias block, iref 0.05 uA | 6 | 8 | 9 | 5 |
| X quiescent current (nA), iref 0.5 uA | 177 | 137 | 169 | 193 |
| X quiescent current (nA), iref 0.05 uA | 23 | 19 | 22 | 25 |

At the full current every listed device is saturated at every corner and level except the PMOS X cascode XMXPC at Y = 1.5 V and 1.71 V. The lowest of the rest are the low-voltage ZN mirror cascode XMMNIC (0.1 mV at ss_hot, Y = 0.3 V), XMB2 and XMBC2a. The bias block holds at both currents.

## With the lvt input pairs

The conveyors' PMOS input pairs became pfet_01v8_lvt with both tails below one unit, and XMRA2 and XMRB2 were resized to keep the X quiescent current (supply-end note). Both pairs now conduct at vdd/2, so the PMOS pair's current joins XMB1 and XMB2 there. `make headroom` on commit 4a26031, lowest margin in mV, on the schematic:

| Condition | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ccii, Y = 0.3 V, iref 0.5 uA | 19 | 22 | 9 | 4 |
| ccii, Y = 0.9 V, iref 0.5 uA | 36 | 35 | 32 | 32 |
| ccii, Y = 1.5 V, iref 0.5 uA | 20 | -9 | -72 | 10 |
| ccii, Y = 0.3 V, iref 0.05 uA | -40 | -34 | -29 | -60 |
| ccii, Y = 0.9 V, iref 0.05 uA | -9 | -7 | -8 | -9 |
| ccii, Y = 1.5 V, iref 0.05 uA | -39 | -40 | -27 | -54 |
| ccii_vi, Y = 0.3 V, iref 0.5 uA | 19 | 22 | 29 | 4 |
| ccii_vi, Y = 0.9 V, iref 0.5 uA | 36 | 35 | 32 | 32 |
| ccii_vi, Y = 1.5 V, iref 0.5 uA | 31 | -9 | -72 | 10 |
| ccii_vi, Y = 0.3 V, iref 0.05 uA | -13 | -12 | -10 | -19 |
| ccii_vi, Y = 0.9 V, iref 0.05 uA | -9 | -7 | -8 | -9 |
| ccii_vi, Y = 1.5 V, iref 0.05 uA | -39 | -40 | -27 | -54 |
| bias block, iref 0.5 uA | 113 | 112 | 132 | 99 |
| bias block, iref 0.05 uA | 6 | 8 | 9 | 5 |
| X quiescent current (nA), iref 0.5 uA | 177 | 136 | 171 | 192 |
| X quiescent current (nA), iref 0.05 uA | 24 | 19 | 23 | 26 |

At the full current the picture is that of the refit. XMB2 is now the lowest device at Y = 0.9 V, with 32 to 36 mV. At a tenth of the current XMB2 misses by 7 to 9 mV at Y = 0.9 V, against 0 to 4 mV before, because it carries the PMOS pair's current there too.

## What is out of reach

- **The PMOS X stack at Y = 1.5 V and 1.71 V.** The X device and its cascode share vdd - Y = 0.21 V. Two saturated devices need 8 kT/q, which is 0.188 V at 0 C and 0.236 V at 70 C, so at ss_hot no bias can saturate both. We give the X device its margin (46 mV at ss_hot, 30 mV at ss_cold) and let the cascode take the shortfall, because the X device's Vds sets the copy error. The cascode then runs at 1.6 kT/q (ss_hot) and 3.6 kT/q (ss_cold), where a weak-inversion device still passes its current with a few millivolts more Vsg. The tracking row holds there (extracted cell).
- **The X devices and ZN mirrors at a tenth of the current.** The diode replicas run in strong inversion at one unit, because the X cascodes they copy carry up to five units at peak in a far wider device. Their voltage over the X device falls from about 0.17 V at 0.5 uA to about 0.06 V at 0.05 uA, while 4 kT/q does not fall, so the X devices and the PMOS mirror miss by up to 60 mV at Y = 0.3 and 1.5 V. A replica whose voltage holds at both currents needs both devices in weak inversion, which takes an X cascode about 50 times wider. The 500 Hz mode will switch the replicas with the mode pin, the alternative that the plan gives.
- **XMB2 at a tenth of the current**, 7 to 9 mV short at Y = 0.9 V. Its Vds is cn less the fold cascode's Vgs, and the fold cascode's gate voltage falls less than cn at a tenth. A gate of its own for the fold cascodes would close it.

## Followers

The followers take cn and cp from the same bias block, so `follower_headroom` checks the driver follower with its sampler held in track, at vdd/2 and 0.5 V either side, at the four corners. Left out are the tail switch (XMP14 to XMP16 and the diode XMN16) and both tails, which hand over by design, the gate clamps XMN13 and XMP13, and the lower halves XMN14 and XMN15 of the two sinks that are drawn as two devices in series, whose upper halves are checked on their own Vds. The input devices count while they carry a quarter of the PMOS tail's current, and the class-AB output and its floating source while they carry half their quiescent current. The lowest margin is 76 mV (ff_cold, XMN7 at vdd/2 + 0.5 V), from `signoff sim benches/blocks/blocks.toml follower_headroom --corner tt,ss_cold,ss_hot,ff_cold` on the circuits of 81b60e8 (schematic). The followers run at the full current only.

## Effect on the channel

With the extracted cells at the four corners (`signoff sim signoff/kowsef.toml ac loop thd noise idd`, commit 92e4ac1) every locked row is still met. The lowest conveyor margin fell from 63.4 to 59.6 deg (ff_cold, first biquad conveyor at mid swing). Noise is 55.2 uV at tt and 55.0 uV at ss_hot, against 54.6 and 53.0 uV before. The supply current at rest is 15.2 uA and under signal 17.7 uA at tt.

## Failures met on the way

- **Start-up operating point.** An nfet diode of W=0.42 L=20 for cn left the transient's first operating point singular at ss_cold and ss_hot (`bias_start`, zero supply), because at zero bias nothing but that diode's channel touches cn. W=0.5 L=20 starts at every corner. We did not find why the narrower device fails.
- **Noise from the fold.** With XRB1 and XRB2 of res_high_po at 60 kOhm the channel's noise rose from 54.7 to 59.1 uV at tt on the schematic, because the degeneration that divides XMB's noise fell from about 4.5 to 1.8. At 250 kOhm with a lower cn the mirror XMB1 and XMB2 went into triode (34 mV across them), and the fold cascodes' flicker noise then reached the output unattenuated, 62.2 uV. 120 kOhm with XMB at W=20 gives 55.3 uV at tt.
- **Layout.** Magic's length accounting of a snaked res_high_po differs from res_xhigh_po's, so LVS first read L=114.63 for L=120 (and 194.61 for 200). The drawing script now corrects each material by its own measured constants. XMRA2 drawn as one 55 um device broke the latch-up rule LU.3 (P-diffusion more than 15 um from a tap) and is now five units in a row of its own.
