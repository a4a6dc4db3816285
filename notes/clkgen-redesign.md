# clkgen: failures met while redrawing it for fewer gates in series (not in the product)

Runs: scratch copies of isldsm_clkgen as hand-written subcircuits, then the xschem leaf, on
tb_clkgen (its loads as now: PH1 120, PH1B 95, PH1D 150, PH1DB 135, PH2 120, PH2B 95, PH2D and PH2DB
60, CKC 30 fF) at the five corners, and the block alone for 11 cycles with the whole-chip options
for its time points.

## A NOR latch and four-inverter chains take the time points
The old cross-coupled NOR with chains of long-L inverters is the cost (notes/clkgen-sim-cost.md).
A first redraw that kept the structure (NOR, one ramp, squarers, drivers, then the late ramp from
the PH pin) still took 3,550 accepted points: the late phase rose one ramp after the top phase and
every ramp reset ran three more gates after the outputs. Fix: PHkD = latek and rk, so that PHD
rises with PH from the same gap signal and only its fall waits for the late ramp; the late ramp
runs from the clock itself (its reset falls in the CLK edge's own burst).

## Squarers on a slow ramp burn power
tb_clkgen with the loads at 1 aF (the block's own power) at tt: 0.94 uW against 0.83 uW for the old
block. A charge count per gate (a 0 V source in each gate's VDDD leg, scratch) gave 20-25 fC a
cycle in each squaring inverter after a ramp and in the input inverter (which also drives a
long-L gate): the ramp holds a minimum-length inverter in its crowbar region for 1-2 ns. Fix: the
first squarer after each ramp has a strong device for the timed edge and a weak one (0.15/0.5) for
the reset; 0.90 uW. The rest is the NOR and NAND output gates, whose inputs are larger than an
inverter driver's: see notes/clkgen-power.md.

## Weak squarers move the trip point
With the first squarer at 0.2 um and a weak PMOS, tb_clkgen gave skew_b_max_ns = 0.337 at sf_hot
(over 0.3) and late_min_ns = 1.97 at ff_hot (under 2): a weak squarer trips lower on the ramp,
earlier, and drives the output gates more slowly. Fix: the strong device at 0.3 um, the late ramp
at L = 5.2 um and the gap ramp at 6 um.

## Pin order of a leaf follows its pin symbols
The first xschem transmission gate wrote `.subckt isldsm_tg EN ENB A B VDDD VSS`, while every
instance passes A B EN ENB VDDD VSS: xschem orders a leaf's ports by its pin symbols as placed.
Fix: the pins placed in port order; `grep .subckt build/netlist/*.spice` checked against the
instances after `make netlist`. A NOR input routed to the wrong gate position (x+80, not the NMOS
gate at x+100) left five undriven nets: xschem's netlist log lists them (`-l FILE`); each leaf is
now compared device by device with its hand-written reference before a bench runs.

## PHD rising with PH: the ss_cold modulator run stops
With PHkD = latek and rk (PHD closing together with PH), `tclsh tcl/mod.tcl ss_cold OUT 25` stopped
with 'timestep too small' at node vcm 3.13 us and, after Cs2d's VCM switches went back to
transmission gates (notes/switch-single-device.md), at 8.60 us, each time as PH1 and PH1D rose; a
scratch rerun of that deck with an RC delay of about 2 ns on the PHD gates' enables ran 30 cycles.
Fix: PHkD = latek and ek, ek = rk after a short ramp (PMOS 0.15/2.5) and two inverters: the bottom
plates close after the top plates, as in the old block (6 MOS a phase). The ss_cold run then also
needed the old DAC (notes/dac-one-gate.md).

## The redrawn block stops the ss_cold modulator run (open)
Full runs of `tclsh tcl/mod.tcl ss_cold OUT 25` (scratch worktree copies, schematic), each stopped
with 'timestep too small' at node vcm:
| clock generator | switches | DAC | result |
|---|---|---|---|
| redrawn, PHD with PH | single-device | one gate | 3.13 us (with NMOS at VCM), 8.60 us |
| redrawn, PHD 1.5 ns after PH | single-device | old | 38.87 us (CLK falling breakpoint) |
| redrawn, PHD 1.5 ns after PH | old (m=2 repeated) | old | 68.95 us (CLK falling breakpoint) |
| redrawn, CLK through a minimum input buffer | single-device | old | 9.39 us |
| old | single-device | old | ran through: track_err_fs = 0.00205 |
At tt (one-gate DAC, PHD with PH) and ff_hot (old DAC, PHD after PH) the redrawn block ran the
288 cycles (0.00205 and 0.00184). Cause not found in the time of this task: the old block differs
in its slow edges (four long-L stages, buffers) and in CKC falling 4-6 ns before PH1; the redrawn
one switches large gates within a nanosecond of the CLK edge. Fix: none yet; the product keeps the
old isldsm_clkgen. Its power also rose: 1.09 uW of its own at tt (tb_clkgen, loads at 1 aF) against
0.83 uW for the old block, 4.31 against 4.09 uW with the loads.

## The block now drawn, in the modulator runs (2026-12-25)
The block of the design review's E4 as drawn now (PHD rising with PH, CKC with PHD, three or four
gates from CLK to the top plates; the single-device switches and the old DAC of the product), with
the bench clock's 2 ns edges. Full runs of `tclsh tcl/mod.tcl CORNER OUT CODE` (codes from CI's
trims, 293 cycles, schematic), run as every whole-chip run outside signoff (trapezoidal first,
then gear, then a replay with a pause; ff_hot starts with gear, as recorded in tcl/spice.tcl):
| gap ramp | corner | attempts | track_err_fs | power_uw |
|---|---|---|---|---|
| 0.15/13 | ss_cold, code 25 | trapezoidal stopped at 24.2302 us (11.5 ns after a rising CLK edge, PH1, PH1D and CKC); gear ran | 0.00186 | 15.715 |
| 0.15/13 | ff_hot, code 9 | gear ran | 0.00215 | 27.543 |
| 0.15/15 | ss_cold, code 25 | trapezoidal stopped at 36.5234 us (the falling CLK breakpoint); gear stopped at 61.1451 us (12.3 ns after a falling edge, PH2 and PH2D); gear paused at 61.1431 us ran | 0.00186 | 15.736 |
| 0.15/15 | ff_hot, code 9 | gear ran | 0.00215 | 27.659 |
Every stop named node vcm. The block works in the loop (the tracking errors are CI's 0.0021-0.0025
at every corner); the stops are the simulator's (the note on whole-chip transients), and they are
drawn anew by the new circuit: under signoff, where a run is one attempt, the ss_cold mod run
would need the method that runs it recorded in tcl/spice.tcl's gear_first list.
A small count of the same ss_cold deck (code 25, the tone, 105 cycles, 2 ns CLK edges, schematic,
one attempt each, no retries), the redrawn block against the block before:
| method, maximum step | redrawn block | block before |
|---|---|---|
| gear, 18, 19 and 21 ns | 0 of 3 stopped | 0 of 3 stopped |
| trapezoidal, 19 ns | stopped at 10.1682 us (11.7 ns after a rising CLK edge) | ran |
With the full runs above, trapezoidal has stopped the redrawn block at ss_cold in 3 of 3 runs and
gear in 1 of 5; too few runs to rank the blocks, but enough to say that the ss_cold mod run wants
gear first under signoff.

## Not kept again: CI's trims stopped (2026-12-25)
The redrawn block (the section above) went into a CI run on a clean clone (commit f738153, with the
bias core on the trim code and the merged extraction of amp1). Of the first twelve trim sessions,
under trapezoidal as signoff's one attempt, two stopped with 'Timestep too small' 7-8 ns after a
rising CLK edge (tt sample 1 at 18.7584 us, ff_hot sample 2 at 10.1632 us, node vcm), where the
redrawn block switches the top plates, PHD and CKC within a nanosecond of each other; the eight
trim sessions of `signoff sim ... trim` at ss_cold and ff_hot on the old block, a few hours before,
had run without a stop. With a stop voiding a run under signoff, the CI run could not pass, and it
was stopped. The product keeps the old isldsm_clkgen with the 2 ns bench clock edges, on which the
project had counted 0 of 6 stopped 100-cycle runs at ff_hot; tb_clkgen (2 ns edges, schematic):
gap_min_ns 3.756 at ff_hot (4.27 tt, 5.72 ss_cold, 5.50 sf_hot, 4.83 fs_cold), late_min_ns 2.72
at ff_hot, ckc_ok 1 at all five corners. The cycle cost that the redrawn block saved (16-27 %, notes
on the clock generator's cost) waits for the stops' cause (notes, whole-chip transients).
