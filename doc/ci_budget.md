# CI budget

What CI costs today, in simulated whole-chip clock cycles and minutes, and the budget that the next
issue's additions (the model bench, the agreement runs, a fault that moves a model figure, the
logic's bench and the flow) must fit into: CI within 75 minutes on 8 cores (aim 30; bound 120).

Cycles are counted by the benches themselves (tcl/spice.tcl counts every transient: "chip" is a
cycle of isldsm_core, "openloop" one of the two integrators with the bench's BIT) and summed by
tcl/ci_cycles.tcl, which .ci/run calls after `signoff run`. Minutes are each run's wall time in its
sign-off run folder (from the oldest to the newest file in it), under CI's load. Every bench
simulates the extracted amp1 and the other leaves from their schematics.

## Today's run

The last complete sign-off run is CI's run on a clean clone of commit ce69b5e with an empty HOME
on 2026-12-24 (8 cores, 67.7 minutes in all; the bench runs of `signoff run signoff/isldsm.toml`
span 63.7 minutes from the first start to the last end). It ended SIGNOFF OPEN: no ngspice run
stopped, every chip run in one attempt (trapezoidal, or gear where spice::gear_first names it;
notes, whole-chip transients).

| bench | runs | chip cycles | openloop cycles | longest run, minutes | all runs, core-minutes | minutes = N |
|---|---|---|---|---|---|---|
| amp | 5 | 314 | 970 | 24.1 | 118.3 | 50 |
| trim | 20 | 1256 | 0 | 6.6 | 103.6 | 25 |
| noise | 1 | 62 | 33 | 7.6 | 7.6 | 20 |
| mod | 5 | 2059 | 0 | 34.4 | 167.2 | 90 |
| startup | 5 | 610 | 0 | 14.3 | 65.3 | 40 |
| bias_startup | 5 | 0 | 0 | 0.1 | 0.3 | 10 |
| total | 41 | 4301 | 1003 | | 462.4 | |

A mod run is 62 cycles of trim, 293 of the tone and about 50 of the held grid (about 412); an amp
run is its trim (54-70 cycles) and 194 openloop cycles of staircases, residue and loop gains; a
start-up run is two power-ups of 61 cycles (since D6 two runs of one chip each, the same cycles). One whole-chip cycle took 3.51 s at tt on one thread
with the machine otherwise idle (cycle_cost_s, printed by .ci/run after the sign-off;
trapezoidal), against 5.18 s with gear in the run on commit efb367e. The minutes = N of each bench
are about twice its longest run here, and above the longest of the earlier runs (mod 38.8 minutes
on efb367e). The rest of .ci/run (the netlists, the drawn amp1's DRC, LVS and extraction, the amp1
configuration, the cycle cost and `make test`) took the other 4 minutes.

The run before it (commit 3f0e0c5, the same benches, a stopped run rerun inside the bench) ended
SIGNOFF FAIL after 61 minutes: three runs had stopped once and passed on their second attempt,
and signoff gave them no value, since their output reported the stop (notes, whole-chip
transients).

The run after it, on commit 23a8601 (the PH2 refresh, the tail replica, the start-up in two
runs: notes, whole-chip transients), simulated 4293 chip and 1003 openloop cycles (amp 318/970,
trim 1236, noise 70/33, mod 2059, start-up 610) and ended SIGNOFF OPEN with no stopped run, in
82.9 minutes: for about 45 of them the machine also ran one design helper's leaf benches, so its
minutes (mod's longest run 44.1, amp's 29.6, start-up's 12.5, the spec group 78.7) are not CI's
alone and are not the table above.

Since then the amp bench also measures amp2's swing (review C2): a staircase of x2, a prelude
and one leg, 95 openloop cycles a corner (about 10 minutes a run at sf_hot with five runs sharing
the cores, schematic, outside signoff), so an amp run is its trim and 289 openloop cycles; its
minutes = N went from 50 to 70. The two-leg staircase (155 cycles) gave the same swing within
0.01 Vpp at tt and sf_hot (notes, amp2's swing).

## Why the wall time is more than the work over 8 cores

signoff starts the runs in the order of the locked rows. The amp bench (5 runs of about 24
minutes) and the trim bench (20 runs of 5-7 minutes) take the 8 slots first, so the mod runs, the
longest, start only 25-29 minutes in, when the trims end, and end at 58-64 minutes; the start-up,
noise and bias_startup runs fill the slots beside them (run of commit ce69b5e). The work itself is
about 462 core-minutes (amp 118, trim 104, noise 8, mod 167, start-up 65), so even a perfect
packing would take about 58 minutes on 8 cores. Under that load a cycle costs more than alone
(about 4.8 s a mod cycle against 3.51 s at tt alone), because the runs share the cache (kit notes).

Half of the chip cycles are trim searches: every bench that holds a code finds it with the
production trim at 1.2 V and 27 C in its own run (amp 5, mod 5, noise 1, trim 20 searches of about
62 cycles), since benches share no results.

## Budget for the next issue

The issue's aim of 50 minutes for today's benches is not met: it needs the work cut from about
460 to about 300 core-minutes, or the cycle made cheaper by about 40 %. The measured lever is the
clock generator (2.46 against 4.30 s a cycle at tt with a redrawn one, notes on the clock
generator's simulation cost), which was not kept because its runs stopped at ss_cold.

The next issue adds, at the cost per cycle of the run on commit efb367e (about 5.7 s a chip cycle
and 5.9 s an openloop cycle under CI's load, gear; trapezoidal now costs about 15 % less under
load, from the mod runs above), so the figures below have that much margin:

| addition | runs | chip cycles | openloop cycles | core-minutes (about) |
|---|---|---|---|---|
| agree: trim, then DC at +FS/4 and -FS/4, 32 + 256 cycles each | 5 | 5 x 638 = 3190 | 0 | 300 |
| model bench: trim, gain tables, swings, residue, noise, comparator | 5 | 5 x 62 = 310 | about 5 x 350 | 200 |
| a fault that moves a model figure, rerun at every corner on a short row | 5 | under 100 | under 500 | 60 |
| logic bench, reset test, the flow (no corners) | 3 | 0 | 0 | 15 |
| total | 18 | about 3600 | about 2250 | about 575 |

That would bring the sign-off work to about 1040 core-minutes (462 today plus 575), over 130
minutes on 8 cores, so the next issue must cut before it adds. CI within 75 minutes leaves about 65 minutes for the sign-off
run, about 500 core-minutes at today's packing, for today's benches and the additions together:
250 each. The cuts that reach it:
- the cycle made cheaper where its cost is, the clock generator's devices (measured 43 % at tt),
  once the stops at its input edge are understood (notes, whole-chip transients);
- the agreement's two DC runs carried in the mod bench's run after the tone, on its trim (saves 5
  trims and 5 starts; the agree rows then come from the mod bench);
- the model bench's block runs shared with the amp bench's staircases, since both take the same
  gain tables, residue and swings (one bench printing the figures of both);
- the trim search's windows shortened where its settling test allows, since half of today's chip
  cycles are trims.

## Levers measured and not taken (2026-12-24, schematic, outside CI)

| lever | measured | why not taken |
|---|---|---|
| amp staircase (155 open-loop cycles, tt, code 16) with trapezoidal integration instead of gear and ngspice's default abstol, vntol and gmin | 606 s against 777 s (22 % less); amp1_gain_db 45.278 against 45.268, swing 1.21 Vpp both, e_step_part_mv 2.852 against 2.851; a 20 ns maximum step instead of 10 ns changes neither time nor figures | gear has run every open-loop deck in CI, trapezoidal has not; under signoff a stop fails its rows, so the saving (about 3 minutes an amp run) waits for a run of every corner's open-loop decks |
| amp staircase with 48 mV steps (legs of 20, 40, 40 cycles: 105 instead of 155) | amp1_gain_db 42.90 at tt against 45.27 with 32 mV steps, swing 1.26 against 1.21 Vpp | the level-shift memory makes the static curve depend on the step rate, so the figure changes with the bench, not with the amplifier |
| trim trials decided by their first 4-cycle window when it lies far from the target | after a code step the current relaxed by up to 3.8 % (ss_cold, code 24: 13.78, 14.13, 14.20, 14.24, 14.26 uA in successive windows), 1.2 % at ff_hot and tt | a safe threshold (about 8 %) spares one trial in five, about 13 % of a search |
| clock generator with two of its four long-L gap inverters a phase (the other two at L = 2.1-2.3 um) | 3.65 s a whole-chip cycle against 4.17-4.37 s (tt, same machine, back to back) | tb_clkgen's non-overlap at ff_hot falls to 2.92-2.96 ns (at least 3 ns by the architecture); a gap set by fewer stages needs the block redrawn, as in the notes on the clock generator |
