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
none of these figures by more than 0.02 mV, so the shift does not come from the refresh; its cause
is in the next section (int2's sampling, suspected at first, is not it).

Not adopted alone: it would trade the noise row for the residue row.

## The PH1 shift of x1: the reference switches (third attempt, adopted)

### Failure
With the refresh in PH2 and Cr 12 x 12 um, int1_residual was 0.108 % at ff_hot (code 9) against
0.1, and no change in amp1's refresh moved it.

### What was run
Scratch copies of the PH2 / 12 x 12 um netlists, schematic, the residue bench's deck (chip::openloop,
RST for 5 cycles), x1 at 190 ns into PH1 minus x1 at the end of PH2 (the figure of amp::residual),
ff_hot, code 9 unless named. With u = -0.5 V and BIT = 0 (v = -0.5) the step is 0, so what is left
is the part that does not grow with the step:

| case | x1 shift in PH1, mV |
|---|---|
| u = +0.25 (the bench's 1.5 FS step, 0.294 V) | -0.316 |
| u = -0.5 (no step) | -0.434 |
| u = -0.5, int2 cut off from x1 (its inputs on fixed sources: scratch only) | -0.438 |
| u = +0.5, BIT = 1 (no step) | +0.434 |
| u = -0.5, int1's two top-plate-to-summing-node switches ideal (scratch only) | -0.032 |
| u = -0.5, int1's four reference switches ideal, 300 Ohm each (scratch only) | +0.010 |

The waveform of the no-step case: when PH2 falls (the top-plate switches open, 395 ns into the
cycle), the summing nodes' difference jumps by +1.87 mV and x1 by +1.7 mV; x1 then settles to
-0.43 mV within 30 ns, and PH2D's fall, PH1, PH1D and int2's sampling of x1 (a 40 to 100 mV kick
that settles out) leave that value alone. The part with no step, by corner: tt -0.210, ss_cold
-0.024, ff_hot -0.434, sf_hot -0.075, fs_cold -0.194 mV; the whole shift at the 1.5 FS step:
-0.155, -0.171, -0.316, +0.021, -0.143 mV (so the part that grows with the step is +0.055, -0.147,
+0.118, +0.096, +0.051 mV).

### Cause
Not int2's common-mode kick and not the refresh: the channel charge of int1's top-plate switch
(isldsm_swn, 6 um) when PH2 opens it. It splits between the summing node and Cs1, whose bottom
plate still sits on its reference (PH2D falls 2.7 ns later). With BIT = 0 the P side's bottom
plate is on VREFN through an NMOS (180-340 Ohm over the corners) and the N side's on VREFP through
one PMOS (475-1100 Ohm, 2.3 to 3.8 times the NMOS), so the two sides keep different shares: about
0.8 fC differential on the summing nodes, held through PH1, x1 -0.43 mV at ff_hot, with the sign of
BIT. It is present with the refresh in either phase; the design's PH1 refresh only gave a
step-proportional part of the other sign that hid more of it. In the loop it is a change of the
DAC's two levels, which a 1-bit DAC takes as gain; the residue row counts it.

### Fix
isldsm_int1: VREFP's switch is three isldsm_swp instances in parallel on each side (XSRPA/C/D,
XSRNB/C/D), so that the two reference paths have the same on-resistance: 228, 367, 158, 227, 311
Ohm at tt, ss_cold, ff_hot, sf_hot, fs_cold against 225, 340, 180, 301, 247 for the NMOS at VREFN
(DC, 1 mV across each switch). amp1 and amp2 (schematics): the level-shift refresh in PH2 (the PH1
and PH2, PH1B and PH2B gates of the eight refresh switches of each amplifier exchanged) and Cr 12 x
12 um, as in the second attempt.

### Figures (schematic, 2026-12-24)
- int1_residual_pct (amp::residual, the corners' codes): tt 0.0218, ss_cold 0.0435, ff_hot 0.0574,
  sf_hot 0.0461, fs_cold 0.0099 (shifts +0.064, -0.129, +0.169, +0.136, +0.029 mV). The part with no
  step at ff_hot is +0.055 mV instead of -0.434; what is left is the part that grows with the step.
- `tclsh tcl/noise.tcl tt 16`: vin_uvrms 24.20, refresh_uv 10.81 (refresh1 10.74, refresh2 1.24),
  kTC_int1 14.17, amp1_inband 13.22.
- `tclsh tcl/amp.tcl tt 16`: amp1_gain_db 50.48, amp1_swing_vpp 1.27, e_step_part_mv 0.50, phase
  margins amp1 dm 87.89, amp1 cm 107.15, amp2 dm 90.23, amp2 cm 97.21 deg (stab::margins of the
  design with the PH1 refresh, same code: 89.14, 114.44, 91.50, 102.34; of the PH2 refresh with
  one VREFP unit: 88.29, 107.26, 90.11, 97.21). The common-mode margins fall with the PH2 refresh,
  the differential margin of amp1 by 0.4 deg more with the lower-resistance VREFP path (less of its
  series resistance's lead at the 11.6 MHz crossover).

The drawn amp1 carries it (layout/isldsm_amp1.tcl: the refresh switches' gates exchanged, clr 12 x 12
um, the level-shift and CMFB capacitors moved inward to make room, clr still 2.75 um or more from
cr; `make layout`: no DRC error, LVS match), with the tail replica of the note on the tail replica.
On the merged schematics (both changes) amp::residual gave 0.0223, 0.0469, 0.0577 % at tt,
ss_cold, ff_hot.

### In CI
CI's run on a clean clone of commit 585da2b measured it with the extracted amp1 (vin_uvrms
24.23 uV; int1_residual at most 0.082 %, ff_hot) but four whole-chip runs stopped with 'Timestep
too small' (review rows D4, D6). With the start-up split into one run a case and the stops
recorded (notes, whole-chip transients), CI's run on a clean clone of commit 23a8601 ran every
bench with no stop and ended SIGNOFF OPEN with the noise row met: 24.225 uV at tt, 70 C;
int1_residual 0.0365-0.082 % (ff_hot worst); amp1_gain_db 46.41-50.26; amp1_swing_vpp 1.13 at
ss_cold.
