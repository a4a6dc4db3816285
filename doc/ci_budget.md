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

The last complete sign-off run is CI's run on a clean clone of commit d791a3c with an empty HOME
on 2026-12-25 (8 cores, 72.0 minutes in all; the bench runs of `signoff run signoff/isldsm.toml`
span 67.8 minutes from the first start to the last end; nothing else ran on the machine). It
ended SIGNOFF OPEN: no ngspice run stopped, every chip run in one attempt (trapezoidal, or gear
where spice::gear_first names it; notes, whole-chip transients).

| bench | runs | chip cycles | openloop cycles | longest run, minutes | all runs, core-minutes | minutes = N |
|---|---|---|---|---|---|---|
| amp | 5 | 318 | 1445 | 28.3 | 139.6 | 70 |
| trim | 20 | 1236 | 0 | 7.7 | 109.5 | 25 |
| noise | 1 | 70 | 33 | 9.6 | 9.6 | 20 |
| mod | 5 | 2059 | 0 | 37.0 | 174.1 | 90 |
| startup | 5 | 610 | 0 | 12.2 | 51.3 | 40 |
| bias_startup | 5 | 0 | 0 | 0.1 | 0.3 | 10 |
| total | 41 | 4293 | 1478 | | 484.4 | |

A mod run is 62 cycles of trim, 293 of the tone and about 50 of the held grid (about 412); an amp
run is its trim (54-70 cycles) and 289 openloop cycles: amp1's staircase (155), the residue, the
loop gains and amp2's staircase (95: a prelude and one leg; notes, amp2's swing), the two
staircases trapezoidal since this run (notes, the staircases with trapezoidal integration); a
start-up run is two power-ups of 61 cycles (two runs of one chip each, D6). One whole-chip cycle
took 3.98 s at tt on one thread after the sign-off (cycle_cost_s; 3.51 s on ce69b5e). The
minutes = N of each bench are about twice its longest run in this run or an earlier one. The
rest of .ci/run (the netlists, the drawn amp1's DRC, LVS and extraction, the amp1 configuration,
the cycle cost and `make test`) took the other 4 minutes.

The amp runs (0-28 minutes) and the trims (0-35) hold the slots first; the mod runs start 28
minutes in and end at 68, so the amp runs' length sets when the longest chain starts.

Earlier runs: on 4fd8776 76.2 minutes, the same cycles with the staircases on gear (amp 34.1
minutes at most, 510 core-minutes, the mod runs 32-72 minutes in); on ce69b5e 67.7 minutes
(4301 chip and 1003 openloop cycles, 462 core-minutes, before amp2's staircase); on 23a8601 82.9
minutes with one design helper's leaf benches sharing the machine for about 45 of them; on
3f0e0c5 SIGNOFF FAIL after 61 minutes (three runs stopped once and passed on their second
attempt, and signoff gave them no value, since their output reported the stop; notes,
whole-chip transients); on fa4b71c SIGNOFF FAIL after 13.5 minutes (a bench error in every chip
run; notes, a bench edit that stopped every chip run).

## The CI runs of the afternoon of 2026-12-25 (none complete)

Three CI runs on clean clones were stopped before their end, each after its first whole-chip stops
had shown that it could not pass (notes, whole-chip transients; notes, the trim's tail current):
on f738153 (the bias core on the trim code, the redrawn clock generator, 2 ns bench clock edges,
the merged extraction of amp1) two trims stopped and one found no operating point; on d370911 (the
old clock generator) two trims stopped with 2 ns edges; on cdffbe3 (1 ns edges again) the amp
bench's trim at ss_cold and the start-up ramp at tt, ss_cold and ff_hot stopped. main now keeps
the chip's decks as the run of d791a3c ran them, so the table above stays the last complete one.
What those runs measured of the parts that land:

- amp: 337 openloop cycles a run, against 289 (the seven residue steps in one transient, design
  review E2; +240 openloop cycles in CI, about 4 minutes a run under load); run of cdffbe3.
- logic (isldsm_ctrl in Icarus, 4,481 cycles checked) under a minute, and flow (the stock
  OpenROAD flow, two threads) 157 s, both once, no corners; run of cdffbe3. No modulator cycle.
- The merged extraction of amp1 (83 MOS against 143) took 3.37 against 3.89 s a whole-chip cycle
  at tt side by side, with the amp bench's figures within 0.02 dB (notes, the merged
  extraction); it is built by `make layout` but not yet the sign-off netlist, since it changes
  every chip deck and so draws the stops anew.
- The redrawn clock generator took 16-27 % less a cycle (notes on the clock generator's cost),
  but raised the stop rate (design review D9); it is not kept.

## Why the wall time is more than the work over 8 cores

signoff starts the runs in the order of the locked rows. The amp bench (5 runs of 25-28
minutes) and the trim bench (20 runs of 4-8 minutes) take the 8 slots first, so the mod runs, the
longest, start only 28 minutes in and end at 68; the start-up, noise and bias_startup runs fill
the slots beside them (run of commit d791a3c). The work itself is about 484 core-minutes (amp
140, trim 110, noise 10, mod 174, start-up 51), so even a perfect packing would take about 61
minutes on 8 cores. Under that load a cycle costs more than alone (about 5 s a mod cycle against
4 s at tt alone), because the runs share the cache (kit notes).

Half of the chip cycles are trim searches: every bench that holds a code finds it with the
production trim at 1.2 V and 27 C in its own run (amp 5, mod 5, noise 1, trim 20 searches of about
62 cycles), since benches share no results.

## Budget for the next issue

The issue's aim of 50 minutes for today's benches is not met: it needs the work cut from about
484 to about 300 core-minutes, or the cycle made cheaper by about 40 %. The measured lever is the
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

That would bring the sign-off work to about 1060 core-minutes (484 today plus 575), over 130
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

## Levers measured outside CI (2026-12-24 on the schematic; 2026-12-25 on CI's extracted amp1)

| lever | measured | taken, or why not |
|---|---|---|
| amp staircase (155 open-loop cycles, tt, code 16) with trapezoidal integration instead of gear and ngspice's default abstol, vntol and gmin | 606 s against 777 s (22 % less); amp1_gain_db 45.278 against 45.268, swing 1.21 Vpp both | taken for amp1's and amp2's staircases after a run at all five corners on CI's extracted amp1 (amp1's staircase 16-26 % less, both 15 % at sf_hot, figures within 0.04 dB and one 10 mV step; notes, the staircases with trapezoidal integration); not for int1's residue, which moved by up to 40 % of itself |
| amp staircase with 48 mV steps (legs of 20, 40, 40 cycles: 105 instead of 155) | amp1_gain_db 42.90 at tt against 45.27 with 32 mV steps, swing 1.26 against 1.21 Vpp | the level-shift memory makes the static curve depend on the step rate, so the figure changes with the bench, not with the amplifier |
| trim trials decided by their first 4-cycle window when it lies far from the target | after a code step the current relaxed by up to 3.8 % (ss_cold, code 24: 13.78, 14.13, 14.20, 14.24, 14.26 uA in successive windows), 1.2 % at ff_hot and tt | a safe threshold (about 8 %) spares one trial in five, about 13 % of a search |
| clock generator with two of its four long-L gap inverters a phase (the other two at L = 2.1-2.3 um) | 3.65 s a whole-chip cycle against 4.17-4.37 s (tt, same machine, back to back) | tb_clkgen's non-overlap at ff_hot falls to 2.92-2.96 ns (at least 3 ns by the architecture); a gap set by fewer stages needs the block redrawn, as in the notes on the clock generator |
