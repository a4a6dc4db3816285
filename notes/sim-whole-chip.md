# Whole-chip transients: cost and the simulator options that fail

## Failure
The first whole-chip run (isldsm_core, tt, code 16, the trim's current measurement: 27 cycles)
took 138 s: 5.1 s a simulated clock cycle on one thread, 456 time points a cycle. At that cost the
mod bench alone (288 cycles plus the trim) would take about 35 minutes a corner, against CI's
30-minute aim (the design review, R6).

## What was tried (same deck, tt, one thread)
| options (all with method=gear, reltol=1e-4 unless named) | result |
|---|---|
| default trtol 7, sparse solver | 5.1 s a cycle |
| KLU | 4.2 s a cycle; 'timestep too small' after 69 cycles with trtol 30 (node vcm) |
| reltol 1e-3 (with or without KLU) | 'timestep too small' after 17 cycles (node vrefp, node ib2) |
| trtol 30, sparse solver, gmin 1e-15 | 2.9 s a cycle; at ss_cold 'timestep too small' after 93 cycles (node vcm) |
| trtol 30, sparse solver, gmin 1e-12 (ngspice's default) | 2.8 s a cycle; tt 293 cycles without a failure, ss_cold 'timestep too small' after 106 cycles (node vcm) |
| trtol 30, gmin 1e-12, rshunt 1e14 | 'timestep too small' after 14 cycles at ss_cold |
| default trtol 7, sparse solver, gmin 1e-12 | about 4 s a cycle; ss_cold past 110 cycles without a failure |

## Cause
The kit's PSP models dominate: about 370 MOS at 9-11 ms a time point. The truncation-error
control on the clock edges and the comparator's regeneration sets most time points; looser
Newton tolerances make the kit's MOS stop with 'timestep too small', as the kit notes warn.

## Fix
Whole-chip transients (mod, trim, start-up, the cycle-cost run) use reltol 1e-4, the default
trtol, gmin 1e-12 and the sparse solver ('chip' options in tcl/spice.tcl); leaf benches, the amp
staircase, loop gains and noise keep gmin 1e-15. The faster trtol 30 is given up: a run that stops
is worth nothing. The trim's first run of a code is 24 cycles after RST (three 8-cycle windows): in the first sign-off
run, runs of 16 cycles needed the 64-cycle rerun for about 40 % of the codes, since the first
window after RST still settles by 0.5-0.9 %; the second and third agree. .ci/run prints the cycle cost at tt.

The start-up bench (power-up from zero, uic) stops with 'timestep too small' with trtol 30 (node
vdda_a after 4.7 us with gmin 1e-15, after 6.3 us with gmin 1e-12, tt); with the default trtol 7 it
runs through. It keeps trtol 7.

## The operating point at ss_cold and fs_cold
The first sign-off run's trims at ss_cold and fs_cold stopped at t = 0: gmin and source stepping
failed and the transient operating point gave 'timestep too small' (node vcm); more operating-point
iterations and hints for the comparator's latch and the bias core did not help. The runs started
with CLK low, in PH2, where Cs2x's bottom plates are shorted to each other and to nothing else:
a node pair with no DC path, held only by junction leakage, which the slow process at 27 C makes too
small. Started with CLK high (PH1: the plates on x1, which RST holds at VCM) the same ss_cold deck
converges and runs; so does a power-up from zero (uic). The chip benches now start in PH1.

## Still open: a trim trial that stops at ss_cold
In the sign-off run of CI on 2026-12-23, the trim at ss_cold, mismatch sample 2, stopped at code 23
(the fifth trial) with 'timestep too small' 8 us into the run (node vcm), with the options above;
the other trials of that search and the other samples ran. The inputs are shorted in the trim, so
x2 sits near zero and the comparator decides on microvolts: the latch's regeneration is the likely
place where the step size collapses, not yet isolated. The rows that this run feeds stand in
signoff/pending until it is.
