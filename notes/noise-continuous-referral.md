# Noise bench: the continuous PH2 circuit's inoise is not the clocked integrator's

## Failure
With the noise input in series with the reference path of Cs1's P-side bottom plate and x1 as the
output, .noise of int1 held in PH2 gave an input-referred noise of 595 uV rms over 20 Hz-10 kHz
at tt, 70 C, code 16 (schematic), against 25 uV for the whole row. Split by source, 597 uV of it
came from the shot noise of gate and junction currents (ngspice's ig*, ib* sources of amp1's
input devices and of the switches on the summing nodes), and about 60 uV from channel thermal
and 1/f noise referred by the signal gain 0.386.

## Cause
Two differences between the continuous PH2 circuit and the clocked integrator.
- Currents into the nodes that float in PH2 (summing nodes, level-shift gates gpp/gpn, CMFB node)
  integrate without bound in the continuous circuit, 1/f^2 at x1. In the clocked one the summing
  node sees Cs1 switched at fs (about 1/(Cs1 fs) = 0.5 MOhm) and gpp, gpn and vcmfb are refreshed
  each PH1, so these currents leave a white, small residue.
- The amplifier's input noise vn enters the clocked integrator like an input (Cs1 vn goes onto Ci1
  each PH2, no CDS), while the continuous circuit gives x1 = (1 + Cs1/Ci1) vn; dividing x1 by the
  signal gain Cs1/Ci1 overstates vn by (1 + G)/G, about 3.6.

## Fix
The bench reads vn from x1 by the noise gain 1 + G, for in-band channel, 1/f and resistor sources
(amp1_inband_uv) and for amp1's broadband noise that the top-plate switch freezes
(amp1_sampled_uv), and leaves out the shot noise of leakage currents. It prints the continuous
figures beside them, outside the sum: ct_inband_uv (.noise's inoise), leak_ct_uv and
amp1_sampled_g_uv (referred by G).

## Run
`tclsh tcl/noise.tcl tt 16` (tt, 1.2 V, 70 C, schematic, an estimate from kT/C and .noise):
kTC_int1_uv = 14.166, amp1_inband_uv = 16.604 (amp1's devices 16.096), amp1_sampled_uv = 9.120,
int2_comp_uv = 3.852, vin_uvrms = 23.966; beside them ct_inband_uv = 594.542,
leak_ct_uv = 596.578, amp1_sampled_g_uv = 32.773.
