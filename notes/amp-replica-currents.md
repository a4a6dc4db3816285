# Amplifiers: replica branches ran at 1.5x their planned current

## Failure
First run of the first integrator (isldsm_int1 with amp1, tt, code 16, clocks from bench sources):
the settled operating point at the end of PH2 had the tail drop at 187 mV (planned 100 mV), the
source drop at 146 mV (planned 100 mV) and the input NMOS drain at 347 mV, so the cascode took the
low side of the swing: about 0.45 V was the lowest output, 0.15 V below VCM.

## Cause
The replica branches that set VICM, VCASN, VPG and VBP are fed by unit tail devices (2u/2u at VBN)
whose drains sit at 0.6-0.8 V, while the VBN diode sits at 0.22 V. The lv NMOS's drain-induced
barrier lowering (see the note on the Early voltage) makes such a unit carry 0.33-0.36 uA, not
0.25 uA. The resistors, sized for 0.25 uA, then dropped 1.5x their planned voltage. Narrow replica
devices (0.75u wide against the main devices' 5u fingers) added a 17 mV Vt shift.

## Fix
Resistors sized for the branch currents that the units really carry (VICM: 250 kOhm for 0.4 uA;
VCASN: 550 kOhm; VPG: 300 kOhm for 0.33 uA) and replica widths that put the replica at the main
device's gate-source voltage (1.5u/2u for the input NMOS, 2u/2u for the input PMOS). Same run after
the fix: tail drop 99 mV, source drop 96 mV, input NMOS drain 215 mV, output common mode 0.599 V.
Longer replica sinks were tried in a DC run and rejected: at the same W/L a 6u/6u unit carries
0.7 uA (reverse short-channel effect), which breaks the ratio to the VBN diode.
