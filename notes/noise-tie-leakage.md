# Noise bench: a 1 TOhm tie did not hold the floating nodes at their settled voltages

## Failure
The noise bench's first .noise deck tied each node that floats in PH2 (int1's and int2's summing
nodes and outputs, the CMFB nodes and level-shift gates of both amplifiers, int2's shorted Cs2x
plates) to its settled voltage through a 1 TOhm resistor, as the architecture asks (Operating
points, R4). Run at tt, 70 C, code 16 (schematic): the operating point of that deck had int1's
summing nodes at 0.61-0.65 V against 0.343 V settled in the transient, amp1's tail drop at 0.21-0.22 V
against 0.100 V, and int1's gain in band at 0.25-0.35 instead of about 0.39. When a deck also fed
each node the current that a DC source holding it supplied (tens of pA to 3 nA), ngspice's
operating point failed (gmin and source stepping) and fell back to a transient one, far from the
settled point.

## Cause
The off transmission gates (6u/0.13u) and the drain junctions on those nodes leak through a few
GOhm. Against that, a 1 TOhm tie sets nothing at DC: the node goes where the leakage balances.
In the clocked circuit the charge on the capacitors, refreshed each cycle, holds the node instead.

## Fix
Each floating node is tied to a DC source at its settled voltage through a 1e12 H bench inductor:
a short at DC, so the operating point is the settled one, and 1.3e14 Ohm at 20 Hz and more above,
so the tie is far above 1 TOhm at every frequency of the runs; ngspice's inductors make no noise.

## Run
`tclsh tcl/noise.tcl tt 16` (tt, 1.2 V, 70 C, schematic): op_match_mv = 0.005 (largest difference
between the .noise deck's operating point and the settled transient), op_tail_v = 0.1000,
op_outcm_v = 0.6022 against 0.6022 settled, int1_gain = 0.386.
