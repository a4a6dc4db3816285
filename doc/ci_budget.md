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

The last complete sign-off run is CI's run on a clean clone with an empty HOME on 2026-12-24
(commit efb367e, 8 cores, 73.9 minutes in all; the bench runs of `signoff run
signoff/isldsm.toml` span 69.4 minutes from the first start to the last end). It ended SIGNOFF FAIL: two runs stopped in ngspice (below), so their
cycles are counted only up to the stop, and the mod run at ff_hot printed no count.

| bench | runs | chip cycles | openloop cycles | longest run, minutes | minutes = N |
|---|---|---|---|---|---|
| amp | 5 | 314 | 970 | 25.1 | 40 |
| trim | 20 | 1240 | 0 | 7.7 | 15 |
| noise | 1 | 62 | 33 | 8.2 | 15 |
| mod | 5 | 1652 (4 runs) | 0 | 38.8 | 65 |
| startup | 5 | 615 | 0 | 13.9 | 25 |
| bias_startup | 5 | 0 | 0 | 0.1 | 10 |
| total | 41 | 3883 | 1003 | | |

A mod run is 62 cycles of trim, 293 of the tone and about 50 of the held grid (403 at tt); an amp
run is its trim (54-70 cycles) and 194 openloop cycles of staircases, residue and loop gains; a
start-up run is two power-ups of 61 cycles. One whole-chip cycle took 5.18 s at tt on one thread
with the machine otherwise idle (cycle_cost_s, printed by .ci/run after the sign-off), and about 5.7
s a cycle in the mod runs under CI's load. The rest of .ci/run (the netlists, the drawn amp1's DRC,
LVS and extraction, the amp1 configuration, the cycle cost and `make test`) took the other 4.5
minutes.

In that run the mod run at ff_hot stopped with 'Timestep too small' after 289 cycles and again
in its rerun, and the start-up deck at fs_cold stopped after 26 cycles (notes, whole-chip
transients). The next run (commit bc74c40, trtol 1 on those two) was stopped after 52 minutes,
once the start-up deck at ff_hot and the mod run at ff_hot had stopped too; its mod runs took
about 41 minutes for the 293 cycles of the tone, against about 28 with trtol 7.

## Why the wall time is more than the work over 8 cores

signoff starts the runs in the order of the locked rows. The amp bench (5 runs of about 25
minutes) and the trim bench (20 runs of 5-8 minutes) take the 8 slots first, so the mod runs, the
longest, start only 30 minutes in, when the trims end, and end at 65-69 minutes; the start-up,
noise and bias_startup runs fill the slots beside them. The work itself is about 490
core-minutes (amp 122, trim 124, noise 8, mod 178 at four full runs plus the stopped one, start-up
60), so even a perfect packing would take about 62 minutes on 8 cores. Under that load a cycle
costs about 10 % more than alone, because the runs share the cache (kit notes).

Half of the chip cycles are trim searches: every bench that holds a code finds it with the
production trim at 1.2 V and 27 C in its own run (amp 5, mod 5, noise 1, trim 20 searches of about
62 cycles), since benches share no results.

## Budget for the next issue

The issue's aim of 50 minutes for today's benches is not met: it needs the work cut from about
490 to about 300 core-minutes, or the cycle made cheaper by about 40 %. The measured lever is the
clock generator (2.46 against 4.30 s a cycle at tt with a redrawn one, notes on the clock
generator's simulation cost), which was not kept because its runs stopped at ss_cold.

The next issue adds, at today's cost per cycle (about 5.7 s a chip cycle and 5.9 s an openloop
cycle under CI's load, from the mod and amp runs above):

| addition | runs | chip cycles | openloop cycles | core-minutes (about) |
|---|---|---|---|---|
| agree: trim, then DC at +FS/4 and -FS/4, 32 + 256 cycles each | 5 | 5 x 638 = 3190 | 0 | 300 |
| model bench: trim, gain tables, swings, residue, noise, comparator | 5 | 5 x 62 = 310 | about 5 x 350 | 200 |
| a fault that moves a model figure, rerun at every corner on a short row | 5 | under 100 | under 500 | 60 |
| logic bench, reset test, the flow (no corners) | 3 | 0 | 0 | 15 |
| total | 18 | about 3600 | about 2250 | about 575 |

That would bring the sign-off work to about 1070 core-minutes, over 130 minutes on 8 cores, so the
next issue must cut before it adds. CI within 75 minutes leaves about 65 minutes for the sign-off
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
