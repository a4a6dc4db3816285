# Drawn amp1: capacitor bottom plates too close for the wide-metal rule

## Failure
A check of the drawing outside the project found 4 of the kit's M5.f (min. space beside a line wider
than 10.0 um, over a run of more than 10.0 um, is 0.6 um), at x = -/+21.75 and -/+33.25 um, y about
37 um. The flow's DRC and signoff's DRC both reported 0 errors on the same GDS.

## Cause
The bottom plate of each MIM capacitor is metal5, 0.6 um beyond the MIM on every side. The
level-shift (16.2 um wide), CMFB (11.2 um) and refresh (13.2 um) plates stood 0.3 um apart, with
11.2 um of parallel run: enough for the plain metal5 space, not for the wide-line one. The kit's
KLayout deck writes Mn.f as a separation of the metal against its own part wider than 10 um, with a
projection limit; run so from KLayout's Python on this drawing's metal5, merged or not, it gave no
pair, while a space check of the merged metal5 with the same projection limit gave the 4.

## Fix
In layout/isldsm_amp1.tcl the level-shift capacitors moved 0.3 um inward (x = -/+13.2 um) and the
refresh and CMFB switched capacitors 0.3 um outward (-/+40.3 and -/+53.3 um): every gap between
bottom plates is 0.6 um, and the refresh capacitor keeps its distance to the CMFB's switched one
(5.15 um between top plates). The space check of the merged metal1 to metal5 with the kit's
wide-line values (M1.e, M1.f, Mn.e, Mn.f), run once outside CI on 2026-12-26, finds 0 after the
change (4 M5.f before). The kit's deck still reports 0 errors; LVS matches; the extraction has
630.1 fF of wiring (633.1 before), the refresh plates' coupling to vcmfb is 0.98 fF (1.89 before);
signoff on isldsm_amp1 passes, amp1_cm (benches/amp1_cm.sp on the merged extraction) 0.56-4.47 mV
over the five corners, worst at ff_hot.

No check of the project guards the spacing: the flow and signoff run the kit's deck as it is.
