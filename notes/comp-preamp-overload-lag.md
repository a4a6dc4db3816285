# Comparator: wrong decisions just after a full-scale step of x2

## What was run

`benches/leaf/tb_comp.sp` at tt, in a first version whose cases were -0.65 V, +0.65 V, -1 mV,
+50 uV, -50 uV, +50 uV (x2 from a source through 50 kOhm with 500 fF per side, changing at the start
of PH2, 190 ns before the next CKC edge). The -1 mV case, right after +0.65 V, gave BIT = 1. A
second version with -20 mV after +0.65 V and +50 uV after -20 mV gave BIT = 0 for the +50 uV case.

## Cause

Not memory of the previous decision: the latch resets fully, and +-50 uV cases that follow small
inputs of the opposite sign decide correctly at every corner. The preamplifier is continuous-time
with a time constant of about 20 ns (its 7.9 MHz bandwidth on its own bench at tt; 0.5 uA into some
40 fF per output, most of it the L = 1 um gates of its own loads), in series with the 25 ns of the x2 source. 190 ns after the 1.3 V step the
pins themselves were at -0.65 mV (0.35 mV short of -1 mV) and the preamplifier's output was still
+12.8 mV, on the side of the previous input. After the 20 mV step the residual at the preamplifier's
output, about 50 uV input-referred, was enough to flip the +50 uV case.

## Fix

The circuit is unchanged. The bench now separates the two questions: resolution and hysteresis are
checked with +-50 uV after a decision of the opposite sign on pins that have settled to within 3 uV
(c4-c6, after a +1 mV case), and the recovery from a full-scale step is a figure of its own,
`lag_ovl_mv`: the input that gives the preamplifier's output at DC, less the pins' voltage, at the
CKC edge 190 ns after the 1.3 V step. It is 4.2 mV at tt, 4.8 mV at ss_cold, 3.7 mV at ff_hot.

In the modulator this error acts at the quantizer input like a dynamic offset, which the loop
shapes as it does the quantization error; it is a few mV against the 0.5 V full scale. If the model
needs it, the comparator's error can carry a term proportional to x2's last step, taken from this
figure. A faster preamplifier (shorter load devices) would shrink it, at some cost in matching.
