# Benches: failures met

## Resistor noise missing from .noise
The kit's res_xhigh_po body is a behavioural resistor, and ngspice gives it no thermal noise; only its two heads (about 220 Ohm) are noisy. A 530 kOhm resistor read 1.9 nV/rtHz instead of 94 nV/rtHz. The `noise` bench now injects a unit AC current across R0, R1, R2, Rq and both legs of the vref divider in turn, and `measure.py noise` adds 4kT/R times the squared transimpedance to vout, integrated from 10 Hz to 5 kHz, to the .noise total. Replicas of each resistor at the same corner give R. The follower's res_high_po compensation resistors and the bias block's replica resistors are left out, because their noise reaches vout only above the band or through a cascode gate.

## Loop gain of a biquad conveyor
Breaking a biquad conveyor's x-to-xs join leaves the outer filter loop closed around the open conveyor, so the return ratio rises from below one with a leading phase up to the filter's corner, passes near -180 degrees where the two loops meet, and only then follows the conveyor's own loop. Phase unwrapped from 10 Hz was meaningless there. `measure.py` now judges every fall of |T| through one with the phase taken in (-360, 0], and the rise below the corner belongs to the filter loop, whose shape the lp_f3db and lp_q rows judge.

## Block benches on a stand-in bias
The first conveyor benches used ideal diode-connected stand-ins for the bias lines. The block loop then showed 75 degrees at ss_cold where the channel showed 50 degrees for the same conveyor, so every block bench now uses `circuits/bias.spice`.
