# Layout: DRC of the first drawings

## Failure
KLayout's deck (run_drc.py, one thread, density off) on the drawings of layout/isldsm_amp1.tcl
while the blocks were added, one at a time:
- M1.a on the ties of the dummies: the Metal1 patch from the outer strip to the gate contact ended
  on the strip's edge and left a 0.09 um notch.
- TV1.d: TopMetal1 covered each capacitor's TopVia1 island by 0.39 um, under the 0.42 um rule.
- NW.b1: the VDDA well of the replica pmos and the vsr well of the vpg diode were 1.2 um apart.
- NW.d and NW.e: the switch bank's ntap strip ran to the end of its well.
- M1.b and M2.b: a VSS strap 0.15 um from the tail ring's via pad, and the rg VDDA strap 0.09 um
  from the VSS spine's via stack.

## Cause
Each was a drawing slip against a kit rule, not a generator fault: edges aligned where shapes had
to overlap, enclosures and well spacings taken from the wrong rule.

## Fix
The dummy patch overlaps the strip; the TopMetal1 strap runs 0.49 um past the via; the replica
pmos well moved 1.5 um left (2.7 um of spacing); the well runs 0.6 um past the tap strip; the straps
moved onto the via pad and 0.6 um down. The flow's DRC now reports 0 errors.
