# amp1_swing_margin, attempt 2: the output common mode lowered

Row: amp1_swing_margin (amp.amp1_swing_vpp at least 1.25 Vpp at every corner).
Change: an ideal offset on amp1's CMFB reference, lowering the output common mode by 0.05, 0.1
and 0.15 V.
Run: the amp bench's staircase on the schematic, held codes (tt 16, ss_cold 25, sf_hot 17), in a
scratch copy outside signoff, one thread a run.
Figures: 0.05 V: sf_hot 0.86, ss_cold 0.94 Vpp; 0.1 V: sf_hot 0.67, ss_cold 0.74, tt 0.92 Vpp;
0.15 V: sf_hot 0.46 Vpp; as built sf_hot 1.05, ss_cold 1.13, tt 1.27. Limit 1.25 Vpp.
Outcome: the swing shrinks either way: the common mode is already central in the window. Not
kept (notes, amp1's swing).
