# amp1's swing: short of x1's peak with 5 % to spare at three corners (C2, R5)

## Failure
The swing budget (the design review, C2; chip::swing_budget) asks amp1's 6 dB-loss swing to hold
x1's peak with at least 5 % to spare at every corner: x1's peak in the mod run at most 1.19 Vpp
(row x1_peak) against amp1's swing of at least 1.25 Vpp (row amp1_swing_margin). In CI on a clean
clone of 23a8601 (extracted amp1) x1's peak against amp1's swing was 0.915 (tt), 0.959 (ss_cold),
0.852 (ff_hot), 1.061 (sf_hot, past the swing) and 0.949 (fs_cold); amp1's swing was about 1.27,
1.13, 1.36, 1.05 and 1.19 Vpp. ss_cold, sf_hot and fs_cold are short of 1.25 Vpp.

## Analysis (schematic, amp bench's staircase, held codes tt 16, ss_cold 25, ff_hot 9, sf_hot 17,
## fs_cold 20; scratch scripts around amp::staircase outside signoff, one thread a run)
| corner | amp1_gain_db | amp1_swing_vpp |
|---|---|---|
| tt | 50.47 | 1.27 |
| ss_cold | 49.83 | 1.13 |
| ff_hot | 49.54 | 1.35 |
| sf_hot | 46.47 | 1.05 |
| fs_cold | 49.84 | 1.17 |

At sf_hot the 6 dB points of each output lie at about 0.27 V and 0.80 V. The low end is the NMOS
stack (input NMOS and its cascode above the tail array); the high end is about 0.2 V below the
PMOS source node vs, where the input PMOS (16u/2u, inversion coefficient about 1.7) leaves
saturation. The output common mode at sf_hot already sits near the middle of that window: the
design review's premise that it "sits low" is contradicted at sf_hot, so centring it gains little.

## Attempts (schematic, same scripts)
1. Raise the output common mode: the CMFB reference moved from vbp to vpg. sf_hot 46.88 dB,
   0.63 Vpp; half way between the two, 0.90 Vpp. The window's top end is the nearer one.
2. Lower the output common mode by an ideal offset delta on the CMFB reference: delta = 0.05 V,
   sf_hot 0.86 and ss_cold 0.94 Vpp; 0.1 V, sf_hot 0.67, ss_cold 0.74, tt 0.92; 0.15 V, sf_hot
   0.46. Either way the swing shrinks: the common mode is already central.
3. Widen the window by lowering the PMOS source drop and the cascode bias (rhigh resistors XRC
   and XRG, 170 and 92 um now): 140/70 um, sf_hot 41.93 dB, 1.13 Vpp; 130/60 um, tt 43.97/1.37,
   ss_cold 42.66/1.20, ff_hot 43.60/1.47, sf_hot 40.28/1.15, fs_cold 43.24/1.23; 120/50 um, sf_hot
   38.62 dB, 1.15 Vpp. About +0.1 V of swing for 6 dB of gain, and the swing stops growing at
   1.15 Vpp at sf_hot while the gain falls toward the specification's 38 dB and below the
   architecture's 44.

## State
Open. No change of the common mode or of the two bias resistors reaches 1.25 Vpp at sf_hot. A
wider input PMOS, tried on amp2 (the same topology; notes, amp2's swing), narrowed the swing: it
raises the gain at the centre more than at the window's ends. What is left is the topology (a
stack without the NMOS cascode at the output, or a gain stage that does not set the swing), a
change of amp1's schematic, layout and extraction together. The row amp1_swing_margin stays pending with these three
attempts as its records; the circuit is unchanged.
