# amp2_swing, attempt 1: a wider input PMOS

Row: amp2_swing (amp.amp2_swing_vpp at least 1.3 Vpp at every corner).
Change: amp2's input PMOS (XMPP, XMPN) from 8u/2u to 16u/2u and to 32u/2u, a lower inversion
coefficient and less drop at the window's top.
Run: amp::staircase2 (one leg) on the schematic at sf_hot, code 17, in a scratch copy outside
signoff, five runs sharing the cores.
Figures: 16u 46.59 dB, 1.01 Vpp; 32u 48.00 dB, 0.82 Vpp; as built 45.51 dB, 1.05 Vpp. Limit
1.3 Vpp.
Outcome: the centre gain rises more than the ends' and the 6 dB points move inward. Not kept
(notes, amp2's swing).
