# Stability bench: no operating point for the open-loop chip at ss_cold

## Failure
tclsh tcl/stab.tcl ss_cold 16: the transient of chip::openloop (the two integrators with the bias
core, clock generator and DAC) stopped before its first step. DC operating point solving failed
(gmin and source stepping), the transient operating point that followed failed with 'timestep
too small', and every node was NaN. At tt the same deck fell back to a transient operating point
that succeeded. The trim's chip transient at ss (1.2 V, 27 C, code 16) failed the same way.

## Cause
The clock generator's non-overlap latch has no DC solution of its own. An operating point of the
same circuit at ss_cold, code 16: with the clock generator replaced by DC clock levels, gmin
stepping converged directly; with the DAC or the comparator removed instead, gmin and source
stepping still failed.

## Fix
The bench gives the latch a defined start: .nodeset of the phases to PH2 (PH2, PH2D high, PH1,
PH1D low, and their complements), as the clock, low at t = 0, has it. The operating point then
converges by gmin stepping at ss_cold and the transient runs.

## Run
tclsh tcl/stab.tcl ss_cold 16 (schematic): runs to the end, margins printed.
