# Drawn amp1: the summing node coupled to PH1B

## Failure
CI on the commits of 2026-12-23 simulated the extracted amp1 for the first time: int1_residual
rose to 0.166 - 0.220 % at all five corners (limit 0.1 %), against 0.0101 % (tt) to 0.0689 %
(ss_cold) on the schematic. Outside signoff, amp::residual at tt and code 16: 0.0115 % with the
schematic, 0.166 % with the extraction (build/extracted/isldsm_amp1.spice by `signoff extract`).

## What the runs show
- The x1 change after PH2 grew with the step (0.27, 0.37, 0.49 mV at steps of 0.098, 0.197,
  0.295 V, extraction, tt): about 0.16 mV that does not depend on the step, and 0.11 % that does.
- Removing the extracted capacitors on INP and INN brought it back (0.056 mV); removing those to
  VICM, to gpp and gpn, to the refresh plates, to VSS or between INP and INN one group at a time did
  not; removing the small ones to other nets did (0.10 mV), and among them the one between INP
  and PH1B alone (0.095 mV).
- That capacitor was 0.63 fF on INP and 0.02 fF on INN: at each PH1 edge, 0.63 fF x 1.2 V into the
  1.875 pF Ci1 is 0.4 mV on x1, differential.
- Traced in KLayout (the nets of the GDS, shape by shape): the VICM track, which lies between the
  INP/INN track and the PH1B track in the switch bank, ran to the right edge (VICM's port) and
  stopped at the P side's last switch. INP runs on to its port at the left edge, 40 um beside
  PH1B with nothing between.

## Fix
The VICM track runs the whole width of the switch bank, and VCM (beside OUTP and OUTN, with the
same asymmetry: 8.5 against 4.7 fF) likewise. Extracted after the change: INP-PH1B and INN-PH1B
both 0.019 fF; 576.4 fF in all. amp::residual at code 16 on the new extraction: tt 0.021 %,
fs_cold 0.040 %, ff_hot 0.057 %, sf_hot 0.100 %, ss_cold 0.222 % (the trimmed codes follow in the
sign-off run). What is left above the schematic is spread over all of the wiring (removing every
extracted capacitor leaves 0.049 % at sf_hot against 0.100 %), no single coupling.

## What was left: the refresh plates beside the CMFB capacitor
With the trimmed codes (trim at the tester's conditions on the new extraction: ss code 25, sf
code 17), int1_residual was 0.105 % at ss_cold and 0.094 % at sf_hot, against 0.065 % at ss_cold on
the schematic. Removing the extracted capacitors of the refresh plates (lrap, lrbp, lran, lrbn)
alone gave 0.065 %; among them, those to the CMFB's plates and bias (crap, crbp, vcmfb, vbp, VCM,
VDDA) gave 0.064 %, those to the clocks or the outputs did not help. The refresh capacitor's plates
stood 1.75 um (top plates; bottom plates about 0.55 um) from the CMFB's switched capacitor, whose
plates swing between VCM and x1, and vcmfb and vbp, each phase: 0.66 fF lrbp-crbp, 0.37 fF
lrap-crap.

Fix: the refresh capacitors 0.5 um nearer the level-shift side (x = -/+45.5 um) and the CMFB's
switched capacitors 1 um further out (-/+53 um): 0.29 fF lrbp-crbp, 0.26 fF lrap-crap. Moving the
refresh capacitor the other way (-/+46.2) was worse (0.097 %); -/+44.8 breaks a DRC rule. int1_residual
after the change, amp::residual on the extraction: ss_cold code 25 0.093 %, sf_hot code 17
0.081 %. The margin at ss_cold is 7 %: the step-dependent part is the level-shift refresh's memory
(the review's repair 2), which the layout only keeps from growing.
