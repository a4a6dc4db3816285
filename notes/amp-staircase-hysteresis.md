# Amp bench: the staircase's up and down legs disagree

## Failure
First staircase of int1 (tt, code 16, 16 mV steps of x1 with the CMFB running, e = sp_p - sp_n read
at the end of each PH2): at equal x1 the down and up legs gave summing-node voltages about 2.5 mV
apart (x1 = -0.38 V: e = 2.72 mV going down, 0.32 mV going up), and the slopes of the two legs gave
42.7 dB and 46.3 dB. A three-leg run (down, up, down) gave legs 1 and 3 within 0.4 mV of each other.
In the amp bench's first cut the legs were joined (down leg for x1 < 0, the second down leg above)
and the joint made a step in the curve; the bench stopped with "no gain at x1 = 0".

## Cause
The difference follows the direction of the ramp, not the time: a part of e that lags the output.
Within one PH2 the summing node settles fast (tau about 20 ns) and then keeps a slow tail (about
40 uV in the last 40 ns, still moving through PH1), slower than any pole of the amplifier. The
likely source, not isolated by a run yet: the level-shift capacitor of each input PMOS is refreshed
by a 24 fF capacitor once a cycle (Cls/Cr about 14 cycles), while the PMOS gate also sees the output
through its gate-drain capacitance, so a share of each output step reaches the gate and is taken
back over about 14 cycles.

## Fix (measurement)
The static curve is the mean of an up leg and a down leg at equal x1, each sweeping the whole range
after a prelude leg that is not used (the amp bench: 32 mV steps, legs of 30, 60 and 60 cycles); the
half difference is printed at x1 = 0 as e_step_part_mv. The design question stays open: a larger
level-shift capacitor against the PMOS gate, or a faster refresh, would shrink it.
