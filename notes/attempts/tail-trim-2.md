# tail_trim, attempt 2: amp2's tail array and replica NMOS at four times the gate area

Row: tail_trim (trim.tail_err_pct, each amplifier's tail current after the trim within 10 % of its
value at tt and code 16, every corner, four mismatch samples).
Change (on top of attempt 1, on branch c10-bias-array): in amp2 every NMOS whose gate sits at VBN at L = 4u and twice the
width, so each keeps its W/L and the tail its ratio to MB: tail units 2u/4u (base 22u/4u in 11
fingers, bits 2u to 32u), MB 8u/4u in four 2u fingers, the replica sinks MRSS and MRGS 4u/4u. The
gate area behind amp2's tail and its VBN is four times larger, which should halve the tail's
mismatch against MB if that were what moved amp2's tail.
Run: a scratch copy outside the tree with the netlist edited (build/netlist of the copy, not the
schematic), `make layout`, then `signoff sim signoff/isldsm.toml trim --corner ff_hot --samples 4`
(amp1 from its merged extraction), 2026-12-25, the machine shared with a CI run.
Figures: codes 13 or 14; amp1 -3.4 to -2.3 %, amp2 -11.0 to -1.2 % (sigma 4.6 %, as in attempt 1's
4.6 %); the VDDA current within 1.7 % of its target; steps 5.6-6.4 %.
Outcome: not kept. amp2's spread did not shrink with four times the area, so it does not come from
MB and the tail units; the next suspects are the bias core's output arrays (IB2 against IB1, units
of 0.3u/6u) and the trim's code step (5.6-6.4 % of the VDDA current). Four samples a corner are too
few to tell a 3 % spread from a 5 % one; a run with more samples at ff_hot comes first.
