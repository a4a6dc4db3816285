# Trim: the code held the supply current, not the amplifiers' tails

## Failure
The production trim brings the VDDA current to its typical value, and the code switched only the
two tail arrays. About 38 % of the VDDA current (bias core, both replica inverters and replica
branches, the preamplifier) did not follow the code, so at a corner whose bias core runs high or
low the tails carried the whole correction. Design runs at nominal mismatch (schematic, trim at
1.2 V and 27 C, each tail read from its devices), against the tails at tt and code 16:

| corner | code | amp1 tail | amp2 tail |
|---|---|---|---|
| ss_cold | 25 | +11.7 % | +2.1 % |
| ff_hot | 9 | -12.8 % | -5.0 % |
| sf_hot | 17 | +1.4 % | -3.0 % |
| fs_cold | 15 | -2.3 % | +2.3 % |

## Causes
- The bias core's current follows its rppd resistor's corner: -12.6 % at ss_cold (res wcs) and
  +14.1 % at ff_hot (res bcs) at the tester's 1.2 V and 27 C, and within 0.4 % at sf_hot and fs_cold.
  Every current that the code did not reach moved by as much, so the tails were over-corrected by
  about 0.6 times that.
- amp2's tail units are 1u fingers while its replica NMOS MB had 2u fingers: the narrow-width shift
  moved amp2's tail against MB by -11 % at ss_cold and +9 % at ff_hot (amp1's tail and MB share
  the 2u finger and moved by -2.5 % and +0.5 %).

## Fix
- amp2's MB is 4u/2u in four 1u fingers, the tail unit's finger. amp2's tail per unit against MB
  then moves by -1.5 % (ss_cold) and -1.2 % (ff_hot) from tt. Alone, this left the tails at +8.5 /
  +10.1 % (ss_cold, code 24) and -8.8 / -10.1 % (ff_hot, code 10).
- The bias core's three outputs are binary arrays on the same code: each a base of 12 units and
  1, 2, 4, 8, 16 units of 0.3u/6u, the core mirror MP3/MP4 14 such units, so IB = 2 I (12 + code)/28
  and 0.53 uA at code 16 (tt). The code now scales every current that the bias core feeds: the
  replica inverters, the replica branches and the preamplifier with the bias, the tails with the
  bias and their own array. The replica branches could not get arrays of their own: a copy of the
  tail array at 1/27 of its current needs units below the kit's smallest device. With the bias
  scaled by an ideal current source in place of the array (a design run), the tails came to -0.8 /
  -0.1 % at ss_cold and -2.2 / -3.7 % at ff_hot.
- The trim bench reads both tail currents in each window from the devices between vt and VSS of
  each amplifier, found in the netlist that the run simulates (schematic or extraction), and prints
  tail1_err_pct, tail2_err_pct and tail_err_pct against their values at tt and code 16. The
  project's row tail_trim holds the worse of the two within 10 % at every corner and mismatch sample.

## Runs after the fix (schematic, nominal mismatch, typical tails 6.347 and 3.197 uA)
| corner | code | VDDA | amp1 tail | amp2 tail |
|---|---|---|---|---|
| tt | 16 | 15.385 uA | 0 | 0 |
| ss_cold | 19 | +2.2 % | +6.1 % | +6.6 % |
| ff_hot | 14 | +2.2 % | -0.7 % | -2.6 % |
| sf_hot | 16 | +0.3 % | -0.4 % | -0.7 % |
| fs_cold | 16 | +0.6 % | +1.6 % | +0.9 % |

One code step now moves the VDDA current by 5.3-5.7 % (the tail array and the bias array together),
against 1.6-2.9 % before, so the trim's error is up to half of that and the tails' up to about 3.5 %;
trim_step (at most 8 %) holds. At ss_cold the code lies between 18 (VDDA -2.6 %) and 19 (+2.2 %).
`signoff sim signoff/isldsm.toml trim --corner ss_cold --samples 4` (amp1 extracted): code 18 in all
four samples, VDDA within 2.6 %, steps 4.8-5.4 %, amp2's tail -4.2, +8.8, +3.8, +1.8 %. The bias
core's outputs are 0.529 uA at tt (tb_bias), 3.8 % above the old 0.51 uA (0.3u fingers against 1u),
so the typical VDDA current is 15.38 uA; tb_bias_startup at sf_hot settles in 3.87 us (3.64 before).

## Failures on the way
- The first reading of amp1's tail under signoff gave -0.1 to -0.3 uA: the extraction writes some
  tail fingers with VSS as drain, and the model reports each device's current with its own choice
  of drain, so a sign by the netlist's orientation cancelled half the fingers. Each device now
  counts by its magnitude; a tail device only conducts from vt to VSS.
- The trims at tt and ss_cold of the new circuit stopped once with 'Timestep too small' under
  trapezoidal outside signoff and ran under gear (notes, whole-chip transients).

## Not landed: the start-up ramp and a trim stopped in CI (2026-12-25)
The CI run on a clean clone of cdffbe3 (this fix, the merged extraction of amp1, 1 ns bench clock
edges) stopped with 'Timestep too small' under signoff's one attempt in the start-up ramp at tt
(gear, 11.328 us), ss_cold (15.253 us) and ff_hot (4.309 us), and in the amp bench's trim at
ss_cold (5.876 us; gear ran that deck alone). The ramp decks had run at every corner on the bias
core before this change. The fix stays on branch c10-bias-array until the ramp runs: what the bias
core's select switches and code inverters do while VDDA ramps, with their gates tied to the
ramping supply, is the first thing to look at. main keeps the bias core and amp2 as they were.
