# Cutoff window

The specification's cutoff window (3.75 to 6.25 kHz) spans 1.67 to 1. The kit moves res_xhigh_po by +-15 % and cap_mim_m3_1 by +-11.5 % between its corners, so R C spans 1.71 to 1, and a filter whose Q stays fixed can't pass at both the slow and the fast corner. The -3 dB point also moves with Q, by about 1.4 % for each 1 % of Q near 0.707, so a Q that rises with R C would open the window.

## Attempt 1: the plan's centred passives
R = 446 kOhm, Rq = 315 kOhm and C = 75 pF centre the pole at 4.76 kHz. With ideal stand-in conveyors the `ac` bench gave 3.71 kHz at ss_cold and 6.32 kHz at ff_cold, as the RC span predicts. With the transistor conveyors (`signoff run`, schematic) it gave 4.63 kHz at tt, 3.62 kHz at ss_cold, 3.57 kHz at ss_hot and 6.18 kHz at ff_cold, with Q of 0.665 to 0.686. Every current into x is copied to Z, including that of the conveyor's 4 pF of compensation capacitance on x, so each integrator leads by about w R Cx and Q falls by about 4 %.
