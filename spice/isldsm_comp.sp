* isldsm_comp -- the modulator's single-bit quantizer: preamplifier, StrongARM latch, SR latch.
*
* Decides the sign of x2 (INP - INN) on each rising edge of CKC, early in PH1 (the architecture,
* Timing): BIT = 1 for INP > INN. The SR latch holds BIT and BITB through the latch reset (CKC low),
* so BIT never moves in PH2.
*   isldsm_preamp   gain about 5.5 on 0.5 uA from IBIAS; keeps the latch's kickback off x2 and sets
*                   the latch's input common mode (0.65-1.05 V over corners)
*   isldsm_sal      StrongARM, CKC high = evaluate; INP > INN pulls its OUTN low
*   isldsm_srlatch  NAND SR latch, active-low S and R: S <- sal OUTN sets Q = BIT = 1
* Supplies: VDDA feeds the preamp only (0.5 uA); VDDD feeds both latches (dynamic only).
* IBIAS is a current of 0.5 uA sourced into the pin by the bias core from VDDA.
* Included after the leaf netlists; no models, no includes of its own.
* Bench: benches/leaf/tb_comp.sp (decision time, 50 uV resolution after an opposite decision,
* kickback on the inputs, hold in PH2, VDDA current, VDDD power).

.subckt isldsm_comp INP INN CKC IBIAS BIT BITB VDDA VDDD VSS
* preamplifier: x2 in, amplified copy to the latch (pre_p > pre_n for INP > INN)
xpre INP INN pre_p pre_n IBIAS VDDA VSS isldsm_preamp
* StrongARM latch on the preamplifier's outputs; dec_n falls for pre_p > pre_n
xsal pre_p pre_n CKC dec_p dec_n VDDD VSS isldsm_sal
* SR latch: S <- dec_n, R <- dec_p, so that Q = BIT = 1 for INP > INN; both high in reset = hold
xsr dec_n dec_p BIT BITB VDDD VSS isldsm_srlatch
* wire load (estimate), replaced by extraction: routing between the three cells
cw_pre_p pre_p VSS 4f
cw_pre_n pre_n VSS 4f
cw_dec_p dec_p VSS 3f
cw_dec_n dec_n VSS 3f
.ends isldsm_comp
