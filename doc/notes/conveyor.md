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
The thd row passes at every corner, but the project's thd_mismatch row (the `thd` bench on 30 fixed-seed samples at tt) gave -53.2 to -30.8 dB with the first conveyor, and -54.7 to -38.8 dB with the second, with 25 samples above -50 dB each time and HD2 dominant. In the worst first-conveyor sample the second harmonic entered at na, and the DC level of nb showed about 55 nA of Z offset current in the second biquad conveyor. Headroom at 1.71 V keeps the X devices and their copies in weak inversion, where a copy's current error is sigma(Vth) / (n kT/q), several percent for these devices, and the ZN path stacks a copy and a mirror. The class-AB stage's even current then reaches Z unbalanced. The specification's own review predicted -50 dB at one sigma from 1.1 % copy mismatch. Larger devices alone can't reach the 0.3 % that the row needs, and the row stays open.

## Output noise of 96 uV in the channel
The first conveyor gave 95.8 uV at tt and 96.2 uV at ss_hot in the `noise` bench, against 60 uV. Flicker noise dominated: the folding-stage bottom mirror (32 uV from each device of the first biquad conveyor, whose noise reaches vout with gain R/Rq), the X NMOS device and its ZP copy, the W=2 L=4 top sources and the input pairs. The mirror got W=6 L=14 with about 250 kOhm of source degeneration, the top sources became W=8 L=16 devices on a local diode, the NMOS X device and its copies went from W=20 L=2 to W=40 L=4 at the same W/L, and the NMOS input pair doubled to 90 um^2. The channel now gives 48.3 uV at tt and 48.4 uV at ss_hot, and the output offset sigma fell from 9.3 to 4.1 mV.

## Phase margin lost to the larger devices
At 0.1 uA and four times the gate area, the X stage's second pole fell and the block phase margin at tt dropped from 68 to 56 degrees. The compensation capacitors grew from 31 to 40 um square (6.5 pF on x), and the mirror gate was kept small. The lowest channel margin is 59.9 degrees at ss_hot. A version with less fold current starved the class-AB control and fell to 46 degrees, and was dropped.

## False DC solutions of hundreds of kilovolts
A resistor in series with each compensation capacitor would have added about 10 degrees, but the node between them has DC only through the resistor, and ngspice parked it at -8.5e14 V in the `track` sweep. The degenerated mirror's source nodes once solved at 5.2e5 V at ss_hot. The res_xhigh_po model turns negative far outside the supply, so such nodes need a bound. The series resistors were dropped, and a minimum, off pfet on each source node adds a junction to vdd.

## ZN gain error at a crossing
The first conveyor's `ccii_track` block bench at ff, 70 C, 1.71 V and low R (a crossing outside the locked corners) gave a ZN gain error of 0.65 % against the 0.5 % design target, with ZP at 0.48 %. The second conveyor has not been run there yet, and the crossing runs stand in the pending list.
