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

**Open.** The 2.3 s target is not met by what is committed. It needs the redrawn clock generator (or
another with as few gates in series) once the whole-chip failure at node vcm at ss_cold is
understood: every run that stopped did so at a PH1 edge or exactly at the CLK falling breakpoint.
