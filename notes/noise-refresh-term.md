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

## The refresh moved to PH2, tried on the schematic (second attempt)
The refresh capacitors of both amplifiers connect across the level-shift capacitor in PH2 and take
VICM and vpg in PH1 (the PH1 and PH2 gates of the eight refresh switches of each amplifier
exchanged), so that the gate's correction lands in the integrating phase and not in PH1, where int1
holds. Scratch netlists, 2026-12-24, schematic, the corners' trim codes (tt 16, ss_cold 25, ff_hot
9, sf_hot 17, fs_cold 20):

| Cr (both amplifiers) | vin_uvrms (tt, 70 C) | refresh_uv | int1_residual_pct tt / ss_cold / ff_hot / sf_hot / fs_cold |
|---|---|---|---|
| 4 x 4 um, PH1 (the design) | 38.05 | 31.28 | - / 0.065 / 0.057 / 0.051 / 0.009 |
| 4 x 4 um, PH2 | | | - / 0.026 / 0.102 / - / - |
| 12 x 12 um, PH2 | 24.22 | 10.81 | 0.053 / 0.058 / 0.108 / 0.007 / 0.049 |
| 16 x 16 um, PH2 | 23.17 | 8.12 | - / 0.166 / - / - / - |
| 11 x 11 um, PH2, amp1 only | | | 0.052 / 0.033 / 0.106 / - / - |
| 12 x 12 um, PH2, amp1's Cls 20 x 20 um | | | 0.054 / 0.022 / 0.113 / - / - |
| 12 x 12 um, PH2, the CMFB's refresh in PH2 too | | | 0.056 / 0.062 / 0.120 / 0.006 / - |

With Cr 12 x 12 um in PH2 the amp bench at tt (code 16) gave amp1_gain_db 50.48 (45.27 with the
design's refresh, same netlists otherwise), amp1_swing_vpp 1.26 (1.21), e_step_part_mv 0.50
(2.85: the memory of C4 cut by six), phase margins 88.3 / 107.3 / 90.1 / 97.2 deg. So the noise row
(24.2 uV against 25) and the memory are met by this change, and int1_residual is missed at ff_hot
(0.108 % against 0.1) whatever the size of Cr: 4 x 4 um in PH2 gives 0.102 % there.

What moves x1 in PH1 at ff_hot (x1 at 190 ns into PH1 against the end of PH2, code 9): with the
design's refresh -0.167 mV after the 0.29 V step and -0.340 mV after a 0.098 V step; with Cr 12 x 12
um in PH2 -0.316 and -0.401 mV. So the shift is mostly a constant (about -0.43 mV, extrapolated to no
step) with a part that grows with the step, and the design's refresh in PH1 gives a part of the
opposite sign that cancels some of the constant at the 1.5 FS step; in PH2 that part is smaller.
In the same 190 ns the PMOS source node drops 3.9-4.8 mV and the CMFB node rises 0.5-0.7 mV in both
designs. An ideal copy of VICM for the refresh, or ideal switches for the refresh switches, change
none of these figures by more than 0.02 mV, so the shift does not come from the refresh.

Not adopted alone: it would trade the noise row for the residue row.

## The cause of the PH1 shift, and a third attempt that is not in this tree

### Cause
With u = -0.5 V and BIT = 0 (no step) x1 still moves -0.434 mV in PH1 at ff_hot (code 9), +0.434
mV with u = +0.5 V and BIT = 1; cutting int2 off from x1 leaves -0.438 mV; making int1's two
top-plate switches ideal leaves -0.032 mV, and making its four reference switches equal ideal 300
Ohm switches +0.010 mV (scratch copies, schematic). The shift falls at PH2's falling edge: the
top-plate switch's channel charge splits between the summing node and Cs1, whose bottom plate
still sits on its reference (PH2D falls 2.7 ns later), and the two reference paths differ: one
NMOS at VREFN (180-340 Ohm over the corners), one PMOS at VREFP (475-1100 Ohm). About 0.8 fC
differential stays on the summing nodes, with the sign of BIT. The design's PH1 refresh added a
step-proportional part of the other sign that hid more of it; int2's sampling kick is not it.

### Third attempt
VREFP's switch as three isldsm_swp units in parallel on each side of int1 (158-367 Ohm, matching
the NMOS), with the PH2 refresh and 12 x 12 um refresh capacitors in amp1 and amp2, and the tail
replica inverter (C1) beside it; the drawn amp1 redrawn for it (refresh switches' gates exchanged,
the capacitor row re-placed; no DRC error, LVS match). Schematic: vin_uvrms 24.20 uV at tt, 70 C;
int1_residual 0.022, 0.047, 0.058 % at tt, ss_cold, ff_hot; `make crossings` 0 failed. In CI on a
clean clone (2026-12-24), with the extracted amp1: vin_uvrms 24.23 uV (the noise row met);
amp1_gain_db 46.4-50.3, amp1_swing_vpp 1.13 at ss_cold (1.05-1.36 over the corners),
int1_residual at most 0.082 % (ff_hot), e_step_part_mv 0.28-0.41, phase margins at least 87.6 /
106.7 / 90.1 / 97.2 deg; 20 trims none saturated, errors at most 1.61 %; start-up 6.4-7.4 us where
it ran. It did not land: ngspice stopped four whole-chip runs with 'Timestep too small' (mod at
ff_hot 45.7 us and sf_hot 89.1 us and start-up at tt 7.05 us under trapezoidal, start-up at ss_cold
19.94 us under gear), and the start-up deck at ss_cold then stopped under trapezoidal too (10.17
us, run alone from the sign-off deck), so one attempt a run under signoff has no method left for
it (review row D4). The design change waits for a whole-chip run that survives those stops.
