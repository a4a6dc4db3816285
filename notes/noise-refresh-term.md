# Noise: the level-shift refresh, counted

## Failure
The review of the first landing (C9) found that the noise bench tied every PMOS gate of both
amplifiers through a noiseless bench inductor, so the noise of the gate's refresh (a 24.6 fF
capacitor that recharges the 338 fF level-shift capacitor each cycle) never appeared. The noise row
stood met at 23.97 uV (limit 25).

## What was run
`tclsh tcl/noise.tcl tt 16` (schematic, tt, 1.2 V, 70 C, code 16), with the refresh modelled as a
noisy resistor R = 1/(fs Cr) = 15.9 MOhm:
- first from each gate to its tie (an AC ground): refresh 76.6 uV, and amp1's own in-band noise rose
  from 16.6 to 23.3 uV. That model is wrong: a resistor to ground pins the PMOS gate in band, so the
  PMOS drops out of the input's transconductance. The refresh recharges the level-shift capacitor
  from the summing node's side, so its resistor lies across that capacitor.
- then across the level-shift capacitor (gate to summing node, through a noiseless source at the
  settled level shift, so no DC current): refresh1_uv 31.1 uV (amp1's two gates), refresh2_uv 3.7
  uV (amp2's, input-referred), amp1_inband_uv 13.2 uV, kT/C 14.2 uV, vin_uvrms 38.0 uV.

## Cause
R = 15.9 MOhm with a gate node of about 0.6 pF puts the refresh's pole near 17 kHz: the refresh's
kT/C, which does not depend on R, lies mostly in band, on each side independently.

## Fix
Counted: the noise bench prints refresh1_uv, refresh2_uv and refresh_uv and adds them to vin_uvrms.
The noise row is not met and stands in signoff/pending with this figure. The fix at the cause is a
larger refresh capacitor (the in-band share falls about as 1/Cr once the pole is well above 10 kHz,
and the level-shift memory of C4 shortens with it); it changes amp1's and amp2's schematics and the
drawn amp1, and is not built yet.

## A larger refresh capacitor, tried on the schematic
amp::residual (int1's residue, R1) with the refresh capacitors of both amplifiers enlarged in the
netlist, schematic: Cr 12 x 12 um (about 220 fF, R about 1.8 MOhm): 0.257 % at ss_cold (code 25)
and 0.249 % at sf_hot (code 17); Cr 8 x 8 um: 0.152 % at ss_cold; against 0.065 % with 4 x 4 um.
The refresh acts in PH1, while int1 holds: the larger it is, the more of the gate's disturbance
(the output step through Cgd) it corrects within one PH1, and x1 moves with it. The noise and the
residue pull Cr opposite ways while the refresh lands in the holding phase; a fix needs the refresh
moved or the gate's disturbance cut (C4), not the capacitor alone. Not adopted.
