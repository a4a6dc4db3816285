# clkgen: complement skew above 0.3 ns at ss_cold

**Failure.** With the inverter between the two taps that drive PH1 and PH1B (and each other pair) at
the minimum size, 0.15/0.3 um, tb_clkgen at ss_cold printed skew_b_max_ns = 0.334, above the
0.3 ns that a transmission gate's two devices need to turn on and off together.

**Cause.** The true output and its complement are driven from two taps one inverter apart, so the
skew is that inverter's delay into the driver's gate plus the difference between the drivers' rising
and falling edges. At 1.08 V, 0 C, a minimum inverter loaded by a driver gate is slow enough to use the
whole allowance.

**Fix.** That one inverter (B1b, B1d, B2b, B2d) at 0.3/0.6 um, the squaring inverter before it kept
at minimum. tb_clkgen (loads of the single-device switches, PH1B and PH2B 95 fF) prints
skew_b_max_ns = 0.120 at ss_cold, 0.064 at tt, 0.049 at ff_hot.
