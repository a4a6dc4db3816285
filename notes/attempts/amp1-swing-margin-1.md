# amp1_swing_margin, attempt 1: the output common mode raised

Row: amp1_swing_margin (amp.amp1_swing_vpp at least 1.25 Vpp at every corner).
Change: amp1's CMFB reference moved from vbp to vpg (a higher output common mode), and half way
between the two.
Run: the amp bench's staircase (amp::staircase, static curve, 6 dB-loss swing) on the schematic
at sf_hot, code 17, in a scratch copy outside signoff, one thread.
Figures: sf_hot 46.88 dB, 0.63 Vpp (vpg); 46.66 dB, 0.90 Vpp (half way); 46.47 dB, 1.05 Vpp as
built. Limit 1.25 Vpp.
Outcome: the swing shrinks; the window's top end is the nearer one. Not kept (notes, amp1's
swing).
