# amp2's swing: a staircase of x2 (first cut, not in CI yet)

## What is measured
amp::staircase2 (tcl/amp.tcl) sweeps x2 the way amp::staircase sweeps x1: chip::openloop with
first = ideal puts x1 on an ideal source about VCM (100 Ohm a side; int1 stays in the circuit as
the load of the bias core, the clock lines and the DAC, its outputs on nodes of their own), BIT is
held at 1, so that x2 moves by 0.8 x1 - 0.32 V a cycle: x1 = 0.44 V for the up leg, 0.36 V for
the down legs (legs of 30, 60, 60 cycles as amp1's). x1 changes 250 ns into a cycle, in PH2, while
int2's Cs2x is off x1. e2 = sp_p - sp_n of int2 and x2 are read at the end of each PH2; the same
static curve, gain fit and 6 dB-loss swing as amp1's (amp::static_curve, amp::gain_and_swing).

## First runs (schematic, held codes, one thread each, outside signoff; scratch script around
amp::staircase2, 155 openloop cycles, about 11 minutes a run with three runs sharing the cores)
| corner, code | amp2_gain_db | amp2_swing_vpp | swing from, to (V) | e2_step_part_mv | x2 reached (V) | output CM (V) |
|---|---|---|---|---|---|---|
| tt, 16 | 49.49 | 1.27 | -0.63, +0.64 | 0.274 | -0.85 to +0.86 | 0.610 |
| sf_hot, 17 | 45.63 | 1.05 | -0.52, +0.53 | 0.317 | -0.74 to +0.76 | 0.546 |

The steps are smaller than 32 mV where x2 is large (the legs end at +-0.86 V at tt, +-0.76 V at
sf_hot, not +-0.96), so the far ends of the curve are not covered; the 6 dB points lie inside.
Against x2's peaks in CI on commit 23a8601 (0.981 Vpp at tt, 0.914 at sf_hot) amp2's swing is
1.29 and 1.15 times the peak, above the architecture's 1.05. Against the architecture's 1.3 Vpp
at tt it is 0.03 V short.

## Not done
Not wired into amp::main, no row, not run at ss_cold, ff_hot, fs_cold, not run under signoff.
Its cost, 155 openloop cycles a corner, would make the amp bench's runs about 80 % longer (194
openloop cycles now) and CI longer: a shorter x2 staircase (fewer prelude cycles, one leg, since
e2's step-direction part is 0.27-0.32 mV) is to be measured against this one first.
