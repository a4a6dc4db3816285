# amp1_swing_margin, attempt 3: the bias resistors

Row: amp1_swing_margin (amp.amp1_swing_vpp at least 1.25 Vpp at every corner).
Change: amp1's rhigh resistors XRC (cascode bias, 170 um) and XRG (PMOS gate bias, 92 um)
shortened to 140/70, 130/60 and 120/50 um, which lowers the cascode bias and the PMOS source drop.
Run: the amp bench's staircase on the schematic, held codes (tt 16, ss_cold 25, ff_hot 9,
sf_hot 17, fs_cold 20), in a scratch copy outside signoff, one thread a run.
Figures (gain dB / swing Vpp): 140/70 um sf_hot 41.93/1.13; 130/60 um tt 43.97/1.37, ss_cold
42.66/1.20, ff_hot 43.60/1.47, sf_hot 40.28/1.15, fs_cold 43.24/1.23; 120/50 um sf_hot
38.62/1.15. Limit 1.25 Vpp; the architecture's gain 44 dB, the specification's 38 dB.
Outcome: about +0.1 V of swing for 6 dB of gain, and the swing stops at 1.15 Vpp at sf_hot. Not
kept (notes, amp1's swing).
