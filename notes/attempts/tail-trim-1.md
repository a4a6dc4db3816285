# tail_trim, attempt 1: the bias core's outputs on the trim code

Row: tail_trim (trim.tail_err_pct, each amplifier's tail current after the trim within 10 % of its
value at tt and code 16, every corner, four mismatch samples).
Change: the bias core's three outputs as binary arrays on the trim code (base 12 and 1, 2, 4, 8, 16
units of 0.3u/6u), so the replicas and the preamplifier scale with the tails; amp2's replica NMOS MB
in four 1u fingers, the tail unit's finger (notes, the trim's tail current).
Run: `signoff sim signoff/isldsm.toml trim --corner ss_cold --samples 4` and the same at ff_hot
(amp1 from signoff's extraction, the other leaves schematic), 2026-12-25.
Figures: ss_cold, code 18 in all samples: amp1 -2.4 to +2.4 %, amp2 -4.2 to +8.8 %; ff_hot, code 13
or 14: amp1 -8.9 to -0.3 %, amp2 -12.4 to -2.5 %. Nominal (schematic, design runs): within +6.6 and
-2.6 % at the five corners. Before the change: +11.7 and -12.8 % nominal.
Outcome: not landed. The nominal spread halves and the trim holds the replicas too, but the row is
missed in one ff_hot sample, and in CI the start-up ramp stopped at three corners on this circuit
(notes, the trim's tail current); the change waits on branch c10-bias-array. What is left is the sum of three parts of similar size: one code step
now moves the VDDA current by 5.3-6.1 %, so the trim leaves up to 3 % on it and about 3.5 % on the
tails; the mismatch of each amplifier's tail against its replica NMOS (MB, 8 um2 of gate, about 4 %
sigma in subthreshold), which one code for both amplifiers cannot take out; and the over-correction
left by the tails' own array (about 2 %). Next: more gate area in MB and the tail units (amp2 is a
schematic; amp1's MB is drawn in the tail row), or a finer step.
