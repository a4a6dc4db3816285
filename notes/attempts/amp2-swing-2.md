# amp2_swing, attempt 2: a wider input PMOS with larger level-shift capacitors

Row: amp2_swing (amp.amp2_swing_vpp at least 1.3 Vpp at every corner).
Change: amp2's input PMOS 32u/2u as in attempt 1, with the level-shift capacitors XCLSP, XCLSN
from 11 x 11 um to 16 x 16 um, so that the PMOS gate keeps its share of the input.
Run: amp::staircase2 on the schematic at sf_hot, code 17, in a scratch copy outside signoff.
Figures: 48.09 dB, 0.90 Vpp; as built 45.51 dB, 1.05 Vpp. Limit 1.3 Vpp.
Outcome: narrower than as built. Not kept (notes, amp2's swing).
