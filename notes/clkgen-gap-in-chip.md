# clkgen: the non-overlap in the chip was 0.4 ns thinner than on its bench

**Failure.** The redrawn clock generator with its gap ramps at 0.15/13 um met tb_clkgen with
gap_min_ns = 3.47 at ff_hot (schematic), but in the whole chip (the cycle-cost deck at ff_hot,
1.32 V, 70 C, code 16, 2 ns CLK edges, schematic; PH1, PH1D, PH2, PH2D at 50 % over cycles 5-10)
the smallest non-overlap was 3.05 ns, just above the architecture's 3 ns. The block before lost
less in the same run (3.58 ns in the chip against 3.76 ns on the bench).

**Cause.** The chip's loads on the phase lines are lighter than the bench's estimates: in that
run the outputs' 10-90 % edges were 0.08-0.32 ns against up to 0.62 ns on the bench at ff_hot.
Each gap ramp starts when the other family's PHDB passes the ramp NMOS's threshold, and the
non-overlap is counted from that family's PHD at 50 % to this family's PH at 50 %: with light
loads PH reaches 50 % sooner after the ramp trips (in the chip, PH2D fell at 3.99 ns and PH2DB rose
at 4.03 ns after the CLK edge, as on the bench, but PH1 rose 3.08 ns later against 3.49 ns). In
the block before, the gap ran through four long-L inverters and two buffers, so the output edge
was a smaller part of it.

**Fix.** The gap ramps' long NMOS at 0.15/15 um: 3.54 ns in the same chip run, tb_clkgen (schematic)
gap_min_ns 4.02 ff_hot, 4.72 tt, 6.36 ss_cold, the PH high time at ss_cold 183.3 ns (the settling
budget of the architecture's Timing keeps 180 ns). The cost: 16,765 against 16,348 Newton
iterations in the cycle-cost deck at tt. The bench's loads stay the estimates they were; the
chip's own figure is the one to watch once the switches are drawn.
