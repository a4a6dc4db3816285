# amp2's swing: a staircase of x2, short of the architecture's 1.3 Vpp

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

## One leg, in the amp bench
amp2's step-direction part of e2 (0.27-0.32 mV above) is a near-constant offset that the gain fit's
slope does not see, so the amp bench runs the prelude (30 cycles, not used) and one up leg (60
cycles): 95 openloop cycles a corner instead of 155. The one-leg curve against the two-leg mean
(schematic, the same codes, scratch script around amp::staircase2 outside signoff, five runs
sharing the cores):

| corner, code | amp2_gain_db | amp2_swing_vpp | swing from, to (V) | output CM (V) |
|---|---|---|---|---|
| tt, 16 | 49.74 (two legs 49.49) | 1.26 (1.27) | -0.65, +0.61 | 0.610 |
| ss_cold, 25 | 48.18 | 1.17 | -0.60, +0.57 | 0.536 |
| ff_hot, 9 | 48.36 | 1.36 | -0.69, +0.67 | 0.689 |
| sf_hot, 17 | 45.51 (two legs 45.63) | 1.05 (1.05) | -0.54, +0.51 | 0.546 |
| fs_cold, 20 | 48.69 | 1.15 | -0.59, +0.56 | 0.533 |

## Failure
The row amp2_swing (at least 1.3 Vpp at every corner: the architecture's 1.3 Vpp at tt, which is
also x2's ideal long-run peak, and the swing budget of C2, x2's peak at most 1.23 Vpp with 5 % to
spare) is met only at ff_hot. Against x2's peaks over the mod run's 288 cycles in CI on 23a8601
(0.91-0.98 Vpp) amp2's swing has 15-40 % to spare; against the ideal long-run peak of 1.3 Vpp it is
short at four corners, most at sf_hot.

## Attempts
At sf_hot, code 17, the schematic's amp2 netlist changed in a scratch copy, the same script (five
runs sharing the cores, outside signoff):

| attempt | amp2_gain_db | amp2_swing_vpp | swing from, to (V) |
|---|---|---|---|
| as built (input PMOS 8u/2u, XRC 170 um, XRG 92 um) | 45.51 | 1.05 | -0.54, +0.51 |
| 1. input PMOS 16u/2u (lower inversion, less drop at the window's top) | 46.59 | 1.01 | -0.54, +0.47 |
| 1. input PMOS 32u/2u | 48.00 | 0.82 | -0.40, +0.42 |
| 2. input PMOS 32u/2u with the level-shift capacitors 16 x 16 um (the gate's share kept) | 48.09 | 0.90 | -0.48, +0.42 |
| 3. bias resistors XRC 130 um, XRG 60 um (amp1's third attempt) | 39.35 | 1.16 | -0.58, +0.58 |
| 3. the same with the input PMOS 16u/2u | 40.72 | 1.13 | -0.57, +0.56 |

A wider input PMOS raises the gain at the centre and the 6 dB points move inward: the swing is not
set by the PMOS's drop alone. The resistors buy about 0.1 V for 6 dB of gain, as in amp1, and stop
near 1.15 Vpp. None reaches 1.3 Vpp at sf_hot; the circuit is unchanged.

## State
In the amp bench at every corner (amp2_gain_db, amp2_swing_vpp, amp2_swing_over_x2_budget) and
the row amp2_swing; the row stays pending where unmet.
