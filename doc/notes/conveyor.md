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
