# clkgen: the whole-chip simulation cost was the clock generator's gates in series

**Failure.** `tclsh tcl/cycle_cost.tcl tt` (isldsm_core, 3 cycles of RST and 8 after, one thread,
the machine otherwise idle) took 3.81 s a cycle: 4,683 accepted and 1,836 rejected time points,
25,940 Newton iterations in the 11 cycles, 90 % of the run in the kit's MOS models. isldsm_clkgen alone
with the tb_clkgen loads, the same 11 cycles and options, took 4,740 accepted and 1,964 rejected points:
the chip's time points were the clock generator's.

**Cause.** Each CLK edge ran about 30 gate transitions in series (input inverters, NOR, four long-L
delay inverters, buffers, drivers, two more long-L inverters and buffers for the late phase, then the
other phase). With reltol 1e-4 every transition of a node that carries charge costs 10-30 points
whatever its speed, so the count of transitions that do not overlap in time sets the cost. Removing
stages from a chain helps less than it seems: a run of the new block found the points per CLK edge
grouped in three bursts (the CLK edge with the top-plate pair, the late pair, the other family's
rise), about 40 each, plus the ramps between them.

**Tried.** isldsm_clkgen redrawn (a wired xschem leaf in a scratch folder outside the project, not
committed, and not kept: the scratch folders of that session are gone; the description below is
what is left of it): PHk = CLKk and rk,
PHkD = latek and ek, where latek is CLKk with its fall delayed by one long-L ramp, rk is the other
family's PHD pin low for one long-L ramp and ek is rk after one short ramp; each output is one NAND
or NOR from a true/complement tap pair, about 8 gates in series per CLK edge. It meets tb_clkgen at
the five corners (gap_min_ns 3.24 ff_hot, late_min_ns 2.31 ff_hot, skew_b_max_ns <= 0.26 sf_hot,
edge_max_ns <= 1.19 ss_cold, ckc_ok = 1) but stops the ss_cold modulator run
(notes/clkgen-redesign.md), so the product keeps the old block.

**Runs (schematic, tt, one thread).**
| what | accepted | rejected | iterations | s a cycle |
|---|---|---|---|---|
| clock generator alone, old (tb_clkgen loads) | 4,740 | 1,964 | 24,459 | |
| clock generator alone, first redrawn form (PHD with PH, 62 MOS) | 3,322 | 1,207 | 16,580 | |
| whole chip, old (cycle_cost.tcl, machine idle) | 4,683 | 1,836 | 25,940 | 3.81 |
| whole chip, first redrawn clock generator only (scratch) | 3,437 | 1,335 | 19,218 | 2.73 (machine loaded) |
| whole chip, first redrawn clock generator, single-device switches, one-gate DAC (scratch) | 3,315 | 1,272 | 18,601 | 2.46 (machine idle) |
| whole chip as committed: old clock generator and DAC, single-device switches | 4,743 | 1,932 | 26,710 | 4.30 |
| whole chip, the landing before (cycle_cost.tcl, run right after the one above) | | | | 4.88 |

The last two rows ran back to back on the same machine, whose speed moved between runs (the old
design took 3.81 s earlier): the switches cut the cost by about 12 %, from the MOS that each
iteration loads (385 to 347), not from the time points, which the clock generator sets.

**The redrawn block in the product (2026-12-25).** isldsm_clkgen as now drawn: each phase's top
plate is one NAND of its clock and a gap signal, its bottom plate one NAND of the gap signal and a
late clock, so PHD rises with PH, and CKC (CLK and PH1D) is one NOR gate; three gates from CLK to PH2,
four to PH1, no latch. The bench clock has 2 ns edges (the architecture, Benches and their
figures). Runs (schematic, tt, one thread):

| what | accepted | rejected | transient iterations | s a cycle |
|---|---|---|---|---|
| whole chip, block before, 1 ns CLK edges (cycle-cost deck, commit f9935bd) | 3,392 | 1,442 | 21,636 | 3.57, 3.74, 3.18 |
| whole chip, block before, 2 ns CLK edges (scratch) | 3,429 | | | |
| whole chip, redrawn block, 2 ns CLK edges (this branch) | 2,570 | 996 | 16,765 | 2.74, 2.98, 2.67 |
| whole chip, redrawn block with its gap ramps at 0.15/13 (first cut) | 2,530 | 972 | 16,348 | 2.54, 2.68 (against 3.38, 3.66) |
| clock generator alone, block before (tb_clkgen loads, whole-chip options, 11 cycles) | 3,471 | 1,467 | 19,329 | |
| clock generator alone, redrawn block | 2,671 | 1,014 | 14,941 | |

The seconds-a-cycle figures are `tclsh tcl/cycle_cost.tcl tt` run side by side, pair by pair, in a
checkout of f9935bd and in this branch, with the machine loaded by other sessions (16-23 % less; the
first cut, on a lighter machine, 25 % and 27 %). The iterations, which the load does not move, give
23 % less. The CLK edge's rate changes nothing (the block before: 3,392 and 3,429 points).
Points a cycle over cycles 4-11, by window after the CLK edge, whole chip: the block before (2 ns edges, scratch) spent 327, about 70 of
them 10-30 ns after each edge, where its chains were still running; the redrawn block spends 245,
in six bursts of 22-48 points (top plates open, bottom plates open, the other family closes with
CKC and the comparator, on each edge), 8 or fewer after 12 ns and 23 in the flat parts.

**Open.** The 40 % of E4 is not reached, and the clock generator alone cannot reach it
(notes: 'clkgen: a whole-chip cycle 40 % cheaper is out of the clock generator's reach').
