# Stability bench: 1 TOhm ties did not hold the frozen operating point

## Failure
The .ac deck of both integrators frozen in PH2 (clocks as DC levels), with each floating node
(summing nodes, the amplifiers' PMOS gates and CMFB node, the second integrator's shorted Cs2x plates)
tied to its settled transient voltage through 1 TOhm, at tt, code 16: DC operating point solving
failed (gmin and source stepping) and ngspice fell back to a transient operating point. Its
outputs were x1p/x1n = 0.477/0.615 V and x2p/x2n = 0.503/0.706 V, against 0.603/0.603 V and
0.618/0.601 V at the end of PH2 in the transient. The loop gains were of a different circuit: the
second integrator's differential loop gain at 1 kHz came out 3.9 instead of 31.

## Cause
1 TOhm is weaker than the off switches around those nodes: the reset and PH1 transmission gates
on the summing nodes and the CMFB and level-shift switches on the amplifiers' gates leak through a
few GOhm, so at DC the nodes slide to where the leaks balance, not to their settled voltages. Even
with the floating nodes held, the outputs' DC level is the open-loop balance of the two inverters'
currents: 2-4 nA of difference (what the transient still carries at the end of PH2) moves the
output common mode by about 100 mV (0.49 V against 0.60 V at tt).

## Fix
The bench ties are 1 kOhm for the operating point and 1 TOhm for the small signal (ngspice's
resistor ac= value), on the floating nodes and on the four outputs, all labelled as bench
instrumentation. The .ac deck then solves its operating point directly and sits on the
transient's. The DC current in the output ties is printed (ampK_op_tie_na): 3.7 and 4.5 nA at tt,
9.7 and 20.8 nA at ss_cold, with code 16.

## Run
tclsh tcl/stab.tcl tt 16 and ss_cold 16 (schematic).
