# clkgen: a whole-chip cycle 40 % cheaper is out of the clock generator's reach

**Failure.** The design review, E4, asks for a whole-chip cycle at least 40 % cheaper through the
clock generator. The redrawn isldsm_clkgen (three or four gates from CLK to each top-plate output,
PHD rising with PH and CKC with PHD, 64 MOS) took 2.74, 2.98 and 2.67 s a cycle against 3.57, 3.74
and 3.18 s for the block before it (`tclsh tcl/cycle_cost.tcl tt` in this branch and in a checkout
of commit f9935bd, three pairs run side by side on the same machine, which the other sessions kept
loaded, schematic): 16-23 % less. In Newton iterations, which the load does not move, it is 23 %
less (16,765 against 21,636); with its gap ramp 2 um shorter (0.15/13, whose non-overlap in the
chip was too thin: see the note on the gap in the chip) it was 2.54 and 2.68 s against 3.38 and
3.66 s, 25 % and 27 % less, and 16,348 iterations.

**Cause.** The time goes into Newton iterations and rejected steps at the edges, and the
architecture's timing fixes how many separate edges a cycle has. On each CLK edge the top plates
open, at least 2 ns later the bottom plates open, and at least 3 ns after that the other family
closes: three instants that no design can merge, six a cycle. Runs of the cycle-cost deck (tt,
trapezoidal, 11 cycles, transient Newton iterations; every other leaf from its schematic) with
stand-ins for the clock generator:

| clock generator | MOS | accepted | rejected | iterations |
|---|---|---|---|---|
| the block before, 1 ns CLK edges | 74 | 3,392 | 1,442 | 21,636 |
| the redrawn block, 2 ns CLK edges | 64 | 2,570 | 996 | 16,765 |
| the same with the gap ramp at 0.15/13 | 64 | 2,530 | 972 | 16,348 |
| ideal pulse sources at the six instants of a first cut of the redrawn block, 0.5 ns edges | 0 | 2,668 | 436 | 10,580 |
| the same sources into the real output drivers | 18 | 2,919 | 582 | 12,485 |
| the same with smooth (tanh) edges, so no source breakpoint marks them | 18 | 2,279 | 775 | 14,071 |
| a cut of the redrawn block (gap ramp 0.15/14) with its ramps and squarers replaced by pulse sources | 48 | 2,976 | 682 | 14,392 |

An edge that a source breakpoint announces starts with a short step; an edge that a ramp reaches
on its own (the late and gap edges, four of the six) is met with the long step grown in the quiet
before it, and the step is cut again and again: the smooth sources cost 1,600 iterations more than
the same edges with breakpoints. The drivers' inputs cost more the slower they are (ideal inputs
with 0.15, 0.5 and 1.5 ns edges: 11,941, 12,485 and 13,628 iterations). Each MOS of the block
also adds to every iteration: the load time a transient iteration was 1.46 ms with the block
before, 1.40 ms with the redrawn one and 1.16 ms with no MOS in the clock generator (about 4 us a
device). Six unannounced instants into real drivers (about 14,000 iterations) with 50 MOS would
cost about 0.6 of the block before: 40 % at best with no logic at all between the clock and the
drivers, so a real clock generator alone cannot give it.

**What was tried** (same deck, iterations as above, schematic-equivalent netlists in a scratch
folder):
- PHD and CKC 1.5 ns after PH, as in the earlier redraw: a fourth burst on each rising edge (PHD,
  then CKC and the comparator's regeneration), 3,020 accepted points against 3,429 for the block
  before with the same 2 ns edges, and no gain in wall time. PHD now rises with PH and CKC with
  PHD, which the bench's checks allow (CKC rises after PH1, falls before it, never with PH2).
- The NANDs driven straight from the ramps, without squarers (56 MOS): 16,256 iterations, no better;
  a gate's slow input costs what its squarer saved.
- PHB made from the PH pin by its own driver, without the fast tap (48 MOS): 15,086 iterations,
  but skew_b_max_ns = 1.02 at ss_cold against 0.3.
- Stronger NANDs and taps, symmetric squarers, shorter or longer ramps, half or 1.5 times the
  drivers: each within 5 % of the chosen sizes, which is the spread of the measure itself.

**Fix.** None inside the clock generator. The redrawn block is kept for its 23 % (in iterations;
16-27 % in the paired wall times). The rest of the 40 % has to come from the other lever of E4 (the
project's own extraction of amp1 with parallel devices merged, which the kit and simulator notes,
'Where a whole-chip cycle goes', measured at 3.00 against 3.51 s a cycle) or from fewer
devices elsewhere in the chip; the cycle-cost deck runs schematics, so the first does not show in
it.
