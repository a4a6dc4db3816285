# amp2_swing, attempt 3: the bias resistors

Row: amp2_swing (amp.amp2_swing_vpp at least 1.3 Vpp at every corner).
Change: amp2's rhigh resistors XRC and XRG from 170/92 um to 130/60 um (amp1's third attempt),
alone and with the input PMOS at 16u/2u.
Run: amp::staircase2 on the schematic at sf_hot, code 17, in a scratch copy outside signoff.
Figures: 39.35 dB, 1.16 Vpp; with the PMOS 16u/2u 40.72 dB, 1.13 Vpp; as built 45.51 dB,
1.05 Vpp. Limit 1.3 Vpp; the architecture's gain for amp2 at least 36 dB.
Outcome: about +0.1 V for 6 dB of gain, as in amp1, and short of 1.3 Vpp. Not kept (notes,
amp2's swing).
