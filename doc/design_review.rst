Design review cases that held for the plan
==========================================

Cases from the second review of the plan (read against the plan and the specification; nothing was
simulated in the review). Each case below held for the plan as it was written; the answer in the
design and the run that shows it follow each.

1. Swing set by the thresholds, not the supply
----------------------------------------------

With both input devices of each inverter on one gate, each output can only move between
VICM - VGSn + 4 UT and VICM + VSGp - 4 UT, a range fixed by the two thresholds. At ff_hot the two
gate-source voltages shrink (fast process, 70 C) and the drops across the tail and the source grow
far past their 100 mV, so both integrators would clip below the ideal loop's x1 (1.08 Vpp) and x2
(1.3 Vpp) peaks, and the specification's swing row, taken at ss_cold only, would not show it.

Answer in the design: the first amplifier and the second are built with split N/P gate bias from
their first cut. Each input drives its NMOS directly (at VICM) and its PMOS through a level-shift
capacitor that a small switched capacitor refreshes each cycle to VPG - VICM, where VPG comes from a
replica of the input PMOS under a 100 mV drop from VDDA. Tail and source keep about 100 mV at every
corner, and the swing is set by the supply less the two drops and the cascode.

Runs: the amp bench prints amp1's swing at 6 dB gain loss at every corner, ff_hot included, and the
mod bench prints the x1 and x2 peaks at every corner (the README's table and the project's review
table give the latest figures).

2. A start-up bench that passes with a dead start-up leg
--------------------------------------------------------

The bias core (a beta-multiplier) has a stable zero-current state. A bench that only ramps the
supply in 2 us from all nodes at zero can start the core through the charging currents of its
nodes, with the start-up leg missing; with a slow battery or regulator ramp those currents vanish
and the chip stays off.

Answer in the design: the start-up bench runs a second case at each corner, with the supplies
already up and the bias core held in its zero-current state (PMOS gates at VDDA, NMOS gates at VSS)
by bench-only switches, then released; settle_us is the worse of the two cases. The bias core's own
bench has the same two cases plus a control with the start-up leg disabled, which shows that at
ss_cold nothing but the start-up leg starts the core. A planted fault (the start-up kick device's
gate on the wrong net) must fail the start-up row.
